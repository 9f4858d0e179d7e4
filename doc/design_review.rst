Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation at the worst corners. Every finding
changed the plan, and none eased a limit of the specification. A second reading of the plan and the specification
added R11 and R12. The last column names the test or run that covers each finding.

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
       at 0.55 V for more switch overdrive.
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
     - ``vref`` is 0.55 V, the pair's n-well is tied to its source, and the tail keeps at least 0.2 V.
     - gain bench (row gain) and settle bench (row settle_fast) at ss_cold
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
       and clock overshoot sets a worse figure elsewhere, so the stress row stands in signoff/pending.
     - settle bench (``stress_pct``, row stress) at every corner
