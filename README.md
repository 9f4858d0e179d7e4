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
amplifier's offset cancelled.

## Results

RESULTS_TABLE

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
| `fh_core` | circuits/fh_core.spice | `fh_amp` (circuits/fh_amp.spice) and `fh_bias` (circuits/fh_bias.spice) |
| `fh_sampler` | circuits/fh_sampler.spice | Cs, feedback switch and its dummy |
| `fh_bootstrap` | circuits/fh_bootstrap.spice | bootstrapped NMOS switch in an isolated p-well, used as the input and the flip switch |
| `fh_clkgen` | circuits/fh_clkgen.spice | non-overlapping p1, p1e, p2 and their inverses from `clk` |

Every circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1, with pfet_01v8_lvt for the
amplifier's input pair alone, and the kit's parasitic diodes for the isolated wells. The compensation capacitor is
0.72 pF rather than the 0.6 pF first budgeted, because the sample-phase loop had only 64.5 deg at ss_cold with 0.6 pF.

## Usage

You need the tools of this machine: ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command.

| Command | What it does |
|---|---|
| `make sim` | The main job: the settle bench in both... |
| `make test` | The tests of the project's own measurements, then `signoff run signoff/fujara_hold.toml` whole, then the pending list |
| `make benches` | Types out the settle bench's clock schedule and stress probes (benches/gen_settle.py) after a change to the bootstrapped switch |

`signoff` judges every bench of signoff/fujara_hold.toml against the specification's limits at the typical, slow-cold
and fast-hot corners, with a fixed-seed mismatch run for the offset. Only a last line of SIGNOFF PASS means signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, which `make test` prints at the
end.

To run one bench at one corner while you work:

```
signoff sim signoff/fujara_hold.toml settle --corner tt --at slow=0
```
