// Testbench that trims the model with empstat_trim and reads the trimmed macro.
`timescale 1ns / 1ps

module model_mismatch_tb;

  // MACRO SIDE
  real vdd = 1.8, vset = 0.5, vweb = 1.0, tref = 0.4;
  real we, re, ce, out, vcm;
  real temp_c = 27.0;
  real rw = 0.0, cw = 1e-6, i_far = 0.0, i_test = 0.0;
  logic cmp_out;

  // CONTROLLER SIDE
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [6:0] code_in = 7'd0;
  logic       load = 1'b0;
  logic [5:0] trim;
  logic       half, swap, tmode, cmp_clk, done, flag;

  empstat_trim controller (
      .clk, .rst_n, .start, .cmp(cmp_out), .code_in, .load,
      .trim, .half, .swap, .tmode, .cmp_clk, .done, .flag
  );

  empstat_model macro (
      .vdd, .vset, .vweb, .tref, .we, .re, .ce, .out, .vcm,
      .trim, .half, .tmode, .swap, .cmp_clk, .cmp_out,
      .temp_c, .rw, .cw, .i_far, .i_test
  );

  // 1 MHz, the highest clock
  always #500 clk = ~clk;

  // SEARCH RESULTS AT THE PINS
  // A search's code is the trial code of its sixth strobe with that last bit decided.
  int strobes = 0;
  logic [5:0] code_a = 'x, code_b = 'x;

  always @(negedge cmp_clk) begin
    logic [5:0] kept;
    if (tmode === 1'b1) begin
      strobes++;
      kept = (cmp_out ^ swap) ? trim & ~6'b1 : trim;
      if (strobes == 6) code_a = kept;
      if (strobes == 12) code_b = kept;
    end
  end

  real settle_s;

  // One line: temperature, nominal current, cell current, V(OUT) - V(VCM). The sensor is
  // attached again for each reading, so that it starts from its DC point, which Cw would
  // otherwise take milliseconds to reach through a clipped loop.
  task automatic reading(input real temperature, input real current);
    rw = 0.0;
    #100;
    rw = 1e12;
    temp_c = temperature;
    i_far = current;
    #(settle_s * 1e9);
    $display("model_reading %.6g %.6e %.9e %.9e", temperature, current, i_far + (we - re) / rw, out - vcm);
  endtask

  real currents[4] = '{50e-9, 1e-6, 4e-6, 5e-6};

  initial begin
    real room;
    int cycles, loaded;
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_mismatch_tb: +vdd= is needed");
    if (!$value$plusargs("temp_c=%f", room)) $fatal(1, "model_mismatch_tb: +temp_c= is needed");
    if (!$value$plusargs("settle_s=%f", settle_s)) $fatal(1, "model_mismatch_tb: +settle_s= is needed");
    temp_c = room;

    // RESET, NO SENSOR, CE NEAR 0 V
    #3000 @(negedge clk) rst_n = 1'b1;
    #200000;

    // TRIM
    // The tester's 4.00 uA is switched on 1 us before start.
    i_test = 4e-6;
    #1000;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1) $fatal(1, "model_mismatch_tb: done never rose");
    if (strobes != 12) $fatal(1, "model_mismatch_tb: %0d strobes", strobes);
    $display("model_code %0d %0d %0d %0d", code_a, code_b, {trim, half}, flag);
    $display("model_trip %.9e %.9e", macro.cmp_offset_v, macro.cmp_offset_swap_v);
    i_test = 0.0;

    // READINGS WITH THE CODE APPLIED
    // Rw at 1 TOhm, so the faradaic current sets the cell current.
    reading(room, 0.0);
    foreach (currents[k]) reading(room, currents[k]);
    reading(0.0, 0.0);
    reading(70.0, 0.0);

    // ANOTHER STORED CODE
    // +code=N loads N through code_in, as the host does, and reads at 4 uA once more.
    if ($value$plusargs("code=%d", loaded)) begin
      if (loaded < 0 || loaded > 127) $fatal(1, "model_mismatch_tb: +code= must be 0 to 127");
      @(negedge clk) begin
        code_in = 7'(loaded);
        load = 1'b1;
      end
      @(negedge clk) load = 1'b0;
      if ({trim, half} !== 7'(loaded)) $fatal(1, "model_mismatch_tb: code %0d was not loaded", loaded);
      rw = 0.0;
      #100;
      rw = 1e12;
      temp_c = room;
      i_far = 4e-6;
      #(settle_s * 1e9);
      $display("model_loaded %0d %.9e %.9e", loaded, i_far + (we - re) / rw, out - vcm);
    end
    $display("model_done");
    $finish;
  end

endmodule
