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

The clock lines of the two bootstrapped switches (p1, p1b, p2 and p2b) rise to `clock_high`, an internal rail fed from
`vdd` through 12 kOhm, and each switch's reset discharges its boost capacitor into a floor of its own, 24 kOhm and 4 pF
to `vss`. The feedback switch and its dummy sit in an isolated p-well on `body_low`, a little above `vss`, and their
clock lines p1e and p1eb swing from rail to rail. These rest levels keep a clock edge that couples past a rail within
the supply of the device it drives. In a hand rerun of the settle bench's deck at tt in fast mode from the sign-off
run of revision 15c96af (extracted core) `clock_high` averages 119 mV below `vdd` and dips to 201 mV below it at the
edges, each floor averages about 100 mV and peaks at 0.15 V at its reset, and `body_low` averages 76 mV.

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
| Process | SKY130 tt, ss and ff for every row, with the resistors and capacitors at the matching end, fs at 1.62 V and 85 C with them high, sf and fs at the crossings, and ss at 1.62 V and -40 C with them low |
| `vin` source | at most 1 kOhm |
| `vref` | 0.6 V from at most 1 kOhm |
| `iref` | 10 uA from a source of 20 MOhm or more |
| `clk` | 10 MHz (fast) or 2.5 MHz (slow), 50 % duty, 0.2 ns edges through 100 Ohm |
| `slow` | static, through 1 kOhm; change it only together with the clock rate |
| Load | your ADC's switch, at most 500 Ohm from 0.5 to 1.3 V, and 1 pF that keeps its previous sample |
| ADC window | the switch closes 3 ns after `clk` rises and opens 2 ns before `clk` falls, the only window simulated; a later closing delays the settling, and a closing 20 ns after `clk` rises fails the 40 ns settling at fs_hot (see Timing) |
| Power-up | `vdd` and `iref` first, then `vin` and `clk`, with a supply ramp of 500 ns or more (see Start-up and Absolute ratings for others) |

## Timing

![Clock phases and ADC window](plots/timing.png)

The diagram is one fast period at tt, simulated on the whole IP with the extracted core (`signoff sim
signoff/fujara_hold.toml timing --corner tt --at slow=0` at revision 46fd5d2, drawn by doc/plots/plot_timing.py). p1 and
p2 rise to `clock_high`, below the level of p1e. The intervals below are from the sign-off run of
revision 15c96af over the four locked corners (rows clock_delay to clock_gap_max, settle_fast and settle_slow). Both
settling intervals are with the ADC closing 3 ns after `clk` rises. A later closing kicks the ADC capacitor onto an
output that has already settled, and the output settles again: the figures for a closing at 20 ns are hand reruns of the
settle bench at revision 6006992 with the extracted core and the ADC drive moved from 3 to 20 ns after `clk` rises in a
copy of benches/settle_sources.inc (`signoff sim signoff/fujara_hold.toml settle --corner CORNER --at slow=0`, tt and
fs_hot at 10 uA), and 45.8 ns reads the same at reltol 1e-5.

| Interval | Value |
|---|---|
| `clk` rising to p2 rising (the hold starts) | 0.95 to 1.73 ns |
| p1e falling before p1 falling | 0.36 to 0.73 ns |
| gap between p1 and p2 | 0.43 to 1.16 ns |
| `clk` rising to `vout` within 0.1 %, fast mode | 32.2 ns at most |
| `clk` rising to `vout` within 0.1 %, slow mode | 88.0 ns at most |
| ADC window, the only one simulated | closes 3 ns after `clk` rises, opens 2 ns before `clk` falls; a closing 20 ns after `clk` rises delays `vout` within 0.1 % to 39.7 ns at tt and 45.8 ns at fs_hot in fast mode |

![Settle bench at tt in fast mode](plots/settle_tt_fast.png)

The settle bench at tt in fast mode with the extracted core, from the sign-off run of revision 15c96af (drawn by
doc/plots/plot_settle.py, which reruns that deck with the waveforms written out). In the sample phase `vout` rests at
`vref`, and each hold settles to its sample. The two long holds carry the timed steps.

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
reltol 1e-4, and a run ten times tighter at tt moves no figure by more than 0.47 % of its limit, nor a figure of the
noise, start-up, mode-change, timing, power-up, mode-toggle and pins benches by more than 0.07 % (doc/tolerance.rst,
revision 15c96af).

<!-- rows: begin -->
Typed out by records/datasheet_tables.py from spec/values.csv of the sign-off run of revision 15c96af.

| Configuration | Row | Limit | Mode | Min | Typ (tt) | Max | Worst at | View | Status |
|---|---|---|---|---|---|---|---|---|---|
| fujara_hold | settle_fast | at most 40 ns | fast | 23.9 | 25.1 | 32.2 | fs_hot | whole IP, extracted core | met |
| fujara_hold | settle_slow | at most 160 ns | slow | 71.2 | 72.9 | 88.0 | fs_hot | whole IP, extracted core | met |
| fujara_hold | pm_hold | at least 60 deg | fast | 70.0 | 72.2 | 75.4 | ff_hot | whole IP, extracted core | met |
| fujara_hold | pm_hold | at least 60 deg | slow | 66.3 | 68.5 | 70.0 | ff_hot | whole IP, extracted core | met |
| fujara_hold | gain | at least 66 dB | fast | 68.0 | 78.2 | 79.7 | fs_hot vout=1.3 | fh_core alone, extracted | met |
| fujara_hold | gain | at least 66 dB | slow | 72.3 | 77.7 | 78.5 | fs_hot vout=1.3 | fh_core alone, extracted | met |
| fujara_hold | offset_sigma | at most 6 mV | fast | 0.0406 | 0.0661 | 0.204 | ff_hot | whole IP, extracted core | met |
| fujara_hold | offset_sigma | at most 6 mV | slow | 0.0397 | 0.0680 | 0.213 | ff_hot | whole IP, extracted core | met |
| fujara_hold | sfdr_fast | at least 60 dB |  | 72.5 | 80.3 | 83.2 | fs_hot | whole IP, extracted core | met |
| fujara_hold | supply_fast | at most 0.9 mA | fast | 0.535 | 0.535 | 0.535 | tt | whole IP, extracted core | met |
| fujara_hold | supply_slow | at most 0.15 mA | slow | 0.148 | 0.148 | 0.148 | tt | whole IP, extracted core | met, stretch |
| fujara_hold | sfdr_typical | at least 66 dB |  | 80.3 | 80.3 | 80.3 | tt | whole IP, extracted core | met, stretch |
| fujara_hold | model_settle | at most 10 % |  | 2.88 | 8.51 | 18.8 | ff_hot | model against the whole IP, extracted core | missed, pending |
| fujara_hold | function_typical | at most 8 mV | fast | 0.182 | 0.182 | 0.182 | tt | whole IP, extracted core | met |
| fujara_hold | function_typical | at most 8 mV | slow | 0.272 | 0.272 | 0.272 | tt | whole IP, extracted core | met |
| fujara_hold | function | at most 8 mV | fast | 0.182 | 0.182 | 0.495 | ss_cold | whole IP, extracted core | met |
| fujara_hold | function | at most 8 mV | slow | 0.272 | 0.272 | 0.446 | ff_hot | whole IP, extracted core | met |
| fujara_hold | pm_sample | at least 60 deg | fast | 67.2 | 70.4 | 73.1 | ff_hot | whole IP, extracted core | met |
| fujara_hold | pm_sample | at least 60 deg | slow | 64.6 | 67.4 | 69.2 | ff_hot | whole IP, extracted core | met |
| fujara_hold | stress | at most 100 % | fast | 96.2 | 96.4 | 97.7 | ss_cold | whole IP, extracted core | met |
| fujara_hold | model_settle_slow | at most 10 % |  | 7.95 | 18.6 | 18.6 | tt | model against the whole IP, extracted core | missed, pending |
| fujara_hold | noise | at most 300 uV | fast | 380.3 | 380.3 | 380.3 | tt | whole IP, extracted core | missed, pending |
| fujara_hold | stress_slow | at most 100 % | slow | 96.2 | 96.5 | 98.0 | ss_cold | whole IP, extracted core | met |
| fujara_hold | sampler_stress | at most 100 % | fast | 97.0 | 98.0 | 100.1 | ss_cold | whole IP, extracted core | missed, pending |
| fujara_hold | sampler_stress | at most 100 % | slow | 99.0 | 100.6 | 101.7 | ss_cold | whole IP, extracted core | missed, pending |
| fujara_hold | overrange_recovery | at most 8 mV | fast | 0.0921 | 0.0921 | 0.449 | ss_cold | whole IP, extracted core | met |
| fujara_hold | overrange_recovery | at most 8 mV | slow | 0.204 | 0.204 | 0.332 | ff_hot | whole IP, extracted core | met |
| fujara_hold | overrange_stress | at most 100 % | fast | 101.5 | 102.3 | 102.8 | ff_hot | whole IP, extracted core | missed, pending |
| fujara_hold | overrange_stress | at most 100 % | slow | 102.3 | 103.3 | 104.8 | fs_hot | whole IP, extracted core | missed, pending |
| fujara_hold | overrange_sampler_stress | at most 100 % | fast | 109.4 | 117.6 | 120.5 | ff_hot | whole IP, extracted core | missed, pending |
| fujara_hold | overrange_sampler_stress | at most 100 % | slow | 110.0 | 117.9 | 120.1 | ff_hot | whole IP, extracted core | missed, pending |
| fujara_hold | startup_junction | at most 0.4 V | fast | 0.376 | 0.771 | 0.839 | ss_cold ramp=10n | whole IP, extracted core | missed, pending |
| fujara_hold | startup_junction | at most 0.4 V | slow | 0.376 | 0.771 | 0.839 | ss_cold ramp=10n | whole IP, extracted core | missed, pending |
| fujara_hold | startup_sampler_stress | at most 100 % | fast | 100.0 | 106.9 | 111.8 | ss_cold ramp=1u | whole IP, extracted core | missed, pending |
| fujara_hold | startup_sampler_stress | at most 100 % | slow | 101.7 | 114.7 | 117.8 | ff_hot ramp=10n | whole IP, extracted core | missed, pending |
| fujara_hold | clock_delay | at most 2 ns |  | 0.949 | 1.20 | 1.73 | ss_cold | whole IP, extracted core | met |
| fujara_hold | clock_p1e_lead | at least 0.3 ns |  | 0.355 | 0.472 | 0.727 | ff_hot | whole IP, extracted core | met |
| fujara_hold | clock_p1e_overlap | at least 0.1 and at most 2 ns |  | 0.856 | 1.09 | 1.56 | ff_hot | whole IP, extracted core | met |
| fujara_hold | clock_gap_min | at least 0.3 ns |  | 0.434 | 0.540 | 0.774 | ff_hot | whole IP, extracted core | met |
| fujara_hold | clock_gap_max | at most 2 ns |  | 0.633 | 0.798 | 1.16 | ss_cold | whole IP, extracted core | met |
| fh_core | gain | at least 66 dB | fast | 68.0 | 78.2 | 79.7 | fs_hot vout=1.3 | fh_core alone, extracted | met |
| fh_core | gain | at least 66 dB | slow | 72.3 | 77.7 | 78.5 | fs_hot vout=1.3 | fh_core alone, extracted | met |
| crossings | gain | at least 66 dB | fast | 67.9 |  | 77.0 | fs_lowv_hot vout=1.3 | fh_core alone, extracted | met |
| crossings | gain | at least 66 dB | slow | 72.2 |  | 77.0 | fs_lowv_hot vout=1.3 | fh_core alone, extracted | met |
| crossings | gain_headroom | at least 72 dB | fast | 67.9 |  | 73.4 | fs_lowv_hot vout=1.3 | fh_core alone, extracted | missed, pending |
| crossings | gain_headroom | at least 72 dB | slow | 72.2 |  | 75.3 | fs_lowv_hot vout=1.3 | fh_core alone, extracted | met |
| crossings | pm_hold | at least 60 deg | fast | 72.1 |  | 72.3 | ff_lowv_hot | whole IP, extracted core | met |
| crossings | pm_hold | at least 60 deg | slow | 68.0 |  | 68.1 | ff_lowv_hot | whole IP, extracted core | met |
| crossings | clock_p1e_lead | at least 0.3 ns |  | 0.329 |  | 0.329 | ff_highv_cold | whole IP, extracted core | met |
| crossings | clock_gap_min | at least 0.3 ns |  | 0.366 |  | 0.366 | ff_highv_cold | whole IP, extracted core | met |
| crossings | clock_p1e_overlap | at least 0.1 and at most 2 ns |  | 0.727 |  | 0.727 | ff_highv_cold | whole IP, extracted core | met |
| crossings | settle_fast | at most 40 ns | fast | 16.7 |  | 32.2 | fs_lowv_hot_passives_high | whole IP, extracted core | met |
| crossings | settle_fast_mismatch | at most 36 ns | fast | 31.3 |  | 33.2 | fs_lowv_hot_passives_high sample 1 | whole IP, extracted core | met |
| crossings | stress | at most 100 % | fast | 94.7 |  | 98.8 | ss_lowv_cold_passives_low | whole IP, extracted core | met |
| crossings | stress | at most 100 % | slow | 94.7 |  | 99.1 | ss_lowv_cold_passives_low | whole IP, extracted core | met |
| crossings | sampler_stress | at most 100 % | fast | 96.9 |  | 100.3 | sf_lowv_cold | whole IP, extracted core | missed, pending |
<!-- rows: end -->

![Hold-phase loop gain at tt in fast mode](plots/loop_hold_tt_fast.png)

The hold-phase loop gain at tt in fast mode at each output level, from the loop_hold run of the sign-off run named
above (drawn by doc/plots/plot_loop.py). The dashed line marks the phase of a 60 deg margin.

The bootstrapped switches stay within the supply in normal operation (rows stress and stress_slow, 96.2 to 98.0 % at
the locked corners and 94.7 to 99.1 % at the crossings). The feedback switch's dummy exceeds it by up to 0.12 % at
ss_cold in fast mode and 1.7 % in slow mode, and the stress rows with inputs at the rails are missed by up to 4.8 % and
20.5 %. These rows stand open with their recorded attempts (see Open
items).

## Sampled noise

<!-- noise: begin -->
Typed out by records/datasheet_tables.py from `make noise` at revision 15c96af, extracted core.

| Corner | Mode | Sample phase | Hold phase | Total | Amplifier, weighted | Other sources |
|---|---|---|---|---|---|---|
| tt | fast | 265 | 273 | 380 | 371 | 84 |
| tt | slow | 260 | 246 | 358 | 350 | 73 |
| ss_cold | fast | 203 | 198 | 284 | 275 | 71 |
| ss_cold | slow | 197 | 189 | 273 | 266 | 60 |
| ff_hot | fast | 339 | 334 | 476 | 466 | 98 |
| ff_hot | slow | 323 | 298 | 439 | 431 | 86 |
| fs_hot | fast | 276 | 281 | 394 | 384 | 87 |
| fs_hot | slow | 272 | 257 | 374 | 367 | 76 |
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
Typed out by records/datasheet_tables.py from `make startup` at revision 15c96af, extracted core.

| Corner | Mode | Supply ramp | Start-up | Samples | First sample error | `vout` peak before the first hold | Junction bias | Sampler stress |
|---|---|---|---|---|---|---|---|---|
| tt | fast | 10 ns | 297.8 ns | 3 | 927.1 mV | 0.80 V | 0.77 V | 106.91 % |
| tt | fast | 1 us | 97.8 ns | 1 | 0.8 mV | 0.90 V | 0.51 V | 107.80 % |
| tt | slow | 10 ns | 797.8 ns | 2 | 92.5 mV | 0.80 V | 0.77 V | 114.66 % |
| tt | slow | 1 us | 397.8 ns | 1 | 0.3 mV | 0.83 V | 0.51 V | 110.50 % |
| ss_cold | fast | 10 ns | 297.8 ns | 3 | 991.5 mV | 0.65 V | 0.84 V | 105.05 % |
| ss_cold | fast | 1 us | 97.8 ns | 1 | 0.0 mV | 0.91 V | 0.62 V | 111.80 % |
| ss_cold | slow | 10 ns | 797.8 ns | 2 | 626.0 mV | 0.68 V | 0.84 V | 101.73 % |
| ss_cold | slow | 1 us | 397.8 ns | 1 | 0.2 mV | 0.92 V | 0.62 V | 112.82 % |
| ff_hot | fast | 10 ns | 397.8 ns | 4 | 917.8 mV | 0.96 V | 0.67 V | 108.62 % |
| ff_hot | fast | 1 us | 97.8 ns | 1 | 1.3 mV | 0.82 V | 0.38 V | 104.03 % |
| ff_hot | slow | 10 ns | 797.8 ns | 2 | 30.6 mV | 0.96 V | 0.67 V | 117.84 % |
| ff_hot | slow | 1 us | 397.8 ns | 1 | 0.5 mV | 0.80 V | 0.38 V | 106.86 % |
| fs_hot | fast | 10 ns | 397.8 ns | 4 | 983.5 mV | 0.69 V | 0.68 V | 100.00 % |
| fs_hot | fast | 1 us | 97.8 ns | 1 | 0.8 mV | 0.84 V | 0.42 V | 108.80 % |
| fs_hot | slow | 10 ns | 797.8 ns | 2 | 111.9 mV | 0.69 V | 0.68 V | 114.49 % |
| fs_hot | slow | 1 us | 397.8 ns | 1 | 0.1 mV | 0.76 V | 0.42 V | 110.79 % |
<!-- startup: end -->

Start-up is the time from `vdd` within 1 % of its final level to the ADC opening that ends the first sample held within
8 mV of its input. In the start-up bench (benches/startup.sp) `vdd`, `iref`, `vref` and `slow` ramp from 0 in 10 ns or
in 1 us, and `vin` and `clk` start when `vdd` is within 1 %, with `vin` alternating between 1.3 and 0.5 V so that every
sample is a full step. The junction bias is the largest forward bias of any well or diffusion junction in both
bootstrapped switches and in the feedback switch and its dummy over the whole run. The sampler stress is the largest
voltage across any terminal pair of the feedback switch and its dummy from the first hold on, as a share of the supply.

After a 1 us ramp the bias has settled when the clock starts, so the first sample is already within 8 mV and start-up
is one clock period less the ADC's early opening. After a 10 ns ramp the amplifier is not yet regulating when the
first hold starts, and the first two or three samples in fast mode and the first in slow mode are wrong. During the
ramp `vout` rises to the peak above before the clock starts, so your ADC switch must stay open until the first hold.

The table below gives the first sample's error after ramps between those two, from the start-up bench with the ramp
set on the command line (`signoff sim signoff/fujara_hold.toml startup --corner CORNER --at slow=SLOW --at
ramp=RAMP`, revision 46fd5d2, extracted core). In fast mode the first sample is within 8 mV at every locked corner from
a 500 ns ramp on. Discard the samples before that, or ramp `vdd` in 500 ns or more.

| Supply ramp | Mode | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| 300 ns | fast | 234.6 mV | 371.4 mV | 370.5 mV | 151.8 mV |
| 400 ns | fast | 8.68 mV | 0.40 mV | 12.2 mV | 13.6 mV |
| 500 ns | fast | 2.81 mV | 0.91 mV | 4.33 mV | 4.32 mV |
| 300 ns | slow | 0.93 mV | 10.0 mV | 1.53 mV | 0.91 mV |
| 400 ns | slow | 0.44 mV | 0.09 mV | 0.71 mV | 0.27 mV |
| 500 ns | slow | 0.34 mV | 0.19 mV | 0.54 mV | 0.03 mV |

In slow mode the first sample is within 8 mV from a 400 ns ramp on. The junction bias over these runs falls from 0.45
to 0.66 V at 300 ns to 0.42 to 0.64 V at 500 ns, and the sampler stress reads 96.5 to 113.3 %.

Both ramps forward-bias junctions of the bootstrapped switches by more than the project's own 0.4 V (row
startup_junction, open). Each switch's p-well is coupled up by its junction to the deep n-well on `vdd` before any
device can hold it, and the charging PMOS's n-well lags `vdd` while `vdd` is below about two thresholds. The feedback
switch's dummy also sees more than the supply on the first holds (row startup_sampler_stress, open). Both stand in the
list of open items.

## Mode change

<!-- mode: begin -->
Typed out by records/datasheet_tables.py from `make mode_change` at revision 15c96af, extracted core.

| Corner | Fast to slow | Slow to fast |
|---|---|---|
| tt | 1 (first error 0.28 mV) | 1 (first error 0.58 mV) |
| ss_cold | 1 (first error 0.24 mV) | 1 (first error 0.64 mV) |
| ff_hot | 1 (first error 0.47 mV) | 1 (first error 0.83 mV) |
| fs_hot | 1 (first error 0.08 mV) | 1 (first error 0.98 mV) |
<!-- mode: end -->

Each count is the number of samples from a change of `slow` until every held sample is within 8 mV of its input again,
so 1 means that the first sample after the change is already there. In the mode-change bench (benches/mode_change.sp)
`slow` and the clock rate change together at a falling `clk` edge, with the input alternating between 1.3 and 0.5 V.

## Input range and inputs outside it

The input range is 0.5 to 1.3 V. The overrange bench holds `vin` at 0 V for one sample and at `vdd` for one, with 0.9 V
between them. The first in-range sample after either is within 0.45 mV of its input at every locked corner in both
modes (row overrange_recovery), and within 0.54 mV at the 25 crossings of the ranges in fast mode (revision 15c96af). A
sample at the rails does stress the switches beyond the supply, by up to 4.8 % in the bootstrapped switches and 23.2 %
in the feedback switch's dummy (rows overrange_stress and overrange_sampler_stress,
both open and out of reach in the present sampling network), so keep `vin` within its range in normal use. A sample at
`vdd` opens the input switch only through its reset, which at ss_cold and 1.62 V has little margin against the source
(failure note Switch left on after a sample at vdd).

## Absolute ratings

Every input pin but `vin` reaches transistor gates only. `clk` drives the clock generator's two input inverters, `slow`
the bias mode inverter and `vref` the gate of the amplifier's input device, and `iref` flows into a diode-connected
NMOS. `vin` reaches the n+ diffusions of the input switch, which sit in an isolated p-well over a deep n-well on `vdd`.
In the sample phase that p-well follows `vin`, so a `vin` above `vdd` forward-biases the p-well into the deep n-well.

The ratings below come from the runs in this section, and each note gives what the run found at the rating's edge.
They are not the oxide limits of the 1.8 V devices, which you must also respect. The figures are from runs at revision
15c96af with the extracted core, except the supply ramps between 10 ns and 1 us, which ran at revision 46fd5d2.

| Parameter | Rating | Note |
|---|---|---|
| `vin` below `vss`, `vdd` on | at least -0.3 V | 0.32 uA out of the pin at -0.3 V at tt and 3.05 uA at ff_hot |
| `vin` above `vdd`, `vdd` on | at most `vdd` + 0.4 V | set by the input switch's p-well diode, below 1 uA up to 0.46 V of forward bias at 85 C |
| `clk`, `slow`, `vref` beyond the rails, `vdd` on | up to 0.8 V beyond either rail | gates only, no junction current |
| `vin` and `clk` before `vdd` | allowed, through 1 kOhm and 100 Ohm | at most 6 nA of settled current into `vdd`, and the first samples after power-up are wrong |
| Supply ramp | 10 ns to 1 us | the first sample is within 8 mV from a 500 ns ramp on, and junctions of the switches are forward-biased during the ramp |
| `iref` | 8 to 14 uA | every row of the settle bench met at tt and fs_hot in fast mode from 7 to 14 uA with the bench's lvt transmission gate as the ADC switch; at 7 uA and fs_hot a plain 50 Ohm switch leaves 1.3 ns of the 40 ns settling (see Reference current) |
| `slow` | change only with the clock rate, at a falling `clk` edge | a change mid-hold spoils the holds until the clock rate follows |

### Pins beyond the rails

The pins bench (benches/pins.sp) holds `vdd` at the corner's level, `clk` low (sample phase), `vin` at 0.9 V and the
other pins at their levels, and sweeps one pin at a time from 0.8 V below `vss` to 0.8 V above `vdd`, each driven
straight from its source. The currents below are into the pin, in uA, from `signoff sim signoff/fujara_hold.toml pins
--corner CORNER`.

| Pin | tt -0.7 V | tt -0.5 V | tt -0.3 V | tt +0.7 V | ff_hot -0.7 V | ff_hot -0.5 V | ff_hot -0.3 V | ff_hot +0.7 V |
|---|---|---|---|---|---|---|---|---|
| `vin` | -232.6 | -42.7 | -0.316 | 0.0000042 | -214.2 | -62.3 | -3.05 | 0.00023 |
| `clk` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `slow` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `vref` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The DC sweep cannot show `vin` above `vdd`, because the input switch's boosted gate, and with it the p-well's tie to
`vin`, exists only while the clock runs. In a clocked run the p-well follows `vin`, so the rating is the p-well diode's
own: 1 uA at 0.46 V of forward bias at 85 C and 0.61 V at 27 C, and less than 1 uA at 0.7 V at -40 C (a DC sweep of the
kit's pw2dn with the switch's entry, area 1e-6 um2 and perimeter 93 um). A transient that takes this diode past 0.22 V
of forward bias at 85 C stops in ngspice 45, so no clocked run above that was made (failure note "Power-up stop on the
p-well diode").

### Inputs before the supply

In the power-up bench (benches/powerup.sp) `clk` runs from the start through 100 Ohm and `vin` steps to 1.3 V through
1 kOhm at 20 ns. `vdd`, `iref`, `vref` and `slow` stay at 0 V for 200 ns and then ramp in 10 ns. Samples counts the ADC
openings from `vdd` within 1 % to the first sample within 8 mV of its input. The stress figures are taken from `vdd`
within 1 % on, and the junction bias over the whole run. The peak into `vdd` is the largest current out of the IP's
supply pin into the supply, which is the clock edges' charge. A settled current is the largest mean over the last
quarter of any half period of the clock, after the edges' charging currents have died away, and none means that no
such mean flowed out of the IP into `vdd`.

<!-- powerup: begin -->
Typed out by records/datasheet_tables.py from `make powerup` at revision 15c96af, extracted core.

| Corner | Mode | Samples | First error | Stress | Sampler stress | Junction bias | Peak into `vdd` | Settled into `vdd` | Settled into `vin` |
|---|---|---|---|---|---|---|---|---|---|
| tt | fast | 4 | 926 mV | 95.58 % | 103.92 % | 0.72 V | 0.14 mA | 0.35 nA | 6.7 uA |
| tt | slow | 2 | 772 mV | 96.28 % | 100.00 % | 0.76 V | 0.55 mA | none | 0.15 uA |
| ss_cold | fast | 3 | 991 mV | 96.88 % | 100.25 % | 0.84 V | 0.12 mA | 0.091 nA | 25 uA |
| ss_cold | slow | 2 | 921 mV | 97.98 % | 104.24 % | 0.84 V | 0.42 mA | none | 5.5 uA |
| ff_hot | fast | 4 | 906 mV | 95.23 % | 105.96 % | 0.61 V | 0.12 mA | 6 nA | 42 uA |
| ff_hot | slow | 2 | 815 mV | 96.04 % | 99.27 % | 0.65 V | 0.55 mA | none | 0.033 uA |
| fs_hot | fast | 4 | 989 mV | 95.55 % | 108.41 % | 0.61 V | 0.16 mA | 2.9 nA | 4.9 uA |
| fs_hot | slow | 2 | 812 mV | 96.65 % | 100.04 % | 0.66 V | 0.25 mA | none | 0.017 uA |
<!-- powerup: end -->

The settled current into `clk` is below 1 nA at every corner. The largest settled current into `vin` flows once, early
in the first samples after `vdd` is on, while those samples are still wrong. In the ff_hot run in fast mode (`signoff
sim signoff/fujara_hold.toml powerup --corner ff_hot --at slow=0` at revision 15c96af, each half period's mean from its
log) it is 42.1 uA in the half period that ends 38 ns after `vdd` is on, at most 2 uA in the next four and at most
16 nA from 275 ns after `vdd` is on. What it charges was not traced. The junction bias is no higher than after the 10 ns ramp of the start-up
bench at any corner, and the sampler stress is below that bench's except at ss_cold in slow mode (104.2 against
101.7 %) and at fs_hot in fast mode (108.4 against 100.0 %). The stress of the bootstrapped switches is 95.2 to
98.0 %.

The bench ramps in 10 ns because a slower ramp with `vin` present cannot be simulated at ss_cold and ff_hot in ngspice
45. On a 1 us ramp the p-well follows `vin` above `vdd` and its diode's sidewall charge steps at 0.22 to 0.33 V of
forward bias (failure note "Power-up stop on the p-well diode"). This is a tool item in the list of open items.

### Reference current

The settle bench in fast mode (`signoff sim signoff/fujara_hold.toml settle --corner CORNER --at slow=0 --at
iref_level=LEVEL`, revision 15c96af) meets settle_fast, function, supply_fast, stress and sampler_stress at both
corners from 7 to 14 uA. The table's settling figures are with the settle bench's own ADC switch, an lvt transmission
gate (NMOS 32/0.15 um, PMOS 64/0.35 um), in front of the 1 pF capacitor.

| `iref` | Settling, tt | Settling, fs_hot | Held error, tt | Held error, fs_hot | Supply current, tt | Supply current, fs_hot |
|---|---|---|---|---|---|---|
| 7 uA | 32.6 ns | 36.0 ns | 0.15 mV | 0.51 mV | 0.383 mA | 0.383 mA |
| 8 uA | 29.6 ns | 34.5 ns | 0.18 mV | 0.44 mV | 0.434 mA | 0.435 mA |
| 10 uA | 25.1 ns | 32.2 ns | 0.18 mV | 0.42 mV | 0.535 mA | 0.536 mA |
| 12 uA | 17.1 ns | 30.4 ns | 0.18 mV | 0.43 mV | 0.636 mA | 0.637 mA |
| 14 uA | 16.0 ns | 29.0 ns | 0.17 mV | 0.43 mV | 0.737 mA | 0.738 mA |

The settling time at tt drops from 25.1 to 17.1 ns between 10 and 12 uA, and why it drops in one step was not
traced. The stress rows read 96.4 to 96.8 % and the sampler stress 97.7 to 99.1 %. Slow mode, the
other corners and levels outside 7 to 14 uA were not run.

A plain switch, which the Load condition allows, settles later than the transmission gate. Hand reruns of the settle
bench at fs_hot in fast mode (revision 6006992, extracted core) with the gate replaced by an ideal switch of 50 or 500
Ohm in a copy of benches/adc.inc read the settling below; each pair is the reference source's 20 MOhm returned to `vdd`
and to ground. At reltol 1e-5 the 7 uA, 50 Ohm figures move by 0.02 ns at most.

| `iref` | Switch | Settling, fs_hot |
|---|---|---|
| 7 uA | 50 Ohm | 38.5, 38.7 ns |
| 7 uA | 500 Ohm | 37.9, 38.0 ns |
| 8 uA | 50 Ohm | 36.6, 36.7 ns |

At 7 uA a 50 Ohm switch leaves 1.3 ns of the 40 ns settling at one locked corner, and neither level was run at the
crossings of the ranges or with mismatch, so Absolute ratings start `iref` at 8 uA.

### A change of slow without the clock

The mode-toggle bench (benches/mode_toggle.sp) runs the fast clock throughout, with the input alternating between 1.3
and 0.5 V. `slow` rises in the middle of the fourth hold and falls in the middle of the eighth, and the clock rate is
not changed. The errors below are held minus input, from `signoff sim signoff/fujara_hold.toml mode_toggle --corner
CORNER`.

| Sample | 3 | 4 (`slow` rises) | 5 | 6 | 7 | 8 (`slow` falls) | 9 |
|---|---|---|---|---|---|---|---|
| tt | 0.16 mV | 23.9 mV | 7.88 mV | 6.35 mV | 7.22 mV | 45.7 mV | 0.18 mV |
| ss_cold | 0.32 mV | 13.2 mV | 32.8 mV | 20.3 mV | 32.1 mV | 50.8 mV | 0.45 mV |

A change in the middle of a hold spoils that hold at both corners, and the fast clock in slow mode spoils every hold at
ss_cold and comes within 0.2 mV of the 8 mV band at tt. The first sample after `slow` falls is within 0.5 mV. Change
`slow` only together with the clock rate, at a falling `clk` edge, as the mode-change bench does.

## Supply current

| Corner | Fast mode | Slow mode |
|---|---|---|
| tt | 0.535 mA | 0.148 mA |
| ss_cold | 0.506 mA | 0.141 mA |
| ff_hot | 0.553 mA | 0.156 mA |
| fs_hot | 0.536 mA | 0.146 mA |

The current is the mean of `vdd` and `iref` over two periods, from the settle bench with the extracted core (rows
supply_fast and supply_slow at tt; the other corners are read from the settle runs' logs of the sign-off run of
revision 15c96af). The slow mode's stretch row of 0.15 mA holds at tt, and ff_hot draws 0.156 mA.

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
Typed out by records/datasheet_tables.py from the model bench's logs of the sign-off run of revision 15c96af.

| Parameter | tt fast | ss_cold fast | ff_hot fast | fs_hot fast | tt slow | ss_cold slow | ff_hot slow | fs_hot slow |
|---|---|---|---|---|---|---|---|---|
| GBW at 1 MHz (MHz) | 45.7 | 46.1 | 44.9 | 33.8 | 18.7 | 19.8 | 18.7 | 14.3 |
| Closed hold loop, -3 dB (MHz) | 55.9 | 52.3 | 56.1 | 38.2 | 24.1 | 25.4 | 24.4 | 18.1 |
| SR, rising (V/us) | 83.6 | 83.4 | 80.0 | 55.0 | 23.3 | 21.7 | 23.1 | 16.4 |
| SR, falling (V/us) | 89.0 | 49.6 | 101.3 | 81.1 | 21.8 | 18.4 | 25.3 | 20.2 |
| A0 (dB) | 78.2 | 79.7 | 75.3 | 71.6 | 77.7 | 78.5 | 76.0 | 74.0 |
| Offset (mV) | -0.602 | -0.409 | -0.774 | -1.58 | -0.125 | -0.108 | -0.135 | -0.235 |
| beta | 0.803 | 0.804 | 0.786 | 0.812 | 0.833 | 0.857 | 0.814 | 0.840 |
| Settling, transistors (ns) | 25.1 | 23.9 | 28.2 | 32.2 | 72.9 | 72.9 | 71.2 | 88.0 |
| Settling, model (ns) | 23.0 | 24.6 | 22.9 | 33.7 | 59.3 | 60.0 | 58.9 | 81.0 |
| Hold delay (ns) | 1.20 | 1.73 | 0.949 | 1.50 | 1.20 | 1.73 | 0.949 | 1.50 |
| Settling error, model against transistors (%) | 8.51 | 2.88 | 18.8 | 4.56 | 18.6 | 17.8 | 17.3 | 7.95 |
<!-- model: end -->

The model takes beta from the fast mode's divider in both modes, because its capacitances are one set. In slow mode
the input pair's capacitance is lower and the transistors' beta is 0.03 to 0.05 higher, which the model does not see.

## Records by the model

<!-- records: begin -->
Typed out by records/datasheet_tables.py from `make model-records` at revision 15c96af, with the parameters of the sign-off run of revision 15c96af.

| Corner | SFDR, 4096 samples | Mode | Offset | Gain error | Deviation from a line | Largest held error |
|---|---|---|---|---|---|---|
| tt | 146.2 dB | fast | -0.05 mV | -0.015 % | 0.0 uV | 0.11 mV |
| tt | 146.2 dB | slow | -0.05 mV | -0.016 % | 0.0 uV | 0.11 mV |
| ss_cold | 137.4 dB | fast | -0.04 mV | -0.013 % | 0.1 uV | 0.09 mV |
| ss_cold | 137.4 dB | slow | -0.04 mV | -0.015 % | 0.0 uV | 0.10 mV |
| ff_hot | 146.1 dB | fast | -0.07 mV | -0.022 % | 0.0 uV | 0.15 mV |
| ff_hot | 146.1 dB | slow | -0.06 mV | -0.020 % | 0.0 uV | 0.14 mV |
| fs_hot | 99.7 dB | fast | -0.10 mV | -0.035 % | 8.3 uV | 0.25 mV |
| fs_hot | 99.7 dB | slow | -0.07 mV | -0.025 % | 0.0 uV | 0.17 mV |
<!-- records: end -->

![Spectrum of the held samples at tt](plots/spectrum_tt.png)

The plot sets the 64 held samples of the sfdr bench at tt (extracted core, the sign-off run named above) against the
model's 4096 at tt (drawn by doc/plots/plot_spectrum.py).

The spectrum is 4096 coherent samples of a 0.8 Vpp sine around 0.9 V at 1983/4096 of 10 MHz (4.84 MHz) in fast mode,
after 8 periods of lead-in, each input taken when `clk` rises and read 0.1 ns before the ADC opens. The ramp is 1024
samples from 0.5 to 1.3 V in each mode, and the offset and gain error are those of a straight line fitted to the held
values, with the offset given at 0.9 V. The model has no distortion of its own, so its spectrum shows only the
settling left when the ADC opens, and its static transfer shows only finite gain and the offset residue. Neither
includes charge injection, which sets most of the transistors' held error of up to 0.6 mV (rows function and
function_typical).

## Views and runs

| Command | What it gives |
|---|---|
| `make test` | The tests, the layout and extraction of `fh_core` and the whole sign-off, which makes every row above |
| `make model` | The model's self-checking testbench in Icarus and Verilator |
| `make noise` | The sampled noise at the four locked corners in both modes |
| `make startup`, `make mode_change`, `make powerup` | The start-up, mode-change and power-up tables |
| `signoff sim signoff/fujara_hold.toml pins --corner CORNER` | The pin currents beyond the rails |
| `signoff sim signoff/fujara_hold.toml mode_toggle --corner CORNER` | The samples spoiled by a change of `slow` mid-hold |
| `make model-records MODEL_RUNS=...` | The model's spectrum and static transfer at each corner, from the model bench's runs |
| `python3 records/datasheet_tables.py RUN REVISION` | This datasheet's generated tables, from a sign-off run and the records above |

## Open items

The items below stand in signoff/pending with their reasons and recorded attempts. The figures are from the sign-off run
of revision 15c96af with the extracted core, over the four locked corners and, for the crossings' rows, the 25 crossings.
No release can be cut while they are open, except a row that three recorded attempts show out of reach.

| Item | Figure | Record |
|---|---|---|
| sampler_stress | up to 100.12 % in fast mode and 101.7 % in slow mode in the feedback switch's dummy (up to 100.30 % at the crossings) | attempts on the sampler_stress row |
| overrange_stress, overrange_sampler_stress | up to 104.8 % and 120.5 % with inputs at the rails, out of reach in the present sampling network after seven attempts | attempts on the overrange stress rows |
| startup_junction | 0.67 to 0.84 V of junction forward bias after a 10 ns supply ramp and 0.38 to 0.62 V after 1 us, against the project's 0.4 V | attempts on the startup_junction row |
| startup_sampler_stress | up to 117.8 % in the feedback switch's dummy on the first holds after power-up | failure note First hold after a fast supply ramp |
| gain_headroom (crossings) | 67.9 dB at fs, 1.62 V, 85 C with `vout` at 1.3 V, against the 72 dB budget | attempts on the gain at fs and 85 C |
| noise (the design's target) | 380.3 uV rms at tt in fast mode, against 300 uV | attempts on the sampled noise |
| model_settle, model_settle_slow | the model up to 18.8 % from the transistors in fast mode and 18.6 % in slow mode, against 10 % | attempts on the model's settling against the transistors |
| bootstrap_power_up | up to 0.77 V of junction forward bias during the supply ramp in the settle bench | signoff/pending |
| mim_plate_coupling (a tool item) | Magic counts 36.9 fF of Cc's plates twice; without it the sample loop keeps 62.7 deg at tt, 1.8 V, 85 C with the passives low, against the design's 63 deg | doc/layout.rst |
| powerup_slow_ramp (a tool item) | a 1 us supply ramp with `vin` present stops in ngspice 45 at ss_cold and ff_hot | failure note Power-up stop on the p-well diode |
| The design review's R28 and R29 | not repaired yet: the model scored on both holds and the model testbench's hold-off check | signoff/pending |
