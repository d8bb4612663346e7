* Geobal LNA

.subckt lna in src drain vb vdd vss

* input coupling and gate bias
xcin in gate cap_cmim w=44.8u l=44.8u ; 3 pF, its 10 ohm at 5.2 GHz is taken up by Lg
xrb vb gate vss rppd w=0.5u l=19.5u ; 10 kohm, far above the gate impedance so its noise stays small

* added input capacitance
xcex gate src cap_cmim w=6.8u l=6.8u ; 70 fF, a third of the input capacitance, so gate growth in extraction moves the match less

* input device
* Write each finger as its own instance, as the extraction does. One instance with ng=40 shows about
* 40 ohm of gate resistance in this model, against 3 ohm for 40 single fingers, and costs over 1 dB of NF.
xm1_1 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 ; 40 x 2.5 um at 3.9 mA and 0.22 V overdrive, with Ls giving the input its real part
xm1_2 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_3 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_4 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_5 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_6 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_7 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_8 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_9 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_10 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_11 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_12 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_13 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_14 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_15 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_16 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_17 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_18 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_19 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_20 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_21 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_22 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_23 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_24 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_25 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_26 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_27 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_28 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_29 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_30 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_31 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_32 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_33 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_34 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_35 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_36 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_37 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_38 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_39 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm1_40 mid gate src vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1

* cascode device
xm2_1 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 ; 48 fingers keep Vgs low, so M1 has 0.33 V at ss, 1.08 V, -40 C
xm2_2 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_3 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_4 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_5 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_6 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_7 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_8 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_9 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_10 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_11 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_12 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_13 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_14 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_15 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_16 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_17 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_18 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_19 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_20 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_21 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_22 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_23 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_24 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_25 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_26 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_27 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_28 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_29 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_30 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_31 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_32 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_33 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_34 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_35 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_36 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_37 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_38 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_39 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_40 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_41 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_42 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_43 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_44 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_45 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_46 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_47 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
xm2_48 drain casc mid vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1

* cascode gate
xrc vdd casc vss rppd w=0.5u l=11u ; 5.7 kohm, above 5 kohm at the low resistor corner, carries no DC current
xcdec casc vss cap_cmim w=44.8u l=44.8u ; 3 pF, 10 ohm at 5.2 GHz

.ends lna
