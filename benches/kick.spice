Geobal in its package, powered up and then kicked by a 1 mV, 20 ps pulse
.include ../cells/geobal.spice

* package
.param lwire=1n rwire=0.1 rsubstrate=20

* supply and reference on the board, ramped up together in 200 ns
* The transient starts from power-up, because from the operating point its first step fails to
* converge with every ground pin on a bondwire (the note on the package kick).
vdd vddboard 0 pwl(0 0 200n {vdd})
iref vddboard irefboard pwl(0 0 200n 50u)
* Give the reference source an output resistance, because an ideal current source in series with
* a bondwire leaves the voltage of the node between them undefined, and a transient stops at its
* first step. 1 Mohm changes the reference by about 1 percent.
rirefsource vddboard irefboard 1meg

* kick behind the 50 ohm source, and the loads, on the board
vkick emf 0 dc 0 pulse(0 1m 600n 5p 5p 15p 1)
rsrc emf rfinboard 50
rloadp outpboard 0 50
rloadm outmboard 0 50

* gain control from the radio, low for high gain, at the level of the board supply in low gain
elowgain lgdrive 0 vddboard 0 0
rlowgain lgdrive lowgainboard 1k


* hold the step to 5 ps from the kick on
* Left to the truncation error the step grows to 0.5 ns over a ringing of a millivolt. Each edge
* and each end of the flat parts of this pulse, which drives nothing but its own resistor, is a
* break point, so from 599 ns on the step is at most 5 ps, while the circuit settles in large steps.
vpace pace 0 pulse(0 1 599n 5p 5p 5p 20p)
rpace pace 0 1k

* integrate with the trapezoidal rule
* Gear's method damps a ringing numerically, which would hide a slow growth. The charge tolerance
* is relaxed as in the tone benches, for the off cascode fingers.
.options chgtol=1e-12 method=trap

* bondwires, from benches/package_model.spice
xpackage rfinboard outpboard outmboard irefboard lowgainboard vddboard
+ rfin outp outm iref lowgain vdd vss vddlna vsslna package lwire={lwire} rwire={rwire} rsubstrate={rsubstrate}

xdut rfin outp outm iref lowgain vdd vss vddlna vsslna geobal

.control
save emf lgdrive outpboard outmboard
* high gain
* Settle for 400 ns after the ramp, kick at 600 ns and keep 10 ns before the kick and 40 ns after.
tran 2.5p 640n 590n 1n
linearize emf lgdrive outpboard outmboard
wrdata kick.dat v(emf) v(lgdrive) v(outpboard) v(outmboard)

* low gain, lowgain at the supply
alter elowgain gain = 1
tran 2.5p 640n 590n 1n
linearize emf lgdrive outpboard outmboard
wrdata kick_lowgain.dat v(emf) v(lgdrive) v(outpboard) v(outmboard)
.endc
.end
