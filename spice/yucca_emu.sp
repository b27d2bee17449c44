* yucca_emu: the analog emulator, wiring only

* port stage: i(P) = gR*v - gC*v + gF*(VH-VR), the same current out of N; R and C sense P - N and cancel at
* any equal value, F senses VH against the internal reference
.subckt yucca_ports P PS N VR VH IBR IBC IBF PD VDD VSS
xr1    PS   N    N    P    IBR  PD VDD VSS yucca_port
xr2    PS   N    N    P    IBR  PD VDD VSS yucca_port
xc1    PS   N    P    N    IBC  PD VDD VSS yucca_port
xc2    PS   N    P    N    IBC  PD VDD VSS yucca_port
xf1    VH   VR   N    P    IBF  PD VDD VSS yucca_port
xf2    VH   VR   N    P    IBF  PD VDD VSS yucca_port

* estimated wire loads
cwp    P    VSS  20f
cwn    N    VSS  20f
.ends yucca_ports

* PS is P's sense line to the element, PSS P's sense line to the DC servo, and VHI, VHR are VH's: one net each
* in the macro, kept apart here so that a loop can be opened on its sense line; the states VBP and VLP and the reference VR are pins so that a
* bench can hold or read them
.subckt yucca_core P PS PSS N VR VH VHI VHR VBP VLP IREF PD PDB BOOST ACQ SEL3 SEL5 SEL7 VDD VSS
xbias  IREF SEL3 SEL5 SEL7 BOOST PD IBR IBC IBF IBH IBIN IBL IBB IBI1 IBI2 IBBETA IBGAM IBS IBO VDD VSS yucca_bias
xvr    VR N PD PDB VDD VSS yucca_vr
xpd    PD PDB BOOST IBR IBC IBF IBH IBIN IBL IBB IBI1 IBI2 IBBETA IBGAM VH VBP VLP VR VDD VSS yucca_pd
xdiff  PS N VR VH VHI VHR VBP VLP IBH IBIN IBL IBB IBI1 IBI2 IBBETA IBGAM PD VDD VSS yucca_diff
xports P PS N VR VH IBR IBC IBF PD VDD VSS yucca_ports

* the DC servo: holds v(P) - v(N) below the band; ACQ raises its gain during the wake-up. vsrv reads its current
* into P (0 V: the benches print it)
xservo psrv PSS N VR ACQ IBS IBO PD PDB VDD VSS yucca_servo
vsrv   psrv P 0

* estimated wire loads
cwvr   VR   VSS  50f
cwacq  ACQ  VSS  5f
.ends yucca_core

.subckt yucca_emu P N IREF PD PDB BOOST ACQ SEL3 SEL5 SEL7 VDD VSS
xcore  P P P N vr VH VH VH VBP VLP IREF PD PDB BOOST ACQ SEL3 SEL5 SEL7 VDD VSS yucca_core
.ends yucca_emu
