Capacitive latch on the control node
====================================

A control node set by a capacitive latch had two stable states with the switch off, and its operating point came up in
the on state, so the first clock edge kicked the boosted node to 134 to 145 % of the supply. The control node is now
driven from the rails and stays between ``vss`` and ``vdd``.
