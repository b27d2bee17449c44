* the sequencer for long transients: its gate netlist in Icarus under d_cosim, between the pin nets and
* the macro's output drivers, which stay transistors; same ports as the transistor netlist
.subckt yucca_ctrl CLK RST_N EN ALPHA1 ALPHA0 PD PDB BOOST SEL3 SEL5 SEL7 READY VDD VSS

* input pins loaded as the cells load them (the kit's Liberty, typical); CLK is left bare, see the benches
crst RST_N VSS 2.5f ; and2 input
cen EN VSS 4.8f ; and2 input and the clock gate's GATE
ca1 ALPHA1 VSS 1.4f ; flip-flop D
ca0 ALPHA0 VSS 1.4f ; flip-flop D

* one threshold at mid-supply, so that an edge never reads as unknown
.model yucca_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model yucca_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/yucca_ctrl.vvp"]
.model yucca_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

ain [CLK RST_N EN ALPHA1 ALPHA0] [dclk drst den dal1 dal0] yucca_ctrl_in
alogic [dclk drst den dal1 dal0] [dpd dpdb dboost dsel3 dsel5 dsel7 dready] yucca_ctrl_logic
aout [dpd dpdb dboost dsel3 dsel5 dsel7 dready] [PD PDB BOOST SEL3 SEL5 SEL7 READY] yucca_ctrl_out
.ends yucca_ctrl
