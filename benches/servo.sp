yucca-phase servo: the DC servo alone, ideal VR, ideal bias currents, P and N on DC sources around vdd/2
* run by `make servo CORNER=C` through `signoff sim benches/servo.toml`, which supplies each corner's models,
* vdd and temperature (tt 1.2 V 27 C; slow ss wcs 1.14 V -10 C; fast ff bcs 1.32 V 85 C)
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/yucca_servo.sp

* supply, reference and the bias currents that the bias block will give (from VDD, so the supply current holds them)
vvdd vdd 0 {vdd}
vvr vr 0 {vdd/2}
ibs vdd ibs dc 20n
ibo vdd ibo dc 0.3u

* P and N on vdd/2; i(vp) is the servo's current into P, i(vn) into N
vp p 0 dc {vdd/2} ac 0
vn n 0 dc {vdd/2} ac 0

* control levels from 0/1 sources
vacqc acqc 0 0
vpdc pdc 0 0
bacq acq 0 v={vdd}*v(acqc)
* ACQB is made inside the servo
bpd pd 0 v={vdd}*v(pdc)
bpdb pdb 0 v={vdd}*(1-v(pdc))

* the integrator's nodes held: sa at vr (+ dsx) through rf and lf, sb at vr through rfb and lfb; at DC always, in
* AC too while lf and lfb are small (gm runs), free while they are 1e12 H (the admittance run, Cs in place); rf and
* rfb open them in power-down. The sense OTA's current is that into sa's hold less that into sb's
vsxf f 0 {vdd/2}
vdsx f2 f 0
rf f2 f3 1m
lf f3 xdut.sa 1e-9
vsxb fb 0 {vdd/2}
rfb fb fb3 1m
lfb fb3 xdut.sb 1e-9

xdut p p n vr acq ibs ibo pd pdb vdd 0 yucca_servo

.control
* the sense OTA's own offset: the current into the holds at vr with P on N, over its gm below
op
let isx0 = i(vsxf) - i(vsxb)
set isx0 = $&isx0
* gm of the sense OTA, settled (ACQ = 0) and in acquisition: sa and sb held, P driven, current into the holds
alter @vp[acmag] = 1
ac lin 1 1 1
let gm_s_settled_ns = 1e9*abs(i(vsxf) - i(vsxb))
echo "gm_s_settled_ns = $&gm_s_settled_ns"
let offset_sys_mv = 1e3*abs($isx0)/abs(i(vsxf) - i(vsxb))
let offset_set_mv = 1e3*$isx0/abs(i(vsxf) - i(vsxb))
echo "offset_set_mv = $&offset_set_mv"
echo "offset_sys_mv = $&offset_sys_mv"
* P's own conductance and capacitance with sa and sb held (the loop cut): they belong to the port's rows
let gp_ns = -1e9*real(i(vp))
echo "gp_ns = $&gp_ns"
ac lin 1 10k 10k
let yh_re = -real(i(vp))
let yh_im = -imag(i(vp))
set yh_re = $&yh_re
set yh_im = $&yh_im
let cp_ff = 1e15*yh_im/(2*pi*10k)
echo "cp_ff = $&cp_ff"
alter @vacqc[dc] = 1
op
let isx1 = i(vsxf) - i(vsxb)
set isx1 = $&isx1
ac lin 1 1 1
let gm_s_acq_ns = 1e9*abs(i(vsxf) - i(vsxb))
echo "gm_s_acq_ns = $&gm_s_acq_ns"
* the same in acquisition, and the step between the two that ACQ's fall leaves for the settled loop
let offset_acq_mv = 1e3*$isx1/abs(i(vsxf) - i(vsxb))
echo "offset_acq_mv = $&offset_acq_mv"
alter @vacqc[dc] = 0
* gm of the output unit: sa driven against sb, current into P and out of N
alter @vp[acmag] = 0
alter @vsxf[acmag] = 1
ac lin 1 1 1
let gm_o_us = 1e6*real(i(vp))
echo "gm_o_us = $&gm_o_us"
let gm_on_us = -1e6*real(i(vn))
echo "gm_on_us = $&gm_on_us"
* the admittance at 10 kHz, settled, Cs in place: sa and sb free above a few uHz, N held, P driven; and its curve
alter @vsxf[acmag] = 0
alter @vp[acmag] = 1
alter @lf[inductance] = 1e12
alter @lfb[inductance] = 1e12
ac lin 1 10k 10k
* y10k_ns: the servo's own admittance, the loop's part (free less held) plus P's conductance; P's capacitance is
* left to the port capacitance row. yall10k_ns: everything that P sees, as read
let yall10k_ns = 1e9*abs(i(vp))
echo "yall10k_ns = $&yall10k_ns"
let yl = -i(vp) - ($yh_re + j($yh_im))
let y10k_ns = 1e9*abs(yl + $yh_re)
echo "y10k_ns = $&y10k_ns"
let y10k_loop_ns = 1e9*abs(yl)
echo "y10k_loop_ns = $&y10k_loop_ns"
let y10k_deg = 180/pi*cph(yl + $yh_re)
echo "y10k_deg = $&y10k_deg"
ac dec 10 10 1meg
wrdata servo_y.txt 1e9*abs(i(vp)) 180/pi*cph(i(vp))
alter @vp[acmag] = 0
alter @lf[inductance] = 1e-9
alter @lfb[inductance] = 1e-9
* capture: sa held at vr + 0.5 V and vr - 0.5 V against sb at vr, the current into P and out of N
alter @vdsx[dc] = 0.5
op
let cap_p_hi = 1e6*i(vp)
set cap_p_hi = $&cap_p_hi
let cap_n_hi = -1e6*i(vn)
set cap_n_hi = $&cap_n_hi
alter @vdsx[dc] = -0.5
op
let cap_p_lo = 1e6*i(vp)
set cap_p_lo = $&cap_p_lo
let cap_n_lo = -1e6*i(vn)
set cap_n_lo = $&cap_n_lo
echo "capture_p_ua = $cap_p_hi $cap_p_lo"
echo "capture_n_ua = $cap_n_hi $cap_n_lo"
let ahi = abs($cap_p_hi)
let alo = abs($cap_p_lo)
let capture_ua = (ahi + alo - abs(ahi - alo))/2
echo "capture_ua = $&capture_ua"
alter @vdsx[dc] = 0
* standing supply current, settled and in acquisition (the two bias currents included)
op
let standing_ua = -1e6*i(vvdd)
echo "standing_ua = $&standing_ua"
alter @vacqc[dc] = 1
op
let standing_acq_ua = -1e6*i(vvdd)
echo "standing_acq_ua = $&standing_acq_ua"
alter @vacqc[dc] = 0
* power-down: bias currents off (the bias block opens them), sa and sb let go, each Cs on its clamp
alter @vpdc[dc] = 1
alter @ibs[dc] = 0
alter @ibo[dc] = 0
alter @rf[resistance] = 1e15
alter @rfb[resistance] = 1e15
op
let pd_leak_na = -1e9*i(vvdd)
echo "pd_leak_na = $&pd_leak_na"
let pd_ip_pa = 1e12*i(vp)
echo "pd_ip_pa = $&pd_ip_pa"
let pd_in_pa = 1e12*i(vn)
echo "pd_in_pa = $&pd_in_pa"
let pd_sc_mv = 1000*(v(xdut.sc) - v(vr))
echo "pd_sc_mv = $&pd_sc_mv"
let pd_sb_mv = 1000*(v(xdut.sb) - v(vr))
echo "pd_sb_mv = $&pd_sb_mv"

.endc
.end
