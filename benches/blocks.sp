yucca-phase blocks: the port stage's net conductance, the port OTA's gm and the integrator-to-port gm ratio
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
.include ../spice/yucca_emu.sp

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* control pins held by kit buffers, ALPHA 0.5
vpdin pdin 0 0
vpdbin pdbin 0 {vdd}
vboostin boostin 0 0
vselin selin 0 {vdd}
xbpd pd pdin vdd 0 sg13g2_buf_1
xbpdb pdb pdbin vdd 0 sg13g2_buf_1
xbboost boost boostin vdd 0 sg13g2_buf_1
xbsel3 sel3 pdin vdd 0 sg13g2_buf_1
xbsel5 sel5 selin vdd 0 sg13g2_buf_1
xbsel7 sel7 pdin vdd 0 sg13g2_buf_1

* the macro's bias and clamps, 10 uA reference through 10 Mohm || 1 pF
iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p
xbias iref sel3 sel5 sel7 boost pd ibr ibc ibf ibh ibin ibl ibb ibi1 ibi2 ibbeta ibgam ibs ibo vdd 0 yucca_bias
xpd pd pdb boost ibr ibc ibf ibh ibin ibl ibb ibi1 ibi2 ibbeta ibgam cm cm cm cm vdd 0 yucca_pd

* port stage: P with its sense line, and F's input, each swept about N in turn
vpg pg cm dc 0
vvh vh cm dc 0
xg pg pg cm cm vh ibr ibc ibf pd vdd 0 yucca_ports

* band-pass integrator unit on its own line, output held
vin1 in1 cm dc 0
vout1 out1 cm dc 0
xi1 in1 cm out1 ibi1 pd vdd 0 yucca_ota

.control
dc vpg -10m 10m 10m
let port_g_us = -(i(vpg)[2]-i(vpg)[0])/20m*1e6
print port_g_us
dc vvh -10m 10m 10m
let gm_port_us = -(i(vpg)[2]-i(vpg)[0])/20m*1e6
print gm_port_us
dc vin1 -10m 10m 10m
let gm_int_us = (i(vout1)[2]-i(vout1)[0])/20m*1e6
let gm_ratio = gm_int_us/dc2.gm_port_us
print gm_int_us gm_ratio
.endc
.end
