Geobal model three-port S-parameters, 0.1 to 20 GHz
* The model bench adds the .model card geobal_model with the figures of the block benches.

* ports: 1 rfin, 2 outp, 3 outm
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 outp 0 dc 0 ac 0 portnum 2 z0 50
vp3 outm 0 dc 0 ac 0 portnum 3 z0 50

* gain control, low for high gain
vlowgain lgdrive 0 dc 0
rlowgain lgdrive lowgain 1k

ndut rfin outp outm lowgain 0 geobal_model

.control
* high gain
sp lin 399 0.1G 20G
wrdata sparam.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3

* low gain, lowgain at the 1.2 V supply
alter vlowgain dc = 1.2
sp lin 399 0.1G 20G
wrdata sparam_lowgain.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
