* yucca_phase: the macro, analog emulator and sequencer

.subckt yucca_phase P N IREF EN CLK RST_N ALPHA1 ALPHA0 READY VDD VSS
xctrl  CLK RST_N EN ALPHA1 ALPHA0 pdl pdbl boostl sel3l sel5l sel7l readyl VDD VSS yucca_ctrl
xdrv   pdl pdbl boostl sel3l sel5l sel7l readyl PD PDB BOOST SEL3 SEL5 SEL7 READY VDD VSS yucca_drv
xemu   P N IREF PD PDB BOOST SEL3 SEL5 SEL7 VDD VSS yucca_emu
.ends yucca_phase
