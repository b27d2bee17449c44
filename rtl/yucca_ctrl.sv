// yucca_ctrl: power-down sequencer and alpha decoder of yucca-phase.
// CLK is gated by raw EN in the kit's integrated clock gate, so nothing
// toggles while EN = 0. EN passes a two-stage synchroniser that CLR_N clears
// at once; its output en_s clears every other register. CLR_N is
// EN & RST_N & vlog_ok, formed on VDD by the logic supply switch, so the
// clear is low while the switched rail rises.
// On en_s = 1: PD falls, BOOST is high for 8 cycles, ACQ (the DC servo's
// acquisition) until the count reaches 192, READY rises 256 cycles after
// en_s rose; ACQ is low otherwise and in power-down. ALPHA is synchronised
// and decoded to one-hot SEL; a change while on restarts BOOST, ACQ and the
// count and drops READY.

module yucca_ctrl (
  input  logic CLK,
  input  logic CLR_N,
  input  logic EN,
  input  logic ALPHA1,
  input  logic ALPHA0,
  output logic PD,
  output logic PDB,
  output logic BOOST,
  output logic ACQ,
  output logic SEL3,
  output logic SEL5,
  output logic SEL7,
  output logic READY
);

  localparam int BOOST_CYCLES = 8;
  localparam int ACQ_CYCLES   = 192;
  localparam int READY_CYCLES = 256;

  // clock gate: the first cell after the CLK pin, enabled by raw EN
  logic gclk;
  sg13g2_lgcp_1 u_cg (.GCLK(gclk), .CLK(CLK), .GATE(EN));

  // enable synchroniser, cleared at once by CLR_N
  logic sync_clr_n;
  logic en_m, en_s;
  assign sync_clr_n = CLR_N;

  always @(posedge gclk or negedge sync_clr_n) begin
    if (!sync_clr_n) begin
      en_m <= 1'b0;
      en_s <= 1'b0;
    end else begin
      en_m <= 1'b1;
      en_s <= en_m;
    end
  end

`ifndef SYNTHESIS
  // a clear that is already low at time 0 makes no edge in simulation: apply it once
  initial #0 if (sync_clr_n === 1'b0) begin
    en_m = 1'b0;
    en_s = 1'b0;
  end
`endif

  // alpha synchroniser (cleared to 00, which decodes to alpha 0.5)
  logic [1:0] alpha_m, alpha_s;

  always_ff @(posedge gclk or negedge en_s) begin
    if (!en_s) begin
      alpha_m <= 2'b00;
      alpha_s <= 2'b00;
    end else begin
      alpha_m <= {ALPHA1, ALPHA0};
      alpha_s <= alpha_m;
    end
  end

  // one-hot decode: 01 -> 0.3, 10 -> 0.7, 00 and 11 -> 0.5
  logic want3, want5, want7;
  assign want3 = (alpha_s == 2'b01);
  assign want7 = (alpha_s == 2'b10);
  assign want5 = !(want3 || want7);

  // SEL registers; SEL5 is held inverted so that the cleared state is one-hot 0.5
  logic sel3_q, sel5_n_q, sel7_q;
  logic live_q;       // set once the SEL registers hold the first real sample
  logic mismatch, restart;
  assign mismatch = (want3 != sel3_q) || (want5 == sel5_n_q) || (want7 != sel7_q);
  assign restart  = mismatch && live_q;

  always_ff @(posedge gclk or negedge en_s) begin
    if (!en_s) begin
      sel3_q   <= 1'b0;
      sel5_n_q <= 1'b0;
      sel7_q   <= 1'b0;
    end else begin
      sel3_q   <= want3;
      sel5_n_q <= !want5;
      sel7_q   <= want7;
    end
  end

  // wake count: cnt = n at the n-th edge after en_s rose (or after a restart)
  logic [7:0] cnt;
  logic boost_done_q, acq_done_q, ready_q;

  always_ff @(posedge gclk or negedge en_s) begin
    if (!en_s) begin
      cnt          <= '0;
      boost_done_q <= 1'b0;
      acq_done_q   <= 1'b0;
      ready_q      <= 1'b0;
      live_q       <= 1'b0;
    end else if (restart) begin
      cnt          <= '0;
      boost_done_q <= 1'b0;
      acq_done_q   <= 1'b0;
      ready_q      <= 1'b0;
    end else begin
      if (!ready_q) cnt <= cnt + 8'd1;
      if (cnt == 8'(BOOST_CYCLES - 1)) boost_done_q <= 1'b1;
      if (cnt == 8'(ACQ_CYCLES - 1)) acq_done_q <= 1'b1;
      if (cnt == 8'(READY_CYCLES - 1)) ready_q <= 1'b1;
      if (cnt == 8'd2) live_q <= 1'b1;
    end
  end

  assign PD    = !en_s;
  assign PDB   = en_s;
  assign BOOST = en_s && !boost_done_q;
  assign ACQ   = en_s && !acq_done_q;
  assign SEL3  = sel3_q;
  assign SEL5  = !sel5_n_q;
  assign SEL7  = sel7_q;
  assign READY = ready_q;

endmodule

`ifdef SYNTHESIS
// synthesis: the kit's integrated clock gate stays a black box, mapped to the Liberty cell
(* blackbox *)
module sg13g2_lgcp_1 (
  output logic GCLK,
  input  logic CLK,
  input  logic GATE
);
endmodule
`else
// simulation model of the kit's integrated clock gate (latch open while CLK is low)
module sg13g2_lgcp_1 (
  output logic GCLK,
  input  logic CLK,
  input  logic GATE
);
  logic gate_l;
  always_latch begin
    if (!CLK) gate_l = GATE;
  end
  assign GCLK = CLK & gate_l;
endmodule
`endif
