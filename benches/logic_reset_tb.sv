// Reset test of empstat_trim: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module logic_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [5:0] code_in;
  logic       load;
  logic [5:0] trim;
  logic       tmode;
  logic       cmp_clk;
  logic       done;

  int unknown = 0;
  int samples = 0;

  empstat_trim dut (.*);

  always #500 clk = ~clk;

  // every output bit, sampled on both clock edges from the first reset on
  task automatic sample(string at);
    logic [8:0] outputs;
    outputs = {trim, tmode, cmp_clk, done};
    samples++;
    if ($isunknown(outputs)) begin
      unknown++;
      $display("unknown output at %0t ns (%s): trim %b tmode %b cmp_clk %b done %b",
               $time, at, trim, tmode, cmp_clk, done);
    end
  endtask

  initial begin
    // POWER-UP: everything unknown, reset not yet asserted
    rst_n   = 1'bx;
    start   = 1'bx;
    cmp     = 1'bx;
    code_in = 'x;
    load    = 1'bx;
    #1200;

    // RESET WITH EVERY OTHER INPUT UNKNOWN
    rst_n = 1'b0;
    #1 sample("reset asserted");
    repeat (4) begin
      @(posedge clk) #1 sample("in reset");
      @(negedge clk) #1 sample("in reset");
    end

    // RELEASE, INPUTS IDLE
    start   = 1'b0;
    load    = 1'b0;
    cmp     = 1'b0;
    code_in = 6'd0;
    @(negedge clk) rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk) #1 sample("idle");
    end

    // LOAD A CODE
    code_in = 6'b101101;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
    repeat (4) begin
      @(posedge clk) #1 sample("after load");
    end

    // ONE SEARCH, COMPARATOR TOGGLING
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (400) begin
      @(posedge clk) #1 sample("search");
      cmp = ~cmp;
    end

    // RESET AGAIN MID-SEARCH
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (100) @(posedge clk);
    #200 rst_n = 1'b0;
    #1 sample("reset mid-search");
    repeat (2) @(posedge clk) #1 sample("in reset");

    $display("samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
