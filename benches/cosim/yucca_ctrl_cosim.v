`timescale 1ns/10ps

// the sequencer's gate netlist as d_cosim sees it: scalar ports, inputs first
module yucca_ctrl_cosim (
  input  CLK,
  input  RST_N,
  input  EN,
  input  ALPHA1,
  input  ALPHA0,
  output PD,
  output PDB,
  output BOOST,
  output SEL3,
  output SEL5,
  output SEL7,
  output READY
);

  yucca_ctrl u_ctrl (
    .CLK(CLK), .RST_N(RST_N), .EN(EN), .ALPHA1(ALPHA1), .ALPHA0(ALPHA0),
    .PD(PD), .PDB(PDB), .BOOST(BOOST), .SEL3(SEL3), .SEL5(SEL5), .SEL7(SEL7), .READY(READY)
  );

endmodule
