Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation at the worst corners. Every finding
changed the plan, and none eased a limit of the specification. A second reading of the plan and the specification
added R11 and R12. The first circuit was then read as netlists and waveforms and run at crossings of the ranges, at a
tighter simulator tolerance and with inputs outside the range (R13 to R17), and the revised plan was read once more
(R18 to R22). R20 and R22 concern the model and the sampled noise and came with them. The drawn core, the model and
the datasheet were then run at crossings of the ranges, under mismatch, against an independent noise estimate and
with supplies and inputs that a system can apply by mistake (R23 to R33). R23 to R27 and R33 came with the resized
and redrawn core, and R30 to R32 with the reworked switches, clock rails and power-up. R28 and R29 concern the model,
are not repaired yet and are not in this table; each stands in signoff/pending. The last column names the test or run
that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ADC switch closed on ``clk`` rising while p1e was still high, so the ADC's previous sample shared charge
       with ``vout`` and, through the feedback switch, with the top plate. About 0.2 V was frozen on Cs and the held
       output was 0.25 V off. The falling hold step was also taken as 0.1 V, where it is about 0.8 V with the ADC
       keeping its previous sample.
     - high
     - The ADC closes 3 ns after ``clk`` rises and opens 2 ns before it falls, and ``clk`` to p2 is at most 2 ns.
       The slew budget counts steps of 0.75 V up and 0.8 V down on the ADC load.
     - settle bench (``error_mv``, rows function and function_typical), clock bench (row clock_delay)
   * - R2
     - The sample-phase loop (unity feedback, Cs hanging on ``vout`` through the feedback switch) had about 56 deg
       with the first sizing, and a larger switch injected 4 to 6 mV at ff_hot.
     - high
     - gm7 of at least 3.5 mS, a feedback switch of at most 150 Ohm at ss_cold with a half-size dummy, and ``vref``
       at 0.55 V for more switch overdrive. With ``vref`` at 0.6 V (see R7) the switch is 24 um wide for 140 Ohm.
     - loop_sample bench (row pm_sample), settle bench at ff_hot (row function)
   * - R3
     - A transmission-gate flip switch has a notch near 0.8 V at ss_cold, and kOhms in series with the feedback
       network cost 12 to 22 deg at mid-scale, which a loop bench at one level never sees.
     - high
     - The flip switch is a second ``fh_bootstrap``. The loop benches report the worst margin over 0.5, 0.8 and 1.3 V.
     - loop_hold bench (row pm_hold), sfdr bench (row sfdr_fast)
   * - R4
     - The boosted gate reaches about 3.1 V at ff_hot. A pull-down in the substrate sees 156 % of ``vdd`` from drain
       to bulk, and a separately switched p-well races the gate and sees 126 %.
     - high
     - Every NMOS on the boosted node is in an isolated p-well, and the main device's well is on the boost
       capacitor's bottom plate. The gate pull-down is a stack through the bottom plate (gate to bottom plate, then
       bottom plate to ``vss``), which replaces the planned vdd-gated cascode (see R12). The stress figure divides by
       the instantaneous supply.
     - settle bench (``stress_pct``, row stress)
   * - R5
     - With ``clk`` held, the loop benches had no DC operating point that matched the clocked circuit, and the sample
       loop read 7 to 10 deg high with the input switch off.
     - medium
     - Bench-only 1 GOhm ties take their levels from a clocked transient at the same corner, and the deck fails unless
       ``vout`` and the top plate are within 10 mV of the clocked levels. Double injection breaks the loop at the
       amplifier output.
     - loop_hold and loop_sample benches, double-injection test (tests/test_loopgain.py)
   * - R6
     - The ADC switch's opening kicks ``vout`` by about 3 mV, so a final value read at the very end of a hold made
       every settling time read 48 ns or more.
     - medium
     - The final value is read 1 ns before the ADC opens at the end of a stretched hold.
     - settle bench (rows settle_fast, settle_slow, supply_fast)
   * - R7
     - At ss_cold and 1.62 V the tail source had 0.14 V of headroom with ``vref`` at 0.6 V.
     - high
     - ``vref`` was set to 0.55 V, the pair's n-well is tied to its source, and the tail was to keep at least 0.2 V.
       The longer pair of R13 left the tail 0.167 V, and the gain at fs, 1.62 V and 85 C needs the headroom at the
       other end, so revision d1a662c raises ``vref`` to 0.6 V, the specification's input level. The tail then keeps
       0.124 V against 0.141 V of saturation voltage at ss, 1.62 V and -40 C and carries 53 uA instead of 57 uA,
       and every row at ss_cold is met. This changes a port level of the plan and awaits its next review
       (doc/attempts/gain_headroom.rst, attempt 4).
     - gain bench (row gain) and settle bench (row settle_fast) at ss_cold, overrange bench (row
       overrange_recovery) at ss_cold
   * - R8
     - With ``vdd`` ramped while ``vin`` and ``clk`` were present, about ten holds after power-up were wrong by up to
       1 V, and the input switch saw more than the supply.
     - medium
     - ``vdd`` and ``iref`` come up first, then ``vin`` and ``clk``. ``error_mv`` counts from the second period after
       ``vdd`` is within 1 %, and ``stress_pct`` from ``vdd`` within 1 %.
     - settle bench
   * - R9
     - The offset row is about 180 of the 222 runs that the locked rows cause, and a supply ramp in each doubled it.
     - low
     - The offset bench starts from an operating point and runs two periods.
     - offset bench, CI time printed by ``.ci/run``
   * - R10
     - A pfet_01v8 pair at 0.6 V needs its source near 1.75 V at ss and -40 C, above the 1.62 V supply.
     - high
     - The input pair is pfet_01v8_lvt. Every other PMOS is pfet_01v8.
     - gain and settle benches at ss_cold
   * - R11
     - ``error_mv`` counted only normal periods, so the stretched hold after each step was never judged. A sample phase
       that captures 95 % of a 0.8 V change ends the stretched hold 40 mV off, settle_ns takes that as its final value,
       and the next normal hold is only 2 mV off, so every row passed with 40 mV of memory.
     - high
     - ``error_mv`` counts every hold from the second period after power-up, the stretched ones included, and the
       input also steps up and down once with normal holds after the step.
     - settle bench (rows function and function_typical), behavioural test of the bench with a 95 % capture
       (tests/test_settle_measure.py)
   * - R12
     - At ss_cold with 1.3 V in, the boosted gate is near 2.76 V at turn-off. A pull-down whose upper device is gated
       by ``vdd`` cannot discharge it without that device seeing more than the supply, and a weak lower device hides
       this at typical.
     - high
     - The bottom plate is pulled to ``vss`` first, and the top plate and gate fall with it, so the gate is below
       ``vdd`` before the device that discharges it into the bottom plate conducts. In the whole circuit at ss_cold
       the main device reads 97.2 %, but the discharge device still reads 100.7 % at the turn-off after a 1.3 V sample,
       and clock overshoot set a worse figure elsewhere. The switch clocks now rise to ``clock_high`` inside ``vdd``
       and each switch resets into a floor of its own above ``vss``, and the row reads 96.2 to 98.0 % at the four
       locked corners and 94.7 to 99.1 % at the 25 crossings, in both modes (sign-off run of revision 15c96af;
       attempt 6 of the attempts on the stress row, with the floors of S1).
     - settle bench (``stress_pct``, row stress) at every corner
   * - R13
     - At 1.62 V and 85 C with ``vout`` at 1.3 V the gain bench read 66.5 dB at ff and 60.3 dB at fs, and the hold
       loop bench 27 and 14 deg, while a transient step to 1.3 V at fs settled without ringing.
     - high
     - The loop bench was wrong: its 1 GOhm ties lost the boosted gates to junction leakage at 85 C, so the flip
       switch was off in the operating point. A servo tie now holds those nodes at DC (failure note
       bench-loop-tie-leakage). The gain loss is mostly the first stage, whose XM2 runs out of drain voltage at fs;
       the pair, the mirror load and the second stage were resized, and ``vref`` was raised to 0.6 V (see R7,
       doc/attempts/gain_headroom.rst). fs at 1.62 V, 85 C and 1.3 V reads 67.2 dB, and the gain row is met at
       every crossing.
     - signoff/crossings.toml (rows gain and pm_hold at the low supply and 85 C), ``make crossings``
   * - R14
     - p1e closed before p1 at the start of the sample phase, so the bottom plate floated while the top plate was
       pulled up, and after a sample at ``vdd`` the flip switch read 126 %.
     - high
     - p1e now closes while p2 is still closed, then p2 opens, then p1 closes. The overrange bench holds ``vin`` at
       0 V and at ``vdd`` for one sample each. The first in-range sample after each is within 1.2 mV, but the switches
       still read 104 to 108 % and the top-plate devices 114 to 121 % there in fast mode. Seven attempts are recorded,
       and their analysis shows both rows out of reach in the present sampling network, because the output sits near
       ``vdd`` after a sample at ``vdd`` and the flip carries it to the bottom plate (attempts on the overrange stress
       rows, section Why the rows are out of reach). Both rows stand in signoff/pending. The switch clocks' rework
       first left the input switch on after a sample at ``vdd`` at ss_cold (270 mV of recovery error), and each reset
       now has a 4 pF floor, which brings the recovery to 0.45 mV, and to at most 0.54 mV at the 25 crossings in fast
       mode (failure note Switch left on after a sample at vdd).
     - clock bench (rows clock_p1e_overlap, clock_p1e_lead, clock_gap_min, clock_gap_max), overrange bench (rows
       overrange_recovery, overrange_stress, overrange_sampler_stress); overrange bench at the 25 crossings, by hand
   * - R15
     - No simulator tolerance was set, so ngspice ran at reltol 1e-3, about the settle band, and SFDR, ``error_mv``,
       ``idd_ma`` and ``stress_pct`` moved by up to 20 dB, 0.35 mV, 18 uA and 3 % at reltol 1e-5.
     - high
     - Every configuration sets reltol to 1e-4, and a tolerance run at tt compares every bench with ten times
       tighter.
     - ``make tolerance``, recorded in doc/tolerance.rst
   * - R16
     - The settle band was 0.8 mV, wider than 0.1 % of the 0.5 V final value after the step down.
     - medium
     - The band is 0.1 % of the final value and never wider than 0.8 mV.
     - settle bench (rows settle_fast, settle_slow), test_step_down_is_held_to_a_tenth_of_a_percent in
       tests/test_settle_measure.py
   * - R17
     - During the supply ramp the n-well of each boost capacitor's charging PMOS lags ``vdd`` by up to 0.78 V, so its
       p+ source forward-biases the well at every power-up.
     - high
     - The n-well now follows the higher of ``vdd`` and the top plate (XMwellvdd, XMwelltop, XMwellon and
       XMwelloff), and ``bootstrap_power_up_v`` reads 0.71 V at tt (0.91 V before). The n-well itself is no longer
       forward-biased. The p-well of each switch is, while the clock lines sit between the rails during the ramp, so
       the start-up bench reads 0.67 to 0.84 V after a 10 ns ramp and 0.38 to 0.62 V after 1 us. Seven attempts on it
       are recorded, and the row stands in signoff/pending (failure notes Bootstrap well forward bias at power-up and
       Bootstrap p-well lifted while the clock lines float).
     - settle bench (``bootstrap_power_up_v``), start-up bench (row startup_junction)
   * - R18
     - XM6 runs at the density of XM5, and the ss, 1.62 V, 85 C case was in no budget line or crossing.
     - medium
     - The budget line is the gain itself, at least 72 dB at 1.3 V, 1.62 V and 85 C on ss, ff and fs. In fast mode it
       reads 72.1 dB at ss, 70.2 dB at ff and 67.2 dB at fs after four recorded attempts, so the row stands in
       signoff/pending with its figures.
     - signoff/crossings.toml (row gain_headroom), doc/attempts/gain_headroom.rst
   * - R19
     - Closing p1 before p1e lets the top plate float below ``vss``, and no bench read the top-plate devices.
     - high
     - The clock order of R14, and ``sampler_stress_pct`` from the settle and overrange benches. The runs show a
       second dip that the order cannot cure: when p2 flips the bottom plate onto ``vout``, still at ``vref``, the
       floating top plate falls to -67 mV at tt and the dummy reads 103 to 106 %. With ``vref`` at 0.6 V (see R7)
       it read 101.6 to 101.7 %. The feedback switch and its dummy now sit in a p-well on ``body_low`` above
       ``vss``, and the row reads 96.95 to 100.12 % in fast mode and 99.0 to 101.7 % in slow mode (sign-off run of revision 15c96af),
       missed at ss_cold and, in slow mode, at tt, where the top plate still dips below ``vss`` after the flip. Six attempts are recorded, and the row stands in signoff/pending (attempts on
       the sampler_stress row, section Attempts 5 and 6, and the p-well on body_low).
     - settle bench (row sampler_stress), overrange bench (row overrange_sampler_stress)
   * - R20
     - A quarter of the bias quarters SR but lowers gm1, and so GBW, only by about 2.3. A model whose slow mode is the
       fast one at a quarter of GBW reads 111 ns where the transistors take 75 ns, and model_settle, which compares
       the fast mode, never sees it.
     - medium
     - The model has its own GBW, SR, A0 and offset in each mode, which the model bench takes from block runs of
       ``fh_core`` in that mode (GBW 40.4 MHz fast and 16.4 MHz slow at tt, a ratio of 2.5, and SR 67 and 17 V/us).
       The bench prints the slow-mode error as the project's own row model_settle_slow, at most 10 %, and the
       model's testbench fails a planted slow mode that reuses the fast GBW at a quarter.
     - model bench (rows model_settle and model_settle_slow), ``make model`` (tests/test_model.py,
       tests/cases/model_slow_gbw_quartered.patch)
   * - R21
     - The p1e lead was 0.32 ns at ff_hot, and ff at -40 C and 1.98 V, never run, gave 0.26 to 0.29 ns.
     - high
     - The short benches run at every process corner at both supply and temperature ends and at the passives'
       crossings. The new clock generator reads 0.35 ns of lead and gap at ff, -40 C, 1.98 V.
     - ``make crossings``, recorded in doc/crossings.rst; signoff/crossings.toml (clock rows at ff_highv_cold)
   * - R22
     - The held output carries v_bot - v_top/beta, so top-plate noise reaches it 1.25 times larger than "noise across
       Cs" counts it. The amplifier's noise is sampled twice and its flicker part cancels, but integrating it to the
       lowest frequency in both phases counts flicker twice, and each decade lower adds to it.
     - medium
     - The noise bench reads v(bot) - v(top)/beta through a bench-only source, with beta from a hold-phase AC
       divider, and weights the amplifier's noise by 2 sin^2(pi f dt) in each phase, 4 sin^2(pi f dt) where the
       phases agree. The result does not depend on the lower limit (the first decade holds below 0.001 %), and the
       datasheet states the method. The estimate was 317 to 597 uV rms before the resize of R24, above the plan's
       150 to 190 uV budget (doc/failures/noise-above-budget.rst).
     - noise bench (``make noise``, tests/test_noise.py), datasheet
   * - R23
     - Fast settling missed 40 ns at the slow, hot, low-supply end on the extracted core: 43.8 ns at fs, 1.62 V,
       85 C with the passives high, 41.9 ns with nominal passives. The three sign-off corners never reached that end,
       and the crossings ran only the short benches.
     - high
     - A fourth locked corner, fs_hot. The settle bench in both modes and the sfdr bench run at every crossing, with
       ss and fs at 1.62 V, 85 C with the passives high. ``fh_core`` is resized: the pair at 40 uA a side, 80 uA of
       tail, Cc 0.84 pF behind a 700 Ohm nulling resistor, and the bias diode at twice its first current, which ends
       the slow tail from the output step on ``vbp`` (doc/attempts/settle_fast.rst). The extracted core settles in
       31.9 ns at fs_hot.
     - settle bench at fs_hot in CI (row settle_fast); ``make crossings``, recorded in doc/crossings.rst;
       signoff/crossings.toml (rows settle_fast at every crossing and settle_fast_mismatch, ten fixed-seed samples
       within 36 ns at the slowest crossing)
   * - R24
     - The sampled noise was 485 uV rms at tt in fast mode, about 0.6 of the 0.8 mV band. The NMOS mirror load gave
       58 % of the power and the bias through the unfiltered ``vbp`` 19 %.
     - medium
     - The mirror load is 30/0.6 over 0.85 kOhm poly resistors, ``iref`` has a 4.2 pF gate capacitor before the
       mirror, and Cc and gm1 are larger. The project's own row holds the noise to 300 uV at tt in fast mode. It is
       missed, and stands in signoff/pending with seven recorded attempts and the reason it is out of reach within
       the slow mode's supply target (doc/attempts/noise.rst).
     - noise bench at tt in CI (row noise); ``make noise``, in the datasheet
   * - R25
     - Magic's extraction puts about 32 fF between the plates of Cc beside the kit's own model of it, so the
       extracted benches simulate Cc about 4 % large and the loop margins about 1 deg high.
     - medium
     - The capacitor extracted alone carries 36.9 fF between its plates at 20.3 um, about what bare metal3 and
       metal4 plates of its size give (34.6 fF), so it is counted twice. The sample loop at ff_hot reads 64.58 deg
       as extracted and 63.38 deg without it. Cc was raised from 0.80 to 0.84 pF so that the margin without the
       coupling meets the design's 63 deg at ff_hot. At tt, 1.8 V, 85 C with the passives low it reads 63.87 deg as
       extracted and 62.68 deg without, 0.32 deg short of that target and well above the specification's 60 deg.
       A tool item in signoff/pending gives the figures (doc/layout.rst, doc/attempts/pm_sample.rst).
     - ``make mim-check``, which ``make test`` runs (tests/test_mim_coupling.py); records/plate_coupling.py at
       ff_hot and at tt_passives_low_hot
   * - R26
     - XM6's 350 uA reached ``out`` through single vias, and ``out`` ran from XM6 to XM7 through the MIM bottom plate.
     - medium
     - Every via of ``out``, ``vdd`` and ``vss`` has at least two cuts, and ``out`` runs from XM6 to XM7 on metal,
       with the capacitor's bottom plate on a branch (doc/layout.rst).
     - layout script; DRC and LVS in signoff/fh_core.toml; the planted fault tests/faults/layout_out_via.patch
   * - R27
     - Metal3 crossed the input pair's gates unevenly, 9.6 um2 over XM1 against 6.6 um2 over XM2.
     - low
     - Both devices carry 9.6 um2 of metal2 and no other metal (doc/layout.rst).
     - layout script; offset row in CI
   * - R30
     - After a 10 ns supply ramp the first sample was 366 mV off at tt and 730 mV at ss_cold, and junctions of
       ``fh_bootstrap`` were forward-biased by 1.02 to 1.15 V during the ramp. The datasheet said that the first
       sample is within 8 mV, from a 1 us ramp only.
     - high
     - The start-up bench runs a 10 ns and a 1 us ramp at every locked corner in both modes and prints the largest
       forward bias of any junction in the switches, held to 0.4 V by the project's own row startup_junction. It
       reads 0.67 to 0.84 V after 10 ns and 0.38 to 0.62 V after 1 us, and stands in signoff/pending with seven
       attempts. The datasheet gives the first sample's error after ramps from 300 ns to 1 us: in fast mode it is
       within 8 mV at every locked corner from 500 ns on.
     - start-up bench (rows startup_junction and startup_sampler_stress, ``make startup``); start-up bench with
       ``--at ramp=`` 300n, 400n and 500n at the four locked corners, in the datasheet
   * - R31
     - On the first hold after power-up the feedback switch's dummy saw 108 % of the supply at tt and 113 % at
       ss_cold when the ADC switch closed onto its empty capacitor.
     - high
     - The start-up bench prints the sampler's stress from the first hold on, held to 100 % by the project's own row
       startup_sampler_stress. With the p-well on ``body_low`` it reads 99.996 to 117.8 %, and stands in signoff/pending,
       because the first holds after the ramp come before the amplifier regulates (failure note First hold after a
       fast supply ramp).
     - start-up bench (row startup_sampler_stress)
   * - R32
     - With ``vin`` and ``clk`` present before ``vdd``, ``clk`` stood 1.5 V above ``vdd`` on the clock generator's
       pass gate and drove up to 1.9 mA back into ``vdd``, and ngspice stopped during the ramp at ss_cold and
       ff_hot. A change of ``slow`` mid-hold spoiled samples, and the datasheet said neither.
     - high
     - The ``clk`` pin reaches gates only (failure note Clock pin on a pass gate's diffusions). The power-up bench
       ramps ``vdd`` in 10 ns with ``vin`` and ``clk`` present and runs to completion at every locked corner in both
       modes, with at most 6 nA of settled current into ``vdd``. The datasheet has an absolute-ratings section with
       the pins beyond the rails, inputs before the supply, the supply ramps, the ``iref`` range and a change of
       ``slow`` without the clock. A 1 us ramp with ``vin`` present stops in ngspice 45, which stands as a tool item
       in signoff/pending (failure note Power-up stop on the p-well diode).
     - power-up bench (``make powerup``), pins bench, mode-toggle bench, settle bench at ``iref`` of 7 to 14 uA;
       datasheet, section Absolute ratings
   * - R33
     - The ``out`` strap ran over the PMOS gate bar and coupled 24 fF into ``vbp``, so every output step kicked the
       bias of XM5 and XM6, and the step up at fs_hot decayed with about 8.5 ns instead of the loop's 5.9 ns.
     - high
     - ``out`` stays off the gate bar and ``vbp``, and ``vbp`` has 1 pF to ``vdd`` (XMF). About 19 fF of the
       remaining 20.6 fF lie inside XM6. The bias diode at twice its first current halves ``vbp``'s recovery, and the
       drawing now costs 0.02 ns at fs_hot (doc/layout.rst, doc/failures/core-bias-recovery.rst).
     - settle bench at fs_hot with ``fh_core`` as its schematic and extracted, side by side in doc/layout.rst
   * - S1
     - At ss, 1.62 V, -40 C, passives low, XMboost read 100.4 % at turn-on, its gate 58 mV behind the
       bottom plate.
     - low
     - Floor resistors of 24 kOhm (floor 50 to 110 mV).
     - crossings row stress; row stress_slow
   * - S2
     - ADC closings after 3 ns were allowed; one at 20 ns settles in 45.8 ns at fs_hot. ``iref`` was rated from 7 uA.
     - low
     - Window as simulated; ``iref`` 8 to 14 uA.
     - settle bench, hand reruns
