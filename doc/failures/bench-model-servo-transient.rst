Model block runs on the gain bench's servo
==========================================

The first model bench ran its block runs on the open-loop core of the gain bench, whose output a DC servo holds
through a 1e9 H inductor and a 1 F capacitor. The tolerance run at reltol 1e-5 showed two faults. The slew transient
stopped at 0.5 ps with a timestep too small, because the inductor's companion resistance at such steps leaves the
matrix ill-conditioned. The AC run was ill-conditioned too, since the inductor's impedance reaches 6e15 Ohm at 1 MHz,
and GBW in slow mode read 16.19 MHz at 1e-4 and 16.47 MHz at 1e-5, where the gain times frequency wandered by 2 %
between 100 kHz and 3 MHz. The AC run's servo now acts through 1 GOhm, which gives 16.43 MHz at both tolerances and
the same DC gain, and the slew rate has its own deck (benches/model_slew.sp) with no servo. The gain bench measures at
1 Hz, where the inductor does no harm, and its figures did not move in the tolerance run.
