Geobal model two-tone at 5.18 and 5.22 GHz
* The model bench adds the .model card geobal_model with the figures of the block benches.

* -35 dBm available from 50 ohm in each tone
.param amp=11.247m

* two tones in series, 50 ohm source and loads
vlower emf upper dc 0 sin(0 {amp} 5.18G)
vupper upper 0 dc 0 sin(0 {amp} 5.22G)
rsrc emf rfin 50
rloadp outp 0 50
rloadm outm 0 50

* gain control, low for high gain unless the model bench sets the level
vlowgain lgdrive 0 dc {lowgain_level}
rlowgain lgdrive lowgain 1k
.param lowgain_level=0

ndut rfin outp outm lowgain 0 geobal_model

.control
save emf outp outm
* settle 10 ns, then one period of the 20 MHz spacing
tran 1p 60n 10n 1p
linearize emf outp outm
wrdata twotone.dat v(emf) v(outp) v(outm)
.endc
.end
