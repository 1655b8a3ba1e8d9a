// Self-checking testbench of empstat_trim around the real-number model of the macro.
`timescale 1ns / 1ps

module logic_tb;

  // BENCH CONDITIONS
  real clock_ns = 1000.0;         // +clock_ns=
  real temp = 27.0;               // +temp=
  int  expect_miss = 0;           // +expect_miss=1 above the stated clock range

  // CONTROLLER SIDE
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic       load = 1'b0;
  logic [5:0] trim;
  logic       tmode;
  logic       cmp_clk;
  logic       done;

  // MACRO SIDE
  real        vdd = 1.8, vset = 0.5, vweb = 1.0, tref = 0.4;
  real        we, re, ce, out, vcm;
  real        rw = 0.0, cw = 1e-6, i_far = 0.0, i_test = 0.0;
  logic       cmp_out;

  // direct drive of the macro for the reference sweep
  logic       direct = 1'b0;
  logic [5:0] direct_code = 6'd0;
  logic       direct_strobe = 1'b0;
  logic [5:0] macro_trim;
  logic       macro_tmode;
  logic       macro_strobe;

  assign macro_trim   = direct ? direct_code : trim;
  assign macro_tmode  = direct ? 1'b1 : tmode;
  assign macro_strobe = direct ? direct_strobe : cmp_clk;

  empstat_trim controller (
      .clk, .rst_n, .start, .cmp(cmp_out), .code_in, .load, .trim, .tmode, .cmp_clk, .done
  );

  empstat_model macro (
      .vdd, .vset, .vweb, .tref, .we, .re, .ce, .out, .vcm,
      .trim(macro_trim), .tmode(macro_tmode), .cmp_clk(macro_strobe), .cmp_out,
      .temp_c(temp), .rw, .cw, .i_far, .i_test
  );

  int failures = 0;
  int checks = 0;
  int saturated = 0;

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns, %0.0f C, clock %0.0f ns: %s", $time, temp, clock_ns, what);
    end
  endtask

  initial begin
    void'($value$plusargs("clock_ns=%f", clock_ns));
    void'($value$plusargs("temp=%f", temp));
    void'($value$plusargs("expect_miss=%d", expect_miss));
    forever #(clock_ns / 2) clk = ~clk;
  end

  // TESTER STEPS
  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // The tester's 4.00 uA is switched on 1 us before start, with CE near 0 V.
  task automatic tester_on();
    i_test = 4e-6;
    #1000;
  endtask

  // Leaves tmode low with no tester current until CE is back near 0 V.
  task automatic tester_off();
    i_test = 0.0;
    #200000;
  endtask

  // Number of clock cycles from start to done, counted on the controller's own waits.
  function automatic int search_cycles();
    return 2 + controller.SETTLE_CYCLES + 6 * 2 + 5 * controller.WAIT_CYCLES + 1;
  endfunction

  task automatic wait_done(output int waited);
    waited = 0;
    while (done !== 1'b1 && waited < 4 * search_cycles()) begin
      @(negedge clk);
      waited++;
    end
  endtask

  // REFERENCE: THE BEST CODE THE MODEL ALLOWS
  // Every code is applied in trim mode with CE settled, and the comparator strobed once.
  // The search truncates, so the best code is the highest one whose tap is below TREF.
  task automatic best_code(output int best);
    logic decision [64];
    int steps;
    direct = 1'b1;
    tester_on();
    #200000;
    best = 0;
    steps = 0;
    for (int code = 0; code < 64; code++) begin
      direct_code = 6'(code);
      #50000 direct_strobe = 1'b1;
      #500 direct_strobe = 1'b0;
      #500 decision[code] = cmp_out;
      if (decision[code] === 1'b0) best = code;
      if (code > 0 && decision[code] !== decision[code - 1]) steps++;
    end
    check(steps <= 1, $sformatf("reference decisions change %0d times over the codes", steps));
    // A target beyond the ladder leaves the search at an end code, which is then the best.
    if (decision[0] !== 1'b0 || decision[63] !== 1'b1) begin
      saturated++;
      $display("target beyond the ladder at %0.0f C: best code %0d", temp, best);
    end
    direct = 1'b0;
    tester_off();
  endtask

  // ONE SEARCH FROM CE NEAR 0 V
  task automatic search(input int best, input string what, output int found);
    int waited;
    check(ce < 0.1, $sformatf("%s: CE at %0.3f V before start", what, ce));
    tester_on();
    pulse_start();
    @(posedge clk) #1 check(tmode === 1'b1 && done === 1'b0, {what, ": tmode high, done low after start"});
    wait_done(waited);
    found = int'(trim);
    $display("%s: code %0d after %0d cycles", what, found, waited + 2);
    check(done === 1'b1, {what, ": done never rose"});
    check(waited + 2 <= search_cycles() + 1, $sformatf("%s: done after %0d cycles", what, waited + 2));
    @(negedge clk) check(tmode === 1'b0, {what, ": tmode still high at done"});
    if (expect_miss)
      check(found != best, $sformatf("%s: code %0d found above the clock range, where CE has not settled", what, found));
    else
      check(found == best, $sformatf("%s: code %0d, best %0d", what, found, best));
    tester_off();
  endtask

  initial begin
    int best;
    int found;
    int first;
    #1;

    // RESET
    rst_n = 1'b0;
    #(3 * clock_ns);
    check(trim === 6'b100000 && tmode === 1'b0 && done === 1'b0, "state after reset");
    @(negedge clk) rst_n = 1'b1;
    tester_off();

    best_code(best);
    $display("best code %0d at %0.0f C", best, temp);

    // FULL SEARCH
    search(best, "search", first);

    // START WHILE DONE IS HIGH
    check(done === 1'b1 && trim === 6'(first), "code and done held after the search");
    search(best, "start while done", found);

    // STORED CODE AFTER RESET
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    check(trim === 6'b100000 && done === 1'b0, "mid-scale after reset");
    code_in = 6'(first);
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
    @(negedge clk) check(trim === 6'(first) && tmode === 1'b0 && done === 1'b0, "stored code loaded");

    // RESET IN THE MIDDLE OF A SEARCH
    if (!expect_miss) begin
      tester_on();
      pulse_start();
      cycles(controller.SETTLE_CYCLES + 2 * controller.WAIT_CYCLES);
      #(clock_ns / 4) rst_n = 1'b0;
      #1 check(trim === 6'b100000 && tmode === 1'b0 && done === 1'b0, "reset mid-search");
      @(negedge clk) rst_n = 1'b1;
      tester_off();
      search(best, "search after reset", found);
    end

    $display("checks = %0d", checks);
    $display("saturated = %0d", saturated);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
