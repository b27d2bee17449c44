yucca-phase diff: the differentiator core alone, H = v(VH)/(v(P)-v(N)) against its second-order approximant
* The core with its own bias, reference and clamps (yucca_bias, yucca_vr, yucca_pd) and its next stage on VH (the port's two
* F units, as in yucca_emu), P driven about N; alpha 0.5 (SEL5).
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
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

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* control pins held by kit buffers: on, alpha 0.5
vpdin pdin 0 0
vpdbin pdbin 0 {vdd}
vboostin boostin 0 0
vsel5in sel5in 0 {vdd}
xbpd pd pdin vdd 0 sg13g2_buf_1
xbpdb pdb pdbin vdd 0 sg13g2_buf_1
xbboost boost boostin vdd 0 sg13g2_buf_1
xbsel3 sel3 pdin vdd 0 sg13g2_buf_1
xbsel5 sel5 sel5in vdd 0 sg13g2_buf_1
xbsel7 sel7 pdin vdd 0 sg13g2_buf_1

* reference, 10 uA through 10 Mohm || 1 pF
iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p

* P driven about N (N on the common mode), 1 mV ac
vp p cm dc 0 ac 1m
vn n cm dc 0

xbias iref sel3 sel5 sel7 boost pd ibr ibc ibf ibh ibin ibl ibb ibi1 ibi2 ibbeta ibgam ibs ibo vdd 0 yucca_bias
xvr vr n pd pdb vdd 0 yucca_vr
xpd pd pdb boost ibr ibc ibf ibh ibin ibl ibb ibi1 ibi2 ibbeta ibgam vh vbp vlp vr vdd 0 yucca_pd
xdut p n vr vh vh vh vbp vlp ibh ibin ibl ibb ibi1 ibi2 ibbeta ibgam pd vdd 0 yucca_diff
* next stage: the port's F units (inputs on VH), outputs into P and N as in yucca_emu
xf1 vh vr n p ibf pd vdd 0 yucca_port
xf2 vh vr n p ibf pd vdd 0 yucca_port

.control
ac dec 40 1k 1meg
let h = v(vh)/(v(p)-v(n))
let ph = cph(h)*180/pi
* the approximant at alpha 0.5 (architecture, Principle): K = c0 = 5, b1 = 2, b0 = 0.2, c1 = 10
let x = real(frequency)/31.6e3
let ha = 5*((0.2 - x*x) + j(2*x))/((5 - x*x) + j(10*x))
let pa = cph(ha)*180/pi
let err = abs(ph - pa)
let gerr = 100*abs(mag(h)/mag(ha) - 1)
meas ac h_phase_err_deg max err from=10k to=100k
meas ac h_phase_31k6_deg find ph at=31.6k
meas ac h_gain_err_pct max gerr from=10k to=100k
let hm = mag(h)
meas ac h_mag_31k6 find hm at=31.6k
.endc
.end
