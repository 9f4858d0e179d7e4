# fujara-hold
CONFIG := signoff/fujara_hold.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk

.PHONY: sim test benches circuits check-generated pending layout extract tolerance crossings schematic model noise \
	startup mode_change powerup model-records mim-check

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

# Extract the Miller capacitor alone, to show what Magic puts between its plates beside the kit's device
MIM_SIZE = $(shell sed -n 's/^XCC .*W=\([0-9.]*\) L=\([0-9.]*\).*/\1 \2/p' circuits/fh_amp.spice)
mim-check:
	@test -n "$(MIM_SIZE)" || { echo "mim-check: no XCC size in circuits/fh_amp.spice"; exit 1; }
	mkdir -p build
	MIM_W=$(word 1,$(MIM_SIZE)) MIM_L=$(word 2,$(MIM_SIZE)) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mim_alone.tcl > build/mim.log 2>&1
	$(PYTHON) layout/mim_coupling.py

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

# Short benches, settling in both modes and SFDR at every crossing of the ranges, outside CI
# A missed row makes signoff sim exit non-zero, so each bench goes on and the table marks the miss.
CROSSING_BENCHES := gain loop_hold loop_sample clock settle sfdr
JOBS ?= $(shell nproc)
crossings: check-generated
	$(PYTHON) records/gen_crossings.py
	for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench"; \
	  signoff sim build/crossings/crossings_all.toml $$bench -j $(JOBS) > build/crossings/$$bench.log 2>&1 || true; \
	done
	$(PYTHON) records/crossings_table.py

# Run the model's testbench in Icarus and in Verilator
# The testbench's waits to the end of a hold are computed, so Verilator's zero-delay warning is silenced.
MODEL_SOURCES := model/fh_model.sv model/fh_model_tb.sv
model:
	mkdir -p build/model
	iverilog -g2012 -o build/model/fh_model_tb.vvp $(MODEL_SOURCES)
	vvp -n build/model/fh_model_tb.vvp
	verilator --binary --timing -Wno-ZERODLY -j 1 -Mdir build/model/verilator --top-module fh_model_tb $(MODEL_SOURCES)
	build/model/verilator/Vfh_model_tb

# Estimate the sampled output noise at every corner in both modes, for the datasheet
# Each run goes on past a failed one, and the table marks the failure and makes the target fail.
NOISE_CORNERS := tt ss_cold ff_hot fs_hot
noise: check-generated
	rm -rf build/noise
	mkdir -p build/noise
	for corner in $(NOISE_CORNERS); do \
	  for slow in 0 1; do \
	    echo "noise: $$corner slow=$$slow"; \
	    signoff sim $(CONFIG) noise --corner $$corner --at slow=$$slow > build/noise/$${corner}_slow$$slow.log 2>&1 || true; \
	    cp build/signoff/fujara_hold.sim.noise/spec/noise/$${corner}_slow_$$slow.0/post.log \
	      build/noise/$${corner}_slow$$slow.post.log 2>/dev/null || true; \
	  done; \
	done
	$(PYTHON) records/noise_table.py

# Corners of the start-up and mode-change tables
# Each run keeps its own log with its exit status and a copy of its folder, because the next run empties the bench's
# folder, and the table marks a failed run.
TRANSIENT_CORNERS := tt ss_cold ff_hot fs_hot

# Run the start-up bench at every corner in both modes, each with its 10 ns and 1 us supply ramps, and tabulate it
startup: check-generated
	rm -rf build/transient/startup
	mkdir -p build/transient/startup
	for corner in $(TRANSIENT_CORNERS); do for slow in 0 1; do \
	  echo "startup: $$corner slow=$$slow"; \
	  signoff sim $(CONFIG) startup --corner $$corner --at slow=$$slow > build/transient/startup_$${corner}_slow$$slow.log 2>&1; \
	  echo "exit $$?" >> build/transient/startup_$${corner}_slow$$slow.log; \
	  cp -r build/signoff/fujara_hold.sim.startup/spec/startup/. build/transient/startup/ 2>/dev/null || true; \
	done; done
	$(PYTHON) records/transient_table.py startup

# Run the mode-change bench, fast to slow and back, at every corner and tabulate it
mode_change: check-generated
	rm -rf build/transient/mode_change
	mkdir -p build/transient/mode_change
	for corner in $(TRANSIENT_CORNERS); do \
	  echo "mode_change: $$corner"; \
	  signoff sim $(CONFIG) mode_change --corner $$corner > build/transient/mode_change_$$corner.log 2>&1; \
	  echo "exit $$?" >> build/transient/mode_change_$$corner.log; \
	  cp -r build/signoff/fujara_hold.sim.mode_change/spec/mode_change/. build/transient/mode_change/ 2>/dev/null || true; \
	done
	$(PYTHON) records/transient_table.py mode_change

# Run the power-up bench, vin and clk present before vdd, at every corner in both modes and tabulate it
powerup: check-generated
	mkdir -p build/transient
	for corner in $(TRANSIENT_CORNERS); do for slow in 0 1; do \
	  echo "powerup: $$corner slow=$$slow"; \
	  signoff sim $(CONFIG) powerup --corner $$corner --at slow=$$slow > build/transient/powerup_$${corner}_slow$$slow.log 2>&1; \
	  echo "exit $$?" >> build/transient/powerup_$${corner}_slow$$slow.log; \
	done; done
	$(PYTHON) records/transient_table.py powerup

# Run the model's long records at each corner, with the parameters that the model bench printed there
# MODEL_RUNS holds one folder a corner, each with the model bench's command.log, from signoff run or signoff sim.
MODEL_RUNS ?= build/signoff/fujara_hold/spec/model
model-records:
	$(PYTHON) records/model_records.py $(MODEL_RUNS)

# Measurement tests, the layout, the whole sign-off, then what is still open
test: check-generated model extract mim-check
	$(PYTHON) -m pytest -v tests
	signoff run signoff/fh_core.toml
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
