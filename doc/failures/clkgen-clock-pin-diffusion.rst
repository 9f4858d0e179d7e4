Clock pin on a pass gate's diffusions
=====================================

The p1eb stage of the clock generator took its input from ``clk`` through an always-on pass gate (XM13, XM14), so the
``clk`` pin reached the n+ and p+ diffusions of that gate. With ``clk`` driven before ``vdd`` is up, the p+ diffusion of
XM14 forward-biased into its n-well at ``vdd`` and the clock source fed the supply. The power-up bench of revision
749ef94 in fast mode on the circuits of 1480f92 (extracted core) read a settled current of 1.43 to 2.65 mA out of the
IP's supply pin, all of it from ``clk``, while ``vdd`` was held at 0 V. With the input stage below it reads at most
8.5 nA, and less than 1 nA into ``clk``.

The p1eb stage is now driven by an inverter on ``clk_bar`` (XM13, XM14), and XM1 and XM2, which make ``clk_bar``, are
twice their old width for the added load. The ``clk`` pin reaches the gates of XM1, XM2, XM11 and XM12 only. The p1e
path is unchanged, so the p1e lead over p1 moved by less than 7 ps at every locked corner. p1eb now follows ``clk``
through two inverters instead of a pass gate, so its rising edge comes 25 ps before p1e falls at fs_hot instead of
59 ps. The held error of the settle bench at tt rose from 0.49 to 0.84 mV in fast mode and from 0.58 to 0.95 mV in slow
mode, against the 8 mV of the function rows.
