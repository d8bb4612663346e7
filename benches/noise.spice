Geobal noise figure around 5.2 GHz
.include ../cells/geobal.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref dc 50u

* start the operating point with the reference diode on
* From 0 V a few mismatch samples settle with iref near 1e12 V and every bias line off.
.nodeset v(iref)=0.5

* noiseless source and loads, source noise added at 290 K afterwards
vin emf 0 dc 0 ac 1
rsrc emf rfin 50 noisy=0
rloadp outp 0 50 noisy=0
rloadm outm 0 50 noisy=0

* gain control from the radio, low for high gain
vlowgain lgdrive 0 dc 0
rlowgain lgdrive lowgain 1k

* one source feeds both supply pins, and both grounds lie on the bench ground
xdut rfin outp outm iref lowgain vdd 0 vdd 0 geobal

.control
* high gain
noise v(outp,outm) vin lin 41 4.2G 6.2G
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum

* low gain, lowgain at the supply
* Each noise run adds a spectrum plot and a total plot, so the second spectrum is noise3.
let level = @vdd[dc]
alter vlowgain dc = $&level
noise v(outp,outm) vin lin 41 4.2G 6.2G
setplot noise3
wrdata noise_lowgain.dat inoise_spectrum onoise_spectrum
.endc
.end
