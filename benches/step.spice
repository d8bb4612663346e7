Geobal LNA and load currents after a gain step
.include ../cells/geobal.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref dc 50u

* start the operating point with the reference diode on
* From 0 V a few mismatch samples settle with iref near 1e12 V and every bias line off.
.nodeset v(iref)=0.5

* no tone, source and loads only
vin emf 0 dc 0
rsrc emf rfin 50
rloadp outp 0 50
rloadm outm 0 50

* gain control from the radio, up at 50 ns and down at 400 ns, 1 ns edges
* The measurement checks the drive against these times, so change both together.
vlowgain lgdrive 0 pwl(0 0 50n 0 51n {vdd} 400n {vdd} 401n 0)
rlowgain lgdrive lowgain 1k

* one source feeds both supply pins, and both grounds lie on the bench ground
xdut rfin outp outm iref lowgain vdd 0 vdd 0 geobal

* Raise the charge tolerance from 1e-14 to 1e-12, so the step stays at its 100 ps limit.
* With the default, internal model nodes (the NQS nodes of the off cascode group most of all)
* chatter below 1e-10 V and pull the step down to about 1 ps, so the run takes over 20 minutes
* (the note on the stalled gain-step transient).
.options chgtol=1e-12

.control
* M1's whole current flows in Ls, and the share that the cascode passes to the load in Ld
save lgdrive xdut.xlna.mid @r.xdut.xinput.xls.r1[i] @r.xdut.xload.xld.r1[i]

* no tone, so the step is limited to 100 ps
tran 100p 750n

let ilna = @r.xdut.xinput.xls.r1[i]
let iload = @r.xdut.xload.xld.r1[i]
wrdata step.dat v(lgdrive) v(xdut.xlna.mid) ilna iload
.endc
.end
