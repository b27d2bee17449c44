yucca-phase pup: power-up of the switched rail with every flip-flop opposite its clear, CLK held low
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
.include ../build/logic/yucca_ctrl_set.sp
.include ../spice/yucca_phase.sp

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* RST_N high, as after a long sleep; EN rises at 5 ns with the rail collapsed, before the preset charge
* has leaked away. Digital inputs through 1 kohm with 2 ns edges and the route's 0.5 pF, except CLK, held
* low through its 1 kohm alone: with the route on CLK this run stopped with 'timestep too small' at tt
vrst rstin 0 {vdd}
ven enin 0 pwl(0 0 5n 0 7n {vdd})
rclk 0 clk 1k
rrst rstin rst_n 1k
ren enin en 1k
ra1 0 alpha1 1k
ra0 0 alpha0 1k
cwrst rst_n 0 0.5p
cwen en 0 0.5p
cwa1 alpha1 0 0.5p
cwa0 alpha0 0 0.5p

iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p
rsrc p cm 1meg
csrc p cm 10p
rn n cm 100

xdut p n iref en clk rst_n alpha1 alpha0 ready vdd 0 yucca_phase
.ic v(xdut.vlog)=0


.control
save i(vdd) v(vdd) v(en) v(xdut.vlog) v(xdut.xlsw.vok) v(xdut.clr_n) v(xdut.pd) v(xdut.pdb) v(xdut.boost) v(xdut.sel3)
save v(xdut.sel5) v(xdut.sel7) v(ready) v(xdut.acq)
save v(xdut.xctrl.en_m) v(xdut.pdbl) v(xdut.xctrl.alpha_m_0) v(xdut.xctrl.alpha_m_1) v(xdut.xctrl.alpha_s_0)
save v(xdut.xctrl.alpha_s_1) v(xdut.sel3l) v(xdut.xctrl.sel5_n_q) v(xdut.sel7l) v(xdut.xctrl.cnt_0)
save v(xdut.xctrl.cnt_1) v(xdut.xctrl.cnt_2) v(xdut.xctrl.cnt_3) v(xdut.xctrl.cnt_4) v(xdut.xctrl.cnt_5)
save v(xdut.xctrl.cnt_6) v(xdut.xctrl.cnt_7) v(xdut.xctrl.boost_done_q) v(xdut.readyl) v(xdut.xctrl.live_q)
save v(xdut.xctrl.acq_done_q)
* maximum step 1 ns: at 5 ns the run at slow stopped with 'timestep too small' at 14.45 ns (node clk, CI run of
* commit d3837c1), also with 50 fF on CLK; at 1 ns it ran to its end (a trial at slow, 574 s of CPU). With the DC
* servo and ACQ the run at slow stopped again, at 14.34 ns (node clk, 1 ns); at 0.5 ns it ran to its end in 393 s
* (a trial at slow, schematic). Trapezoidal integration at 1 ns ran slow in 260 s but stopped at tt at 12.1 ns
* 0.8 us: the clear releases 0.06 to 0.12 us after EN (CI run of commit 17d1446, fast to slow), and the registers
* are read at 0.75 us; at 1.5 us the run at slow took 7 minutes of CI
tran 0.5n 0.8u 0 0.5n

* the rail, the power-good and the clear, from the enable
meas tran en_at when v(en)=$&vhalf rise=1
meas tran vlog_at when v(xdut.vlog)=$&vhalf rise=1
meas tran ok_at when v(xdut.xlsw.vok)=$&vhalf rise=1
meas tran clr_at when v(xdut.clr_n)=$&vhalf rise=1
meas tran vlog_at_ok find v(xdut.vlog) at=ok_at
let rail_us = (vlog_at - en_at)*1e6
let vlog_ok_us = (ok_at - en_at)*1e6
let clear_us = (clr_at - en_at)*1e6
print rail_us vlog_ok_us clear_us vlog_at_ok
let isup = -i(vdd)
meas tran inrush max isup from=0 to=ok_at
let inrush_ua = inrush*1e6
print inrush_ua

* the outputs at their power-down levels until vlog_ok
meas tran vdd_v find v(vdd) at=0.75u
meas tran pd_min min v(xdut.pd) from=0 to=ok_at
meas tran pdb_max max v(xdut.pdb) from=0 to=ok_at
meas tran boost_max max v(xdut.boost) from=0 to=ok_at
meas tran sel3_max max v(xdut.sel3) from=0 to=ok_at
meas tran sel5_max max v(xdut.sel5) from=0 to=ok_at
meas tran sel7_max max v(xdut.sel7) from=0 to=ok_at
meas tran ready_max max v(ready) from=0 to=ok_at
let pd_low_mv = (vdd_v - pd_min)*1e3
let ctl_high_mv = pdb_max
foreach line boost_max sel3_max sel5_max sel7_max ready_max
  if $line > ctl_high_mv
    let ctl_high_mv = $line
  end
end
let ctl_high_mv = ctl_high_mv*1e3
print pd_low_mv ctl_high_mv
* ACQ, the DC servo's acquisition, held low the same way (its own figure; ctl_high_mv keeps its five outputs)
meas tran acq_max max v(xdut.acq) from=0 to=ok_at
let acq_high_mv = acq_max*1e3
print acq_high_mv

* every register cleared, read at 0.75 us, 0.63 us or more after the clear released, with CLK still low
let uncleared = 0
foreach q xdut.xctrl.en_m xdut.pdbl xdut.xctrl.alpha_m_0 xdut.xctrl.alpha_m_1 xdut.xctrl.alpha_s_0 xdut.xctrl.alpha_s_1 xdut.sel3l xdut.xctrl.sel5_n_q xdut.sel7l xdut.xctrl.cnt_0 xdut.xctrl.cnt_1 xdut.xctrl.cnt_2 xdut.xctrl.cnt_3 xdut.xctrl.cnt_4 xdut.xctrl.cnt_5 xdut.xctrl.cnt_6 xdut.xctrl.cnt_7 xdut.xctrl.boost_done_q xdut.xctrl.acq_done_q xdut.readyl xdut.xctrl.live_q
  unlet qv
  meas tran qv find v($q) at=0.75u
  if qv > vhalf
    let uncleared = uncleared + 1
    echo uncleared register: $q
  end
end
print uncleared
* the cleared sequencer's own levels with CLK still low: PD high, BOOST, ACQ and READY low, order 0.5
meas tran ctrl_pd_v find v(xdut.pd) at=0.75u
meas tran ctrl_boost_v find v(xdut.boost) at=0.75u
meas tran ctrl_acq_v find v(xdut.acq) at=0.75u
meas tran ctrl_sel5_v find v(xdut.sel5) at=0.75u
meas tran ctrl_ready_v find v(ready) at=0.75u
.endc
.end
