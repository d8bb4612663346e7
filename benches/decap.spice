Geobal supply decoupling alone, impedance at 0.9 GHz
.include ../cells/decap.spice

* drive vdd at the corner's supply
vdd vdd 0 dc {vdd} ac 1

xdut vdd 0 decap

.control
* measure the impedance between vdd and vss
ac lin 1 0.9G 0.9G
let z = -1/i(vdd)
let decap_resistance_ohm = real(z)
let decap_capacitance_pf = -1e12/(2*pi*real(frequency)*imag(z))
print decap_resistance_ohm
print decap_capacitance_pf
.endc
.end
