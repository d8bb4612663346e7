Geobal single-tone harmonics at 5.2 GHz, high-gain and low-gain levels
.include ../cells/geobal.spice

.param amp=6.3246m

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref dc 50u

* start the operating point with the reference diode on
* From 0 V a few mismatch samples settle with iref near 1e12 V and every bias line off.
.nodeset v(iref)=0.5

vin emf 0 dc 0 sin(0 {amp} 5.2G)
rsrc emf rfin 50
rloadp outp 0 50
rloadm outm 0 50

* gain control from the radio, low for high gain unless the model bench sets the level
vlowgain lgdrive 0 dc {lowgain_level}
rlowgain lgdrive lowgain 1k
.param lowgain_level=0

* relax the charge tolerance of the truncation error
* With the default 1e-14 C the non-quasi-static charges of the off cascode fingers pull the step
* to about 0.1 ps, and a level took up to 6 minutes (the note on the harmonic passes and the off
* cascode fingers). An option card in the netlist holds across reset, unlike the option command.
.options chgtol=1e-12

* one source feeds both supply pins, and both grounds lie on the bench ground
xdut rfin outp outm iref lowgain vdd 0 vdd 0 geobal

.control
save emf outp outm xdut.vbin

* pick the levels of the mode
* Each pass fits its cubic term on its first five levels and then runs on, only to find where
* the gain has fallen 1 dB. High gain fits -40 to -28 dBm available in 3 dB steps and goes on
* in 3 dB steps to -10 dBm. The gain at typ had fallen only 0.75 dB at -16 dBm, so the pass
* does not stop there. Low gain fits -28 to -16 dBm, where its cubic term is large enough to
* see, and goes on to -10, -6, -3 and 0 dBm.
if @vlowgain[dc] > 0
  set levels = ( 25.179m 35.566m 50.238m 70.963m 100.24m 200m 316.98m 447.74m 632.46m )
else
  set levels = ( 6.3246m 8.9337m 12.619m 17.825m 25.179m 35.566m 50.238m 70.963m 100.24m 141.59m 200m )
end

* run each level
let k = 1
foreach level $levels
  alterparam amp = $level
  reset
  tran 1p 4.5n 2n
  linearize emf outp outm xdut.vbin
  wrdata harmonic_{$&k}.dat v(emf) v(outp) v(outm)
  wrdata vbin_{$&k}.dat v(emf) v(xdut.vbin)
  let k = k + 1
end
.endc
.end
