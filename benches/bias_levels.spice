Geobal bias block levels and supply current from power-up
.include ../cells/bias.spice

* supply and reference ramp up together in 200 ns
vdd vdd 0 pwl(0 0 200n {vdd})
iref vdd iref pwl(0 0 200n 50u)

xdut iref vb vbal vdd 0 bias

.control
save vdd#branch vb vbal
tran 1n 3u uic

* iref is drawn from vdd, so it is counted here
meas tran idd_avg avg vdd#branch from=2.5u to=3u
meas tran vb_v avg v(vb) from=2.5u to=3u
meas tran vbal_v avg v(vbal) from=2.5u to=3u
let idd_ma = -idd_avg*1000
print idd_ma vb_v vbal_v
.endc
.end
