* the sequencer for long transients: its gate netlist in Icarus under d_cosim, between the pin nets and the
* always-on gates of the logic supply switch, which stay transistors; same ports as the transistor netlist.
* VLOG (the VDD port here) carries the gates as transistors held static, so the rail's rise, decay,
* capacitance and leakage are those of the real sequencer
.subckt yucca_ctrl CLK CLR_N EN ALPHA1 ALPHA0 PD PDB BOOST ACQ SEL3 SEL5 SEL7 READY VDD VSS
xheld VDD VSS yucca_ctrl_held

* input pins loaded as the cells load them (the kit's Liberty, typical); CLK is left bare, see the benches
cclr CLR_N VSS 10.2f ; two flip-flop resets
cen EN VSS 2.3f ; the clock gate's GATE
ca1 ALPHA1 VSS 1.4f ; flip-flop D
ca0 ALPHA0 VSS 1.4f ; flip-flop D

* one threshold at mid-supply, so that an edge never reads as unknown. The rail's bridge reads VLOG against
* retention, taken as half the supply: below it every register is unknown
.model yucca_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model yucca_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/yucca_ctrl.vvp"]
.model yucca_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

ain [CLK CLR_N EN ALPHA1 ALPHA0 VDD] [dclk dclr den dal1 dal0 drail] yucca_ctrl_in
alogic [dclk dclr den dal1 dal0 drail] [dpd dpdb dboost dacq dsel3 dsel5 dsel7 dready] yucca_ctrl_logic
aout [dpd dpdb dboost dacq dsel3 dsel5 dsel7 dready] [PD PDB BOOST ACQ SEL3 SEL5 SEL7 READY] yucca_ctrl_out
.ends yucca_ctrl
