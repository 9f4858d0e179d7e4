High-resistance poly marker lost from the GDS
=============================================

The first extraction of the redrawn core found three ``res_generic_po`` where the schematic has ``res_high_po`` (XR3,
XR4 and XRZ), and LVS failed on them and on their nets alone. The resistors come from the kit's generators
(``sky130_fd_pr__res_high_po_1p41`` and ``_2p85``), and extracted from the .mag they are high-resistance poly. In the
GDS, though, the marker layer RPM (86/20) was missing, so Magic read the bodies back as plain poly resistors.

The script wrote the GDS after its full rule check, as the old script did. After ``drc check`` in the ``drc(full)``
style, Magic writes every layer but RPM, which its output style draws with a ``bloat-all`` step. Setting the output
style again with ``cif ostyle gdsii`` before writing does not bring it back. A cell with one generated resistor shows
the same. With the rule check its GDS has no 86/20, and without it the marker is there. Nothing else in the GDS
differs.

The script now writes the GDS first and runs the rule check afterwards, which still prints its count. LVS then matches
all three resistors, and the KLayout deck passes with the marker in place.
