Geobal model outputs against the lowgain level, 5.2 GHz
* The test adds the .model card geobal_model.

* source of 1 V EMF and loads
vin emf 0 dc 0 ac 1
rsrc emf rfin 50
rloadp outp 0 50
rloadm outm 0 50

* gain control straight from a source
vlowgain lowgain 0 dc 0

ndut rfin outp outm lowgain 0 geobal_model

.control
* step the level through both sets and the threshold of 0.6 V
set levels = ( 0 0.6 0.65 1.2 )
let k = 1
foreach level $levels
  alter vlowgain dc = $level
  ac lin 1 5.2G 5.2G
  wrdata blend_{$&k}.dat v(emf) v(outp) v(outm)
  let k = k + 1
end
.endc
.end
