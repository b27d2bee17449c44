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
* ALPHA 00 (0.5) until after READY, then 01 (0.3) at 275 us and 10 (0.7) at 315 us. A change restarts BOOST
* and the count; each code's current is read over the last 9 us before the next change, with BOOST over
* and the bias settled
vclk clkin 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
vrst rstin 0 pwl(0 0 4u 0 4.002u {vdd})
ven enin 0 pwl(0 0 5u 0 5.002u {vdd})
va1 a1in 0 pwl(0 0 315u 0 315.002u {vdd})
va0 a0in 0 pwl(0 0 275u 0 275.002u {vdd} 315u {vdd} 315.002u 0)
rclk clkin clk 1k
rrst rstin rst_n 1k
ren enin en 1k
ra1 a1in alpha1 1k
ra0 a0in alpha0 1k
* the route from the front end to each digital pin, 0.5 pF, as a real pin has
cwclk clk 0 0.5p
cwrst rst_n 0 0.5p
cwen en 0 0.5p
cwa1 alpha1 0 0.5p
cwa0 alpha0 0 0.5p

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
tran 100n 355u 0 200n
let isup = -i(vdd)
meas tran idd_a05 avg isup from=265u to=274u
meas tran idd_a03 avg isup from=305u to=314u
meas tran idd_a07 avg isup from=345u to=354u
let most = idd_a05
if idd_a03 > most
  let most = idd_a03
end
if idd_a07 > most
  let most = idd_a07
end
let idd_ua = most*1e6
print idd_ua
foreach at 270u 310u 350u
  meas tran ctrl_pd_v find v(xdut.pd) at=$at
  meas tran ctrl_boost_v find v(xdut.boost) at=$at
  meas tran ctrl_ready_v find v(ready) at=$at
  meas tran ctrl_sel3_v find v(xdut.sel3) at=$at
  meas tran ctrl_sel5_v find v(xdut.sel5) at=$at
  meas tran ctrl_sel7_v find v(xdut.sel7) at=$at
end
.endc
.end
