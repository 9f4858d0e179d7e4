Clock feedthrough into the control node
=======================================

The edge of ``on`` coupled into the control node and pushed it 40 mV above ``vdd`` while the gate was at 0 V, which read
102.4 %. A small MIM capacitor from ``onb`` to the control node cancels that feedthrough.
