MIM plates in the wrong order
=============================

The kit's ``cap_mim_m3_1`` takes its top plate (metal 4 side) as the first terminal and its bottom plate (metal 3)
as the second, and signoff's LVS compares them in that order. The first netlists put Cc as ``XCC out stage1`` with a
comment that placed the bottom plate on ``out``, and Cs and the boost capacitors in the same reversed order. The
model has no bottom-plate parasitic, so no schematic figure moved, but the drawn Cc would have had its bottom plate,
with about 3 % of its capacitance to the substrate, on ``stage1``, the high-impedance node that sets the dominant pole.

Each MIM now has its top plate first: ``XCC stage1 out``, ``XCs top bot`` and ``XCboost top bot``. The layout of
``fh_core`` puts the metal 3 plate on ``out``, and LVS checks the order.
