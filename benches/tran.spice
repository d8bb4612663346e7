Geobal transient gain of a -40 dBm tone at 5.2 GHz
.include ../cells/geobal.spice

* -40 dBm available from 50 ohm
.param amp=6.3246m

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref dc 50u

* start the operating point with the reference diode on
* From 0 V a few mismatch samples settle with iref near 1e12 V and every bias line off.
.nodeset v(iref)=0.5

vin emf 0 dc 0 sin(0 {amp} 5.2G)
rsrc emf rfin 50
rloadp outp 0 50
rloadm outm 0 50

* gain control from the radio, low for high gain
vlowgain lgdrive 0 dc 0
rlowgain lgdrive lowgain 1k

* relax the charge tolerance of the truncation error
* With the default 1e-14 C the non-quasi-static charges of the off cascode fingers pull the step
* far below 1 ps (the note on the time step held down by the off cascode fingers).
.options chgtol=1e-12

* one source feeds both supply pins, and both grounds lie on the bench ground
xdut rfin outp outm iref lowgain vdd 0 vdd 0 geobal

.control
save emf outp outm
* settle 2 ns, then 13 periods
tran 1p 4.5n 2n
linearize emf outp outm
wrdata tran.dat v(emf) v(outp) v(outm)
.endc
.end
