# Absolute ratings (draft)

Every input pin of fujara-hold but `vin` reaches transistor gates only. `clk` drives the clock generator's two input
inverters, `slow` the bias mode inverter and `vref` the gate of the amplifier's input device. `vin` reaches the n+
drains of the input switch, which sit in an isolated p-well over a deep n-well at `vdd`. In the sample phase that p-well
follows `vin` by design, so a `vin` above `vdd` forward-biases the p-well into the deep n-well. `iref` flows into a
diode-connected NMOS.

The ratings below keep every junction of the IP below about 1 uA of forward current and every specification row met.
They are not the 1.8 V devices' own oxide limits, which you must also respect.

## Ratings

| Parameter | Rating | Note |
|---|---|---|
| `vin` below `vss`, `vdd` on | at least -0.3 V | 0.65 uA at -0.3 V at ff_hot, 13 uA at -0.5 V at tt |
| `vin` above `vdd`, `vdd` on | at most `vdd` + 0.4 V | set by the input switch's p-well diode, 1 uA at 0.46 V forward at 85 C and 0.61 V at 27 C |
| `clk`, `slow`, `vref` beyond the rails, `vdd` on | no junction current up to 0.8 V beyond either rail | gates only, limited by the gate oxide |
| `vin` and `clk` before `vdd` | allowed, through 1 kOhm and 100 Ohm | at most 8.5 nA of settled current into `vdd`, and the first samples after power-up are wrong |
| `iref` | 7 to 14 uA | settle_fast, function and supply_fast met at tt and fs_hot in fast mode |
| `slow` | change only with the clock rate, at a falling `clk` edge | a change mid-hold spoils the hold in progress |
| Supply ramp | to be filled in from the start-up bench's 10 ns and 1 us ramps | not run here |

## Pins beyond the rails

The pins bench (benches/pins.sp) holds `vdd` at the corner's level, `clk` low (sample phase), `vin` at 0.9 V and the
other pins at their levels, and sweeps one pin at a time from 0.8 V below `vss` to 0.8 V above `vdd`, each driven straight
from its source. The currents below are into the pin, in uA, from `signoff sim signoff/fujara_hold.toml pins --corner
CORNER` at revision 749ef94 with the extracted core.

| Pin | tt -0.7 V | tt -0.5 V | tt -0.3 V | tt +0.7 V | ff_hot -0.7 V | ff_hot -0.5 V | ff_hot -0.3 V | ff_hot +0.7 V |
|---|---|---|---|---|---|---|---|---|
| `vin` | -311.6 | -12.7 | -0.042 | 0.000006 | -430.1 | -40.1 | -0.65 | 0.00025 |
| `clk` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `slow` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `vref` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The same bench on the clock generator of revision 1480f92, whose p1eb stage took `clk` through a pass gate, read 0.73 uA
into `clk` at `vdd` + 0.7 V and 1.75 uA out of it at -0.7 V at tt.

The DC sweep cannot show `vin` above `vdd`, because the input switch's boosted gate, and with it the p-well's tie to
`vin`, exists only while the clock runs. In a clocked run the p-well follows `vin`, so the rating is the p-well diode's
own: 1 uA at 0.46 V of forward bias at 85 C and 0.61 V at 27 C, and less than 1 uA at 0.7 V at -40 C (a DC sweep of the
kit's pw2dn with the switch's entry, area 1e-6 um2 and perimeter 93 um). A transient that takes this diode past 0.22 V
of forward bias at 85 C stops in ngspice 45, so no clocked run above that was made (failure note "Power-up stop on the p-well diode").

## Inputs before the supply

In the power-up bench (benches/powerup.sp, `make powerup`) `clk` runs from the start through 100 Ohm and `vin` steps to
1.3 V through 1 kOhm at 20 ns. `vdd`, `iref`, `vref` and `slow` stay at 0 V for 200 ns and then ramp in 10 ns. The
figures are from `make powerup` at revision 749ef94 with the extracted core.

| Corner | Mode | Samples to the first within 8 mV | First error | Junction forward bias | Sampler stress | Settled current into `vdd` | Settled current into `vin` |
|---|---|---|---|---|---|---|---|
| tt | fast | 4 | 927 mV | 1.02 V | 107.8 % | 0.35 nA | 2.85 uA |
| tt | slow | 2 | 895 mV | 0.96 V | 102.8 % | none | 0.15 uA |
| ss_cold | fast | 3 | 978 mV | 1.16 V | 102.1 % | 3.5 nA | 26.0 uA |
| ss_cold | slow | 2 | 953 mV | 1.08 V | 105.9 % | none | 5.58 uA |
| ff_hot | fast | 4 | 939 mV | 0.88 V | 110.9 % | 8.5 nA | 2.62 uA |
| ff_hot | slow | 2 | 915 mV | 0.86 V | 101.8 % | none | 0.02 uA |
| fs_hot | fast | 4 | 962 mV | 0.88 V | 112.5 % | 6.5 nA | 3.86 uA |
| fs_hot | slow | 2 | 948 mV | 0.85 V | 103.6 % | none | 0.01 uA |

A settled current is the largest mean over the last quarter of any half period of the clock, after the edges' charging
currents have died away, and none means that no such mean flowed out of the IP into `vdd`. The settled current into
`clk` is below 1 nA at every corner. Where in the run the 26 uA into `vin` at ss_cold flows was not traced. The peak current out of the IP
into `vdd`, which is the clock edges' charge through the supply pin, is 0.14 to 0.18 mA in fast mode and 0.27 to 0.59
mA in slow mode. The switch stress read from `vdd` within 1 % on is 100.5 to 101.6 %, as in the settle bench. The
junction forward bias and the sampler stress are those of the 10 ns ramp, the start-up bench's items R30 and R31, and
are not caused by the early inputs.

With the clock generator of revision 1480f92 the same bench in fast mode read a settled current of 2.04 mA at tt,
1.43 mA at ss_cold, 2.65 mA at ff_hot and 1.77 mA at fs_hot out of the IP into `vdd`, all of it from `clk` through the
pass gate's p+ drain (failure note "Clock pin on a pass gate's diffusions").

The bench ramps in 10 ns because a slower ramp with `vin` present cannot be simulated at ss_cold and ff_hot in ngspice
45. On a 1 us ramp the p-well follows `vin` above `vdd` and its diode's sidewall charge steps at 0.22 to 0.33 V of
forward bias (failure note "Power-up stop on the p-well diode"). The 1 us ramp ran at tt in fast mode with the clock generator
of 1480f92 and a `vin` present from the operating point, with 0.73 V of junction forward bias, and was not run again.

## Reference current

The settle bench in fast mode (`signoff sim signoff/fujara_hold.toml settle --corner CORNER --at slow=0 --at
iref_level=LEVEL`, revision 2ab19fe, whose circuits and settle bench are those of 749ef94, extracted core) meets
settle_fast and function at both corners and supply_fast at tt from 7 to 14 uA.

| `iref` | Settling, tt | Settling, fs_hot | Held error, tt | Held error, fs_hot | Supply current, tt | Supply current, fs_hot |
|---|---|---|---|---|---|---|
| 7 uA | 32.9 ns | 35.8 ns | 0.86 mV | 0.41 mV | 0.378 mA | 0.381 mA |
| 8 uA | 29.9 ns | 34.3 ns | 0.85 mV | 0.41 mV | 0.429 mA | 0.432 mA |
| 10 uA | 25.4 ns | 31.9 ns | 0.84 mV | 0.42 mV | 0.530 mA | 0.533 mA |
| 12 uA | 21.8 ns | 30.1 ns | 0.83 mV | 0.44 mV | 0.631 mA | 0.634 mA |
| 14 uA | 15.9 ns | 28.7 ns | 0.83 mV | 0.45 mV | 0.731 mA | 0.735 mA |

The stress rows read 100.9 % at tt and 101.1 % at fs_hot at every level, as at 10 uA, and stand open. Slow mode, the
other corners and levels outside 7 to 14 uA were not run.

## A change of slow without the clock

The mode-toggle bench (benches/mode_toggle.sp) runs the fast clock throughout, with the input alternating between 1.3
and 0.5 V. `slow` rises in the middle of the fourth hold and falls in the middle of the eighth, and the clock rate is not
changed. The errors below are held minus input, from `signoff sim signoff/fujara_hold.toml mode_toggle --corner
CORNER` at revision 749ef94 with the extracted core.

| Sample | 4 (`slow` rises) | 5 | 6 | 7 | 8 (`slow` falls) | 9 |
|---|---|---|---|---|---|---|
| tt | 23.1 mV | 8.27 mV | 5.68 mV | 7.63 mV | 46.3 mV | 0.49 mV |
| ss_cold | 12.6 mV | 31.2 mV | 22.7 mV | 30.6 mV | 53.1 mV | 0.01 mV |

A change in the middle of a hold spoils that hold at both corners, and the fast clock in slow mode spoils every hold at
ss_cold and comes within 0.3 mV of the band at tt. The first sample after `slow` falls is within 0.5 mV. Change `slow`
only together with the clock rate, at a falling `clk` edge, as the mode-change bench does.
