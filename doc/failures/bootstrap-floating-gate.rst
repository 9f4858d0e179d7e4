Floating boosted gate at ss_cold
================================

At ss_cold the PMOS that connects the boost capacitor to the gate cuts off before the NMOS that discharges the gate
conducts, so the gate floated while the bottom plate fell, and the main device read 108 to 110 % from gate to bulk.
Resizing the PMOS did not help. A small MIM capacitor from ``on`` to the gate now pulls the gate down with the clock edge
through that gap.
