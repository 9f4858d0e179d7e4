Early inverse clock outputs
===========================

Taking each inverse phase from the node one inverter ahead made p1b, p1eb and p2b lead their phases by 40 to 160 ps.
Each inverse path now passes through an always-on transmission gate whose delay matches that inverter, and the p1e
predriver is larger. The skew is at most 26 ps at tt and 74 ps at ss_cold.
