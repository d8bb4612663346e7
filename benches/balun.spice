Geobal balun alone, phase error and imbalance at 5.2 GHz
.include ../cells/geobal.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref dc 50u

* start the operating point with the reference diode on
* From 0 V a few mismatch samples settle with iref near 1e12 V and every bias line off.
.nodeset v(iref)=0.5
xbias iref vb vbal vdd 0 bias

* lna output as a Norton source
* The LNA domain shares the one supply and ground of the bench, as at the die's pins.
* The defaults were taken at typ from an ac run of lna_input and lna, driven from 50 ohm with the
* drain on an ideal supply, and the model bench sets them at each corner from the same run
* (lna_output.spice). The current is the short-circuit drain current per volt of source EMF, and R
* and C are 1/Re(Y) and Im(Y)/w of the drain admittance with the source off. R and C return to vdd,
* so they draw no DC current through Ld.
.param rnorton=1.79k cnorton=118f
inorton vdd drain dc 0 ac 30.9m 70.1
rnorton drain vdd {rnorton}
cnorton drain vdd {cnorton}
xload drain vdd 0 lna_load

* balun, tail, drain feeds and output coupling
xdut drain vbin dp dm vbal 0 balun
xbalunload vbin dp dm vdd 0 balun_load
xcouple dp dm outp outm 0 outcouple
rloadp outp 0 50
rloadm outm 0 50

.control
ac lin 1 5.2G 5.2G
let split = v(outp)/v(outm)
let phase_error_deg = 180/pi*ph(-split)
let imbalance_db = 20*log10(abs(split))
print phase_error_deg imbalance_db
wrdata balun.dat v(vbin) v(outp) v(outm)
.endc
.end
