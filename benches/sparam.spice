Geobal three-port S-parameters, 0.1 to 20 GHz
.include ../cells/geobal.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref dc 50u

* start the operating point with the reference diode on
* From 0 V a few mismatch samples settle with iref near 1e12 V and every bias line off.
.nodeset v(iref)=0.5

* ports: 1 rfin, 2 outp, 3 outm
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 outp 0 dc 0 ac 0 portnum 2 z0 50
vp3 outm 0 dc 0 ac 0 portnum 3 z0 50

* gain control from the radio, low for high gain
vlowgain lgdrive 0 dc 0
rlowgain lgdrive lowgain 1k

* one source feeds both supply pins, and both grounds lie on the bench ground
xdut rfin outp outm iref lowgain vdd 0 vdd 0 geobal

.control
* high gain
sp lin 399 0.1G 20G
wrdata sparam.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3

* low gain, lowgain at the supply
let level = @vdd[dc]
alter vlowgain dc = $&level
sp lin 399 0.1G 20G
wrdata sparam_lowgain.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
