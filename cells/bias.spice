* Geobal bias network

.subckt bias iref vb vbal vdd vss

* reference input
xmn0 iref iref vss vss sg13_lv_nmos w=8u l=1u ng=2 ; 50 uA, long for matching, wide for a low saturation voltage
xmn1 pg iref vss vss sg13_lv_nmos w=8u l=1u ng=2

* pmos mirror, 25 uA a finger
* Wide fingers keep the saturation voltage low, because the sources have only 0.35 V at ss and 1.08 V.
xmp0 pg pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; 50 uA
xmp1 vbal pg vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 ; 200 uA into the balun reference
xmp2 vb pg vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ; 100 uA into the lna reference

* standby bleed
* Its value is what fits under the two decoupling plates, so the core keeps its size.
xrbleed pg vdd vss rppd w=0.5u l=42u b=33 ; 0.74 Mohm, carries the off current of xmn1 with iref stopped so the pmos mirror turns off, 1.5 percent of the reference while running

* balun reference diode
* Four fingers of the MB1 geometry, 3.6 um2 of gate at 1:4 against MB1, so both balun gates share its error.
xmr2_1 vbal vbal vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmr2_2 vbal vbal vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmr2_3 vbal vbal vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmr2_4 vbal vbal vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1

* lna reference diode
xmr1 vb vb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 ; one M1 finger, 1:40

* line decoupling
xcvbal vbal vss cap_cmim w=20u l=20u ; 0.6 pF
xcvb vb vss cap_cmim w=20u l=20u ; 0.6 pF
.ends bias
