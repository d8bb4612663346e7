* Geobal output coupling

.subckt outcouple dp dm outp outm vss

* series coupling into the loads
* The plates differ because the two L-sections are tuned apart for balance at slow_cold.
xcp dp outp cap_cmim w=17.5u l=17.5u
xcm dm outm cap_cmim w=15.7u l=15.7u

* bleed to ground
* Each gives its output port some loss below the band, where the L-section alone
* reflects nearly all and mu of the whole circuit tends to 1/abs(S22).
xrbp outp vss vss rppd w=1u l=6u
xrbm outm vss vss rppd w=1u l=6u
.ends outcouple
