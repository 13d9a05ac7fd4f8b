// TAMPS code mux and test sequencer.
// In normal mode (TEST low) CODE drives the DAC tree straight through. TEST high with PD low enables the
// follower at once and puts the test count on the tree, starting at code 0. The count's reset is released on the
// fourth rising TCLK edge, so it first moves on the fifth. Each further edge steps one code up to 31, the next
// one switches the follower from VCTL to VDET, and later edges hold there. STARTUP, high from the bias block
// until its reference runs, also holds the count in reset, so a part powered up with TEST already high starts at
// code 0 with the follower on VCTL.
module tamps_seq (
  input  logic [4:0] CODE,
  input  logic       TEST,
  input  logic       TCLK,
  input  logic       PD,
  input  logic       STARTUP,
  output logic [4:0] D,
  output logic [4:0] DB,
  output logic       TEN,
  output logic       TENB,
  output logic       SEL,
  output logic       SELB,
  output logic       PDB,
  output logic       PDI
);

  // ATEST overshoots code 0 after test entry and takes about 1.4 us to settle at slow_cold, so code 0 is
  // held for four TCLK periods rather than the two that a synchroniser alone would give.
  localparam int HOLD_EDGES = 4;

  logic [HOLD_EDGES-1:0] release_sync;
  logic       clock;
  logic [4:0] count;
  logic       detector;
  logic       run;

  // power-down pair and follower enable
  assign PDB  = ~PD;
  assign PDI  = ~PDB;
  assign TEN  = TEST & PDB;
  assign TENB = ~TEN;
  assign run  = TEN & ~STARTUP;

  // The flops are clocked through one kit buffer. Straight from the pad's 1 ns edge they switched at
  // different points of the edge in the transistor-level transient, and the count skipped codes.
  sg13g2_buf_8 clock_buffer (.A(TCLK), .X(clock));

  // reset released on the fourth TCLK edge
  always_ff @(posedge clock or negedge run)
    if (!run) release_sync <= '0;
    else      release_sync <= {release_sync[HOLD_EDGES-2:0], 1'b1};

  // test count, then the detector
  always_ff @(posedge clock or negedge release_sync[HOLD_EDGES-1])
    if (!release_sync[HOLD_EDGES-1]) begin
      count    <= 5'd0;
      detector <= 1'b0;
    end else if (count != 5'd31) begin
      count <= count + 5'd1;
    end else begin
      detector <= 1'b1;
    end

  // tree levels and mux select
  assign D    = TEN ? count : CODE;
  assign DB   = ~D;
  assign SEL  = TEN & ~detector;
  assign SELB = ~SEL;

endmodule
