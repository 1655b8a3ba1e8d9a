// Reset test of empstat_trim: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module logic_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [6:0] code_in;
  logic       load;
  logic [5:0] trim;
  logic       half;
  logic       swap;
  logic       tmode;
  logic       cmp_clk;
  logic       done;
  logic       flag;

  int unknown = 0;
  int samples = 0;

  empstat_trim dut (.*);

  always #500 clk = ~clk;

  // every output bit, sampled on both clock edges from the first reset on
  task automatic sample(string at);
    logic [11:0] outputs;
    outputs = {trim, half, swap, tmode, cmp_clk, done, flag};
    samples++;
    if ($isunknown(outputs)) begin
      unknown++;
      $display("unknown output at %0t ns (%s): trim %b half %b swap %b tmode %b cmp_clk %b done %b flag %b",
               $time, at, trim, half, swap, tmode, cmp_clk, done, flag);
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
    code_in = 7'd0;
    @(negedge clk) rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk) #1 sample("idle");
    end

    // LOAD A CODE
    code_in = 7'b1011011;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
    repeat (4) begin
      @(posedge clk) #1 sample("after load");
    end

    // ONE TRIM, COMPARATOR TOGGLING
    // both searches and done take 440 cycles
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (460) begin
      @(posedge clk) #1 sample("search");
      cmp = ~cmp;
    end

    // RESET AGAIN IN EACH SEARCH
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (100) @(posedge clk);
    #200 rst_n = 1'b0;
    #1 sample("reset in the first search");
    repeat (2) @(posedge clk) #1 sample("in reset");
    @(negedge clk) rst_n = 1'b1;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (300) @(posedge clk);
    #200 rst_n = 1'b0;
    #1 sample("reset in the swapped search");
    repeat (2) @(posedge clk) #1 sample("in reset");

    $display("samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
