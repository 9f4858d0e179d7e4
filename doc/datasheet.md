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
                             |                    fh_amp, Cc 0.72 pF --+--- vout --> ADC switch + 1 pF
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
signoff/fujara_hold.toml timing --corner tt --at slow=0` at revision d3f7bee, drawn by doc/plots/plot_timing.py). The phase timing over the corners is in
the rows clock_delay to clock_gap_max below.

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
and greatest figure over the corners tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C).
The rows of the crossings run at the crossings of the ranges (for example fs_lowv_hot is fs, 1.62 V, 85 C) and have no
typical figure. The view says what was simulated. "Whole IP, extracted core" is the whole sample-and-hold with Magic's
extraction of the drawn `fh_core` (capacitance only) and the schematics of the other blocks. The model rows compare the
SystemVerilog model with those transistors. Where a row gives both modes, each has its own line.

<!-- rows: begin -->
<!-- rows: end -->

![Hold-phase loop gain at tt in fast mode](plots/loop_hold_tt_fast.png)

The hold-phase loop gain at tt in fast mode at each output level, from the loop_hold run of the sign-off run named
above (drawn by doc/plots/plot_loop.py). The dashed line marks the phase of a 60 deg margin.

The stress rows are missed, by up to 3 % of the supply in normal operation and 21 % with inputs at the rails, and stand
open with their recorded attempts (see Open items).

## Sampled noise

<!-- noise: begin -->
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
are not weighted. The parts add in power. Each integral runs from 100 Hz to 1e15 Hz, and the bench fails if its last
decade holds more than 1 % of a part's power.

The amplifier's thermal noise dominates. At tt in fast mode about 56 % of it comes from the NMOS mirror load, whose gm
is about twice that of the input pair, and 14 % from the `iref` diode through the unfiltered `vbp`. The total is 2 to 3
times the plan's 150 to 190 uV budget, which is a goal of the design, not a limit of the specification
(doc/failures/noise-above-budget.rst).

## Start-up

<!-- startup: begin -->
<!-- startup: end -->

Start-up is the time from `vdd` within 1 % of its final level to the ADC opening that ends the first sample held within
8 mV of its input. In the start-up bench (benches/startup.sp) `vdd`, `iref` and `vref` ramp from 0 in 1 us, and `vin`
and `clk` start when `vdd` is within 1 %, with `vin` alternating between 1.3 and 0.5 V so that every sample is a full
step. The bias settles during the ramp, so the first sample is already within 8 mV, and start-up is one clock period
less the ADC's early opening. During the ramp `vout` rises to the peak above before the clock starts, so your ADC switch
must stay open until the first hold.

## Mode change

<!-- mode: begin -->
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
supply_fast and supply_slow at tt; the other corners are read from the same run's logs).

## Area

The drawn `fh_core` (amplifier and bias) is 64.3 by 45.5 um, 2933 um2, from layout/fh_core.tcl. The sampling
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
block runs of `fh_core`: A0 at 1 Hz and GBW as the gain times the frequency at 1 MHz from an AC run with the 1.5 pF
hold load, the offset with the output at `vref`, and beta from an AC divider of Cs on the amplifier's input
(benches/model_amp.sp), and the slew rate from a step of 0.5 V each way at the input of the balanced core, timed
through the middle of the output range (benches/model_slew.sp). The model takes the rising slew rate, because the
timed step rises. The hold delay comes from the
clock bench. It then runs the transistor settle deck and the model on the same schedule and compares their settling.

<!-- model: begin -->
<!-- model: end -->

The model takes beta from the fast mode's divider in both modes, because its capacitances are one set. In slow mode
the input pair's capacitance is lower and the transistors' beta is 0.02 to 0.04 higher, which the model does not see.

## Records by the model

<!-- records: begin -->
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
| `make noise` | The sampled noise at the three corners in both modes |
| `make startup`, `make mode_change` | The start-up and mode-change tables |
| `make model-records MODEL_RUNS=...` | The model's spectrum and static transfer at each corner, from the model bench's runs |
| `python3 records/datasheet_table.py RUN` | This datasheet's tables of rows and model parameters, from a sign-off run |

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
