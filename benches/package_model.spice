* Geobal package model

* one bondwire
.subckt bondwire board die l=1n r=0.1
lwire board inner {l}
rwire inner die {r}
.ends bondwire

* bondwires from the board to the die's pins
* Every pin reaches the die through one bondwire, and each ground pin through two in parallel.
* The substrate joins the two grounds on the die, which no extraction of the separate cores shows.
* The die is instantiated in each deck, because signoff hands a bench the drawn cells that its
* deck names.
.subckt package rfinboard outpboard outmboard irefboard lowgainboard vddboard
+ rfin outp outm iref lowgain vdd vss vddlna vsslna lwire=1n rwire=0.1 rsubstrate=20
xwrfin rfinboard rfin bondwire l={lwire} r={rwire}
xwoutp outpboard outp bondwire l={lwire} r={rwire}
xwoutm outmboard outm bondwire l={lwire} r={rwire}
xwiref irefboard iref bondwire l={lwire} r={rwire}
xwlowgain lowgainboard lowgain bondwire l={lwire} r={rwire}
xwvdd vddboard vdd bondwire l={lwire} r={rwire}
xwvddlna vddboard vddlna bondwire l={lwire} r={rwire}
xwvss 0 vss bondwire l={lwire/2} r={rwire/2}
xwvsslna 0 vsslna bondwire l={lwire/2} r={rwire/2}
rsubstrate vsslna vss {rsubstrate}
.ends package
