Geobal in its package, three-port S-parameters from the board, 0.1 to 20 GHz
.include ../cells/geobal.spice

* package
.param lwire=1n rwire=0.1 rsubstrate=20

* supply and reference on the board
vdd vddboard 0 {vdd}
iref vddboard irefboard dc 50u
* Give the reference source an output resistance, because an ideal current source in series with
* a bondwire leaves the voltage of the node between them undefined, and a transient stops at its
* first step. 1 Mohm changes the reference by about 1 percent.
rirefsource vddboard irefboard 1meg

* start the operating point with the reference diode on
.nodeset v(iref)=0.5

* ports on the board: 1 rfin, 2 outp, 3 outm
vp1 rfinboard 0 dc 0 ac 1 portnum 1 z0 50
vp2 outpboard 0 dc 0 ac 0 portnum 2 z0 50
vp3 outmboard 0 dc 0 ac 0 portnum 3 z0 50

* gain control from the radio, low for high gain
vlowgain lgdrive 0 dc 0
rlowgain lgdrive lowgainboard 1k

* bondwires, from benches/package_model.spice
xpackage rfinboard outpboard outmboard irefboard lowgainboard vddboard
+ rfin outp outm iref lowgain vdd vss vddlna vsslna package lwire={lwire} rwire={rwire} rsubstrate={rsubstrate}

xdut rfin outp outm iref lowgain vdd vss vddlna vsslna geobal

.control
* high gain
* Steps of 10 MHz resolve the supply resonance below 1 GHz.
sp lin 1991 0.1G 20G
wrdata package.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3

* low gain, lowgain at the supply
let level = @vdd[dc]
alter vlowgain dc = $&level
sp lin 1991 0.1G 20G
wrdata package_lowgain.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
