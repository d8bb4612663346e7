Geobal current-source margins over saturation, from power-up
.include ../cells/geobal.spice

* supply and reference ramp up together in 200 ns
vdd vdd 0 pwl(0 0 200n {vdd})
iref vdd iref pwl(0 0 200n 50u)

vin emf 0 dc 0
rsrc emf rfin 50
rloadp outp 0 50
rloadm outm 0 50

xdut rfin outp outm iref vdd 0 geobal

.control
save @n.xdut.xlna.xm1_1.nsg13_lv_nmos[vds] @n.xdut.xlna.xm1_1.nsg13_lv_nmos[vdss]
save @n.xdut.xlna.xm2_1.nsg13_lv_nmos[vds] @n.xdut.xlna.xm2_1.nsg13_lv_nmos[vdss]
save @n.xdut.xbalun.xmb1_1.nsg13_lv_nmos[vds] @n.xdut.xbalun.xmb1_1.nsg13_lv_nmos[vdss]
save @n.xdut.xbalun.xmb2_1.nsg13_lv_nmos[vds] @n.xdut.xbalun.xmb2_1.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmn1.nsg13_lv_nmos[vds] @n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmp1.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmp2.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp2.nsg13_lv_pmos[vdss]
tran 1n 3u uic

* margin of each source at the end of the run
let last = length(time) - 1
let m_m1 = @n.xdut.xlna.xm1_1.nsg13_lv_nmos[vds][last] - @n.xdut.xlna.xm1_1.nsg13_lv_nmos[vdss][last]
let m_m2 = @n.xdut.xlna.xm2_1.nsg13_lv_nmos[vds][last] - @n.xdut.xlna.xm2_1.nsg13_lv_nmos[vdss][last]
let m_mb1 = @n.xdut.xbalun.xmb1_1.nsg13_lv_nmos[vds][last] - @n.xdut.xbalun.xmb1_1.nsg13_lv_nmos[vdss][last]
let m_mb2 = @n.xdut.xbalun.xmb2_1.nsg13_lv_nmos[vds][last] - @n.xdut.xbalun.xmb2_1.nsg13_lv_nmos[vdss][last]
let m_mn1 = @n.xdut.xbias.xmn1.nsg13_lv_nmos[vds][last] - @n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss][last]
let m_mp1 = abs(@n.xdut.xbias.xmp1.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss][last])
let m_mp2 = abs(@n.xdut.xbias.xmp2.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xbias.xmp2.nsg13_lv_pmos[vdss][last])
print m_m1 m_m2 m_mb1 m_mb2 m_mn1 m_mp1 m_mp2

* least of them
let margin_v = m_m1
if m_m2 < margin_v
  let margin_v = m_m2
end
if m_mb1 < margin_v
  let margin_v = m_mb1
end
if m_mb2 < margin_v
  let margin_v = m_mb2
end
if m_mn1 < margin_v
  let margin_v = m_mn1
end
if m_mp1 < margin_v
  let margin_v = m_mp1
end
if m_mp2 < margin_v
  let margin_v = m_mp2
end
print margin_v
.endc
.end
