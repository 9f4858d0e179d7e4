// fujara-hold real-number model
`timescale 1ns/1ps

module fh_model #(
  parameter real STEP_NS = 0.01,
  parameter real CS_F = 1e-12,
  parameter real CIN_F = 0.2e-12,
  parameter real CPAR_F = 0.05e-12,
  parameter real GBW_FAST_HZ = 60e6,
  parameter real SR_FAST_V_PER_US = 83,
  parameter real A0_FAST_DB = 75,
  parameter real OFFSET_FAST_V = 0,
  parameter real GBW_SLOW_HZ = 26e6,
  parameter real SR_SLOW_V_PER_US = 21,
  parameter real A0_SLOW_DB = 76,
  parameter real OFFSET_SLOW_V = 0,
  parameter real HOLD_DELAY_NS = 1.2,
  parameter real SAMPLE_DELAY_NS = 0.5
) (
  input logic clk,
  input logic slow,
  input real vin,
  input real vref,
  output real vout
);

  localparam real PI = 3.141592653589793;
  localparam real BETA = CS_F / (CS_F + CIN_F + CPAR_F);
  localparam real GAIN_FAST = 10.0 ** (A0_FAST_DB / 20.0);
  localparam real GAIN_SLOW = 10.0 ** (A0_SLOW_DB / 20.0);
  localparam int IDLE = 0, SAMPLE = 1, HOLD = 2;

  real nan = $bitstoreal(64'h7ff8000000000000);
  real v = 0.0;
  real vin_held = 0.0;
  real rise_time = -2e9;
  real fall_time = -1e9;
  real unknown_time = -3e9;
  int phase = IDLE;

  // Hold the present mode's parameters
  real gbw_hz, slew_v_per_ns, gain, offset;

  // Track the unknown state
  bit output_unknown = 1'b0;

  logic tick = 1'b0;
  logic clk_last = 1'bx;
  logic tick_last = 1'b0;

  // Advance the step clock
  initial forever begin
    #(STEP_NS);
    tick = !tick;
  end

  // Pick the mode parameters
  function automatic void select_mode();
    if (slow) begin
      gbw_hz = GBW_SLOW_HZ;
      slew_v_per_ns = SR_SLOW_V_PER_US * 1e-3;
      gain = GAIN_SLOW;
      offset = OFFSET_SLOW_V;
    end else begin
      gbw_hz = GBW_FAST_HZ;
      slew_v_per_ns = SR_FAST_V_PER_US * 1e-3;
      gain = GAIN_FAST;
      offset = OFFSET_FAST_V;
    end
  endfunction

  // Move one step toward a target
  // The linear part is integrated exactly over the step and then limited to SR times the step.
  function automatic real approach(real start, real target, real omega_per_ns);
    real change, limit;
    change = (target - start) * (1.0 - $exp(-omega_per_ns * STEP_NS));
    limit = slew_v_per_ns * STEP_NS;
    if (change > limit) change = limit;
    if (change < -limit) change = -limit;
    return start + change;
  endfunction

  // Test the controls one at a time
  // Icarus 13 reports a concatenation of known bits as unknown, so each control has its own $isunknown.
  function automatic bit controls_unknown();
    return $isunknown(clk) || $isunknown(slow);
  endfunction

  // Mark the state unknown
  function automatic void mark_unknown(real now);
    output_unknown = 1'b1;
    unknown_time = now;
  endfunction

  always @(clk or slow or tick) begin
    real now;
    now = $realtime;

    // Flag an unknown control
    // An unknown leaves vout NaN until a whole sample phase has passed with every control known.
    // Unknowns count from the first step, because a bench drives its controls in initial blocks at time zero.
    if (now > 0 && controls_unknown()) mark_unknown(now);

    // Take the input at the rising edge
    if (clk !== clk_last) begin
      if (clk === 1'b1) begin
        if (clk_last === 1'b0 && unknown_time <= fall_time && !$isunknown(slow)) output_unknown = 1'b0;
        vin_held = vin;
        rise_time = now;
      end else if (clk === 1'b0) begin
        fall_time = now;
      end
      clk_last = clk;
    end

    // Integrate the step just ended
    // Charge injection from the switches is not modelled.
    if (tick !== tick_last) begin
      tick_last = tick;
      if (!controls_unknown()) begin
        select_mode();
        if (phase == SAMPLE)
          v = approach(v, vref + offset, 2.0 * PI * gbw_hz * 1e-9);
        else if (phase == HOLD)
          v = approach(v, vin_held - (vin_held - vref - offset) / (gain * BETA), 2.0 * PI * BETA * gbw_hz * 1e-9);
      end

      // Choose the phase of the next step
      // A phase starts at the step nearest its delay, so the delays need not fall on the step grid.
      if (clk === 1'b1 && rise_time > fall_time && now >= rise_time + HOLD_DELAY_NS - STEP_NS / 2)
        phase = HOLD;
      else if (clk === 1'b0 && fall_time > rise_time && now >= fall_time + SAMPLE_DELAY_NS - STEP_NS / 2)
        phase = SAMPLE;
      else
        phase = IDLE;
    end

    // Drive the output
    vout = output_unknown ? nan : v;
  end

endmodule
