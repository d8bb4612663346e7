Geobal output coupling alone, series capacitance at 5.2 GHz and bleed resistance
.include ../cells/outcouple.spice

* plates driven one at a time, outputs held at 0.1 V
* The outputs are AC grounds, so the bleed resistors drop out of the series capacitance and carry
* the DC current that gives their resistance.
vdp dp 0 dc 0 ac 1
vdm dm 0 dc 0 ac 0
voutp outp 0 dc 0.1
voutm outm 0 dc 0.1

xdut dp dm outp outm 0 outcouple

.control
* measure the dp path, then the dm path
ac lin 1 5.2G 5.2G
let zp = -1/i(vdp)
let cs_p_ff = -1e15/(2*pi*real(frequency)*imag(zp))
print cs_p_ff
alter vdp ac = 0
alter vdm ac = 1
ac lin 1 5.2G 5.2G
let zm = -1/i(vdm)
let cs_m_ff = -1e15/(2*pi*real(frequency)*imag(zm))
print cs_m_ff

* read the bleed current at each output
op
let rbleed_p_ohm = -0.1/i(voutp)
let rbleed_m_ohm = -0.1/i(voutm)
print rbleed_p_ohm rbleed_m_ohm
.endc
.end
