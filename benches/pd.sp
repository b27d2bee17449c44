yucca-phase pd: supply current in power-down, entered during BOOST with the clock running and IREF off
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
.include ../build/logic/yucca_ctrl_boost.sp
.include ../spice/yucca_phase.sp

* supplies: the macro, and a second logic supply switch with its sequencer on its own supply, to split the
* figure
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vcm cm 0 {vdd/2}

* The sequencer starts enabled on its rail, in BOOST with its count at 4, preset by .ic, with RST_N high:
* clocked kit cells as transistors stop ngspice at a clock edge (this bench, clocked through its wake from
* reset, stopped at 9.25 us). EN falls at 1 us, before any clock edge, and CLK runs from 1.25 us on. Digital
* inputs through 1 kohm with 2 ns edges
vclk clkin 0 pulse(0 {vdd} 1.25u 2n 2n 498n 1u)
vrst rstin 0 {vdd}
ven enin 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rclk clkin clk 1k
rrst rstin rst_n 1k
ren enin en 1k
ra1 0 alpha1 1k
ra0 0 alpha0 1k
* the route from the front end to each digital pin, 0.5 pF, as a real pin has
cwclk clk 0 0.5p
cwrst rst_n 0 0.5p
cwen en 0 0.5p
cwa1 alpha1 0 0.5p
cwa0 alpha0 0 0.5p

* reference, 10 uA through 10 Mohm || 1 pF, switched off with EN
iref 0 iref pwl(0 10u 1u 10u 1.002u 0)
rref iref 0 10meg
cref iref 0 1p

* port idle: the Norton source at zero
rsrc p cm 1meg
csrc p cm 10p
rn n cm 100

xdut p n iref en clk rst_n alpha1 alpha0 ready vdd 0 yucca_phase
xlogic en rst_n clrl lpdb lboost lacq lsel3 lsel5 lsel7 lready lpd2 lpdb2 lboost2 lacq2 lsel32 lsel52 lsel72 lready2 vlogl vddl 0 yucca_lsw
xlogicq clk clrl en alpha1 alpha0 lpd lpdb lboost lacq lsel3 lsel5 lsel7 lready vlogl 0 yucca_ctrl
* the switch preset with the sequencer: enabled, rail up, power-good and clear high, BOOST and ACQ passed to
* the emulator. From the flip-flops' preset alone the operating point failed at fast (no solution after gmin
* and source stepping)
.ic v(xdut.vlog)={vdd} v(xdut.xlsw.vok)={vdd} v(xdut.clr_n)={vdd} v(xdut.pd)=0 v(xdut.pdb)={vdd} v(xdut.boost)={vdd}
.ic v(xdut.acq)={vdd}
.ic v(vlogl)={vdd} v(xlogic.vok)={vdd} v(clrl)={vdd} v(lpd2)=0 v(lpdb2)={vdd} v(lboost2)={vdd} v(lacq2)={vdd}
* its outputs loaded as the emulator's control inputs load them
clpd lpd2 0 100f
clpdb lpdb2 0 10f
clboost lboost2 0 10f
clacq lacq2 0 10f
clsel3 lsel32 0 10f
clsel5 lsel52 0 10f
clsel7 lsel72 0 10f
clready lready2 0 10f

* KLU: one run each against the default solver gave the same figures in less time (design notes, CI time); zac
* keeps the default solver, since a mismatch sample lost its operating point with KLU
.option klu

.control
save i(vdd) i(vddl) v(ready) v(xdut.pd) v(xdut.boost) v(xdut.sel3) v(xdut.sel5) v(xdut.sel7) v(xdut.vlog)
save @n.xlogic.xhead.nsg13_hv_pmos[ids]
tran 100n 31u 0 200n
let isup = -i(vdd)
let iswitch = -i(vddl)
let ihead = abs(@n.xlogic.xhead.nsg13_hv_pmos[ids])
* read from 20 us after the power-down, once the floating bias nodes have settled
meas tran ipd avg isup from=21u to=31u
meas tran iswitchpd avg iswitch from=21u to=31u
meas tran iheadpd avg ihead from=21u to=31u
let ipd_na = ipd*1e9
* the split: the switch and its rail from the copy; the header's channel is the sequencer's domain, the
* rest of the copy (gates, power-good, junctions) the always-on part; the analog part is the remainder
let ipd_seq_na = iheadpd*1e9
let ipd_aon_na = (iswitchpd - iheadpd)*1e9
let ipd_analog_na = (ipd - iswitchpd)*1e9
print ipd_na ipd_analog_na ipd_seq_na ipd_aon_na
meas tran vlog_v find v(xdut.vlog) at=26u
meas tran ctrl_pd_v find v(xdut.pd) at=26u
meas tran ctrl_boost_v find v(xdut.boost) at=26u
meas tran ctrl_ready_v find v(ready) at=26u
meas tran boost_seen_v find v(xdut.boost) at=0.9u
.endc
.end
