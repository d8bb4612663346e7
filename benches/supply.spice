Geobal supply current from power-up
.include ../cells/geobal.spice

* relax the charge tolerance of the truncation error
* The non-quasi-static charges of the off cascode fingers otherwise hold the step near 1 ps for
* about 90 ns after power-up, which made this run 25 times longer with equal figures.
.options chgtol=1e-12

* supply and reference ramp up together in 200 ns
vdd vdd 0 pwl(0 0 200n {vdd})
iref vdd iref pwl(0 0 200n 50u)

vin emf 0 dc 0
rsrc emf rfin 50
rloadp outp 0 50
rloadm outm 0 50

* gain control from the radio, low for high gain
vlowgain lgdrive 0 dc 0
rlowgain lgdrive lowgain 1k

* one source feeds both supply pins, and both grounds lie on the bench ground
xdut rfin outp outm iref lowgain vdd 0 vdd 0 geobal

.control
save vdd#branch
tran 1n 3u uic
* iref is drawn from vdd, so it is counted here
meas tran idd_avg avg vdd#branch from=2.5u to=3u
let idd_ma = -idd_avg*1000
print idd_ma
.endc
.end
