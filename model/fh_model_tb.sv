// fujara-hold model testbench
`timescale 1ns/1ps

module fh_model_tb #(
  parameter real STEP_NS = 0.02,
  parameter real CS_F = 1.1e-12,
  parameter real CIN_F = 0.25e-12,
  parameter real CPAR_F = 0.08e-12,
  parameter real GBW_FAST_HZ = 45e6,
  parameter real SR_FAST_V_PER_US = 50,
  parameter real A0_FAST_DB = 70,
  parameter real OFFSET_FAST_V = 3e-3,
  parameter real GBW_SLOW_HZ = 19e6,
  parameter real SR_SLOW_V_PER_US = 12,
  parameter real A0_SLOW_DB = 72,
  parameter real OFFSET_SLOW_V = -2e-3,
  parameter real HOLD_DELAY_NS = 1.5,
  parameter real SAMPLE_DELAY_NS = 0.7
);

  localparam real PI = 3.141592653589793;
  localparam real BETA = CS_F / (CS_F + CIN_F + CPAR_F);
  localparam real VREF = 0.55;
  localparam real SAMPLE_NS = 300;
  localparam real LONG_HOLD_NS = 400;

  // Read one picosecond after the model's steps to avoid racing them
  // STEP_NS must then be a whole number of picoseconds, at least 3, that divides 1 ns.
  localparam real READ_NS = 0.001;

  logic clk = 1'b0;
  logic slow = 1'b0;
  real vin = VREF;
  real vref = VREF;
  real vout;

  int checks = 0;
  int failures = 0;
  int unknown_reads = 0;
  bit watch_unknown = 1'b1;

  fh_model #(
    .STEP_NS(STEP_NS), .CS_F(CS_F), .CIN_F(CIN_F), .CPAR_F(CPAR_F),
    .GBW_FAST_HZ(GBW_FAST_HZ), .SR_FAST_V_PER_US(SR_FAST_V_PER_US), .A0_FAST_DB(A0_FAST_DB), .OFFSET_FAST_V(OFFSET_FAST_V),
    .GBW_SLOW_HZ(GBW_SLOW_HZ), .SR_SLOW_V_PER_US(SR_SLOW_V_PER_US), .A0_SLOW_DB(A0_SLOW_DB), .OFFSET_SLOW_V(OFFSET_SLOW_V),
    .HOLD_DELAY_NS(HOLD_DELAY_NS), .SAMPLE_DELAY_NS(SAMPLE_DELAY_NS)
  ) dut (.clk(clk), .slow(slow), .vin(vin), .vref(vref), .vout(vout));

  function automatic bit is_nan(real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    return bits[62:52] == 11'h7ff && bits[51:0] != 0;
  endfunction

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  // Record one check
  task automatic check(string name, real expected, real measured, real tolerance);
    bit pass;
    pass = !is_nan(measured) && magnitude(measured - expected) <= tolerance;
    checks++;
    if (!pass) failures++;
    $display("%-26s expected %14.9f  measured %14.9f  tolerance %.3g  %s", name, expected, measured, tolerance,
             pass ? "pass" : "FAIL");
  endtask

  // Mode parameters as the equations use them
  function automatic real gbw(bit mode);
    return mode ? GBW_SLOW_HZ : GBW_FAST_HZ;
  endfunction

  function automatic real omega_per_ns(bit mode);
    return 2.0 * PI * BETA * gbw(mode) * 1e-9;
  endfunction

  function automatic real slew_v_per_us(bit mode);
    return mode ? SR_SLOW_V_PER_US : SR_FAST_V_PER_US;
  endfunction

  function automatic real offset(bit mode);
    return mode ? OFFSET_SLOW_V : OFFSET_FAST_V;
  endfunction

  function automatic real held_target(bit mode, real input_v);
    real gain;
    gain = 10.0 ** ((mode ? A0_SLOW_DB : A0_FAST_DB) / 20.0);
    return input_v - (input_v - VREF - offset(mode)) / (gain * BETA);
  endfunction

  function automatic real hold_ns(bit mode);
    return mode ? 200.0 : 50.0;
  endfunction

  // Watch the output for NaN
  initial begin
    #(READ_NS);
    forever begin
      #(STEP_NS);
      if (watch_unknown && is_nan(vout)) begin
        if (unknown_reads == 0) $display("unknown output first read at %.3f ns", $realtime);
        unknown_reads++;
      end
    end
  end

  // Stop a run that hangs
  initial begin
    #20000;
    $display("fh_model_tb: time-out");
    $fatal(1, "fh_model_tb: FAIL");
  end

  // Settle the sample phase with a new input
  task automatic sample_phase(bit mode, real input_v, string prefix);
    slow = mode;
    #(SAMPLE_NS / 2);
    vin = input_v;
    #(SAMPLE_NS / 2 - READ_NS);
    if (prefix != "") check({prefix, "_sample_level_v"}, VREF + offset(mode), vout, 1e-8);
    #(READ_NS);
  endtask

  // Find when vout crosses a level, or return NaN at the deadline
  task automatic crossing(real level, bit rising, real deadline, output real time_ns);
    real last_v, last_t, now_v, now_t;
    bit found;
    last_v = vout;
    last_t = $realtime - READ_NS;
    time_ns = $bitstoreal(64'h7ff8000000000000);
    found = 1'b0;
    while (!found && $realtime < deadline) begin
      #(STEP_NS);
      now_v = vout;
      now_t = $realtime - READ_NS;
      found = rising ? now_v >= level : now_v <= level;
      if (found) time_ns = last_t + (level - last_v) * (now_t - last_t) / (now_v - last_v);
      last_v = now_v;
      last_t = now_t;
    end
  endtask

  // Measure settling of a small step
  task automatic small_step(bit mode, string prefix);
    real input_v, start_v, target, level, hold_start, crossed, expected, size;

    // Keep the step well inside the linear range
    size = 0.25 * slew_v_per_us(mode) * 1e-3 / omega_per_ns(mode);
    input_v = VREF + offset(mode) + (size < 0.05 ? size : 0.05);
    sample_phase(mode, input_v, prefix);

    clk = 1'b1;
    hold_start = $realtime + HOLD_DELAY_NS;
    #(HOLD_DELAY_NS + READ_NS);
    start_v = vout;
    target = held_target(mode, input_v);
    level = target - 1e-3 * (target - start_v);
    crossing(level, target > start_v, hold_start + hold_ns(mode) - HOLD_DELAY_NS - 1.0, crossed);
    expected = $ln(1000.0) / omega_per_ns(mode);
    check({prefix, "_small_settle_ns"}, expected, crossed - hold_start, 0.02 * expected);

    #(hold_start + hold_ns(mode) - HOLD_DELAY_NS - $realtime);
    clk = 1'b0;
  endtask

  // Measure the slope of a large step while it slews
  task automatic large_step(bit mode, string prefix);
    real input_v, start_v, target, hold_start, deadline, low_time, high_time, slope;
    input_v = 1.3;
    sample_phase(mode, input_v, "");

    clk = 1'b1;
    hold_start = $realtime + HOLD_DELAY_NS;
    deadline = hold_start + hold_ns(mode) - HOLD_DELAY_NS - 1.0;
    #(HOLD_DELAY_NS + READ_NS);
    start_v = vout;
    target = held_target(mode, input_v);
    crossing(start_v + 0.1 * (target - start_v), 1'b1, deadline, low_time);
    crossing(start_v + 0.5 * (target - start_v), 1'b1, deadline, high_time);
    slope = 0.4 * (target - start_v) / (high_time - low_time) * 1e3;

    // Refuse a step that stops slewing before its midpoint
    if (0.5 * (target - start_v) < slew_v_per_us(mode) * 1e-3 / omega_per_ns(mode)) begin
      $display("%s_large_step: stops slewing before its midpoint with these parameters", prefix);
      slope = $bitstoreal(64'h7ff8000000000000);
    end
    check({prefix, "_large_slew_v_per_us"}, slew_v_per_us(mode), slope, 0.02 * slew_v_per_us(mode));

    #(hold_start + hold_ns(mode) - HOLD_DELAY_NS - $realtime);
    clk = 1'b0;
  endtask

  // Compare a long hold with the gain error and offset residue
  task automatic held_value(bit mode, real input_v, string prefix);
    sample_phase(mode, input_v, "");
    clk = 1'b1;
    #(LONG_HOLD_NS - READ_NS);
    check({prefix, "_held_v"}, held_target(mode, input_v), vout, 1e-8);
    #(READ_NS);
    clk = 1'b0;
  endtask

`ifndef VERILATOR
  // Drive clk unknown and expect NaN
  task automatic unknown_controls();
    watch_unknown = 1'b0;
    sample_phase(1'b0, 0.8, "");
    clk = 1'bx;
    #5;
    check("unknown_clk_vout_nan", 1.0, is_nan(vout), 0.0);
    clk = 1'b0;
    sample_phase(1'b0, 0.8, "");
    clk = 1'b1;
    #(HOLD_DELAY_NS + 1.0);
    check("known_clk_vout_recovers", 0.0, is_nan(vout), 0.0);
    clk = 1'b0;
  endtask
`endif

  initial begin
    $display("fh_model_tb: beta %.6f, step %.4g ns", BETA, STEP_NS);

    // Run each mode on its own parameters
    small_step(1'b0, "fast");
    large_step(1'b0, "fast");
    held_value(1'b0, 1.2, "fast");
    small_step(1'b1, "slow");
    large_step(1'b1, "slow");
    held_value(1'b1, 0.9, "slow");

    check("unknown_output_reads", 0.0, unknown_reads, 0.0);

    // Drive the controls unknown last, with the NaN watch off
`ifdef VERILATOR
    $display("unknown controls are checked in the four-state run in Icarus, not in this two-state build");
`else
    unknown_controls();
`endif

    $display("fh_model_tb: %0d checks, %0d failed, %s", checks, failures, failures == 0 ? "PASS" : "FAIL");
    if (failures != 0) $fatal(1, "fh_model_tb: FAIL");
    $finish;
  end

endmodule
