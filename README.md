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

The figures below come from two runs. The extracted-core figures are from the whole sign-off run of revision 15c96af on
a clean clone (`signoff run` of each configuration, its spec/values.csv), in which every bench
simulates Magic's extraction of the drawn `fh_core` (capacitance only, parallel fingers merged) with the schematics of
the other blocks. The schematic figures are from `make schematic` at revision 06d592d, with `fh_core` as its schematic,
before the switches, the clock generator and the sampler were reworked, and were not run again since. Every bench runs
at reltol 1e-4, and a run ten times tighter at tt moved no figure by more than 0.47 % of its limit, nor a figure of the
datasheet's own benches by more than 0.07 % (doc/tolerance.rst, `make tolerance` at revision 15c96af). The worst figure
is over the four locked corners tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 85 C) and fs_hot
(fs, 1.62 V, 85 C, passives high), and both modes where the row has them.

| Row | Limit | tt fast | tt slow | Worst, extracted core | Worst, schematic | Status |
|---|---|---|---|---|---|---|
| settle_fast: 0.8 V step to 0.1 % | at most 40 ns | 25.1 | | 32.2 (fs_hot) | 31.9 (fs_hot) | met |
| settle_slow: 0.8 V step to 0.1 % | at most 160 ns | | 72.9 | 88.0 (fs_hot) | 80.2 (fs_hot) | met |
| pm_hold: hold-phase loop margin | at least 60 deg | 72.2 | 68.5 | 66.3 (ff_hot, slow) | 67.0 (ff_hot, slow) | met |
| pm_sample: sample-phase loop margin | at least 60 deg | 70.4 | 67.4 | 64.6 (ff_hot, slow) | 65.3 (ff_hot, slow) | met |
| sfdr_fast: SFDR at 4.84 MHz | at least 60 dB | 80.3 | | 72.5 (fs_hot) | 77.1 (fs_hot) | met |
| gain: open-loop DC gain, output 0.5 to 1.3 V | at least 66 dB | 76.5 | 76.4 | 68.0 (fs_hot, fast, 1.3 V) | | met |
| offset_sigma: output offset sigma | at most 6 mV | 0.066 | 0.068 | 0.21 (ff_hot, slow) | | met |
| supply_fast: supply current | at most 0.9 mA | 0.535 | | tt only | | met |
| supply_slow: supply current (stretch) | at most 0.15 mA | | 0.148 | tt only | | met |
| sfdr_typical: SFDR (stretch) | at least 66 dB | 80.3 | | tt only | | met |
| function_typical: held minus input | at most 8 mV | 0.18 | 0.27 | tt only | | met |
| function: held minus input | at most 8 mV | 0.18 | 0.27 | 0.49 (ss_cold, fast) | | met |
| stress and stress_slow: largest terminal-pair voltage of the switches | at most 100 % | 96.4 | 96.5 | 98.0 (ss_cold, slow) | | met |
| model_settle: model against transistors, fast mode | at most 10 % | 8.51 | | 18.8 (ff_hot) | | missed, pending |

The gain is the least over a `vout` of 0.5, 0.9 and 1.3 V. The offset row is the sigma of 30 fixed-seed mismatch samples
at tt, ss_cold and ff_hot, the corners that the specification's row names. The loop margins are the worst over a `vout`
of 0.5, 0.8 and 1.3 V in the hold and over an input of 0.5, 0.8 and 1.3 V in the sample phase. The drawing costs little
where fast settling is slowest, 0.02 ns at fs_hot and 0.1 ns at ss_cold in fast mode (31.92 against 31.89 ns,
doc/layout.rst), but 4.2 ns at ff_hot and 6.5 ns at tt (25.4 against 19.0 ns), and 7 to 8.4 ns in slow mode. Which of
the extracted couplings costs the settling at tt was not run apart. The 20.6 fF from `out` into `vbp` is a candidate,
since a tail through `vbp` is also what the model misses there, but that was not tested. The supply current at the other
corners is 0.506 to 0.553 mA in fast mode and 0.141 to 0.156 mA in slow mode (the settle runs' logs). The SFDR fell by about 3
dB at tt and fs_hot with the rework of the switches and by about 1 dB more with the 24 kOhm floors, which take about 50 mV
from the boost charge at tt, and is 12.5 dB above its row. What moved it in the rework was not run apart.

The amplifier was resized for settling at the slow, hot, low-supply end, where the first drawn core took 43.8 ns at
fs_hot on its extraction: the tail (XM5) at 80 uA in eight 10/1 units, the bias diode XMP0 at twice its first current,
the input pair at 40/2 um, a mirror load at 30/0.6 um with high-resistance poly in its sources, which also lowers its
share of the noise, the second stage at 250/0.6 um against XM6 at 350/1 um, a PMOS capacitor on `vbp`, and Cc at 0.84 pF
behind 700 Ohm. The attempts are recorded in doc/attempts/settle_fast.rst, doc/attempts/noise.rst and
doc/attempts/pm_sample.rst.

`vref` is 0.6 V, the specification's input level, which is 50 mV above the plan's first choice. The drain of the input
pair's XM2 sits at the second stage's gate-source voltage and its source at `vref` plus the lvt pair's source-gate
voltage, so at fs and 85 C, where those thresholds move apart, XM2 needed the higher level for the gain row. The tail
source pays for it at ss_cold, where an operating point of the extracted core in the gain bench's deck gives it 0.123 V
against 0.138 V of saturation voltage, so it carries 67 uA of the 78 uA that its diode sets. Every locked row at ss_cold
is met, and of the project's own rows sampler_stress is missed there by 0.12 % in fast mode. The feedback switch is 24 um wide, for 140 Ohm at ss_cold with both ends at 0.6 V
(doc/attempts/gain_headroom.rst).

The stress row is met in both modes. The clock lines of the bootstrapped switches rise to `clock_high`, 12 kOhm below
`vdd` with a 2.4 pF reservoir, so no edge takes a gate past the supply of its body. Each switch resets into a floor of
its own, 24 kOhm and 4 pF, 50 to 110 mV above `vss`, so that no device holds the whole supply from gate to source in
the off state, and the boost charge leaves room for the gate's lag behind the bottom plate at turn-on. The feedback
switch and its dummy sit in a p-well on `body_low`, about 77 mV above `vss`. Six attempts are recorded in the attempts
on the stress row, and the failure notes Clock rail steps on the top plate, Switch left on after a sample at vdd and
Input switch above the supply with the passives low give the designs that failed on the way.

The model row is missed at ff_hot in fast mode (18.8 %; 8.51 % at tt) and at every corner but fs_hot in slow mode (row
model_settle_slow below): the model settles early there because it is one pole with a slew limit, and each output step
of the transistors leaves a 3 mV overshoot and a slow tail through `vbp` (doc/failures/model-one-pole-bias-tail.rst).
Two attempts are recorded in doc/attempts/model_settle.rst.

`fh_core` alone passes its own sign-off (signoff/fh_core.toml): DRC in both rule decks, LVS, extraction and the gain row
on the extracted core at every corner, 68.0 to 79.7 dB with its `inp` at 0.6 V. It is 93.1 by 58.9 um, 5485.6 um2 as
signoff reads it from the GDS.

![fh_core layout](doc/plots/fh_core_layout.png)

The layout (drawn by doc/plots/plot_layout.py from the built GDS, doc/layout.rst) follows the signal from top to bottom.
One n-well at `vdd` holds the row of 10/1 PMOS units: XM6 in two halves at the ends, XM5 and XMP0 in the centre around
the `vbp` capacitor, with a dummy at each end. Below it lie the input pair in its own n-well tied to `tail` (ABBA over
BAAB), the mode inverter, the bias units, the nulling resistor and Cc. The bottom p-tap ring holds the mirror load in
matched groups, its source resistors between dummies, and XM7. `out` runs on a metal3 trunk and no longer crosses the
PMOS gate bar, which took the coupling from `out` into `vbp` from 24.0 to 20.6 fF.

![Settle bench at tt in fast mode](doc/plots/settle_tt_fast.png)

The plot shows the settle bench at tt in fast mode with the extracted core, from its run in the sign-off run of revision
15c96af (drawn by doc/plots/plot_settle.py, which reruns that deck with the waveforms written out). In the sample phase
`vout` rests at `vref`. Each hold settles to the sample, and the two long holds carry the timed steps. After each
opening the ADC capacitor jumps by the channel charge of the bench's own ADC switch, and the held value is read just
before the opening.

### The model

model/fh_model.sv is a real-number SystemVerilog model of the whole sample-and-hold, a one-pole loop limited by its slew
rate in the hold phase with its own parameters in each mode. The model bench takes the parameters at each corner from
block runs of the extracted `fh_core` and compares the model's settling with the transistors' on the settle bench's
schedule. The model's rate is the closed hold loop's -3 dB bandwidth, and its slew rate is the rise from 0.7 to 0.9 V,
where the hold's step up slews. The figures are from the same sign-off run. The model's testbench passes in Icarus and
Verilator.

| Corner | Closed-loop bandwidth fast / slow | SR up fast / slow | Transistors fast / slow | Model fast / slow | Error fast / slow |
|---|---|---|---|---|---|
| tt | 55.9 / 24.1 MHz | 83.6 / 23.3 V/us | 25.1 / 72.9 ns | 23.0 / 59.3 ns | 8.51 / 18.6 % |
| ss_cold | 52.3 / 25.4 MHz | 83.4 / 21.7 V/us | 23.9 / 72.9 ns | 24.6 / 60.0 ns | 2.88 / 17.8 % |
| ff_hot | 56.1 / 24.4 MHz | 80.0 / 23.1 V/us | 28.2 / 71.2 ns | 22.9 / 58.9 ns | 18.8 / 17.3 % |
| fs_hot | 38.2 / 18.1 MHz | 55.0 / 16.4 V/us | 32.2 / 88.0 ns | 33.7 / 81.0 ns | 4.56 / 7.95 %

The bandwidth falls by 2.1 to 2.3 with a quarter of the bias and the slew rate by 3.3 to 3.9, so the slow mode has
parameters of its own. The datasheet gives every parameter, the sampled noise, start-up and mode change, and the model's
long records.

### The project's own rows

These rows hold what the specification leaves to the design: the clock phases, the top-plate devices, the inputs at the
rails, the model in slow mode and the sampled noise. The figures are from the same sign-off run, with the extracted
core.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | Status |
|---|---|---|---|---|---|---|
| clock_delay: `clk` rising to p2 rising | at most 2 ns | 1.20 | 1.73 | 0.95 | 1.50 | met |
| clock_p1e_lead: p1e falls before p1 | at least 0.3 ns | 0.47 | 0.73 | 0.36 | 0.58 | met |
| clock_p1e_overlap: p1e rises before p2 falls | 0.1 to 2 ns | 1.09 | 1.56 | 0.86 | 1.39 | met |
| clock_gap_min: shortest gap between p1 and p2 | at least 0.3 ns | 0.54 | 0.77 | 0.43 | 0.68 | met |
| clock_gap_max: longest gap between p1 and p2 | at most 2 ns | 0.80 | 1.16 | 0.63 | 1.00 | met |
| sampler_stress: feedback switch and dummy, fast mode | at most 100 % | 97.96 | 100.12 | 96.95 | 98.45 | missed at ss_cold, pending |
| sampler_stress: feedback switch and dummy, slow mode | at most 100 % | 100.6 | 101.7 | 99.0 | 99.7 | missed at tt and ss_cold, pending |
| overrange_recovery: first sample after `vss` or `vdd` in, worse mode | at most 8 mV | 0.20 | 0.45 | 0.33 | 0.39 | met |
| overrange_stress: switches with inputs at the rails, worse mode | at most 100 % | 103.3 | 102.3 | 103.4 | 104.8 | missed, out of reach after seven attempts, pending |
| overrange_sampler_stress: top-plate devices, worse mode | at most 100 % | 117.9 | 112.2 | 120.5 | 111.5 | missed, out of reach after seven attempts, pending |
| startup_junction: junction forward bias over a 10 ns or 1 us ramp, worse ramp | at most 0.4 V | 0.771 | 0.839 | 0.668 | 0.676 | missed, pending |
| startup_sampler_stress: top-plate devices from the first hold, worse ramp and mode | at most 100 % | 114.7 | 112.8 | 117.8 | 114.5 | missed, pending |
| model_settle_slow: model against transistors, slow mode | at most 10 % | 18.6 | 17.8 | 17.3 | 7.95 | missed, pending |
| noise: sampled noise at `vout`, fast mode (design target) | at most 300 uV | 380.3 | | | | missed, pending |

The top plate floats when the flip switch closes, so after a 1.3 V sample it dips towards `vss` and the dummy beside the
feedback switch, its gate at `vdd`, sees more than the supply (doc/failures/sampler-top-plate-dip.rst). After a sample
at `vdd` the same dip is deeper, and when p1e closes the output, above what the feedback switch passes, drags the top
plate up for nanoseconds, so the bottom plate rises above `vdd` while it floats between p2 and p1
(doc/failures/overrange-bottom-plate-kick.rst). Six and seven attempts are recorded in the attempts on the
sampler_stress row and the attempts on the overrange stress rows. The overrange rows are out of reach in the present
sampling network: the top plate stays above `vss` only for samples below about 1.35 V, and the held output would need a
limit about 0.15 V below `vdd` that leaves 1.3 V untouched at every corner, which no clamp set by a threshold gives. The
rows stand in signoff/pending.

The noise row is the design's own target, not a limit of the specification. The resize brought the sampled noise at tt
in fast mode from 495 to 381 uV rms. Seven attempts are recorded in doc/attempts/noise.rst: 300 uV needs Cc near 1.4 pF
with about 140 uA in the tail, which the slow mode's 0.15 mA cannot carry.

### Crossings

`make crossings` runs the gain, loop, clock, settle (both modes) and SFDR benches outside CI at the 25 crossings of the
ranges: each process corner at each supply end and temperature end, tt with the passives at each end, ss and fs at 1.62
V and 85 C with the passives high, and ss at 1.62 V and -40 C with the passives low. Before the resize the worst fast
settling was 43.8 ns at fs, 1.62 V, 85 C with the passives high (`make crossings` at revision 6fef370). After it, at
revision c59e183 (doc/crossings.rst), every crossing settles within 31.9 ns in fast mode and 88.7 ns in slow mode, the
loop margins are at least 65.7 deg in the hold and 63.9 deg in the sample phase, the gain is at least 67.9 dB and the
SFDR at least 76.8 dB. Every crossing where a row failed, in the first circuit or since, is a row of
signoff/crossings.toml, which CI runs whole. The figures below are from the sign-off run of revision 15c96af, with the
extracted core. doc/crossings.rst predates the 25th crossing.

| Row | Limit | Where | Worst | Status |
|---|---|---|---|---|
| settle_fast | at most 40 ns | all 25 crossings | 32.2 (fs, 1.62 V, 85 C, passives high) | met |
| settle_fast_mismatch: ten fixed-seed mismatch samples | at most 36 ns | fs, 1.62 V, 85 C, passives high | 31.3 to 33.2 | met |
| gain: output 0.5 to 1.3 V | at least 66 dB | ss, ff, fs at 1.62 V, 85 C | 67.9 (fs, fast, 1.3 V) | met |
| gain_headroom: output at 1.3 V | at least 72 dB | ss, ff, fs at 1.62 V, 85 C, and ss, fs with the passives high | 67.9 (fs), 68.0 (fs, passives high), 71.2 (ff), fast mode | missed at ff and fs, pending |
| pm_hold | at least 60 deg | ff, fs at 1.62 V, 85 C | 68.0 (ff, slow) | met |
| clock_p1e_lead | at least 0.3 ns | ff, 1.98 V, -40 C | 0.33 | met |
| clock_gap_min | at least 0.3 ns | ff, 1.98 V, -40 C | 0.37 | met |
| clock_p1e_overlap | 0.1 to 2 ns | ff, 1.98 V, -40 C | 0.73 | met |
| stress, both modes | at most 100 % | all 25 crossings | 94.7 to 99.1, highest at ss, 1.62 V, -40 C, passives low, slow mode | met |
| sampler_stress | at most 100 % | all 25 crossings | 96.9 to 100.30, above 100 % at sf, 1.62 V, -40 C and at ss, 1.62 V, -40 C, passives low | missed at two, pending |

The 72 dB of gain_headroom is the plan's budget line for the top of the output range at the low supply and 85 C. At fs
XM2 keeps 0.48 V between drain and source against 0.32 V of saturation voltage, and XM6 has 0.32 V at 1.3 V out. Four
attempts are recorded in doc/attempts/gain_headroom.rst. Meeting the line at ff and fs needs a first stage whose drain
does not track the NMOS threshold.

Magic's extraction puts 36.9 fF between the Miller capacitor's plates beside the kit's device, whose model already holds
them, so the extracted benches read the loop margins slightly high. Without that coupling the sample loop keeps 63.4 deg
at ff_hot and 62.7 deg at tt with the passives low at 85 C in slow mode, above the specification's 60 deg but 0.3 deg
under the design's 63 deg target (records/plate_coupling.py, doc/layout.rst). The item stands in signoff/pending as a
tool item.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, 0 V | `vss` is also the substrate |
| `vin` | input | 0.5 to 1.3 V, applied after `vdd` | monitor voltage, from a 1 kOhm source; the datasheet's absolute ratings give what else it may see |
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
| `fh_sampler` | circuits/fh_sampler.spice | Cs, feedback switch and its dummy, in an isolated p-well on `body_low` |
| `fh_bootstrap` | circuits/fh_bootstrap.spice | bootstrapped NMOS switch in an isolated p-well, with an n-well that follows the higher of `vdd` and the boost capacitor's top plate and a reset floor of its own above `vss`, used as the input and the flip switch |
| `fh_clkgen` | circuits/fh_clkgen.spice | non-overlapping p1, p1e, p2 and their inverses from `clk`, and the rails `clock_high`, to which p1, p1b, p2 and p2b rise, and `body_low` |

Every circuit is SPICE on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1, with pfet_01v8_lvt for the amplifier's
input pair alone, res_high_po for the mirror load's source resistors and res_high_po_2p85 for the nulling resistor,
and the kit's parasitic diodes for the isolated wells of the switches. All are hand-written but fh_clkgen.spice, whose
regular stages are typed out by circuits/gen_clkgen.py (`make circuits`). The compensation capacitor is 0.84 pF behind
a 700 Ohm nulling resistor. 0.80 pF settled faster but kept too little margin in the sample loop once Magic's coupling
between the capacitor's plates was taken off (doc/attempts/pm_sample.rst).

## Benches

Every bench is a plain ngspice deck in benches/ that feeds `vin` and `vref` through 1 kOhm, `clk` through 100 Ohm with
0.2 ns edges, and loads `vout` with the ADC: an lvt transmission gate and a 1 pF MIM capacitor that keeps its previous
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
| startup | startup.sp | after a supply ramp of 10 ns or 1 us (parameter `ramp`): `startup_ns` and `startup_samples`, from `vdd` within 1 % to the first sample within 8 mV, the first sample's error, `vout`'s peak during power-up, `startup_junction_v`, the largest forward bias of any well or diffusion junction in both bootstrapped switches and the feedback switch and its dummy over the whole run, and `startup_sampler_stress_pct`, `sampler_stress_pct` from the first hold on; rows startup_junction and startup_sampler_stress |
| mode_change | mode_change.sp | `mode_samples_to_slow` and `mode_samples_to_fast`, samples from a change of `slow` and the clock rate until every sample is within 8 mV; datasheet only |
| powerup | powerup.sp | `powerup_samples` and the first sample's error, switch stress from `vdd` within 1 %, junction forward bias, and the current out of the IP into `vdd` and into `clk` and `vin`, with `vin` and `clk` present for 200 ns before a 10 ns supply ramp; datasheet only |
| mode_toggle | mode_toggle.sp | `toggle_spoiled` and `toggle_worst_mv`, the samples spoiled when `slow` changes mid-hold at the fast clock; datasheet only |
| pins | pins.sp | the current into `vin`, `clk`, `slow` and `vref` 0.3, 0.5 and 0.7 V beyond either rail with `vdd` on, from DC sweeps; datasheet only |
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
| `make crossings` | Runs the gain, loop, clock, settle and SFDR benches at the 25 crossings of the ranges, outside CI, and records doc/crossings.rst (`JOBS=8` for eight cores) |
| `make schematic` | Runs the benches of the extracted-core rows with `fh_core` as its schematic, every corner, into build/schematic/ |
| `make benches` | Types out the settle and overrange benches' schedules and the stress and junction probes (benches/gen_settle.py) after a change to the switches |
| `make circuits` | Types out circuits/fh_clkgen.spice from circuits/gen_clkgen.py |
| `make model` | Runs the model's self-checking testbench in Icarus and in Verilator |
| `make noise` | Runs the noise bench at the four locked corners in both modes into build/noise/table.md |
| `make startup`, `make mode_change`, `make powerup` | Run the start-up bench (both ramps, both modes), the mode-change bench and the power-up bench at the four locked corners into build/transient/, with each start-up run's folder |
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
