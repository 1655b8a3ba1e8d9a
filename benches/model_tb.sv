// Testbench that runs empstat_model through the model bench's sweeps.
`timescale 1ns / 1ps

module model_tb;

  real vdd = 1.8, vset = 0.5, vweb = 1.0, tref = 0.4;
  real we, re, ce, out, vcm;
  logic [5:0] trim = 6'd32;
  logic half = 1'b1, swap = 1'b0;
  logic tmode = 1'b0, cmp_clk = 1'b0, cmp_out;
  real temp_c = 27.0;
  real rw = 1e6, cw = 1e-6, i_far = 0.0, i_test = 0.0;

  empstat_model dut (.*);

  string run;
  real settle_s;  // wait before each DC reading

  task automatic settle();
    #(settle_s * 1e9);
  endtask

  // A sensor attached again starts from its DC point, which Cw would otherwise take
  // milliseconds to reach through a clipped loop.
  task automatic detach();
    rw = 0.0;
    #(100);
  endtask

  // DC SWEEP AT ONE CODE
  // the sweep of benches/dcsweep.sp: Rw from 10 MOhm to 100 kOhm
  task automatic dc_sweep();
    real points[8] = '{10e6, 5e6, 2e6, 1e6, 500e3, 200e3, 150e3, 100e3};
    foreach (points[k]) begin
      detach();
      rw = points[k];
      settle();
      $display("model_point %.6e %.9e", rw, out - vcm);
    end
  endtask

  // R_T TABLE IN OPERATION
  // 4 uA of faradaic current with Rw at 1 TOhm, so the cell current is fixed.
  task automatic rt_table();
    rw = 1e12;
    i_far = 4e-6;
    for (int code = 0; code < 64; code++) begin
      trim = 6'(code);
      settle();
      $display("model_rt %0d %.9e %.9e", code, (out - vcm) / (i_far + (we - re) / rw), out - vcm);
    end
  endtask

  // DC TRANSFER AT EVERY CODE
  // Currents from 50 nA to 5 uA set by Rw with VWEB - VSET at 0.5 V.
  task automatic linearity();
    real currents[11] = '{50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 1.5e-6, 2e-6, 3e-6, 4e-6, 4.5e-6, 5e-6};
    for (int code = 0; code < 64; code++) begin
      trim = 6'(code);
      foreach (currents[k]) begin
        detach();
        rw = (vweb - vset) / currents[k];
        settle();
        $display("model_linearity %0d %.6e %.9e", code, currents[k], out - vcm);
      end
    end
  endtask

  // VOLTAMMETRY
  // Triangles of +-amplitude around VSET, starting upward, printed every print_s.
  task automatic voltammetry();
    real rate, amplitude, print_s, step_s, elapsed, period, phase, center;
    int cycles;
    if (!$value$plusargs("rate=%f", rate)) $fatal(1, "model_tb: +rate= is needed");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: +amplitude= is needed");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: +cycles= is needed");
    if (!$value$plusargs("print_s=%f", print_s)) $fatal(1, "model_tb: +print_s= is needed");
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "model_tb: +step_s= is needed");
    if (!$value$plusargs("rw=%f", rw)) $fatal(1, "model_tb: +rw= is needed");
    center = vset;
    settle();
    period = 4.0 * amplitude / rate;
    elapsed = 0.0;
    while (elapsed < cycles * period) begin
      phase = elapsed - period * $floor(elapsed / period);
      if (phase < period / 4) vset = center + rate * phase;
      else if (phase < 3 * period / 4) vset = center + amplitude - rate * (phase - period / 4);
      else vset = center - amplitude + rate * (phase - 3 * period / 4);
      #(step_s * 1e9);
      elapsed += step_s;
      if ($floor(elapsed / print_s + 1e-6) != $floor((elapsed - step_s) / print_s + 1e-6))
        $display("model_cv %.6e %.6e %.6e %.9e", elapsed, vset, re, out - vcm);
    end
  endtask

  initial begin
    if (!$value$plusargs("run=%s", run)) $fatal(1, "model_tb: +run= is needed");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_tb: +vdd= is needed");
    if (!$value$plusargs("temp_c=%f", temp_c)) $fatal(1, "model_tb: +temp_c= is needed");
    if (!$value$plusargs("settle_s=%f", settle_s)) $fatal(1, "model_tb: +settle_s= is needed");
    void'($value$plusargs("cw=%f", cw));
    if (run == "dcsweep") dc_sweep();
    else if (run == "rt") rt_table();
    else if (run == "linearity") linearity();
    else if (run == "cv") voltammetry();
    else $fatal(1, "model_tb: unknown run %s", run);
    $display("model_done");
    $finish;
  end

endmodule
