// Real-number model of the empstat potentiostat macro, stepped in fixed time steps.
`timescale 1ns / 1ps

module empstat_model #(
    parameter string PARAMS = "model.params"   // overridden by plusarg +params=FILE if given
) (
    input  real        vdd,
    input  real        vset, vweb, tref,   // bench sources, each behind its 10 kOhm
    output real        we, re, ce,
    output real        out, vcm,
    input  logic [5:0] trim,
    input  logic       half,               // half-LSB branch
    input  logic       tmode,
    input  logic       swap,               // comparator inputs exchanged
    input  logic       cmp_clk,
    output logic       cmp_out,
    input  real        temp_c,             // die temperature
    input  real        rw, cw,             // working-electrode cell; rw <= 0 means no sensor
    input  real        i_far,              // faradaic current in parallel with Rw
    input  real        i_test              // tester current into CE through its 200 pF pin
);

  localparam int MAX_POINTS = 32;
  localparam int COPY = 0, RE_ERROR = 1, WE_ERROR = 2;

  // PARAMETERS FROM THE FILE
  real step_s;                  // integration step
  real temp_ref_c;              // temperature of the block runs
  real rt_tc_per_k;             // R_T coefficient against temp_ref_c
  real cell_rc_ohm, cell_cc_f;  // counter-electrode side of the cell
  int  loop_points;
  real loop_current[MAX_POINTS];
  real loop_table[3][MAX_POINTS];  // copy error, RE - VSET, WE - VWEB over cell current
  real copy_error_trim;
  real r1_ohm, r3_ohm;
  real g_fixed_s, g_half_s;
  real g_branch_s[6];
  real tia_offset_v, tia_error_per_v;
  real tia_offset_cold_v, tia_offset_hot_v;   // at 0 and 70 C
  real vcm_gain, vcm_offset_v, vcm_load_ohm;  // VCM against TREF
  real tap_ratio, cmp_offset_v, cmp_offset_swap_v;
  real ce_start_v, ce_diode_v, ce_charge_f;
  real tau_copy_s, tau_tap_s;

  // STATE
  real v_cw;         // across Rw || Cw, WE to RE
  real v_cc;         // across Rc || Cc, RE to CE
  real i_cell;       // current sunk at CE
  real i_copy;       // copy into the TIA summing node
  real tap;          // comparator input on the OUT/3 tap
  real readout;      // V(OUT) - V(VCM)
  bit  settled = 0;  // the first step starts every state at its target
  bit  attached = 0; // a sensor attached starts with Cw at its target

  // PARAMETER FILE
  function automatic bit unset(input real value);
    return value != value;
  endfunction

  task automatic store(input string key, input real value);
    string name, digits;
    int pos, index;

    name  = key;
    index = -1;
    pos   = key.len() - 1;
    while (pos > 0 && key[pos] >= "0" && key[pos] <= "9") pos--;
    if (key[pos] == "_" && pos < key.len() - 1) begin
      name   = key.substr(0, pos - 1);
      digits = key.substr(pos + 1, key.len() - 1);
      index  = digits.atoi();
      if (index >= MAX_POINTS) $fatal(1, "empstat_model: index out of range in %s", key);
    end

    if (key == "step_s") step_s = value;
    else if (key == "temp_ref_c") temp_ref_c = value;
    else if (key == "rt_tc_per_k") rt_tc_per_k = value;
    else if (key == "cell_rc_ohm") cell_rc_ohm = value;
    else if (key == "cell_cc_f") cell_cc_f = value;
    else if (key == "loop_points") loop_points = int'(value);
    else if (name == "loop_current" && index >= 0) loop_current[index] = value;
    else if (name == "copy_error" && index >= 0) loop_table[COPY][index] = value;
    else if (name == "re_error" && index >= 0) loop_table[RE_ERROR][index] = value;
    else if (name == "we_error" && index >= 0) loop_table[WE_ERROR][index] = value;
    else if (key == "copy_error_trim") copy_error_trim = value;
    else if (key == "r1_ohm") r1_ohm = value;
    else if (key == "r3_ohm") r3_ohm = value;
    else if (key == "g_fixed_s") g_fixed_s = value;
    else if (key == "g_half_s") g_half_s = value;
    else if (name == "g_branch" && index >= 0 && index < 6) g_branch_s[index] = value;
    else if (key == "tia_offset_v") tia_offset_v = value;
    else if (key == "tia_error_per_v") tia_error_per_v = value;
    else if (key == "tia_offset_0c_v") tia_offset_cold_v = value;
    else if (key == "tia_offset_70c_v") tia_offset_hot_v = value;
    else if (key == "vcm_gain") vcm_gain = value;
    else if (key == "vcm_offset_v") vcm_offset_v = value;
    else if (key == "vcm_load_ohm") vcm_load_ohm = value;
    else if (key == "tap_ratio") tap_ratio = value;
    else if (key == "cmp_offset_v") cmp_offset_v = value;
    else if (key == "cmp_offset_swap_v") cmp_offset_swap_v = value;
    else if (key == "ce_start_v") ce_start_v = value;
    else if (key == "ce_diode_v") ce_diode_v = value;
    else if (key == "ce_charge_f") ce_charge_f = value;
    else if (key == "tau_copy_s") tau_copy_s = value;
    else if (key == "tau_tap_s") tau_tap_s = value;
    else $fatal(1, "empstat_model: unknown key %s", key);
  endtask

  task automatic need(input string key, input real value);
    if (unset(value)) $fatal(1, "empstat_model: %s is missing from the parameter file", key);
  endtask

  task automatic read_params();
    string file, line, key;
    real value, nan, step_override;
    int fd, count;

    // every value starts as NaN, so a missing key is found below
    nan = 0.0 / 0.0;
    step_s = nan; temp_ref_c = nan; rt_tc_per_k = nan; cell_rc_ohm = nan; cell_cc_f = nan;
    copy_error_trim = nan; r1_ohm = nan; r3_ohm = nan; g_fixed_s = nan; g_half_s = nan;
    tia_offset_v = nan; tia_error_per_v = nan; tia_offset_cold_v = nan; tia_offset_hot_v = nan;
    vcm_gain = nan; vcm_offset_v = nan; vcm_load_ohm = nan;
    tap_ratio = nan; cmp_offset_v = nan; cmp_offset_swap_v = nan;
    ce_start_v = nan; ce_diode_v = nan; ce_charge_f = nan;
    tau_copy_s = nan; tau_tap_s = nan;
    loop_points = 0;
    for (int k = 0; k < 6; k++) g_branch_s[k] = nan;
    for (int k = 0; k < MAX_POINTS; k++) begin
      loop_current[k] = nan;
      for (int column = 0; column < 3; column++) loop_table[column][k] = nan;
    end

    file = PARAMS;
    void'($value$plusargs("params=%s", file));
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "empstat_model: can't open %s", file);
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%s %f", key, value);
      if (count <= 0 || key[0] == "#") continue;
      if (count != 2) $fatal(1, "empstat_model: unreadable line in %s: %s", file, line);
      store(key, value);
    end
    $fclose(fd);

    // long records may take a coarser step
    if ($value$plusargs("step_s=%f", step_override)) step_s = step_override;

    need("step_s", step_s); need("temp_ref_c", temp_ref_c); need("rt_tc_per_k", rt_tc_per_k);
    need("cell_rc_ohm", cell_rc_ohm); need("cell_cc_f", cell_cc_f);
    need("copy_error_trim", copy_error_trim); need("r1_ohm", r1_ohm); need("r3_ohm", r3_ohm);
    need("g_fixed_s", g_fixed_s); need("g_half_s", g_half_s);
    need("tia_offset_v", tia_offset_v); need("tia_error_per_v", tia_error_per_v);
    need("tia_offset_0c_v", tia_offset_cold_v); need("tia_offset_70c_v", tia_offset_hot_v);
    need("vcm_gain", vcm_gain); need("vcm_offset_v", vcm_offset_v); need("vcm_load_ohm", vcm_load_ohm);
    need("tap_ratio", tap_ratio); need("cmp_offset_v", cmp_offset_v); need("cmp_offset_swap_v", cmp_offset_swap_v);
    need("ce_start_v", ce_start_v); need("ce_diode_v", ce_diode_v); need("ce_charge_f", ce_charge_f);
    need("tau_copy_s", tau_copy_s); need("tau_tap_s", tau_tap_s);
    for (int k = 0; k < 6; k++) need($sformatf("g_branch_%0d", k), g_branch_s[k]);
    if (loop_points < 2 || loop_points > MAX_POINTS) $fatal(1, "empstat_model: loop_points must be 2 to %0d", MAX_POINTS);
    for (int k = 0; k < loop_points; k++) begin
      need($sformatf("loop_current_%0d", k), loop_current[k]);
      need($sformatf("copy_error_%0d", k), loop_table[COPY][k]);
      need($sformatf("re_error_%0d", k), loop_table[RE_ERROR][k]);
      need($sformatf("we_error_%0d", k), loop_table[WE_ERROR][k]);
      if (k > 0 && !(loop_current[k] > loop_current[k - 1]))
        $fatal(1, "empstat_model: loop_current must rise");
    end
    if (!(loop_current[0] > 0)) $fatal(1, "empstat_model: loop_current_0 must be positive");
    if (!(step_s > 0)) $fatal(1, "empstat_model: step_s must be positive");
  endtask

  // LOOP TABLES
  // Interpolated in log current and held at the table's ends.
  function automatic real lookup(input int column, input real current);
    real share;
    if (!(current > loop_current[0])) return loop_table[column][0];
    for (int k = 1; k < loop_points; k++) begin
      if (current <= loop_current[k]) begin
        share = $ln(current / loop_current[k - 1]) / $ln(loop_current[k] / loop_current[k - 1]);
        return loop_table[column][k - 1] + share * (loop_table[column][k] - loop_table[column][k - 1]);
      end
    end
    return loop_table[column][loop_points - 1];
  endfunction

  // T-NETWORK
  function automatic real shunt_conductance(input logic [5:0] code, input logic half_on);
    real conductance;
    conductance = g_fixed_s + (half_on ? g_half_s : 0.0);
    for (int k = 0; k < 6; k++) if (code[k]) conductance += g_branch_s[k];
    return conductance;
  endfunction

  function automatic real transimpedance(input real conductance, input real temperature);
    return (r1_ohm + r3_ohm + r1_ohm * r3_ohm * conductance) * (1.0 + rt_tc_per_k * (temperature - temp_ref_c));
  endfunction

  // TIA OFFSET OVER TEMPERATURE
  // Straight lines through 0 C, the block runs' temperature and 70 C, extended beyond the ends.
  function automatic real line(input real t0, input real v0, input real t1, input real v1, input real t);
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
  endfunction

  function automatic real tia_offset(input real temperature);
    if (temp_ref_c <= 0.0 || temp_ref_c >= 70.0) return line(0.0, tia_offset_cold_v, 70.0, tia_offset_hot_v, temperature);
    if (temperature < temp_ref_c) return line(0.0, tia_offset_cold_v, temp_ref_c, tia_offset_v, temperature);
    return line(temp_ref_c, tia_offset_v, 70.0, tia_offset_hot_v, temperature);
  endfunction

  function automatic real follow(input real state, input real target, input real tau, input real dt);
    if (!(tau > 0)) return target;
    return target + (state - target) * $exp(-dt / tau);
  endfunction

  // ONE STEP
  task automatic advance(input real dt);
    real v_target, i_demand, i_resistive, re_target;
    real conductance, noise_gain, rt, copy_target, i_shunt, tap_target, offset;
    bit sensor, conducting;

    sensor = rw > 0;

    if (sensor) begin
      // a sensor just attached starts from its DC solution
      if (!attached) begin
        i_resistive = i_far;
        repeat (4) begin
          v_target    = vweb + lookup(WE_ERROR, i_resistive) - vset - lookup(RE_ERROR, i_resistive);
          i_resistive = v_target / rw + i_far;
        end
        v_cw = v_target;
        v_cc = i_resistive * cell_rc_ohm;
      end

      // cell and control loop
      i_resistive = v_cw / rw + i_far;
      re_target   = vset + lookup(RE_ERROR, i_resistive);
      we          = vweb + lookup(WE_ERROR, i_resistive);
      v_target    = we - re_target;
      i_demand    = v_target / rw + i_far + (dt > 0 ? cw * (v_target - v_cw) / dt : 0.0);

      // CE can only sink: the loop opens and Cw discharges through Rw
      if (i_demand >= 0) begin
        v_cw   = v_target;
        i_cell = i_demand;
      end else begin
        v_cw   = follow(v_cw, -i_far * rw, rw * cw, dt);
        v_cw   = v_cw < v_target ? v_target : v_cw;
        i_cell = 0.0;
      end
      re   = we - v_cw;
      v_cc = follow(v_cc, i_cell * cell_rc_ohm, cell_rc_ohm * cell_cc_f, dt);
      ce   = re - v_cc;
      attached = 1;
      copy_target = i_cell * (1.0 + lookup(COPY, i_cell));
    end else begin
      // no sensor: RE is left to the bench's pull-up
      we = vweb + lookup(WE_ERROR, 0.0);
      re = vdd;
      attached = 0;
      v_cw = 0.0;
      v_cc = 0.0;
      i_cell = 0.0;
      copy_target = 0.0;
      if (!settled) ce = ce_start_v;
      if (tmode) begin
        // MA is a diode: the tester charges CE up to its VGS, then the copy follows
        if (i_test > 0 && ce < ce_diode_v) ce = ce + i_test * dt / ce_charge_f;
        conducting = ce >= ce_diode_v;
        if (conducting) ce = ce_diode_v;
        copy_target = conducting && i_test > 0 ? i_test * (1.0 + copy_error_trim) : 0.0;
      end else begin
        ce = ce_start_v;
      end
    end

    // COPY AND TIA
    i_copy = settled ? follow(i_copy, copy_target, tau_copy_s, dt) : copy_target;
    conductance = shunt_conductance(trim, half);
    noise_gain  = 1.0 + r3_ohm * conductance;
    rt          = transimpedance(conductance, temp_c);
    offset      = tia_offset(temp_c);
    readout     = (noise_gain * offset + rt * i_copy) / (1.0 - noise_gain * tia_error_per_v);

    // REFERENCE BUFFER AND OUTPUT
    i_shunt = (offset + i_copy * r1_ohm) * conductance;
    vcm = vcm_gain * tref + vcm_offset_v + vcm_load_ohm * i_shunt;
    out = vcm + readout;
    if (out > vdd) out = vdd;
    if (out < 0.0) out = 0.0;

    // COMPARATOR TAP
    // The divider is on in trim mode only, so in operation the tap follows OUT.
    tap_target = tmode ? out * tap_ratio : out;
    tap = settled ? follow(tap, tap_target, tau_tap_s, dt) : tap_target;

    settled = 1;
  endtask

  // TIME STEPS
  initial begin
    read_params();
    cmp_out = 1'b0;
    #0 advance(0.0);
    forever begin
      #(step_s * 1e9);
      advance(step_s);
    end
  end

  // COMPARATOR
  // The latch is held reset while tmode is low. Each swap position has its own trip point
  // at the tap, and the swapped one decides the other way round.
  always @(posedge cmp_clk or negedge tmode) begin
    if (!tmode) cmp_out <= 1'b0;
    else if (swap) cmp_out <= !(tap > tref + cmp_offset_swap_v);
    else cmp_out <= tap > tref + cmp_offset_v;
  end

endmodule
