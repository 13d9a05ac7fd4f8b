// Reset test of tamps_seq from an unknown start
`timescale 1ns/10ps
module tb_reset;

  logic [4:0] code = 5'bx;
  logic test = 1'bx, tclk = 1'bx, pd = 1'bx, startup = 1'bx;
  wire  [4:0] d, db;
  wire  ten, tenb, sel, selb, pdb, pdi;
  int   unknowns = 0;

  tamps_seq dut (
    .CODE(code), .TEST(test), .TCLK(tclk), .PD(pd), .STARTUP(startup),
    .D(d), .DB(db), .TEN(ten), .TENB(tenb), .SEL(sel), .SELB(selb), .PDB(pdb), .PDI(pdi)
  );

  // counts every output bit that is x or z
  task automatic count_unknowns(input string where);
    logic [17:0] outputs;
    outputs = {d, db, ten, tenb, sel, selb, pdb, pdi};
    for (int i = 0; i < 18; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN %s at %0t: output bit %0d of {D, DB, TEN, TENB, SEL, SELB, PDB, PDI} is %b",
                 where, $time, i, outputs[i]);
      end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up with TEST high and PD low throughout: only the bias block's start-up flag resets the count
    #100 code = 5'd19;
    test = 1'b1;
    pd = 1'b0;
    tclk = 1'b0;
    startup = 1'b1;
    #10 count_unknowns("start-up flag in test mode");
    startup = 1'b0;
    #10 count_unknowns("test mode after start-up");
    repeat (6) begin
      #300 tclk = 1'b1;
      #300 tclk = 1'b0;
    end
    count_unknowns("test mode after six edges from start-up");

    // reset from an unknown start, TCLK and the start-up flag unknown
    #100 startup = 1'bx;
    test = 1'bx;
    pd = 1'bx;
    tclk = 1'bx;
    #100 code = 5'd19;
    test = 1'b0;
    pd = 1'b1;
    #10 count_unknowns("reset asserted");

    tclk = 1'b0;
    repeat (2) begin
      #300 tclk = 1'b1;
      #300 tclk = 1'b0;
    end
    count_unknowns("reset with TCLK running");

    // test mode straight from reset shows the reset state of the count
    startup = 1'b0;
    pd = 1'b0;
    #10 count_unknowns("power-down released");
    test = 1'b1;
    #10 count_unknowns("test mode before any edge");
    repeat (4) begin
      #300 tclk = 1'b1;
      #300 tclk = 1'b0;
    end
    count_unknowns("test mode after four edges");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
