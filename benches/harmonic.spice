Geobal single-tone harmonics at five levels, 5.2 GHz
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

xdut rfin outp outm iref vdd 0 geobal

.control
save emf outp outm
* -40 to -28 dBm available in 3 dB steps. Near -22 dBm the swing on vbin reaches the 0.16 V overdrive of MB2 at typ.
set levels = ( 6.3246m 8.9337m 12.619m 17.825m 25.179m )
let k = 1
foreach level $levels
  alterparam amp = $level
  reset
  tran 1p 4.5n 2n
  linearize emf outp outm
  wrdata harmonic_{$&k}.dat v(emf) v(outp) v(outm)
  let k = k + 1
end
.endc
.end
