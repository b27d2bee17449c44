yucca-phase wake: bias and port settling from enable, second wake after EN fell during BOOST
.param vdd=1.2
.csparam vhalf={vdd/2}
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/yucca_ota.sp
.include ../spice/yucca_port.sp
.include ../spice/yucca_bias.sp
.include ../spice/yucca_pd.sp
.include ../spice/yucca_vr.sp
.include ../spice/yucca_servo.sp
.include ../spice/yucca_diff.sp
.include ../spice/yucca_emu.sp
.include ../spice/yucca_lsw.sp
.include ../build/logic/yucca_ctrl_held.sp
.include cosim/yucca_ctrl_cosim.sp
.include ../spice/yucca_phase.sp

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* digital inputs through 1 kohm with 2 ns edges: reset for 4 cycles, EN on at 5 us, off at 9 us
* (during BOOST); at 14 us EN is high for 4 ns only, so it falls while the rail is still rising; the
* measured wake at 20 us follows a sleep in which the rail falls below 0.1 V, with RST_N high; ALPHA 00
* CLK: 1 MHz with 2 ns edges (10 to 90 %), first rising edge at 0.25 us, drawn by a tanh of a sine, not a
* pulse: a pulse's corners are breakpoints, after each of which ngspice cuts its step to a tenth (func at tt
* over 60 us at a 100 ns maximum step: 3,303 time points with the pulse, 1,821 with this clock; 32 against 10
* a microsecond once the wake-up is over). Only the cosimulated sequencer's bridge sees CLK, which it reads at
* each time point: an edge registers at the first step past it, up to one maximum step (200 ns) late
bclk clkin 0 v={vdd/2*(1 + tanh(175*sin(2*pi*1meg*(time - 0.25u))))}
vrst rstin 0 pwl(0 0 4u 0 4.002u {vdd})
ven enin 0 pwl(0 0 5u 0 5.002u {vdd} 9u {vdd} 9.002u 0 14u 0 14.002u {vdd} 14.004u {vdd} 14.006u 0
+ 20u 0 20.002u {vdd})
rclk clkin clk 1k
rrst rstin rst_n 1k
ren enin en 1k
ra1 0 alpha1 1k
ra0 0 alpha0 1k
* the route from the front end to each digital pin, 0.5 pF, as a real pin has. CLK has none here: only the
* cosimulated sequencer's bridge sees that net, and the route's charge at every edge would make the solver
* follow each edge (126 against 36 time points a microsecond with it)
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

* the settled on-state, "final" for the port's settling, is not this run's last sample: the settled servo's time
* constant (1.8 to 3.3 ms) lies far beyond it. The post solves it after the run as an operating point of its own
* (benches/wake_settled.sp, with this run's header)

* KLU: one run each against the default solver gave the same figures in less time (design notes, CI time); zac
* keeps the default solver, since a mismatch sample lost its operating point with KLU
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(p) v(n) v(xdut.xemu.vr) v(en) v(ready) v(xdut.pd) v(xdut.boost) v(xdut.acq) v(xdut.sel5) v(xdut.vlog) v(xdut.xlsw.vok)
save @n.xdut.xemu.xcore.xports.xr1.xb.nsg13_lv_nmos[ids] @n.xdut.xemu.xcore.xports.xc1.xb.nsg13_lv_nmos[ids]
save @n.xdut.xemu.xcore.xports.xf1.xb.nsg13_lv_nmos[ids]
* the differentiator is drawn and extracted flat, so its lines are read where yucca_bias drives them: the sum of
* the output cascodes that feed each line at ALPHA 00 (alpha 0.5)
save @n.xdut.xemu.xcore.xbias.xhc.nsg13_lv_pmos[ids] @n.xdut.xemu.xcore.xbias.xinc.nsg13_lv_pmos[ids] @n.xdut.xemu.xcore.xbias.xin5c.nsg13_lv_pmos[ids]
save @n.xdut.xemu.xcore.xbias.xlc.nsg13_lv_pmos[ids] @n.xdut.xemu.xcore.xbias.xl5c.nsg13_lv_pmos[ids] @n.xdut.xemu.xcore.xbias.xbc.nsg13_lv_pmos[ids]
save @n.xdut.xemu.xcore.xbias.xb5c.nsg13_lv_pmos[ids] @n.xdut.xemu.xcore.xbias.xi1c.nsg13_lv_pmos[ids] @n.xdut.xemu.xcore.xbias.xi2c.nsg13_lv_pmos[ids]
save @n.xdut.xemu.xcore.xbias.xt35c.nsg13_lv_pmos[ids] @n.xdut.xemu.xcore.xbias.xgc.nsg13_lv_pmos[ids]
save @n.xdut.xemu.xcore.xbias.xg35c.nsg13_lv_pmos[ids] @n.xdut.xemu.xcore.xbias.xg5c.nsg13_lv_pmos[ids]
tran 100n 300u 0 200n
let ib_r = @n.xdut.xemu.xcore.xports.xr1.xb.nsg13_lv_nmos[ids]
let ib_c = @n.xdut.xemu.xcore.xports.xc1.xb.nsg13_lv_nmos[ids]
let ib_f = @n.xdut.xemu.xcore.xports.xf1.xb.nsg13_lv_nmos[ids]
let ib_h = @n.xdut.xemu.xcore.xbias.xhc.nsg13_lv_pmos[ids]
let ib_in = @n.xdut.xemu.xcore.xbias.xinc.nsg13_lv_pmos[ids] + @n.xdut.xemu.xcore.xbias.xin5c.nsg13_lv_pmos[ids]
let ib_l = @n.xdut.xemu.xcore.xbias.xlc.nsg13_lv_pmos[ids] + @n.xdut.xemu.xcore.xbias.xl5c.nsg13_lv_pmos[ids]
let ib_b = @n.xdut.xemu.xcore.xbias.xbc.nsg13_lv_pmos[ids] + @n.xdut.xemu.xcore.xbias.xb5c.nsg13_lv_pmos[ids]
let ib_i1 = @n.xdut.xemu.xcore.xbias.xi1c.nsg13_lv_pmos[ids]
let ib_i2 = @n.xdut.xemu.xcore.xbias.xi2c.nsg13_lv_pmos[ids]
let ib_beta = @n.xdut.xemu.xcore.xbias.xt35c.nsg13_lv_pmos[ids]
let ib_gam = @n.xdut.xemu.xcore.xbias.xgc.nsg13_lv_pmos[ids] + @n.xdut.xemu.xcore.xbias.xg35c.nsg13_lv_pmos[ids] + @n.xdut.xemu.xcore.xbias.xg5c.nsg13_lv_pmos[ids]
let vr = v(xdut.xemu.vr)
wrdata wake.txt v(en) v(p) v(n) vr v(xdut.acq) ib_r ib_c ib_f ib_h ib_in ib_l ib_b ib_i1 ib_i2 ib_beta ib_gam
* the aborted wake: the rail's peak, the power-good and the outputs held at their power-down levels
meas tran abort_vlog_v max v(xdut.vlog) from=14u to=14.5u
meas tran abort_ok_v max v(xdut.xlsw.vok) from=14u to=19.9u
meas tran abort_pd_v min v(xdut.pd) from=14u to=19.9u
meas tran abort_boost_v max v(xdut.boost) from=14u to=19.9u
meas tran abort_ready_v max v(ready) from=14u to=19.9u
meas tran sleep_vlog_v find v(xdut.vlog) at=19.9u
* order of events of the measured wake, from the enable at 20 us: the rail, the power-good, PD, BOOST, READY
meas tran rail_at when v(xdut.vlog)=$&vhalf rise=1 td=19.9u
meas tran ok_at when v(xdut.xlsw.vok)=$&vhalf rise=1 td=19.9u
meas tran pd_at when v(xdut.pd)=$&vhalf fall=1 td=19.9u
meas tran boost_on_at when v(xdut.boost)=$&vhalf rise=1 td=19.9u
meas tran boost_off_at when v(xdut.boost)=$&vhalf fall=1 td=19.9u
meas tran ready_at when v(ready)=$&vhalf rise=1 td=19.9u
let rail_us = (rail_at - 20u)*1e6
let vlog_ok_us = (ok_at - 20u)*1e6
let pd_us = (pd_at - 20u)*1e6
let boost_us = (boost_off_at - boost_on_at)*1e6
let ready_us = (ready_at - 20u)*1e6
print rail_us vlog_ok_us pd_us boost_us ready_us
meas tran ctrl_pd_v find v(xdut.pd) at=290u
meas tran ctrl_boost_v find v(xdut.boost) at=290u
meas tran ctrl_ready_v find v(ready) at=290u
meas tran ctrl_sel5_v find v(xdut.sel5) at=290u
meas tran boost_second_v max v(xdut.boost) from=21u to=28u
.endc
.end
