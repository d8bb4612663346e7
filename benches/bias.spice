Geobal bias lines and branch currents under a 0.1 V supply step
.include ../cells/geobal.spice

* relax the charge tolerance of the truncation error
* The non-quasi-static charges of the off cascode fingers otherwise hold the step near 1 ps for
* about 90 ns after power-up, which made this run 25 times longer with equal figures.
.options chgtol=1e-12

* power up in 200 ns, settle, then step the supply down by 0.1 V
vdd vdd 0 pwl(0 0 200n {vdd} 3u {vdd} 3.1u {vdd-0.1})
iref vdd iref pwl(0 0 200n 50u)

vin emf 0 dc 0
rsrc emf rfin 50
rloadp outp 0 50
rloadm outm 0 50

* gain control from the radio, low for high gain
vlowgain lgdrive 0 dc 0
rlowgain lgdrive lowgain 1k

* one source feeds both supply pins, and both grounds lie on the bench ground
xdut rfin outp outm iref lowgain vdd 0 vdd 0 geobal

.control
* Read the branch currents in the loss resistors of the inductors, which stay schematic,
* because the extraction renames every device inside the drawn cores.
save xdut.vb xdut.vbal xdut.dp xdut.dm xdut.vbin
save @r.xdut.xload.xld.r1[i] @r.xdut.xbalunload.xlbp.r1[i] @r.xdut.xbalunload.xlbm.r1[i]
tran 2n 6u uic

* levels before and after the step
meas tran vb_hi avg xdut.vb from=2.8u to=3u
meas tran vb_lo avg xdut.vb from=5.8u to=6u
meas tran vbal_hi avg xdut.vbal from=2.8u to=3u
meas tran vbal_lo avg xdut.vbal from=5.8u to=6u
meas tran ilna_hi avg @r.xdut.xload.xld.r1[i] from=2.8u to=3u
meas tran ilna_lo avg @r.xdut.xload.xld.r1[i] from=5.8u to=6u
meas tran imb1_hi avg @r.xdut.xbalunload.xlbp.r1[i] from=2.8u to=3u
meas tran imb1_lo avg @r.xdut.xbalunload.xlbp.r1[i] from=5.8u to=6u
meas tran imb2_hi avg @r.xdut.xbalunload.xlbm.r1[i] from=2.8u to=3u
meas tran imb2_lo avg @r.xdut.xbalunload.xlbm.r1[i] from=5.8u to=6u
meas tran vds_mb1_lo avg xdut.dp from=5.8u to=6u
meas tran vdm_lo avg xdut.dm from=5.8u to=6u
meas tran vbin_lo avg xdut.vbin from=5.8u to=6u

* moves of the lines and of the branch currents
let dvb_mv = 1000*(vb_hi - vb_lo)
let dvbal_mv = 1000*(vbal_hi - vbal_lo)
let dlna_pct = 100*(ilna_hi - ilna_lo)/ilna_hi
let dmb1_pct = 100*(imb1_hi - imb1_lo)/imb1_hi
let dmb2_pct = 100*(imb2_hi - imb2_lo)/imb2_hi
let ilna_ma = 1000*abs(ilna_hi)
let imb1_ma = 1000*abs(imb1_hi)
let imb2_ma = 1000*abs(imb2_hi)

* least drain-source voltage of the balun devices after the step
let vds_balun_v = vds_mb1_lo
if vdm_lo - vbin_lo < vds_balun_v
  let vds_balun_v = vdm_lo - vbin_lo
end
print vb_hi vbal_hi ilna_ma imb1_ma imb2_ma dvb_mv dvbal_mv dlna_pct dmb1_pct dmb2_pct vds_balun_v
.endc
.end
