# fujara-hold

fujara-hold is a single-ended flip-around sample-and-hold on SKY130 1.8 V devices for the monitor ADC of an optical-link
transceiver. It samples a photodiode-current or laser-bias monitor voltage of 0.5 to 1.3 V onto a 1 pF MIM capacitor
through a bootstrapped NMOS switch, then flips the capacitor around a two-stage Miller amplifier, which drives the ADC's
1 pF sampling capacitor. It runs at 10 MS/s, or at 2.5 MS/s with a quarter of the bias current when `slow` is high, from
1.62 to 1.98 V and -40 to 85 C.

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

In the sample phase (`clk` low) the input switch connects `vin` to the bottom plate of Cs, and the feedback switch closes
the amplifier in unity gain, so the top plate sits at `vref` plus the amplifier's offset. At `clk` rising the feedback
switch opens first (p1e), then the input switch (p1), so the charge on the top plate does not depend on the signal. The
flip switch (p2) then connects the bottom plate to `vout`, and the output settles to the sampled input with the
amplifier's offset cancelled. At `clk` falling the feedback switch closes while the flip switch is still closed, then
the flip switch opens and the input switch closes, so each plate of Cs moves only while the other is driven.

The datasheet, doc/datasheet.md, is the user guide to the IP: pins, operating conditions, timing, every row with its
least, typical and greatest figure, the sampled noise, start-up, mode change and the SystemVerilog model.

## Results

The figures below come from two runs. The extracted-core figures are from the whole sign-off run that `.ci/run` made
on a clean clone of revision e8f4c59 (`signoff run` of each configuration, its spec/values.csv), in which every bench
simulates Magic's extraction of the drawn `fh_core` (capacitance only, parallel fingers merged) with the schematics of
the other blocks. The schematic figures are from `make schematic` at revision d5859dc, whose circuits and benches
e8f4c59 keeps, with `fh_core` as its schematic. Every bench runs at reltol 1e-4, and a run ten times tighter moved no
figure by more than 0.72 % of its limit, nor a figure of the datasheet's own benches by more than 0.38 %
(doc/tolerance.rst). The worst figure is over the corners tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and
ff_hot (ff, 1.98 V, 85 C), and both modes where the row has them.

| Row | Limit | tt fast | tt slow | Worst, extracted core | Worst, schematic | Status |
|---|---|---|---|---|---|---|
| settle_fast: 0.8 V step to 0.1 % | at most 40 ns | 34.0 | | 35.4 (ff_hot) | 30.6 (ss_cold) | met |
| settle_slow: 0.8 V step to 0.1 % | at most 160 ns | | 92.3 | 93.1 (ss_cold) | 82.1 (ss_cold) | met |
| pm_hold: hold-phase loop margin | at least 60 deg | 67.6 | 67.8 | 66.3 (ff_hot, slow) | 66.6 (ff_hot, slow) | met |
| pm_sample: sample-phase loop margin | at least 60 deg | 65.6 | 67.0 | 64.4 (ff_hot, fast) | 64.4 (ff_hot, fast) | met |
| sfdr_fast: SFDR at 4.84 MHz | at least 60 dB | 84.9 | | 79.0 (ss_cold) | 80.6 (ss_cold) | met |
| gain: open-loop DC gain, output 0.5 to 1.3 V | at least 66 dB | 75.2 | 76.1 | 72.5 (ff_hot, fast, 0.5 V) | | met |
| offset_sigma: output offset sigma | at most 6 mV | 0.21 | 0.22 | 0.43 (ff_hot, slow) | | met |
| supply_fast: supply current | at most 0.9 mA | 0.470 | | tt only | | met |
| supply_slow: supply current (stretch) | at most 0.15 mA | | 0.127 | tt only | | met |
| sfdr_typical: SFDR (stretch) | at least 66 dB | 84.9 | | tt only | | met |
| function_typical: held minus input | at most 8 mV | 1.19 | 1.22 | tt only | | met |
| function: held minus input | at most 8 mV | 1.19 | 1.22 | 1.22 (tt, slow) | | met |
| stress: largest terminal-pair voltage of the switches | at most 100 % | 102.4 | | 102.8 (ss_cold, fast) | | missed, pending |
| model_settle: model against transistors, fast mode | at most 10 % | 4.13 | | 4.63 (ss_cold) | | met |

The offset row is the sigma of 30 fixed-seed mismatch samples at each corner. The loop margins are the worst over a
`vout` of 0.5, 0.8 and 1.3 V in the hold and over an input of 0.5, 0.8 and 1.3 V in the sample phase. Drawing the core
costs about 5 ns of settling in fast mode and 11 to 13 ns in slow mode. The extraction adds about 0.45 pF of wiring, whose
largest parts are 45 fF from `out` to `stage1` beside Cc and 33 to 63 fF from `out`, `stage1` and `tail` to the rails.
Which of them costs the settling was not run apart.

`vref` is 0.6 V, the specification's input level, which is 50 mV above the plan's first choice. The drain of the input
pair's XM2 sits at the second stage's gate-source voltage and its source at `vref` plus the lvt pair's source-gate
voltage, so at fs and 85 C, where those thresholds move apart, XM2 needed the higher level for the gain row. The tail
source pays for it at ss, 1.62 V and -40 C, where it keeps 0.124 V against 0.141 V of saturation voltage and carries
53 uA instead of 57 uA, and every locked row at ss_cold but stress is met. The feedback switch is 24 um wide, for 140 Ohm at ss_cold
with both ends at 0.6 V (doc/attempts/gain_headroom.rst).

The stress row is missed. Seven devices of the bootstrapped switch have a gate on a clock line and another terminal on
the opposite rail, so they sit at exactly 100 % of the supply, and the few millivolts by which the clock lines overshoot
at their edges read above the limit. Three attempts are recorded in doc/attempts/stress.rst, and the row stands in
signoff/pending with the other open items.

`fh_core` alone passes its own sign-off (signoff/fh_core.toml): DRC in both rule decks, LVS, extraction and the gain
row on the extracted core at every corner, 72.5 to 77.9 dB with its `inp` at 0.6 V. It is 64.3 by 45.5 um (2933 um2).

![fh_core layout](doc/plots/fh_core_layout.png)

The layout (drawn by doc/plots/plot_layout.py from the built GDS) follows the signal from top to bottom: the PMOS row of
the bias, tail and load units at `vdd` with XMP0 at its centre, then the input pair in common centroid in its own
n-well (left), the NMOS bias units and the mode inverter (centre) and Cc (right), and at the bottom the mirror load and
the second stage in one p-tap ring.

![Settle bench at tt in fast mode](doc/plots/settle_tt_fast.png)

The plot shows the settle bench at tt in fast mode with the extracted core, from its run in the CI run of revision
e8f4c59 (drawn by doc/plots/plot_settle.py, which reruns that deck with the waveforms written out). In the sample phase
`vout` rests at `vref`. Each hold settles to the sample, and the two long holds carry the timed steps. After each
opening the ADC capacitor jumps by the channel charge of the bench's own ADC switch, and the held value is read just
before the opening.

### The model

model/fh_model.sv is a real-number SystemVerilog model of the whole sample-and-hold, a one-pole loop limited by its
slew rate in the hold phase with its own parameters in each mode. The model bench takes the parameters at each corner
from block runs of the extracted `fh_core` and compares the model's settling with the transistors' on the settle
bench's schedule. The figures are from the same sign-off run. The model's testbench passes in Icarus and Verilator.

| Corner | GBW fast / slow | SR fast / slow | Transistors fast / slow | Model fast / slow | Error fast / slow |
|---|---|---|---|---|---|
| tt | 40.4 / 16.4 MHz | 67.0 / 16.8 V/us | 34.0 / 92.3 ns | 35.4 / 95.6 ns | 4.13 / 3.50 % |
| ss_cold | 41.0 / 17.3 MHz | 58.3 / 14.3 V/us | 34.6 / 93.1 ns | 36.2 / 97.9 ns | 4.63 / 5.25 % |
| ff_hot | 39.7 / 16.5 MHz | 70.5 / 19.0 V/us | 35.4 / 91.5 ns | 35.8 / 92.8 ns | 1.23 / 1.41 % |

GBW falls by 2.4 to 2.5 with a quarter of the bias and SR by 3.7 to 4.1, so the slow mode has parameters of its own.
The datasheet gives every parameter, the sampled noise, start-up and mode change, and the model's long records.

### The project's own rows

These rows hold what the specification leaves to the design: the clock phases, the top-plate devices and the inputs at
the rails. The figures are from the same sign-off run, with the extracted core.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| clock_delay: `clk` rising to p2 rising | at most 2 ns | 1.19 | 1.71 | 0.94 | met |
| clock_p1e_lead: p1e falls before p1 | at least 0.3 ns | 0.49 | 0.74 | 0.36 | met |
| clock_p1e_overlap: p1e rises before p2 falls | 0.1 to 2 ns | 1.10 | 1.57 | 0.86 | met |
| clock_gap_min: shortest gap between p1 and p2 | at least 0.3 ns | 0.52 | 0.74 | 0.42 | met |
| clock_gap_max: longest gap between p1 and p2 | at most 2 ns | 0.78 | 1.12 | 0.62 | met |
| sampler_stress: feedback switch and dummy, fast mode | at most 100 % | 101.7 | 101.6 | 101.6 | missed, pending |
| overrange_recovery: first sample after `vss` or `vdd` in, worse mode | at most 8 mV | 1.13 | 0.30 | 1.10 | met |
| overrange_stress: switches with inputs at the rails, worse mode | at most 100 % | 106.4 | 104.8 | 108.3 | missed, pending |
| overrange_sampler_stress: top-plate devices, worse mode | at most 100 % | 119.0 | 113.8 | 121.3 | missed, pending |
| model_settle_slow: model against transistors, slow mode | at most 10 % | 3.50 | 5.25 | 1.41 | met |

The top plate floats when the flip switch closes, so after a 1.3 V sample it dips towards `vss` and the dummy beside
the feedback switch, its gate at `vdd`, sees more than the supply (doc/failures/sampler-top-plate-dip.rst). After a
sample at `vdd` the same dip is deeper, and when p1e closes the output, above what the feedback switch passes, drags the
top plate up for nanoseconds, so the bottom plate rises above `vdd` while it floats between p2 and p1
(doc/failures/overrange-bottom-plate-kick.rst). Three and four attempts are recorded in
doc/attempts/sampler_stress.rst and doc/attempts/overrange.rst. The cure needs a change to the sampling network, and
the rows stand in signoff/pending.

### Crossings

The short benches also ran outside CI at the 22 crossings of the ranges (`make crossings` at revision d1a662c,
doc/crossings.rst), where every locked row is met. Every crossing where a row failed, in the first circuit or since,
is a row of signoff/crossings.toml, which CI runs whole. The figures below are from the same sign-off run, fast and
slow mode, with the extracted core.

| Row | Limit | ss, 1.62 V, 85 C | ff, 1.62 V, 85 C | fs, 1.62 V, 85 C | ff, 1.98 V, -40 C | Status |
|---|---|---|---|---|---|---|
| gain: output 0.5 to 1.3 V | at least 66 dB | 72.1 | 70.2 | 67.2 | | met |
| gain_headroom: output at 1.3 V | at least 72 dB | 72.1 | 70.2 | 67.2 | | missed at ff and fs, pending |
| pm_hold | at least 60 deg | | 67.6 | 67.7 | | met |
| clock_p1e_lead | at least 0.3 ns | | | | 0.34 | met |
| clock_gap_min | at least 0.3 ns | | | | 0.35 | met |
| clock_p1e_overlap | 0.1 to 2 ns | | | | 0.74 | met |

The 72 dB of gain_headroom is the plan's budget line for the top of the output range at the low supply and 85 C. At fs
XM2 keeps 0.48 V between drain and source against 0.31 V of saturation voltage, and XM6 has 0.32 V at 1.3 V out. Four
attempts are recorded in doc/attempts/gain_headroom.rst. Meeting the line at ff and fs needs a first stage whose drain
does not track the NMOS threshold.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, 0 V | `vss` is also the substrate |
| `vin` | input | 0.5 to 1.3 V, applied after `vdd` | monitor voltage, from a 1 kOhm source |
| `vout` | output | 0.5 to 1.3 V | held sample, for a 1 pF switched load |
| `vref` | input | 0.6 V | amplifier reference, from 1 kOhm |
| `iref` | input | 10 uA into the pin | bias reference, into a diode-connected NMOS |
| `clk` | input | CMOS, 50 % duty | high: hold, low: sample; 10 MHz fast, 2.5 MHz slow |
| `slow` | input | CMOS, static | low: 10 MS/s; high: 2.5 MS/s at a quarter of the bias current |

## Blocks

| Cell | File | Contents |
|---|---|---|
| `fujara_hold` | circuits/fujara_hold.spice | top level, wiring and wire-load estimates; `fujara_hold_open` is the same circuit with the amplifier output on a port of its own, for the loop benches |
| `fh_core` | circuits/fh_core.spice, layout/fh_core.tcl | `fh_amp` (circuits/fh_amp.spice) and `fh_bias` (circuits/fh_bias.spice), drawn as one cell |
| `fh_sampler` | circuits/fh_sampler.spice | Cs, feedback switch and its dummy |
| `fh_bootstrap` | circuits/fh_bootstrap.spice | bootstrapped NMOS switch in an isolated p-well, used as the input and the flip switch |
| `fh_clkgen` | circuits/fh_clkgen.spice | non-overlapping p1, p1e, p2 and their inverses from `clk` |

Every circuit is SPICE on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1, with pfet_01v8_lvt for the amplifier's
input pair alone, res_high_po for the mirror load's source resistors and res_high_po_2p85 for the nulling resistor,
and the kit's parasitic diodes for the isolated wells of the switches. All are hand-written but fh_clkgen.spice, whose
regular stages are typed out by circuits/gen_clkgen.py (`make circuits`). The compensation capacitor is 0.84 pF behind
a 700 Ohm nulling resistor. 0.80 pF settled faster but kept too little margin in the sample loop once Magic's coupling
between the capacitor's plates was taken off (doc/attempts/pm_sample.rst).

## Benches

Every bench is a plain ngspice deck in benches/ that feeds `vin` and `vref` through 1 kOhm, `clk` through 100 Ohm with
0.2 ns edges, and loads `vout` with the ADC: a transmission gate and a 1 pF MIM capacitor that keeps its previous
sample, closes 3 ns after `clk` rises and opens 2 ns before it falls. In the settle and SFDR benches the supply and
`iref` come up first and `vin` and `clk` follow.

| Bench | Deck | Figures |
|---|---|---|
| settle | settle.sp | `settle_ns`, from `clk` rising to the last exit of a band of 0.1 % of the final value, at most 0.8 mV, around the value 1 ns before the ADC opens, worse of a 0.5 to 1.3 V step and a 1.3 to 0.5 V step, each followed by a hold four times as long; `error_mv`, the largest held-minus-input at the ADC's opening over every hold from the second period on, stretched holds and a step up and a step down with normal holds included; `idd_ma`, the mean of `vdd` and `iref` current over two normal periods; `stress_pct`, the largest terminal-pair voltage of any MOS in either bootstrapped switch over the instantaneous supply; `sampler_stress_pct`, the same for the feedback switch and its dummy; `bootstrap_power_up_v`, the largest forward bias of any diffusion or well junction in either bootstrapped switch, supply ramp included |
| loop_hold, loop_sample | loop_hold.sp, loop_sample.sp, loop.inc | `pm_deg`, `ugf_mhz`, by double injection at the amplifier output with `clk` held in the phase; 1 GOhm ties take their levels from a clocked transient, a servo tie holds the boosted nodes at those levels in the operating point, and the deck fails unless `vout`, the top plate and every tied node are within 10 mV of them |
| gain | gain.sp | `gain_db` of `fh_core` with the output held at its level by a DC servo |
| offset | offset.sp | `offset_mv` at a 0.9 V input, from an operating point, over two periods |
| sfdr | sfdr.sp, sfdr.py | `sfdr_db` of 64 held samples of a 0.8 Vpp sine at 31/64 of 10 MHz after 8 periods of lead-in |
| clock | clock.sp | `p2_delay_ns`, `p1e_lead_ns`, `p1e_overlap_ns`, `gap_min_ns`, `gap_max_ns` of the clock phases in the whole circuit |
| model | model_bench.py, model_amp.sp, model_slew.sp | block runs of `fh_core` in each mode (A0 and GBW at 1 MHz from an AC run with the hold load, the closed hold loop's -3 dB bandwidth, which sets the model's rate, slew rate from 0.7 to 0.9 V after a 0.5 V step at the input of the balanced core, offset, beta from a hold-phase AC divider), the clock bench's `clk` to p2 delay, the settle deck in each mode and the SystemVerilog model on the settle deck's schedule; `settle_error_pct` and `settle_error_slow_pct`, the model's settling against the transistors', and every parameter |
| noise | noise.sp, noise.py | `noise_sample_uv`, `noise_hold_uv` and `noise_uv`, the sampled noise estimated from `.noise` with the whole IP held in each phase, integrated to 1e16 Hz; the row noise holds the design's target at tt in fast mode |
| startup | startup.sp | `startup_ns` and `startup_samples`, from `vdd` within 1 % to the first sample within 8 mV, and `vout`'s peak during power-up; datasheet only |
| mode_change | mode_change.sp | `mode_samples_to_slow` and `mode_samples_to_fast`, samples from a change of `slow` and the clock rate until every sample is within 8 mV; datasheet only |
| timing | timing.sp | the waveforms of the timing diagram; datasheet only |
| overrange | overrange.sp | `recovery_mv`, the held-minus-input of the first in-range sample after a sample at `vss` and one at `vdd`; `stress_pct` and `sampler_stress_pct` as in settle |

The measurements that the project writes have their own tests in tests/: sfdr.py on coherent sines with known spurs and
on bad sample files, the double-injection loop gain on a two-pole loop with a known margin, the settle bench on a
behavioural sample-and-hold (tests/cases/toy_hold.spice) with known settling, capture, current and stress, the model
bench's script on exponentials and model parameters with known settling and on missing or garbled simulator output, and
noise.py on sources with a known integral. The model's own testbench (model/fh_model_tb.sv) checks it against its
equations, and tests/test_model.py checks that it fails on planted bugs (tests/cases/).

## Usage

You need the tools of this machine: ngspice 45, Magic, Netgen, KLayout, Icarus Verilog 13 and Verilator 5, the sky130A
PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest (and Matplotlib for the plots in doc/plots/), and `signoff`, the
project's sign-off command.

| Command | What it does |
|---|---|
| `make sim` | The main job: the settle bench in both modes and the SFDR bench at the typical corner, with their figures |
| `make test` | The model's testbench (`make model`), the tests of the project's own measurements, the layout of `fh_core` and its extraction, then `signoff run` of signoff/fh_core.toml, signoff/fujara_hold.toml and signoff/crossings.toml, each whole, then the pending list |
| `make layout` | Draws `fh_core` from layout/fh_core.tcl into build/layout/fh_core.gds |
| `make extract` | Extracts `fh_core` and merges its parallel fingers into build/extracted/fh_core_merged.spice (layout/merge_fingers.py), the netlist that every bench simulates |
| `make tolerance` | Runs every bench at tt in fast mode at reltol 1e-4 and 1e-5 and records the moves in doc/tolerance.rst |
| `make crossings` | Runs the gain, loop, clock, settle and SFDR benches at the 24 crossings of the ranges, outside CI, and records doc/crossings.rst (`JOBS=8` for eight cores) |
| `make schematic` | Runs the benches of the extracted-core rows with `fh_core` as its schematic, every corner, into build/schematic/ |
| `make benches` | Types out the settle and overrange benches' schedules and the stress and junction probes (benches/gen_settle.py) after a change to the switches |
| `make circuits` | Types out circuits/fh_clkgen.spice from circuits/gen_clkgen.py |
| `make model` | Runs the model's self-checking testbench in Icarus and in Verilator |
| `make noise` | Runs the noise bench at the four locked corners in both modes into build/noise/table.md |
| `make startup`, `make mode_change` | Run the start-up and mode-change benches at the four locked corners into build/transient/ |
| `make mim-check` | Extracts the Miller capacitor alone and prints the coupling that Magic puts between its plates beside the kit's device; `make test` runs it, and records/plate_coupling.py CORNER reruns loop_sample without that coupling |
| `make model-records` | Runs the model's 4096-sample spectrum and slow ramps at each corner, with the parameters that the model bench printed there (`MODEL_RUNS`, by default the last sign-off run), into build/model_records/ |

`signoff` judges every bench of signoff/fujara_hold.toml against the specification's limits at the four locked
corners (typical, slow-cold, fast-hot and fs-hot), with a fixed-seed mismatch run for the offset, checks the drawn `fh_core` in signoff/fh_core.toml,
and runs the crossing rows of signoff/crossings.toml. Each configuration also plants its faults in a copy of the
project and checks that a row or check catches each one. Only a last line of SIGNOFF PASS means signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, which `make test` prints at the
end.

To run one bench at one corner while you work:

```
signoff sim signoff/fujara_hold.toml settle --corner tt --at slow=0
```
