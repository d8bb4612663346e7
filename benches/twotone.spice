Geobal two-tone intermodulation at 5.18 and 5.22 GHz
.include ../cells/geobal.spice

* per-tone EMF amplitude, -40 dBm available from 50 ohm
.param tone=6.3246m

* settle for five time constants of the MB2 gate (Cg and its 10 kohm), then take 50 ns
.param settle=500n window=50n

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref dc 50u

* start the operating point with the reference diode on
* From 0 V a few mismatch samples settle with iref near 1e12 V and every bias line off.
.nodeset v(iref)=0.5

* drive both tones from one source
* ngspice 45 takes am(vo vmo vma fm fc), so 2A sin(20 MHz) sin(5.2 GHz) gives A cos(5.18 GHz) - A cos(5.22 GHz).
vin emf 0 dc 0 am(0 0 {2*tone} 20meg 5.2g)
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

.tran 1p {settle+window} {settle}

.control
save emf outp outm
run
linearize emf outp outm
wrdata twotone.dat v(emf) v(outp) v(outm)
.endc
.end
