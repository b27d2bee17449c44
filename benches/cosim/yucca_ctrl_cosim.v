`timescale 1ns/10ps

// the sequencer's gate netlist as d_cosim sees it: scalar ports, inputs first. RAIL is high while VLOG is
// above retention; below it every register is unknown (the cell models read RAIL) and the outputs are
// unknown, and the clock is held low
module yucca_ctrl_cosim (
  input  CLK,
  input  CLR_N,
  input  EN,
  input  ALPHA1,
  input  ALPHA0,
  input  RAIL,
  output PD,
  output PDB,
  output BOOST,
  output ACQ,
  output SEL3,
  output SEL5,
  output SEL7,
  output READY
);

  wire clk_rail = CLK & RAIL;
  wire pd, pdb, boost, acq, sel3, sel5, sel7, ready;

  yucca_ctrl u_ctrl (
    .CLK(clk_rail), .CLR_N(CLR_N), .EN(EN), .ALPHA1(ALPHA1), .ALPHA0(ALPHA0),
    .PD(pd), .PDB(pdb), .BOOST(boost), .ACQ(acq), .SEL3(sel3), .SEL5(sel5), .SEL7(sel7), .READY(ready)
  );

  assign {PD, PDB, BOOST, ACQ, SEL3, SEL5, SEL7, READY} = RAIL === 1'b1 ? {pd, pdb, boost, acq, sel3, sel5, sel7, ready} : 8'bx;

endmodule
