// TAMPS code mux and test sequencer.
// In normal mode (TEST low) CODE drives the DAC tree straight through. TEST high with PD low enables the
// follower at once and puts the test count on the tree, starting at code 0; the count is held in reset until
// the second rising TCLK edge, so it first moves on the third. Each further edge steps one code up to 31, the
// next one switches the follower from VCTL to VDET, and later edges hold there.
module tamps_seq (
  input  logic [4:0] CODE,
  input  logic       TEST,
  input  logic       TCLK,
  input  logic       PD,
  output logic [4:0] D,
  output logic [4:0] DB,
  output logic       TEN,
  output logic       TENB,
  output logic       SEL,
  output logic       SELB,
  output logic       PDB,
  output logic       PDI
);

  logic [1:0] release_sync;
  logic [4:0] count;
  logic       detector;

  // power-down pair and follower enable
  assign PDB  = ~PD;
  assign PDI  = ~PDB;
  assign TEN  = TEST & PDB;
  assign TENB = ~TEN;

  // reset released on the second TCLK edge
  always_ff @(posedge TCLK or negedge TEN)
    if (!TEN) release_sync <= 2'b00;
    else      release_sync <= {release_sync[0], 1'b1};

  // test count, then the detector
  always_ff @(posedge TCLK or negedge release_sync[1])
    if (!release_sync[1]) begin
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
