# fujara-hold
CONFIG := signoff/fujara_hold.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk

.PHONY: sim test benches circuits check-generated pending layout extract tolerance crossings schematic

# Type out the settle bench's sources and stress probes
benches:
	$(PYTHON) benches/gen_settle.py

# Type out the clock generator's netlist
circuits:
	$(PYTHON) circuits/gen_clkgen.py

# Draw fh_core from its Magic script into build/layout
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/fh_core.tcl

# Extract fh_core and merge its parallel fingers
# The sign-off configurations read the merged netlist, so Magic's own extraction comes from a copy without it.
extract: layout
	mkdir -p build/extracted
	sed '/^extracted = /d' signoff/fh_core.toml > build/extracted/fh_core_magic.toml
	signoff extract build/extracted/fh_core_magic.toml fh_core
	$(PYTHON) layout/merge_fingers.py

# Check that every generated file matches its generator
check-generated:
	$(PYTHON) circuits/gen_clkgen.py --check
	$(PYTHON) benches/gen_settle.py --check

# Settle in both modes and SFDR, at the typical corner
# A missed row makes signoff sim exit non-zero, and the stress row is still open, so each run goes on past it.
sim: check-generated
	-signoff sim $(CONFIG) settle --corner tt --at slow=0
	-signoff sim $(CONFIG) settle --corner tt --at slow=1
	-signoff sim $(CONFIG) sfdr --corner tt

# Every bench at tt in fast mode, at the chosen tolerance and ten times tighter
tolerance: check-generated
	$(PYTHON) records/tolerance.py

# Benches of the extracted-core rows on fh_core's schematic, every corner, for the side-by-side results
# A missed row makes signoff sim exit non-zero, so each bench goes on, and its table is read from its run folder.
SCHEMATIC_BENCHES := settle loop_hold loop_sample sfdr
schematic: check-generated
	mkdir -p build/schematic
	for bench in $(SCHEMATIC_BENCHES); do \
	  echo "schematic: $$bench"; \
	  signoff sim $(CONFIG) $$bench --schematic > build/schematic/$$bench.log 2>&1 || true; \
	  cp build/signoff/fujara_hold.sim.$$bench/spec/values.csv build/schematic/$$bench.csv; \
	done

# Short benches at every crossing of the ranges, outside CI
# A missed row makes signoff sim exit non-zero, so each bench goes on and the table marks the miss.
CROSSING_BENCHES := gain loop_hold loop_sample clock
crossings: check-generated
	$(PYTHON) records/gen_crossings.py
	for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench"; \
	  signoff sim build/crossings/crossings_all.toml $$bench > build/crossings/$$bench.log 2>&1 || true; \
	done
	$(PYTHON) records/crossings_table.py

# Measurement tests, the layout, the whole sign-off, then what is still open
test: check-generated extract
	$(PYTHON) -m pytest -v tests
	signoff run signoff/fh_core.toml
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
