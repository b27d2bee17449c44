yucca-phase thd: port voltage distortion at 1 uA peak, 31.6 kHz
.param vdd=1.2 alpha=0.5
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

* port drive: 1 uA peak at 31.6 kHz from a Norton source 1 Mohm || 10 pF
isrc cm src dc 0 sin(0 1u 31.6k)
rsrc src cm 1meg
csrc src cm 10p
vport src p 0
vnret n nret 0
rn nret cm 100

xdut p n iref pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_emu

* the operating point starts from the design's own settled state, as zac's
.include ../build/nodeset/xdut.inc

* the default solver: with KLU the operating point at slow failed (thd) or the wake stopped with 'timestep too
* small' (func), extracted core, once the element had VR

.control
set wr_singlescale
set wr_vecnames
save v(p) v(n)
* maximum step 200 ns: at fast -45.285 dBc against -45.273 with 100 ns, in 130 s against 283 s of CPU
tran 100n 570u 0 200n
wrdata thd.txt v(p) v(n)
.endc
.end
