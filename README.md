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
                             |                    fh_amp, Cc 0.72 pF --+--- vout --> ADC switch + 1 pF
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

## Results

Every figure below comes from the schematic (no block is drawn yet), simulated in ngspice through `signoff` with the
kit's models, junction areas and wire-load estimates. They come from the whole sign-off run that `.ci/run` made of
revision af25dd1 (`signoff run signoff/fujara_hold.toml`, its spec/values.csv). The worst figure is over the corners
tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C) and both modes where the row has them.

| Row | Limit | tt fast | tt slow | Worst | Status | Source |
|---|---|---|---|---|---|---|
| settle_fast: 0.8 V step to 0.1 % | at most 40 ns | 26.8 | | 28.5 (ff_hot) | met | schematic |
| settle_slow: 0.8 V step to 0.1 % | at most 160 ns | | 75.2 | 75.7 (ff_hot) | met | schematic |
| pm_hold: hold-phase loop margin | at least 60 deg | 69.9 | 70.6 | 68.5 (ff_hot, fast) | met | schematic |
| pm_sample: sample-phase loop margin | at least 60 deg | 69.5 | 71.2 | 68.8 (ff_hot, fast) | met | schematic |
| gain: open-loop DC gain, output 0.5 to 1.3 V | at least 66 dB | 73.0 | 74.9 | 68.5 (ff_hot, fast, 0.5 V) | met | schematic |
| offset_sigma: output offset sigma | at most 6 mV | 0.20 | 0.20 | 0.47 (ff_hot, fast) | met | schematic |
| sfdr_fast: SFDR at 4.84 MHz | at least 60 dB | 80.9 | | 69.8 (ff_hot) | met | schematic |
| supply_fast: supply current | at most 0.9 mA | 0.470 | | tt only | met | schematic |
| supply_slow: supply current (stretch) | at most 0.15 mA | | 0.126 | tt only | met | schematic |
| sfdr_typical: SFDR (stretch) | at least 66 dB | 80.9 | | tt only | met | schematic |
| function_typical: held minus input | at most 8 mV | 0.28 | 0.09 | tt only | met | schematic |
| function: held minus input | at most 8 mV | 0.28 | 0.09 | 0.69 (ff_hot, slow) | met | schematic |
| stress: largest terminal-pair voltage of the switches | at most 100 % | 105.8 | | 105.8 (tt, fast) | missed, pending | schematic |
| model_settle: model against transistors | at most 10 % | | | | not built, pending | none |

The offset row is the sigma of 30 fixed-seed mismatch samples at each corner. The loop margins are the worst over a
`vout` of 0.5, 0.8 and 1.3 V in the hold and over an input of 0.5, 0.8 and 1.3 V in the sample phase. The rows that the
specification states on the extracted core are judged here on the schematic until `fh_core` is drawn.

The stress row is missed. Seven devices of the bootstrapped switch have a gate on a clock line and another terminal on
the opposite rail, so they sit at exactly 100 % of the supply, and the few millivolts by which the clock lines overshoot
at their edges read above the limit. Three attempts are recorded in doc/attempts/stress.rst, and the row stands in
signoff/pending with the other open items: the model, the drawn core, the planted faults, the datasheet and the runs at
the crossings of the specification's ranges.

![Settle bench at tt in fast mode](doc/plots/settle_tt_fast.png)

The plot shows the settle bench at tt in fast mode (schematic, from `make sim`, drawn by doc/plots/plot_settle.py). In
the sample phase `vout` rests at `vref`. Each hold settles to the sample, and the two long holds carry the timed steps.
After each opening the ADC capacitor jumps by the channel charge of the bench's own ADC switch, and the held value is
read just before the opening.

The project's own clock rows hold the phases of the clock generator. Their figures come from `signoff sim` runs of the
clock bench alone, after the change of the sample-phase order:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clock_delay: `clk` rising to p2 rising | at most 2 ns | 1.19 | 1.71 | 0.94 |
| clock_p1e_lead: p1e falls before p1 | at least 0.3 ns | 0.50 | 0.75 | 0.38 |
| clock_p1e_overlap: p1e rises before p2 falls | 0.1 to 2 ns | 1.09 | 1.56 | 0.86 |
| clock_gap_min: shortest gap between p1 and p2 | at least 0.3 ns | 0.52 | 0.74 | 0.42 |
| clock_gap_max: longest gap between p1 and p2 | at most 2 ns | 0.78 | 1.12 | 0.62 |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, 0 V | `vss` is also the substrate |
| `vin` | input | 0.5 to 1.3 V, applied after `vdd` | monitor voltage, from a 1 kOhm source |
| `vout` | output | 0.5 to 1.3 V | held sample, for a 1 pF switched load |
| `vref` | input | 0.55 V | amplifier reference, from 1 kOhm |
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

Every circuit is SPICE on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1, with pfet_01v8_lvt for the
amplifier's input pair alone, and the kit's parasitic diodes for the isolated wells of the switches. All are hand-written but
fh_clkgen.spice, whose regular stages are typed out by circuits/gen_clkgen.py (`make circuits`). The compensation capacitor is
0.72 pF rather than the 0.6 pF first budgeted, because the sample-phase loop had only 64.5 deg at ss_cold with 0.6 pF.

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
| overrange | overrange.sp | `recovery_mv`, the held-minus-input of the first in-range sample after a sample at `vss` and one at `vdd`; `stress_pct` and `sampler_stress_pct` as in settle |

The measurements that the project writes have their own tests in tests/: sfdr.py on coherent sines with known spurs and
on bad sample files, the double-injection loop gain on a two-pole loop with a known margin, and the settle bench on a
behavioural sample-and-hold (tests/cases/toy_hold.spice) with known settling, capture, current and stress.

## Usage

You need the tools of this machine: ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command.

| Command | What it does |
|---|---|
| `make sim` | The main job: the settle bench in both modes and the SFDR bench at the typical corner, with their figures |
| `make test` | The tests of the project's own measurements, the layout of `fh_core` and its extraction, then `signoff run` of signoff/fh_core.toml, signoff/fujara_hold.toml and signoff/crossings.toml, each whole, then the pending list |
| `make layout` | Draws `fh_core` from layout/fh_core.tcl into build/layout/fh_core.gds |
| `make extract` | Extracts `fh_core` and merges its parallel fingers into build/extracted/fh_core_merged.spice (layout/merge_fingers.py), the netlist that every bench simulates |
| `make tolerance` | Runs every bench at tt in fast mode at reltol 1e-4 and 1e-5 and records the moves in doc/tolerance.rst |
| `make crossings` | Runs the short benches at the 22 crossings of the ranges, outside CI, and records doc/crossings.rst |
| `make benches` | Types out the settle and overrange benches' schedules and the stress and junction probes (benches/gen_settle.py) after a change to the switches |
| `make circuits` | Types out circuits/fh_clkgen.spice from circuits/gen_clkgen.py |

`signoff` judges every bench of signoff/fujara_hold.toml against the specification's limits at the typical, slow-cold
and fast-hot corners, with a fixed-seed mismatch run for the offset. Only a last line of SIGNOFF PASS means signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, which `make test` prints at the
end.

To run one bench at one corner while you work:

```
signoff sim signoff/fujara_hold.toml settle --corner tt --at slow=0
```
