* Geobal output match

.subckt outmatch d out vdd lsh=2.9n cw=16u cl=16u

* shunt inductor and drain feed
xlsh vdd d ind_q10 l={lsh}

* series coupling into the load
xcs d out cap_cmim w={cw} l={cl}

.ends outmatch
