Attempts on the model's settling against the transistors
========================================================

The rows model_settle and model_settle_slow hold the SystemVerilog model's settling on the settle bench's schedule
within 10 % of the transistors' at each locked corner. Before the resize of ``fh_core`` the model was within 4.1 to
4.6 % in fast mode and 1.4 to 5.3 % in slow mode. Each attempt below ran the model bench at the four locked corners
(``signoff sim signoff/fujara_hold.toml model --corner tt,ss_cold,ff_hot,fs_hot``, extracted core); the first is also
the CI run of revision c59e183.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Fast mode
     - Slow mode
   * - 1. As before the resize: GBW read from the open loop's gain at 1 MHz, the slew rate timed from 1.0 to 1.2 V
     - 15.2 to 39.3 %, the model slower at every corner (32.9 against 23.6 ns at ss_cold)
     - 14.8 to 19.7 %, the model slower
   * - 2. GBW taken as the closed hold loop's -3 dB bandwidth over beta, the slew rate timed from 0.7 to 0.9 V
     - 4.4 % at ss_cold, 5.5 % at fs_hot, 9.6 % at tt, 19.3 % at ff_hot, the model faster at tt and ff_hot
     - 8.6 % at fs_hot, 17.7 to 19.1 % elsewhere, the model faster

Attempt 2 is kept, because each of its parameters is closer to what the transistors do in the hold. With the phase
margin of the resized core near 70 degrees, the closed hold loop's bandwidth is 1.39 to 1.59 times beta times the
open loop's GBW at 1 MHz in fast mode, and the hold's step up slews from ``vref`` at 0.6 V, where XM6 has headroom, at 83 V/us
at ss_cold against the 71 V/us that the window from 1.0 to 1.2 V read.

Why a one-pole model misses
---------------------------

The waveform of the settle bench at ff_hot in fast mode (the run of attempt 2, with ``vout`` written out) shows the
step up crossing its final value near 16 ns, overshooting by 3.4 mV at 19 ns and decaying with about 5 ns: the bias
doublet of doc/failures/core-bias-recovery.rst. Each output step couples into ``vbp`` through the gate-drain
capacitance of XM6, and ``vbp`` recovers with the gates' capacitance over gm of XMP0, a time constant that the loop
does not shorten. The last exit of the 0.8 mV band is set by that tail, 28.4 ns against 22.9 ns for the model. In
slow mode XMP0 carries a quarter of the current and the tail is longer again. A one-pole hold, whatever its rate,
settles in the time that its rate sets and cannot show a slow tail behind a fast crossing, so its error moves from
one side to the other between the corners where the tail sets the figure and those where it does not.

A third attempt belongs to the model's next form, a second-order hold with its natural frequency and damping from the
hold loop's unity-gain frequency and phase margin; the doublet on ``vbp`` would need a term of its own. Both rows stay
in signoff/pending until then, with the figures of attempt 2.
