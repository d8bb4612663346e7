* Geobal active balun

.subckt balun in vbin dp dm vbal vss

* interstage coupling
xcc in vbin cap_cmim w=11.05u l=11.05u ; 0.18 pF, with Ld and Lt it steps the LNA drain down to the common-gate input

* gate coupling and AC ground
xcci vbin g1 cap_cmim w=44.8u l=44.8u ; 3 pF, 0.5 dB divider loss against the gate of MB1
xcg_1 g2 vss cap_cmim w=57.75u l=57.75u ; two 5 pF plates, since one MIM may cover at most 5625 um2
xcg_2 g2 vss cap_cmim w=57.75u l=57.75u ; together 10 pF, leaving 1 % of vbin on the gate of MB2

* gate bias from one line
xrb1 vbal g1 vss rppd w=0.5u l=11u ; 5.7 kohm, so the gate of MB2 behind Cg wakes within 1 us
xrb2 vbal g2 vss rppd w=0.5u l=11u ; equal to xrb1

* common-source branch
* Every finger is its own instance so that it draws its own mismatch, as in the extraction.
xmb1_1 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1 ; 0.9 um2 fingers, so 4 reference fingers reach 3.6 um2 at 1:4, and 63 uA gives 0.17 V overdrive
xmb1_2 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_3 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_4 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_5 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_6 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_7 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_8 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_9 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_10 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_11 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_12 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_13 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_14 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_15 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb1_16 dp g1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1

* common-gate branch
xmb2_1 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1 ; 16/14 = 1.14 is (gm + gmb)/gm of MB2 with its bulk on vss
xmb2_2 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_3 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_4 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_5 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_6 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_7 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_8 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_9 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_10 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_11 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_12 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_13 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1
xmb2_14 dm g2 vbin vss sg13_lv_nmos w=3u l=0.3u ng=1 rfmode=1

.ends balun
