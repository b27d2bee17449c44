* yucca_phase: the macro, analog emulator, sequencer on its switched rail, and the logic supply switch

.subckt yucca_phase P N IREF EN CLK RST_N ALPHA1 ALPHA0 READY VDD VSS
xctrl  CLK clr_n EN ALPHA1 ALPHA0 pdl pdbl boostl acql sel3l sel5l sel7l readyl vlog VSS yucca_ctrl
xlsw   EN RST_N clr_n pdbl boostl acql sel3l sel5l sel7l readyl PD PDB BOOST ACQ SEL3 SEL5 SEL7 READY vlog VDD VSS yucca_lsw
xemu   P N IREF PD PDB BOOST ACQ SEL3 SEL5 SEL7 VDD VSS yucca_emu
.ends yucca_phase
