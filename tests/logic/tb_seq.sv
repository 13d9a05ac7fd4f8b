// Self-checking testbench of tamps_seq
`timescale 1ns/10ps
module tb_seq;

  localparam real PERIOD = 600.0;
  localparam int HOLD_EDGES = 4;

  logic [4:0] code = 5'd0;
  logic test = 1'b1, tclk = 1'b0, pd = 1'b0, startup = 1'bx;
  wire  [4:0] d, db;
  wire  ten, tenb, sel, selb, pdb, pdi;
  int   failures = 0, checks = 0;

  tamps_seq dut (
    .CODE(code), .TEST(test), .TCLK(tclk), .PD(pd), .STARTUP(startup),
    .D(d), .DB(db), .TEN(ten), .TENB(tenb), .SEL(sel), .SELB(selb), .PDB(pdb), .PDI(pdi)
  );

  // every output against the expected tree code, enable and select
  task automatic expect_state(input logic [4:0] level, input logic enable, input logic select, input string where);
    logic [17:0] got, want;
    got  = {d, db, ten, tenb, sel, selb, pdb, pdi};
    want = {level, ~level, enable, ~enable, select, ~select, ~pd, pd};
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s at %0t: got D=%b DB=%b TEN=%b TENB=%b SEL=%b SELB=%b PDB=%b PDI=%b", where, $time,
               d, db, ten, tenb, sel, selb, pdb, pdi);
      $display("     expected D=%b TEN=%b SEL=%b", level, enable, select);
    end
  endtask

  // one rising edge, checked half a period later
  task automatic clock;
    #(PERIOD / 2) tclk = 1'b1;
    #(PERIOD / 2) tclk = 1'b0;
  endtask

  task automatic enter_test(input logic [4:0] normal_code);
    code = normal_code;
    #(PERIOD / 4) test = 1'b1;
    #1 expect_state(5'd0, 1'b1, 1'b1, "test entry");
  endtask

  // held edges, codes 1 to 31, then the detector
  task automatic whole_sequence;
    for (int edge_count = 1; edge_count <= HOLD_EDGES; edge_count++) begin
      clock();
      expect_state(5'd0, 1'b1, 1'b1, $sformatf("held edge %0d", edge_count));
    end
    for (int level = 1; level <= 31; level++) begin
      clock();
      expect_state(5'(level), 1'b1, 1'b1, $sformatf("test code %0d", level));
    end
    for (int extra = 0; extra < 3; extra++) begin
      clock();
      expect_state(5'd31, 1'b1, 1'b0, "detector select");
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up with TEST already high: the bias block's start-up flag resets the count
    #1 startup = 1'b1;
    #50 startup = 1'b0;
    #1 expect_state(5'd0, 1'b1, 1'b1, "power-up in test mode");
    whole_sequence();
    test = 1'b0;

    // normal mode, every code, with TCLK running
    for (int level = 0; level < 32; level++) begin
      code = 5'(level);
      #10 expect_state(5'(level), 1'b0, 1'b0, $sformatf("normal code %0d", level));
      clock();
      expect_state(5'(level), 1'b0, 1'b0, $sformatf("normal code %0d after TCLK", level));
    end

    // power-down in normal mode
    code = 5'd13;
    pd = 1'b1;
    #10 expect_state(5'd13, 1'b0, 1'b0, "power-down");
    clock();
    pd = 1'b0;
    #10 expect_state(5'd13, 1'b0, 1'b0, "power-down released");

    // whole test sequence from code 21
    enter_test(5'd21);
    whole_sequence();

    // back to normal mode
    test = 1'b0;
    #1 expect_state(5'd21, 1'b0, 1'b0, "test exit");
    clock();
    expect_state(5'd21, 1'b0, 1'b0, "normal after test exit");

    // TEST dropped at code 10, then a fresh sequence
    enter_test(5'd7);
    repeat (HOLD_EDGES + 10) clock();
    expect_state(5'd10, 1'b1, 1'b1, "before TEST drop");
    #(PERIOD / 8) test = 1'b0;
    #1 expect_state(5'd7, 1'b0, 1'b0, "TEST dropped");
    clock();
    expect_state(5'd7, 1'b0, 1'b0, "TEST dropped, TCLK running");
    enter_test(5'd7);
    whole_sequence();

    // PD asserted at code 5 in test mode
    test = 1'b0;
    #10 enter_test(5'd30);
    repeat (HOLD_EDGES + 5) clock();
    expect_state(5'd5, 1'b1, 1'b1, "before PD");
    #(PERIOD / 8) pd = 1'b1;
    #1 expect_state(5'd30, 1'b0, 1'b0, "PD in test mode");
    repeat (3) clock();
    expect_state(5'd30, 1'b0, 1'b0, "PD in test mode, TCLK running");
    pd = 1'b0;
    #1 expect_state(5'd0, 1'b1, 1'b1, "PD released in test mode");
    whole_sequence();

    // test entry just before a TCLK edge still holds code 0 for every held edge
    test = 1'b0;
    #(PERIOD / 2 - 5) test = 1'b1;
    #1 expect_state(5'd0, 1'b1, 1'b1, "late test entry");
    #4 tclk = 1'b1;
    #(PERIOD / 2) tclk = 1'b0;
    expect_state(5'd0, 1'b1, 1'b1, "late entry, first edge");
    for (int edge_count = 2; edge_count <= HOLD_EDGES; edge_count++) begin
      clock();
      expect_state(5'd0, 1'b1, 1'b1, $sformatf("late entry, edge %0d", edge_count));
    end
    clock();
    expect_state(5'd1, 1'b1, 1'b1, "late entry, first step");

    // a start-up flag in test mode returns the count to code 0 and holds it
    repeat (HOLD_EDGES + 3) clock();
    expect_state(5'd8, 1'b1, 1'b1, "before start-up flag");
    startup = 1'b1;
    #1 expect_state(5'd0, 1'b1, 1'b1, "start-up flag in test mode");
    clock();
    expect_state(5'd0, 1'b1, 1'b1, "start-up flag, TCLK running");
    startup = 1'b0;
    #1 whole_sequence();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
