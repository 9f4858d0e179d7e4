# fujara-hold datasheet

fujara-hold is a single-ended sample-and-hold for the monitor ADC of an optical-link transceiver, on SKY130 1.8 V
devices. You give it a monitor voltage of 0.5 to 1.3 V, a clock, a 0.6 V reference and a 10 uA bias current, and it
drives your ADC's 1 pF sampling capacitor with the held sample. It runs at 10 MS/s, or at 2.5 MS/s with a quarter of
the bias current when you tie `slow` high, from 1.62 to 1.98 V and -40 to 85 C.

## Block diagram

```
            p1: fh_bootstrap                 p1e: feedback switch + dummy
 vin --1k--[ input switch ]--+ bot     top +---------o/o---------------+
                             |             |                           |
                            === Cs 1 pF ===+----(-)                    |
                             |                    fh_amp, Cc 0.84 pF --+--- vout --> ADC switch + 1 pF
                             +--[ flip switch ]-- vout   vref (+)  ^
                                 p2: fh_bootstrap                  | vbp
 clk --> [fh_clkgen] --> p1 p1e p2 and inverses      [fh_bias] <-- iref, slow
```

## How it works

While `clk` is low (sample), a bootstrapped NMOS switch puts `vin` on the bottom plate of the 1 pF MIM capacitor Cs,
and the feedback switch closes the two-stage Miller amplifier in unity gain, so the top plate sits at `vref` plus the
amplifier's offset. When `clk` rises, the feedback switch opens first (p1e), then the input switch (p1), so the charge
on the top plate does not depend on the signal. The flip switch (p2) then connects the bottom plate to `vout`, and the
amplifier drives `vout` to the sampled input with its own offset cancelled. When `clk` falls, the feedback switch
closes while the flip switch is still closed, then the flip switch opens and the input switch closes.

`vout` is valid for your ADC from the settling time after `clk` rises until `clk` falls. In the sample phase `vout`
rests near `vref`, so your ADC switch must be open then.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, 0 V | `vss` is also the substrate |
| `vin` | input | 0.5 to 1.3 V, applied after `vdd` | monitor voltage |
| `vout` | output | 0.5 to 1.3 V | held sample |
| `vref` | input | 0.6 V | amplifier reference |
| `iref` | input | 10 uA into the pin | bias reference, into a diode-connected NMOS |
| `clk` | input | CMOS, 50 % duty | high: hold, low: sample |
| `slow` | input | CMOS, static | low: 10 MS/s; high: 2.5 MS/s at a quarter of the bias current |

## Operating conditions

Every figure in this datasheet was simulated under these conditions, and they are what you must provide.

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Process | SKY130 tt, ss and ff for every row, with the resistors and capacitors at the matching end, and sf and fs at the crossings |
| `vin` source | at most 1 kOhm |
| `vref` | 0.6 V from at most 1 kOhm |
| `iref` | 10 uA from a source of 20 MOhm or more |
| `clk` | 10 MHz (fast) or 2.5 MHz (slow), 50 % duty, 0.2 ns edges through 100 Ohm |
| `slow` | static, through 1 kOhm; change it only together with the clock rate |
| Load | your ADC's switch, at most 500 Ohm from 0.5 to 1.3 V, and 1 pF that keeps its previous sample |
| ADC window | the switch closes 3 ns or more after `clk` rises and opens 2 ns or more before `clk` falls |
| Power-up | `vdd` and `iref` first, then `vin` and `clk` |

## Timing

![Clock phases and ADC window](plots/timing.png)

The diagram is one fast period at tt, simulated on the whole IP with the extracted core (`signoff sim
signoff/fujara_hold.toml timing --corner tt --at slow=0` at revision d3f7bee, drawn by doc/plots/plot_timing.py). The
intervals below are from the CI run of revision e8f4c59 (rows clock_delay to clock_gap_max, settle_fast and
settle_slow).

| Interval | Value |
|---|---|
| `clk` rising to p2 rising (the hold starts) | 0.94 to 1.71 ns |
| p1e falling before p1 falling | 0.36 to 0.74 ns |
| gap between p1 and p2 | 0.42 to 1.12 ns |
| `clk` rising to `vout` within 0.1 %, fast mode | 35.4 ns at most |
| `clk` rising to `vout` within 0.1 %, slow mode | 93.1 ns at most |
| ADC closes after `clk` rises, opens before `clk` falls | 3 ns, 2 ns |

![Settle bench at tt in fast mode](plots/settle_tt_fast.png)

The settle bench at tt in fast mode with the extracted core, from the sign-off run named under Performance (drawn by
doc/plots/plot_settle.py). In the sample phase `vout` rests at `vref`, and each hold settles to its sample. The two long holds carry the timed steps.

## Performance

Every row of the specification and of the project's own configurations is below, with its limit and its least, typical
and greatest figure over the corners tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 85 C) and
fs_hot (fs, 1.62 V, 85 C, passives high).
The rows of the crossings run at the crossings of the ranges (for example fs_lowv_hot is fs, 1.62 V, 85 C) and have no
typical figure. The view says what was simulated. "Whole IP, extracted core" is the whole sample-and-hold with Magic's
extraction of the drawn `fh_core` (capacitance only) and the schematics of the other blocks. The model rows compare the
SystemVerilog model with those transistors. Where a row gives both modes, each has its own line. The configuration
fujara_hold holds the specification's rows and the project's own, fh_core the drawn core's own sign-off, and crossings
the rows kept from the crossings of the ranges. Every bench runs at
reltol 1e-4, and a run ten times tighter at tt moves no figure by more than 0.72 % of its limit, nor a figure of the
noise, start-up, mode-change and timing benches by more than 0.38 % (doc/tolerance.rst).

<!-- rows: begin -->
Typed out by records/datasheet_tables.py from spec/values.csv of the CI run of revision e8f4c59.

| Configuration | Row | Limit | Mode | Min | Typ (tt) | Max | Worst at | View | Status |
|---|---|---|---|---|---|---|---|---|---|
| fujara_hold | settle_fast | at most 40 ns | fast | 34.0 | 34.0 | 35.4 | ff_hot | whole IP, extracted core | met |
| fujara_hold | settle_slow | at most 160 ns | slow | 91.5 | 92.3 | 93.1 | ss_cold | whole IP, extracted core | met |
| fujara_hold | pm_hold | at least 60 deg | fast | 66.9 | 67.6 | 69.1 | ff_hot | whole IP, extracted core | met |
| fujara_hold | pm_hold | at least 60 deg | slow | 66.3 | 67.7 | 68.3 | ff_hot | whole IP, extracted core | met |
| fujara_hold | gain | at least 66 dB | fast | 72.5 | 76.8 | 77.9 | ff_hot vout=0.5 | fh_core alone, extracted | met |
| fujara_hold | gain | at least 66 dB | slow | 74.5 | 77.3 | 77.8 | ff_hot vout=0.5 | fh_core alone, extracted | met |
| fujara_hold | offset_sigma | at most 6 mV | fast | 0.0422 | 0.209 | 0.432 | ff_hot | whole IP, extracted core | met |
| fujara_hold | offset_sigma | at most 6 mV | slow | 0.0423 | 0.216 | 0.434 | ff_hot | whole IP, extracted core | met |
| fujara_hold | sfdr_fast | at least 60 dB |  | 79.0 | 84.9 | 88.9 | ss_cold | whole IP, extracted core | met |
| fujara_hold | supply_fast | at most 0.9 mA | fast | 0.470 | 0.470 | 0.470 | tt | whole IP, extracted core | met |
| fujara_hold | supply_slow | at most 0.15 mA | slow | 0.127 | 0.127 | 0.127 | tt | whole IP, extracted core | met, stretch |
| fujara_hold | sfdr_typical | at least 66 dB |  | 84.9 | 84.9 | 84.9 | tt | whole IP, extracted core | met, stretch |
| fujara_hold | model_settle | at most 10 % |  | 1.23 | 4.13 | 4.63 | ss_cold | model against the whole IP, extracted core | met |
| fujara_hold | function_typical | at most 8 mV | fast | 1.19 | 1.19 | 1.19 | tt | whole IP, extracted core | met |
| fujara_hold | function_typical | at most 8 mV | slow | 1.22 | 1.22 | 1.22 | tt | whole IP, extracted core | met |
| fujara_hold | function | at most 8 mV | fast | 0.307 | 1.19 | 1.19 | tt | whole IP, extracted core | met |
| fujara_hold | function | at most 8 mV | slow | 0.363 | 1.22 | 1.22 | tt | whole IP, extracted core | met |
| fujara_hold | pm_sample | at least 60 deg | fast | 64.4 | 65.6 | 66.2 | ff_hot | whole IP, extracted core | met |
| fujara_hold | pm_sample | at least 60 deg | slow | 65.2 | 67.0 | 67.6 | ff_hot | whole IP, extracted core | met |
| fujara_hold | stress | at most 100 % | fast | 101.7 | 102.4 | 102.8 | ss_cold | whole IP, extracted core | missed, pending |
| fujara_hold | model_settle_slow | at most 10 % |  | 1.41 | 3.50 | 5.25 | ss_cold | model against the whole IP, extracted core | met |
| fujara_hold | sampler_stress | at most 100 % | fast | 101.6 | 101.7 | 101.7 | tt | whole IP, extracted core | missed, pending |
| fujara_hold | overrange_recovery | at most 8 mV | fast | 0.257 | 1.11 | 1.11 | tt | whole IP, extracted core | met |
| fujara_hold | overrange_recovery | at most 8 mV | slow | 0.301 | 1.13 | 1.13 | tt | whole IP, extracted core | met |
| fujara_hold | overrange_stress | at most 100 % | fast | 104.1 | 106.0 | 108.3 | ff_hot | whole IP, extracted core | missed, pending |
| fujara_hold | overrange_stress | at most 100 % | slow | 104.8 | 106.4 | 106.4 | tt | whole IP, extracted core | missed, pending |
| fujara_hold | overrange_sampler_stress | at most 100 % | fast | 113.8 | 118.7 | 121.3 | ff_hot | whole IP, extracted core | missed, pending |
| fujara_hold | overrange_sampler_stress | at most 100 % | slow | 113.8 | 119.0 | 121.3 | ff_hot | whole IP, extracted core | missed, pending |
| fujara_hold | clock_delay | at most 2 ns |  | 0.940 | 1.19 | 1.71 | ss_cold | whole IP, extracted core | met |
| fujara_hold | clock_p1e_lead | at least 0.3 ns |  | 0.364 | 0.486 | 0.743 | ff_hot | whole IP, extracted core | met |
| fujara_hold | clock_p1e_overlap | at least 0.1 and at most 2 ns |  | 0.865 | 1.10 | 1.57 | ff_hot | whole IP, extracted core | met |
| fujara_hold | clock_gap_min | at least 0.3 ns |  | 0.417 | 0.518 | 0.740 | ff_hot | whole IP, extracted core | met |
| fujara_hold | clock_gap_max | at most 2 ns |  | 0.616 | 0.778 | 1.12 | ss_cold | whole IP, extracted core | met |
| fh_core | gain | at least 66 dB | fast | 72.5 | 76.8 | 77.9 | ff_hot vout=0.5 | fh_core alone, extracted | met |
| fh_core | gain | at least 66 dB | slow | 74.5 | 77.3 | 77.8 | ff_hot vout=0.5 | fh_core alone, extracted | met |
| crossings | gain | at least 66 dB | fast | 67.2 |  | 75.9 | fs_lowv_hot vout=1.3 | fh_core alone, extracted | met |
| crossings | gain | at least 66 dB | slow | 72.1 |  | 76.8 | fs_lowv_hot vout=1.3 | fh_core alone, extracted | met |
| crossings | gain_headroom | at least 72 dB | fast | 67.2 |  | 72.1 | fs_lowv_hot vout=1.3 | fh_core alone, extracted | missed, pending |
| crossings | gain_headroom | at least 72 dB | slow | 72.1 |  | 75.1 | fs_lowv_hot vout=1.3 | fh_core alone, extracted | met |
| crossings | pm_hold | at least 60 deg | fast | 68.2 |  | 68.5 | ff_lowv_hot | whole IP, extracted core | met |
| crossings | pm_hold | at least 60 deg | slow | 67.6 |  | 67.7 | ff_lowv_hot | whole IP, extracted core | met |
| crossings | clock_p1e_lead | at least 0.3 ns |  | 0.338 |  | 0.338 | ff_highv_cold | whole IP, extracted core | met |
| crossings | clock_gap_min | at least 0.3 ns |  | 0.348 |  | 0.348 | ff_highv_cold | whole IP, extracted core | met |
| crossings | clock_p1e_overlap | at least 0.1 and at most 2 ns |  | 0.736 |  | 0.736 | ff_highv_cold | whole IP, extracted core | met |
<!-- rows: end -->

![Hold-phase loop gain at tt in fast mode](plots/loop_hold_tt_fast.png)

The hold-phase loop gain at tt in fast mode at each output level, from the loop_hold run of the sign-off run named
above (drawn by doc/plots/plot_loop.py). The dashed line marks the phase of a 60 deg margin.

The stress rows are missed, by up to 3 % of the supply in normal operation and 21 % with inputs at the rails, and stand
open with their recorded attempts (see Open items).

## Sampled noise

<!-- noise: begin -->
Typed out by records/datasheet_tables.py from `make noise` at revision d3f7bee, whose noise, start-up and mode-change benches and circuits e8f4c59 keeps, extracted core.

| Corner | Mode | Sample phase | Hold phase | Total | Amplifier, weighted | Other sources |
|---|---|---|---|---|---|---|
| tt | fast | 337 | 349 | 485 | 478 | 82 |
| tt | slow | 294 | 283 | 408 | 401 | 73 |
| ss_cold | fast | 262 | 260 | 369 | 363 | 70 |
| ss_cold | slow | 228 | 220 | 317 | 311 | 59 |
| ff_hot | fast | 419 | 425 | 597 | 589 | 96 |
| ff_hot | slow | 359 | 339 | 494 | 486 | 86 |
<!-- noise: end -->

The figures are uV rms at `vout`, held at 0.9 V, as your ADC samples it. For comparison, kT/C of 1 pF is 64 uV rms.

These figures are estimates. ngspice has no periodic noise analysis, so the noise bench (benches/noise.sp) holds the
whole IP in each phase with bench-only ties at the levels that a clocked transient finds at the same corner, and runs
`.noise`. In the sample phase the bench reads v(bot) - v(top)/beta, which is what the held output carries, with beta
measured by an AC divider in the hold phase. In the hold phase it reads the ADC's capacitor. The amplifier's own noise
(the devices of `fh_core` and the source resistances of `vref`, `iref` and `slow`) is stored when p1e opens and sampled
again when the ADC opens dt later (about 48 ns in fast mode and 198 ns in slow mode). Its spectrum in each phase is
therefore weighted by 2 sin^2(pi f dt) and the two phases are added, which is 4 sin^2(pi f dt) where the two phases'
transfer functions agree, so its flicker part cancels like the offset. The switches and the source resistance of `vin`
are not weighted. The parts add in power. Each integral runs from 100 Hz to 1e16 Hz, and the bench fails if its last
decade holds more than 1 % of a part's power.

The amplifier's thermal noise dominates. At tt in fast mode about 42 % of its power comes from the NMOS mirror load and
its source resistors, 19 % from the input pair and 11 % from the second stage. The design's own target is 300 uV at tt
in fast mode (row noise). It is missed and stands open with seven recorded attempts (doc/attempts/noise.rst), because
the next step, a larger Cc with more current in the pair, would take the slow mode above its 0.15 mA. The plan's
budget of 150 to 190 uV is a goal of the design, not a limit of the specification (doc/failures/noise-above-budget.rst).

## Start-up

<!-- startup: begin -->
Typed out by records/datasheet_tables.py from `make startup` at revision d3f7bee, whose noise, start-up and mode-change benches and circuits e8f4c59 keeps, extracted core.

| Corner | Mode | Start-up | Samples | `vout` peak before the first hold |
|---|---|---|---|---|
| tt | fast | 97.8 ns | 1 | 0.86 V |
| tt | slow | 397.8 ns | 1 | 0.85 V |
| ss_cold | fast | 97.8 ns | 1 | 0.95 V |
| ss_cold | slow | 397.8 ns | 1 | 0.95 V |
| ff_hot | fast | 97.8 ns | 1 | 0.77 V |
| ff_hot | slow | 397.8 ns | 1 | 0.79 V |
<!-- startup: end -->

Start-up is the time from `vdd` within 1 % of its final level to the ADC opening that ends the first sample held within
8 mV of its input. In the start-up bench (benches/startup.sp) `vdd`, `iref` and `vref` ramp from 0 in 1 us, and `vin`
and `clk` start when `vdd` is within 1 %, with `vin` alternating between 1.3 and 0.5 V so that every sample is a full
step. The bias settles during the ramp, so the first sample is already within 8 mV, and start-up is one clock period
less the ADC's early opening. During the ramp `vout` rises to the peak above before the clock starts, so your ADC switch
must stay open until the first hold.

## Mode change

<!-- mode: begin -->
Typed out by records/datasheet_tables.py from `make mode_change` at revision d3f7bee, whose noise, start-up and mode-change benches and circuits e8f4c59 keeps, extracted core.

| Corner | Fast to slow | Slow to fast |
|---|---|---|
| tt | 1 (first error 1.22 mV) | 1 (first error 1.14 mV) |
| ss_cold | 1 (first error 0.36 mV) | 1 (first error 0.26 mV) |
| ff_hot | 1 (first error 1.09 mV) | 1 (first error 1.16 mV) |
<!-- mode: end -->

Each count is the number of samples from a change of `slow` until every held sample is within 8 mV of its input again,
so 1 means that the first sample after the change is already there. In the mode-change bench (benches/mode_change.sp)
`slow` and the clock rate change together at a falling `clk` edge, with the input alternating between 1.3 and 0.5 V.

## Input range and inputs outside it

The input range is 0.5 to 1.3 V. The overrange bench holds `vin` at 0 V for one sample and at `vdd` for one, with 0.9 V
between them. The first in-range sample after either is within 1.2 mV of its input at every corner in both modes (row
overrange_recovery). A sample at the rails does stress the switches beyond the supply, by up to 8 % in the
bootstrapped switches and 21 % in the feedback switch's dummy (rows overrange_stress and overrange_sampler_stress,
both open), so keep `vin` within its range in normal use.

## Supply current

| Corner | Fast mode | Slow mode |
|---|---|---|
| tt | 0.470 mA | 0.127 mA |
| ss_cold | 0.446 mA | 0.121 mA |
| ff_hot | 0.486 mA | 0.132 mA |

The current is the mean of `vdd` and `iref` over two periods, from the settle bench with the extracted core (rows
supply_fast and supply_slow at tt; the other corners are read from the settle runs' logs of the CI run of revision
e8f4c59).

## Area

The drawn `fh_core` (amplifier and bias) is 93.1 by 58.9 um, 5486 um2 as signoff reads it from the GDS that
layout/fh_core.tcl draws (doc/layout.rst). The sampling
capacitor, the switches and the clock generator are not drawn yet.

![fh_core layout](plots/fh_core_layout.png)

## Model

model/fh_model.sv is a real-number SystemVerilog model of the whole sample-and-hold for your system simulation, in
fixed steps of 10 ps. Its ports are `clk` and `slow` (logic) and `vin`, `vref` and `vout` (real). In the sample phase
`vout` follows `vref` plus the amplifier's offset. In the hold phase, which starts HOLD_DELAY_NS after `clk` rises, it
moves toward the sample as a one-pole loop limited by the slew rate:

    dv/dt = clamp(2 pi beta GBW (v_target - v), -SR, +SR)
    v_target = vin_held - (vin_held - vref - offset) / (A0 beta)

Each mode has its own GBW, SR, A0 and offset, and beta comes from the capacitances CS_F, CIN_F and CPAR_F. An unknown
`clk` or `slow` makes `vout` NaN until a whole sample phase has passed with both known. The model leaves out charge
injection, noise, harmonic distortion of its own, the ADC's charge sharing and supply and temperature effects apart
from its parameters.

The model bench (`model` in signoff/fujara_hold.toml, benches/model_bench.py) takes the parameters at each corner from
block runs of `fh_core`: A0 at 1 Hz from an AC run with the 1.5 pF hold load, the offset with the output at `vref`,
beta from an AC divider of Cs on the amplifier's input, and the -3 dB bandwidth of the closed hold loop with the same
load, which sets the model's rate, so that GBW is that bandwidth over beta (benches/model_amp.sp). The gain times the
frequency at 1 MHz is printed beside it. The slew rate comes from a step of 0.5 V each way at the input of the
balanced core, with the rise timed from 0.7 to 0.9 V, where the hold's step up slews (benches/model_slew.sp). The model
takes the rising slew rate, because the timed step rises. The hold delay comes from the clock bench. The bench then
runs the transistor settle deck and the model on the same schedule and compares their settling. The model is within
10 % of the transistors at tt, ss_cold and fs_hot in fast mode and at fs_hot in slow mode, and up to 19 % fast at
ff_hot and in slow mode, because each output step leaves a 3 mV overshoot and a slow tail through `vbp` that a
one-pole hold cannot show (rows model_settle and model_settle_slow, open, doc/attempts/model_settle.rst).

<!-- model: begin -->
Typed out by records/datasheet_tables.py from the model bench's logs of the CI run of revision e8f4c59.

| Parameter | tt fast | ss_cold fast | ff_hot fast | tt slow | ss_cold slow | ff_hot slow |
|---|---|---|---|---|---|---|
| GBW (MHz) | 40.4 | 41.0 | 39.7 | 16.4 | 17.3 | 16.5 |
| SR, rising (V/us) | 67.0 | 58.3 | 70.5 | 16.8 | 14.3 | 19.0 |
| SR, falling (V/us) | 86.0 | 45.5 | 97.8 | 20.4 | 17.0 | 23.9 |
| A0 (dB) | 76.8 | 77.9 | 74.6 | 77.3 | 77.8 | 76.0 |
| Offset (mV) | -0.608 | -0.288 | -0.984 | -0.362 | -0.203 | -0.551 |
| beta | 0.829 | 0.833 | 0.814 | 0.853 | 0.874 | 0.836 |
| Settling, transistors (ns) | 34.0 | 34.6 | 35.4 | 92.3 | 93.1 | 91.5 |
| Settling, model (ns) | 35.4 | 36.2 | 35.8 | 95.6 | 97.9 | 92.8 |
| Hold delay (ns) | 1.19 | 1.71 | 0.940 | 1.19 | 1.71 | 0.940 |
| Settling error, model against transistors (%) | 4.13 | 4.63 | 1.23 | 3.50 | 5.25 | 1.41 |
<!-- model: end -->

The model takes beta from the fast mode's divider in both modes, because its capacitances are one set. In slow mode
the input pair's capacitance is lower and the transistors' beta is 0.02 to 0.04 higher, which the model does not see.

## Records by the model

<!-- records: begin -->
Typed out by records/datasheet_tables.py from `make model-records` at revision e8f4c59, with the parameters of the CI run of revision e8f4c59.

| Corner | SFDR, 4096 samples | Mode | Offset | Gain error | Deviation from a line | Largest held error |
|---|---|---|---|---|---|---|
| tt | 97.7 dB | fast | -0.07 mV | -0.025 % | 10.8 uV | 0.18 mV |
| tt | 97.7 dB | slow | -0.05 mV | -0.016 % | 0.0 uV | 0.11 mV |
| ss_cold | 94.0 dB | fast | -0.07 mV | -0.023 % | 16.1 uV | 0.18 mV |
| ss_cold | 94.0 dB | slow | -0.05 mV | -0.015 % | 0.0 uV | 0.11 mV |
| ff_hot | 97.9 dB | fast | -0.09 mV | -0.032 % | 10.9 uV | 0.23 mV |
| ff_hot | 97.9 dB | slow | -0.06 mV | -0.019 % | 0.0 uV | 0.14 mV |
<!-- records: end -->

![Spectrum of the held samples at tt](plots/spectrum_tt.png)

The plot sets the 64 held samples of the sfdr bench at tt (extracted core, the sign-off run named above) against the
model's 4096 at tt (drawn by doc/plots/plot_spectrum.py).

The spectrum is 4096 coherent samples of a 0.8 Vpp sine around 0.9 V at 1983/4096 of 10 MHz (4.84 MHz) in fast mode,
after 8 periods of lead-in, each input taken when `clk` rises and read 0.1 ns before the ADC opens. The ramp is 1024
samples from 0.5 to 1.3 V in each mode, and the offset and gain error are those of a straight line fitted to the held
values, with the offset given at 0.9 V. The model has no distortion of its own, so its spectrum shows only the
settling left when the ADC opens, and its static transfer shows only finite gain and the offset residue. Neither
includes charge injection, which sets most of the transistors' held error of up to 1.2 mV (rows function and
function_typical).

## Views and runs

| Command | What it gives |
|---|---|
| `make test` | The tests, the layout and extraction of `fh_core` and the whole sign-off, which makes every row above |
| `make model` | The model's self-checking testbench in Icarus and Verilator |
| `make noise` | The sampled noise at the four locked corners in both modes |
| `make startup`, `make mode_change` | The start-up and mode-change tables |
| `make model-records MODEL_RUNS=...` | The model's spectrum and static transfer at each corner, from the model bench's runs |
| `python3 records/datasheet_tables.py RUN REVISION` | This datasheet's generated tables, from a sign-off run and the records above |

## Open items

The rows below are missed and stand in signoff/pending with their recorded attempts. No release can be cut while they
are open, except a row that three recorded attempts show out of reach.

| Item | Figure | Record |
|---|---|---|
| stress | up to 102.8 % of the supply in the bootstrapped switches | doc/attempts/stress.rst |
| sampler_stress | up to 102.9 % in the feedback switch's dummy | doc/attempts/sampler_stress.rst |
| overrange_stress, overrange_sampler_stress | up to 108.3 % and 121.3 % with inputs at the rails | doc/attempts/overrange.rst |
| gain_headroom (crossings) | 67.2 dB at fs, 1.62 V, 85 C, against the 72 dB budget | doc/attempts/gain_headroom.rst |
| bootstrap_power_up | up to 1.03 V of junction forward bias during the supply ramp | signoff/pending |
