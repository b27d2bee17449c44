yucca-phase idd: supply current of the macro, enabled and ready, at every ALPHA code
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/yucca_ota.sp
.include ../spice/yucca_port.sp
.include ../spice/yucca_bias.sp
.include ../spice/yucca_pd.sp
.include ../spice/yucca_diff.sp
.include ../spice/yucca_emu.sp
.include ../build/logic/yucca_ctrl.sp
.include ../spice/yucca_phase.sp

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* digital inputs through 1 kohm with 2 ns edges: reset for 4 cycles, enable at 5 us,
* ALPHA 00 (0.5), then 01 (0.3) at 300 us, then 10 (0.7) at 600 us
vclk clkin 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
vrst rstin 0 pwl(0 0 4u 0 4.002u {vdd})
ven enin 0 pwl(0 0 5u 0 5.002u {vdd})
va1 a1in 0 pwl(0 0 600u 0 600.002u {vdd})
va0 a0in 0 pwl(0 0 300u 0 300.002u {vdd} 600u {vdd} 600.002u 0)
rclk clkin clk 1k
rrst rstin rst_n 1k
ren enin en 1k
ra1 a1in alpha1 1k
ra0 a0in alpha0 1k

* reference, 10 uA through 10 Mohm || 1 pF
iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p

* port idle: the Norton source at zero
rsrc p cm 1meg
csrc p cm 10p
rn n cm 100

xdut p n iref en clk rst_n alpha1 alpha0 ready vdd 0 yucca_phase

.control
save i(vdd) v(ready) v(xdut.pd) v(xdut.boost) v(xdut.sel3) v(xdut.sel5) v(xdut.sel7)
tran 100n 900u 0 200n
let isup = -i(vdd)
meas tran idd_a05 avg isup from=275u to=295u
meas tran idd_a03 avg isup from=575u to=595u
meas tran idd_a07 avg isup from=875u to=895u
let most = idd_a05
if idd_a03 > most
  let most = idd_a03
end
if idd_a07 > most
  let most = idd_a07
end
let idd_ua = most*1e6
print idd_ua
foreach at 285u 585u 885u
  meas tran ctrl_pd_v find v(xdut.pd) at=$at
  meas tran ctrl_boost_v find v(xdut.boost) at=$at
  meas tran ctrl_ready_v find v(ready) at=$at
  meas tran ctrl_sel3_v find v(xdut.sel3) at=$at
  meas tran ctrl_sel5_v find v(xdut.sel5) at=$at
  meas tran ctrl_sel7_v find v(xdut.sel7) at=$at
end
.endc
.end
