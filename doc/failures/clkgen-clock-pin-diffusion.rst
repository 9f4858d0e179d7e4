Clock pin on a pass gate's diffusions
=====================================

The p1eb stage of the clock generator took its input from ``clk`` through an always-on pass gate (XM13, XM14), so the
``clk`` pin reached the n+ and p+ diffusions of that gate. With ``clk`` driven before ``vdd`` is up, the p+ diffusion of
XM14 forward-biased into its n-well at ``vdd`` and the clock source fed the supply. The power-up bench at tt in fast mode
(revision 2ab19fe's bench on the circuits of 1480f92, extracted core) read up to 2.08 mA out of the IP's supply pin and
2.04 mA of settled current into ``clk`` while ``vdd`` was held at 0 V.

The p1eb stage is now driven by an inverter on ``clk_bar`` (XM13, XM14), and XM1 and XM2, which make ``clk_bar``, are
twice their old width for the added load. The ``clk`` pin reaches the gates of XM1, XM2, XM11 and XM12 only. The p1e
path is unchanged, so the p1e lead over p1 moved by less than 7 ps at every locked corner. p1eb now follows ``clk``
through two inverters instead of one inverter's worth of pass gate, and its edge moved by about 33 ps against p1e at
fs_hot.
