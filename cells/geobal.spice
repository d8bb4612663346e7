* Geobal top level

.include inductor.spice
.include lna.spice
.include balun.spice
.include outmatch.spice
.include bias.spice

.subckt geobal rfin outp outm iref vdd vss

* lna with its inductors
xlg rfin gate ind_q10 l=2.57n
xlna gate src drain vb vdd vss lna
xls src vss ind_q10 l=0.30n
xld vdd drain ind_q10 l=5.85n

* active balun
xbalun drain vbin dp dm vbal vss balun
xlt vbin vss ind_q10 l=4.34n

* output l-sections
xmatchp dp outp vdd outmatch lsh=2.78n cw=16.4u cl=16.4u
xmatchm dm outm vdd outmatch lsh=3.10n cw=15.8u cl=15.8u

xbias iref vb vbal vdd vss bias

* wire loads of the runs to the inductors
xwrfin rfin vss cparasitic c=20f
xwgate gate vss cparasitic c=20f
xwsrc src vss cparasitic c=20f
xwdrain drain vss cparasitic c=20f
xwvbin vbin vss cparasitic c=20f
xwdp dp vss cparasitic c=20f
xwdm dm vss cparasitic c=20f
.ends geobal
