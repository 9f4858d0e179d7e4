// Model run on a recorded schedule
`timescale 1ns / 1ps

module fh_model_bench;
  parameter real GBW_FAST_HZ = 60e6;
  parameter real SR_FAST_V_PER_US = 83.0;
  parameter real A0_FAST_DB = 75.0;
  parameter real OFFSET_FAST_V = 0.0;
  parameter real GBW_SLOW_HZ = 26e6;
  parameter real SR_SLOW_V_PER_US = 21.0;
  parameter real A0_SLOW_DB = 76.0;
  parameter real OFFSET_SLOW_V = 0.0;
  parameter real CS_F = 1e-12;
  parameter real CIN_F = 0.2e-12;
  parameter real CPAR_F = 0.05e-12;
  parameter real HOLD_DELAY_NS = 1.2;
  parameter real VREF_V = 0.6;
  parameter real STOP_NS = 2000.0;
  parameter real TRACE_STEP_NS = 0.05;

  logic clk = 1'b0;
  logic slow = 1'b0;
  real vin = 0.0;
  real vref = VREF_V;
  real vout;

  fh_model #(
    .GBW_FAST_HZ(GBW_FAST_HZ), .SR_FAST_V_PER_US(SR_FAST_V_PER_US), .A0_FAST_DB(A0_FAST_DB),
    .OFFSET_FAST_V(OFFSET_FAST_V), .GBW_SLOW_HZ(GBW_SLOW_HZ), .SR_SLOW_V_PER_US(SR_SLOW_V_PER_US),
    .A0_SLOW_DB(A0_SLOW_DB), .OFFSET_SLOW_V(OFFSET_SLOW_V), .CS_F(CS_F), .CIN_F(CIN_F), .CPAR_F(CPAR_F),
    .HOLD_DELAY_NS(HOLD_DELAY_NS)
  ) model (.clk(clk), .slow(slow), .vin(vin), .vref(vref), .vout(vout));

  string stimulus_path;
  string trace_path;
  string samples_path;
  integer stimulus_file;
  integer trace_file = 0;
  integer samples_file = 0;
  integer count;
  real event_ns;
  integer clock_level;
  integer slow_level;
  real vin_level;
  integer record;

  // Apply the schedule
  // A line with its last field 1 also writes the output as it stands at that time, before the line's changes.
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "fh_model_bench: give +stimulus=FILE");
    stimulus_file = $fopen(stimulus_path, "r");
    if (stimulus_file == 0) $fatal(1, "fh_model_bench: cannot read %s", stimulus_path);
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "fh_model_bench: cannot write %s", trace_path);
    end
    if ($value$plusargs("samples=%s", samples_path)) begin
      samples_file = $fopen(samples_path, "w");
      if (samples_file == 0) $fatal(1, "fh_model_bench: cannot write %s", samples_path);
    end

    while (!$feof(stimulus_file)) begin
      count = $fscanf(stimulus_file, "%f %d %d %f %d\n", event_ns, clock_level, slow_level, vin_level, record);
      if (count != 5) $fatal(1, "fh_model_bench: garbled stimulus line");
      if (event_ns > $realtime) #(event_ns - $realtime);
      if (record == 1 && samples_file != 0) $fwrite(samples_file, "%.4f %.9f\n", $realtime, vout);
      clk = clock_level[0];
      slow = slow_level[0];
      vin = vin_level;
    end
    $fclose(stimulus_file);

    if (STOP_NS > $realtime) #(STOP_NS - $realtime);
    if (trace_file != 0) $fclose(trace_file);
    if (samples_file != 0) $fclose(samples_file);
    $finish;
  end

  // Write the output at a fixed step
  initial if (TRACE_STEP_NS > 0.0) forever begin
    #(TRACE_STEP_NS);
    if (trace_file != 0) $fwrite(trace_file, "%.4f %.9f\n", $realtime, vout);
  end
endmodule
