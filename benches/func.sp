yucca-phase func: the macro with its logic acting, impedance at 31.6 kHz once ready
.param vdd=1.2 alpha=0.5
.csparam alphacs={alpha}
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

* digital inputs through 1 kohm with 2 ns edges: reset for 4 cycles, enable at 5 us, order from alpha
* CLK: 1 MHz with 2 ns edges (10 to 90 %), first rising edge at 0.25 us, drawn by a tanh of a sine, not a
* pulse: a pulse's corners are breakpoints, after each of which ngspice cuts its step to a tenth (func at tt
* over 60 us at a 100 ns maximum step: 3,303 time points with the pulse, 1,821 with this clock; 32 against 10
* a microsecond once the wake-up is over). Only the cosimulated sequencer's bridge sees CLK, which it reads at
* each time point: an edge registers at the first step past it, up to one maximum step (400 ns) late; each half
* period (500 ns) holds at least one step, so no edge is lost
bclk clkin 0 v={vdd/2*(1 + tanh(175*sin(2*pi*1meg*(time - 0.25u))))}
vrst rstin 0 pwl(0 0 4u 0 4.002u {vdd})
ven enin 0 pwl(0 0 5u 0 5.002u {vdd})
va1 a1in 0 {vdd*(alpha>0.6)}
va0 a0in 0 {vdd*(alpha<0.4)}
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

* port drive: 1 uA peak at 31.6 kHz from 100 us, during the wake-up, so that its start-up has died away
* by the lock-in window (280 us to 375 us, three cycles meant to follow READY at about 263 us);
* Norton source 1 Mohm || 10 pF
isrc cm src dc 0 sin(0 1u 31.6k 100u)
rsrc src cm 1meg
csrc src cm 10p
vport src p 0
vnret n nret 0
rn nret cm 100

xdut p n iref en clk rst_n alpha1 alpha0 ready vdd 0 yucca_phase

* the default solver: with KLU the operating point at slow failed (thd) or the wake stopped with 'timestep too
* small' (func), extracted core, once the element had VR


.control
set wr_singlescale
set wr_vecnames
save v(p) v(n) i(vport) v(ready) v(en) v(xdut.pd) v(xdut.boost) v(xdut.sel3) v(xdut.sel5) v(xdut.sel7)
* maximum step 400 ns: at tt, extracted core, -43.7582 deg and 47.607 kOhm against -43.7618 deg and 47.635 kOhm
* with 200 ns, in 513 s against 562 s of CPU (scratch copies of the CI run of commit 17d1446's deck); earlier, with
* the schematic, 200 ns gave 1.2052 deg of error against 1.2050 with 100 ns
tran 100n 380u 0 400n
let alpha = time*0 + alphacs
wrdata func.txt v(p) v(n) i(vport) v(ready) alpha

* order of events from the enable at 5 us
meas tran pd_at when v(xdut.pd)=$&vhalf fall=1
meas tran boost_on_at when v(xdut.boost)=$&vhalf rise=1
meas tran boost_off_at when v(xdut.boost)=$&vhalf fall=1
meas tran ready_at when v(ready)=$&vhalf rise=1
let pd_us = (pd_at - 5u)*1e6
let boost_us = (boost_off_at - boost_on_at)*1e6
let ready_us = (ready_at - 5u)*1e6
print pd_us boost_us ready_us
meas tran ctrl_pd_v find v(xdut.pd) at=370u
meas tran ctrl_boost_v find v(xdut.boost) at=370u
meas tran ctrl_ready_v find v(ready) at=370u
meas tran ctrl_sel3_v find v(xdut.sel3) at=370u
meas tran ctrl_sel5_v find v(xdut.sel5) at=370u
meas tran ctrl_sel7_v find v(xdut.sel7) at=370u
.endc
.end
