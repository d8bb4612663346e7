Geobal supply current in standby and wake-up
.include ../cells/geobal.spice

* supply and reference
* iref stops at 1 us and wakes at 51 us, with 10 ns edges.
* The measurement checks the drive against these times, so change both together.
vdd vdd 0 {vdd}
iref vdd iref pwl(0 50u 1u 50u 1.01u 0 51u 0 51.01u 50u)

* start the operating point with the reference diode on
* From 0 V a few mismatch samples settle with iref near 1e12 V and every bias line off.
.nodeset v(iref)=0.5

* no tone, source and loads only
vin emf 0 dc 0
rsrc emf rfin 50
rloadp outp 0 50
rloadm outm 0 50

* gain control from the radio, low for high gain
vlowgain lgdrive 0 dc 0
rlowgain lgdrive lowgain 1k

* one source feeds both supply pins, and both grounds lie on the bench ground
xdut rfin outp outm iref lowgain vdd 0 vdd 0 geobal

* Raise the charge tolerance from 1e-14 to 1e-12, as the step bench does, to avoid the step collapse
* that the off cascode fingers cause (the note on the stalled gain-step transient).
.options chgtol=1e-12

.control
save vdd#branch @iref[current] v(lgdrive)
save @r.xdut.xload.xld.r1[i] @r.xdut.xbalunload.xlt.r1[i]
save @r.xdut.xbalunload.xlbp.r1[i] @r.xdut.xbalunload.xlbm.r1[i]

* high gain, no tone, so the step may grow to 10 ns
tran 10n 56u 0 10n
let idd = -vdd#branch
let iref_drive = @iref[current]
let ild = @r.xdut.xload.xld.r1[i]
let ilt = @r.xdut.xbalunload.xlt.r1[i]
let ilbp = @r.xdut.xbalunload.xlbp.r1[i]
let ilbm = @r.xdut.xbalunload.xlbm.r1[i]
wrdata standby.dat v(lgdrive) iref_drive idd ild ilt ilbp ilbm

* low gain, lowgain at the supply
let level = @vdd[dc]
alter vlowgain dc = $&level
tran 10n 56u 0 10n
let idd = -vdd#branch
let iref_drive = @iref[current]
let ild = @r.xdut.xload.xld.r1[i]
let ilt = @r.xdut.xbalunload.xlt.r1[i]
let ilbp = @r.xdut.xbalunload.xlbp.r1[i]
let ilbm = @r.xdut.xbalunload.xlbm.r1[i]
wrdata standby_lowgain.dat v(lgdrive) iref_drive idd ild ilt ilbp ilbm
.endc
.end
