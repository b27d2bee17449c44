yucca-phase idd: supply current of the macro, enabled, at every ALPHA code, with the sequencer's own current
.param vdd=1.2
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
.include ../build/logic/yucca_ctrl_ready.sp

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* digital inputs through 1 kohm with 2 ns edges: reset for 4 cycles, enable at 5 us, ALPHA 00 (0.5), then
* 01 (0.3) at 60 us and 10 (0.7) at 110 us. A change restarts BOOST and the count; each code's current is
* read over 9 us ending 1 us before the next change, with BOOST over and the bias settled
* CLK: 1 MHz with 2 ns edges (10 to 90 %), first rising edge at 0.25 us, drawn by a tanh of a sine, not a
* pulse: a pulse's corners are breakpoints, after each of which ngspice cuts its step to a tenth (func at tt
* over 60 us at a 100 ns maximum step: 3,303 time points with the pulse, 1,821 with this clock; 32 against 10
* a microsecond once the wake-up is over). Only the cosimulated sequencer's bridge sees CLK, which it reads at
* each time point: an edge registers at the first step past it, up to one maximum step (200 ns) late
bclk clkin 0 v={vdd/2*(1 + tanh(175*sin(2*pi*1meg*(time - 0.25u))))}
vrst rstin 0 pwl(0 0 4u 0 4.002u {vdd})
ven enin 0 pwl(0 0 5u 0 5.002u {vdd})
va1 a1in 0 pwl(0 0 110u 0 110.002u {vdd})
va0 a0in 0 pwl(0 0 60u 0 60.002u {vdd} 110u {vdd} 110.002u 0)
rclk clkin clk 1k
rrst rstin rst_n 1k
ren enin en 1k
ra1 a1in alpha1 1k
ra0 a0in alpha0 1k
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

* The cosimulated sequencer draws nothing, and its rail carries the gates as transistors held static, so
* VDD's current holds the analog part, the switch and the sequencer's leakage. A copy as transistors on its
* own supply gives its clocked current in the ready state: preset there by .ic, enabled, and clocked for
* 2 cycles from 0.25 us, of which the second is read (1 to 2 us: one whole period); then its clock stops,
* since clocked kit cells as transistors stop ngspice in long runs. Those cycles took 450 of a run's 755 s
* of CPU at tt with three. That copy's leakage is counted twice, a few nA
vddl vddl 0 {vdd}
vclkl clklin 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u 2)
rclkl clklin clkl 1k
rclrl vddl clrl 1k
renl vddl enl 1k
xlogic clkl clrl enl alpha1 alpha0 lpd lpdb lboost lacq lsel3 lsel5 lsel7 lready vddl 0 yucca_ctrl_ready
cwclkl clkl 0 0.5p
cwclrl clrl 0 0.5p
cwenl enl 0 0.5p
* outputs loaded as the drivers' inputs load them
clpd lpd 0 3f
clpdb lpdb 0 3f
clboost lboost 0 3f
clacq lacq 0 3f
clsel3 lsel3 0 3f
clsel5 lsel5 0 3f
clsel7 lsel7 0 3f
clready lready 0 3f

* KLU: one run each against the default solver gave the same figures in less time (design notes, CI time); zac
* keeps the default solver, since a mismatch sample lost its operating point with KLU
.option klu

.control
save i(vdd) i(vddl) v(lready) v(lpd) v(ready) v(xdut.pd) v(xdut.boost) v(xdut.sel3) v(xdut.sel5) v(xdut.sel7)
tran 100n 160u 0 200n
let isup = -i(vdd)
let ilogic = -i(vddl)
meas tran idd_a05 avg isup from=50u to=59u
meas tran idd_a03 avg isup from=100u to=109u
meas tran idd_a07 avg isup from=150u to=159u
meas tran idd_logic avg ilogic from=1u to=2u
meas tran copy_ready_v find v(lready) at=3.5u
meas tran copy_pd_v find v(lpd) at=3.5u
let most = idd_a05
if idd_a03 > most
  let most = idd_a03
end
if idd_a07 > most
  let most = idd_a07
end
let idd_analog_ua = most*1e6
let idd_logic_ua = idd_logic*1e6
let idd_ua = idd_analog_ua + idd_logic_ua
print idd_analog_ua idd_logic_ua idd_ua
foreach at 55u 105u 155u
  meas tran ctrl_pd_v find v(xdut.pd) at=$at
  meas tran ctrl_boost_v find v(xdut.boost) at=$at
  meas tran ctrl_ready_v find v(ready) at=$at
  meas tran ctrl_sel3_v find v(xdut.sel3) at=$at
  meas tran ctrl_sel5_v find v(xdut.sel5) at=$at
  meas tran ctrl_sel7_v find v(xdut.sel7) at=$at
end
.endc
.end
