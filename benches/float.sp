yucca-phase float: the element driven forward, reversed and balanced, each emulator with its own reference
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

* forward, as zac: the Norton source 1 Mohm || 10 pF into P, N to the common mode through 100 ohm
xreff ireff bench_iref
isrcf cm srcf dc 0 ac 1u
rsrcf srcf cm 1meg
csrcf srcf cm 10p
vportf srcf pf 0
rnf nf cm 100
xfwd pf nf ireff pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_emu

* reversed: the same source into N, P to the common mode through 100 ohm
xrefr irefr bench_iref
isrcr cm srcr dc 0 ac 1u
rsrcr srcr cm 1meg
csrcr srcr cm 10p
vportr srcr nr 0
rpr pr cm 100
xrev pr nr irefr pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_emu

* balanced: the source across P and N, each terminal to the common mode through 2 Mohm, so both move
xrefb irefb bench_iref
isrcb snb spb dc 0 ac 1u
rsrcb spb snb 1meg
csrcb spb snb 10p
rspb spb cm 2meg
rsnb snb cm 2meg
vportb spb pb 0
vnretb nb snb 0
xbal pb nb irefb pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_emu

* each copy's operating point starts from the design's own settled state, as zac's
.include ../build/nodeset/xfwd.inc
.include ../build/nodeset/xrev.inc
.include ../build/nodeset/xbal.inc

.control
ac dec 40 1k 1meg
* Z = v(P,N) over the current into P: into P's pin for the forward and balanced drives, out of P's for the
* reversed one, whose current goes into N
let zf = (v(pf)-v(nf))/i(vportf)
let zr = (v(nr)-v(pr))/i(vportr)
let zb = (v(pb)-v(nb))/i(vportb)
let errf = abs(cph(zf)*180/pi + 90*alphacs)
let errr = abs(cph(zr)*180/pi + 90*alphacs)
let errb = abs(cph(zb)*180/pi + 90*alphacs)
let zfk = mag(zf)/1000
let zrk = mag(zr)/1000
let zbk = mag(zb)/1000
meas ac fwd_phase_err_deg max errf from=10k to=100k
meas ac rev_phase_err_deg max errr from=10k to=100k
meas ac bal_phase_err_deg max errb from=10k to=100k
meas ac fwd_zmag_kohm find zfk at=31.6k
meas ac rev_zmag_kohm find zrk at=31.6k
meas ac bal_zmag_kohm find zbk at=31.6k
let rev_zmag_dev_pct = 100*abs(rev_zmag_kohm/fwd_zmag_kohm - 1)
let bal_zmag_dev_pct = 100*abs(bal_zmag_kohm/fwd_zmag_kohm - 1)
print rev_zmag_dev_pct bal_zmag_dev_pct
.endc
.end
