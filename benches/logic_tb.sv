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
  logic [6:0] code_in = 7'd0;
  logic       load = 1'b0;
  logic [5:0] trim;
  logic       half;
  logic       swap;
  logic       tmode;
  logic       cmp_clk;
  logic       done;
  logic       flag;

  // MACRO SIDE
  real        vdd = 1.8, vset = 0.5, vweb = 1.0, tref = 0.4;
  real        we, re, ce, out, vcm;
  real        rw = 0.0, cw = 1e-6, i_far = 0.0, i_test = 0.0;
  logic       cmp_out;

  // direct drive of the macro for the reference sweeps
  logic       direct = 1'b0;
  logic [5:0] direct_code = 6'd0;
  logic       direct_swap = 1'b0;
  logic       direct_strobe = 1'b0;
  logic [5:0] macro_trim;
  logic       macro_half;
  logic       macro_swap;
  logic       macro_tmode;
  logic       macro_strobe;

  assign macro_trim   = direct ? direct_code : trim;
  assign macro_half   = direct ? 1'b0 : half;
  assign macro_swap   = direct ? direct_swap : swap;
  assign macro_tmode  = direct ? 1'b1 : tmode;
  assign macro_strobe = direct ? direct_strobe : cmp_clk;

  empstat_trim controller (
      .clk, .rst_n, .start, .cmp(cmp_out), .code_in, .load,
      .trim, .half, .swap, .tmode, .cmp_clk, .done, .flag
  );

  empstat_model macro (
      .vdd, .vset, .vweb, .tref, .we, .re, .ce, .out, .vcm,
      .trim(macro_trim), .half(macro_half), .tmode(macro_tmode), .swap(macro_swap),
      .cmp_clk(macro_strobe), .cmp_out,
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
  real start_at = 0.0;
  real done_at = 0.0;

  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(posedge clk) start_at = $realtime;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic pulse_load(input logic [6:0] code);
    code_in = code;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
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

  // Clock edges from the one that takes start to the one that raises done: the settling
  // wait and the first trial, then eleven waits and trials.
  function automatic int search_cycles();
    return controller.SETTLE_CYCLES + 2 + 11 * (controller.WAIT_CYCLES + 2);
  endfunction

  always @(posedge done) done_at = $realtime;

  task automatic wait_done(output int waited);
    waited = 0;
    while (done !== 1'b1 && waited < 2 * search_cycles()) begin
      @(negedge clk);
      waited++;
    end
  endtask

  // TRIALS SEEN AT THE MACRO'S PINS
  // Each strobe is checked against the trial code, the swap position and the time that
  // the earlier decisions call for, and the two results are rebuilt from the decisions.
  bit         searching = 1'b0;
  int         strobes = 0;
  int         protocol_errors = 0;
  logic [5:0] result_a, result_b;
  logic [5:0] trial_expected;
  real        strobe_at;

  always @(posedge cmp_clk) begin
    if (searching) begin
      strobes++;
      strobe_at = start_at + (controller.SETTLE_CYCLES + (strobes - 1) * (controller.WAIT_CYCLES + 2)) * clock_ns;
      if ((strobes - 1) % 6 == 0) trial_expected = 6'b100000;
      if (strobes > 12 || trim !== trial_expected || swap !== (strobes > 6) || half !== 1'b0 ||
          tmode !== 1'b1 || $realtime - strobe_at > 0.01 * clock_ns || strobe_at - $realtime > 0.01 * clock_ns) begin
        protocol_errors++;
        $display("strobe %0d at %0t ns: trim %0d (expected %0d), swap %b, half %b, tmode %b, %0.1f ns late",
                 strobes, $time, trim, trial_expected, swap, half, tmode, $realtime - strobe_at);
      end
    end
  end

  // Decisions are read once the strobe has fallen, when the controller reads them too.
  always @(negedge cmp_clk) begin
    if (searching) begin
      int bit_index;
      logic [5:0] kept;
      bit_index = 5 - (strobes - 1) % 6;
      kept = (cmp_out ^ swap) ? trial_expected & ~(6'b1 << bit_index) : trial_expected;
      if (bit_index > 0) trial_expected = kept | (6'b1 << (bit_index - 1));
      else if (strobes == 6) result_a = kept;
      else result_b = kept;
    end
  end

  // REFERENCE: THE BEST CODE IN EACH SWAP POSITION
  // Every code is applied in trim mode with CE settled, and the comparator strobed once.
  // Each search truncates, so its best code is the highest one whose tap is below the trip
  // point of that position. The swapped comparator decides the other way round.
  task automatic best_codes(output int best_a, output int best_b);
    logic too_high [64];
    int steps;
    int best;
    direct = 1'b1;
    tester_on();
    #200000;
    for (int position = 0; position < 2; position++) begin
      direct_swap = position[0];
      best = 0;
      steps = 0;
      for (int code = 0; code < 64; code++) begin
        direct_code = 6'(code);
        #50000 direct_strobe = 1'b1;
        #500 direct_strobe = 1'b0;
        #500 too_high[code] = cmp_out ^ direct_swap;
        if (too_high[code] === 1'b0) best = code;
        if (code > 0 && too_high[code] !== too_high[code - 1]) steps++;
      end
      check(steps <= 1, $sformatf("reference decisions in position %0d change %0d times over the codes", position, steps));
      // A target beyond the ladder leaves the search at an end code, which is then the best.
      if (too_high[0] !== 1'b0 || too_high[63] !== 1'b1) begin
        saturated++;
        $display("target beyond the ladder at %0.0f C in position %0d: best code %0d", temp, position, best);
      end
      if (position == 0) best_a = best;
      else best_b = best;
    end
    direct = 1'b0;
    direct_swap = 1'b0;
    tester_off();
  endtask

  // ONE TRIM FROM CE NEAR 0 V
  task automatic search(input int best_a, input int best_b, input string what, output int found);
    int waited;
    int expected;
    int elapsed;
    bit expected_flag;
    check(ce < 0.1, $sformatf("%s: CE at %0.3f V before start", what, ce));
    tester_on();
    strobes = 0;
    protocol_errors = 0;
    result_a = 'x;
    result_b = 'x;
    pulse_start();
    searching = 1'b1;
    @(posedge clk) #1 check(tmode === 1'b1 && done === 1'b0 && flag === 1'b0 && half === 1'b0 && swap === 1'b0,
                            {what, ": tmode high, done, flag, half and swap low after start"});
    wait_done(waited);
    searching = 1'b0;
    found = int'({trim, half});
    elapsed = int'((done_at - start_at) / clock_ns);
    $display("%s: code_a %0d code_b %0d code_n %0d flag %b after %0d cycles", what, result_a, result_b, found, flag, elapsed);
    check(done === 1'b1, {what, ": done never rose"});
    check(elapsed == search_cycles(), $sformatf("%s: done after %0d cycles, expected %0d", what, elapsed, search_cycles()));
    check(strobes == 12, $sformatf("%s: %0d strobes", what, strobes));
    check(protocol_errors == 0, $sformatf("%s: %0d strobes off their code, position or time", what, protocol_errors));
    @(negedge clk) check(tmode === 1'b0 && swap === 1'b0, {what, ": tmode or swap still high at done"});
    expected = best_a + best_b + 1;
    expected_flag = best_a == 0 || best_a == 63 || best_b == 0 || best_b == 63;
    if (expect_miss) begin
      check(found != expected, $sformatf("%s: code %0d found above the clock range, where CE has not settled", what, found));
    end else begin
      check(result_a === 6'(best_a) && result_b === 6'(best_b),
            $sformatf("%s: searches ended at %0d and %0d, best %0d and %0d", what, result_a, result_b, best_a, best_b));
      check(found == expected, $sformatf("%s: code %0d, expected %0d", what, found, expected));
      check(flag === expected_flag, $sformatf("%s: flag %b, expected %b", what, flag, expected_flag));
    end
    tester_off();
  endtask

  initial begin
    int best_a;
    int best_b;
    int found;
    int first;
    #1;

    // RESET
    rst_n = 1'b0;
    #(3 * clock_ns);
    check(trim === 6'b100000 && half === 1'b1 && swap === 1'b0 && tmode === 1'b0 && done === 1'b0 && flag === 1'b0,
          "state after reset");
    @(negedge clk) rst_n = 1'b1;
    tester_off();

    best_codes(best_a, best_b);
    $display("best codes %0d and %0d at %0.0f C", best_a, best_b, temp);

    // FULL TRIM
    search(best_a, best_b, "search", first);
    $display("result %0d %0d %0d %0d", result_a, result_b, first, flag);

    // START WHILE DONE IS HIGH
    check(done === 1'b1 && {trim, half} === 7'(first), "code and done held after the search");
    search(best_a, best_b, "start while done", found);

    // LOAD CLEARS DONE AND FLAG
    pulse_load(7'(first));
    @(negedge clk) check({trim, half} === 7'(first) && done === 1'b0 && flag === 1'b0 && tmode === 1'b0,
                         "load after a search");

    // STORED CODE AFTER RESET
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    check(trim === 6'b100000 && half === 1'b1 && done === 1'b0 && flag === 1'b0, "mid-scale after reset");
    pulse_load(7'(first));
    @(negedge clk) check({trim, half} === 7'(first) && tmode === 1'b0 && swap === 1'b0 && done === 1'b0,
                         "stored code loaded");

    // RESET IN THE MIDDLE OF EACH SEARCH
    if (!expect_miss) begin
      tester_on();
      pulse_start();
      cycles(controller.SETTLE_CYCLES + 2 * controller.WAIT_CYCLES);
      #(clock_ns / 4) rst_n = 1'b0;
      #1 check(trim === 6'b100000 && half === 1'b1 && swap === 1'b0 && tmode === 1'b0 && done === 1'b0,
               "reset in the first search");
      @(negedge clk) rst_n = 1'b1;
      tester_off();

      tester_on();
      pulse_start();
      wait (swap === 1'b1);
      cycles(2 * controller.WAIT_CYCLES);
      #(clock_ns / 4) rst_n = 1'b0;
      #1 check(trim === 6'b100000 && half === 1'b1 && swap === 1'b0 && tmode === 1'b0 && done === 1'b0,
               "reset in the swapped search");
      @(negedge clk) rst_n = 1'b1;
      tester_off();
      search(best_a, best_b, "search after reset", found);
    end

    $display("checks = %0d", checks);
    $display("saturated = %0d", saturated);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
