* Geobal output match

.subckt outmatch d out vdd vss lsh=2.9n cw=16u cl=16u

* shunt inductor and drain feed
xlsh vdd d ind_q10 l={lsh}

* series coupling into the load
xcs d out cap_cmim w={cw} l={cl}

* bleed to ground
* It gives the output port its loss below the band, where S22 of the L-section alone tends to a full reflection.
xrbleed out vss vss rppd w=1u l=7.5u
.ends outmatch
