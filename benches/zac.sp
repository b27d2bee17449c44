yucca-phase zac: impedance of the emulator, current-driven into P, N on the common-mode source
.param vdd=1.2 alpha=0.5
.csparam alphacs={alpha}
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

.include emu_pins.inc
xref iref bench_iref

* port drive: Norton source 1 Mohm || 10 pF into P; N returns to the common mode through 100 ohm
isrc cm src dc 0 ac 1u
rsrc src cm 1meg
csrc src cm 10p
vport src p 0
vnret n nret 0
rn nret cm 100

xdut p n iref pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_emu

* the operating point starts from the design's own settled state at the corner and ALPHA code, as nodesets (make
* nodesets writes the state, make build the nodesets): by dynamic gmin stepping zac's took 2,466 Newton iterations,
* 55 of the run's 57 s (slow, sample 8, extracted core); from the state, 9 to 16. It is solved in full from there
.include ../build/nodeset/xdut.inc

* keepopinfo keeps the operating point that the AC analysis solves as a plot of its own (op1), from which the
* states' DC against VR is printed: a separate op solved the same point again (by gmin stepping, about 20 s)
.option keepopinfo

.control
ac dec 40 1k 10meg
let vh_mv = 1000*(op1.v(xdut.vh)-op1.v(xdut.vr))
let vbp_mv = 1000*(op1.v(xdut.vbp)-op1.v(xdut.vr))
let vlp_mv = 1000*(op1.v(xdut.vlp)-op1.v(xdut.vr))
let vp_mv = 1000*(op1.v(p)-op1.v(n))
let vr_mv = 1000*(op1.v(xdut.vr)-op1.v(n))
* the DC servo: the residual v(P) - v(N) that it leaves (servo_offset) and the current it pushes into P (its
* capture is sized against the largest of these)
let servo_offset_mv = abs(vp_mv)
let servo_ua = 1e6*op1.i(v.xdut.xcore.vsrv)
print vh_mv vbp_mv vlp_mv vp_mv vr_mv servo_offset_mv servo_ua
let z = (v(p)-v(n))/i(vport)
let ph = cph(z)*180/pi
let err = abs(ph + 90*alphacs)
let zk = mag(z)/1000
let floatpct = 100*mag(i(vnret)-i(vport))/mag(i(vport))
meas ac phase_err_deg max err from=10k to=100k
meas ac zmag_kohm find zk at=31.6k
meas ac phase_10k_deg find ph at=10k
meas ac phase_31k6_deg find ph at=31.6k
meas ac phase_100k_deg find ph at=100k
meas ac float_err_pct max floatpct from=10k to=100k
* the DC servo's own admittance in band: its current into P over v(P) - v(N), against the element's, at 10 kHz
let yservo = i(v.xdut.xcore.vsrv)/(v(p)-v(n))
let ypct = 100*mag(yservo)/mag(i(vport)/(v(p)-v(n)))
meas ac servo_y10k_pct find ypct at=10k
* |Z| and its phase against frequency, for the main job's table
set wr_singlescale wr_vecnames
wrdata impedance.txt zk ph
.endc
.end
