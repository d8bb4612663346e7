* Geobal top level

.include inductor.spice
.include lna.spice
.include balun.spice
.include outmatch.spice
.include bias.spice

.subckt geobal rfin outp outm iref vdd vss

* lna with its inductors
xlg rfin gate ind_q10 l=3.00n ; with Ls and Cin, centres the match at 5.25 GHz
xlna gate src drain vb vdd vss lna
xls src vss ind_q10 l=0.355n ; real part of 50 ohm, less the loss of Lg
xld vdd drain ind_q10 l=3.03n ; with Cc and Lt, puts the gain peak at 5.35 GHz ahead of extraction

* active balun
xbalun drain vbin dp dm vbal vss balun
xlt vbin vss ind_q10 l=5.59n ; DC return of MB2, tunes out the capacitance on vbin

* output l-sections
xmatchp dp outp vdd outmatch lsh=2.77n cw=16.7u cl=16.7u ; less L than outm, for the two extra fingers on dp
xmatchm dm outm vdd outmatch lsh=3.16n cw=15.7u cl=15.7u ; tuned apart from outp for zero imbalance at slow_cold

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
