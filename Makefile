# ravel-photon build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
STIM := build/stim
RTL := build/rtl
CONFIG := signoff/photon.toml
BLOCKS := rx_core cal_dac bias gate_bias
CONFIGS := $(BLOCKS:%=signoff/%.toml) signoff/photon.toml
GDS := $(BLOCKS:%=build/gds/%.gds)
PHOTON := photon/stimulus.py photon/prbs.py photon/error_counter.py

.PHONY: all deps rtl stimulus layout picture sim test blocks crossings cal-light los-samples datasheet flow sar-bench cases clean

all: rtl stimulus layout

# co-simulation image of the calibration logic
rtl: $(RTL)/rx_cal_cosim.vvp

$(RTL)/rx_cal_cosim.vvp: rtl/rx_cal.sv rtl/rx_cal_cosim.sv
	@mkdir -p $(RTL)
	iverilog -g2012 -o $@ $^

# photocurrent records of the link benches: rate in Gb/s and p-p amplitude in uA of each
LINK_link20   := 1.25 20
LINK_link200  := 1.25 200
LINK_link1g6  := 1.6 20
LINK_link12   := 1.25 12
LINK_link1m   := 1.25 1000
LINK_link2g5  := 2.5 20
LINKS := link20 link200 link1g6 link12 link1m link2g5

stimulus: $(LINKS:%=$(STIM)/%.inc) $(STIM)/los13.inc

$(STIM)/%.inc: $(PHOTON) Makefile
	$(PYTHON) -m photon.stimulus $@ --rate-gbps $(word 1,$(LINK_$*)) \
		--amplitude-ua $(word 2,$(LINK_$*)) --start-ns 760

# loss-of-signal record: eight whole PRBS7 periods at 13 uA from 760 ns, to 1572.8 ns
$(STIM)/los13.inc: $(PHOTON) Makefile
	$(PYTHON) -m photon.stimulus $@ --rate-gbps 1.25 --amplitude-ua 13 --start-ns 760 --periods 8

# block layouts and their extracted netlists with parallel fingers merged
layout: $(GDS) $(BLOCKS:%=build/extracted/%_merged.spice)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/$*.py $@

# signal nets whose wiring make layout prints; none given prints the core's own
NETS_cal_dac := out source4 source5 pb pc nb
NETS_bias := pb nb pc ntail ibias
NETS_gate_bias := vg foot tap0

build/extracted/%_merged.spice: build/gds/%.gds layout/merge_fingers.py layout/net_caps.py cells/%.spice
	signoff extract signoff/$*.toml $* --out build/extract-log/$* --to build/extracted
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@
	$(PYTHON) layout/net_caps.py build/extracted/$*.spice $(NETS_$*)

# The core's netlist also depends on its stages, and net_caps.py prints its nets by default.
build/extracted/rx_core_merged.spice: cells/tia.spice cells/slicer.spice

# committed layout pictures, made from the drawn blocks
picture: $(GDS)
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/picture.py build/gds/$$block.gds doc/images/$${block}_layout.png || exit 1; done

# the receiver at typical
sim: all
	signoff sim $(CONFIG) link20 --corner tt

# test runner for the Python code
deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

# everything that CI runs
test: deps all
	$(PYTHON) -m pytest -q tests
	@rm -f build/*.cpu; status=0; \
	for config in $(CONFIGS); do \
	  /usr/bin/time -f "%U %S" -o build/$$(basename $$config .toml).cpu signoff run $$config || status=1; \
	done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	cat build/*.cpu | awk '/^[0-9.]+ [0-9.]+$$/ {cpu += $$1 + $$2} END {printf "signoff run: %.1f CPU minutes\n", cpu / 60}'; \
	exit $$status

# block testbenches at one corner, for example: make blocks CORNER=ss_cold
CORNER ?= tt
BLOCK_BENCHES := tia_ac tia_overload slicer_dc slicer_stages slicer_prbs slicer_overload \
	dac_dc dac_step dac_noise dac_startup servo_sink dc_servo

blocks:
	signoff sim benches/blocks/blocks.toml $(BLOCK_BENCHES) --corner $(CORNER) -j 4 --out build/blocks/$(CORNER)

# shortest bench of each block at the crossing corners, outside CI
CROSSINGS_CONFIG := benches/crossings/crossings.toml
CROSSINGS := ss_1v14_85c ff_1v14_85c ff_1v26_0c sf_1v14_0c sf_1v14_85c fs_1v14_0c fs_1v14_85c \
	ss_1v14_0c_bcs ff_1v26_85c_wcs
CROSSINGS_BENCHES := tia_ac slicer_dc slicer_stages dac_startup ac noise loop startup
CROSSINGS_SCHEMATIC := slicer_levels dac_dc
CROSSINGS_JOBS ?= 3

# One run a corner gives each corner its own row status. A failed run still
# goes on to the table, which shows it as a failure. The receiver benches run
# on the extracted blocks; slicer_levels and dac_dc probe devices by name, so
# they run on the schematic.
crossings: layout
	@for corner in $(CROSSINGS); do \
		echo "crossing $$corner"; \
		rm -rf build/crossings/$$corner build/crossings/$$corner-schematic; \
		signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner -j $(CROSSINGS_JOBS) \
			--out build/crossings/$$corner || true; \
		signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_SCHEMATIC) --corner $$corner --schematic \
			--out build/crossings/$$corner-schematic || true; \
	done
	$(PYTHON) benches/crossings/table.py $(CROSSINGS_CONFIG) build/crossings doc/crossings.rst \
		--extracted $(CROSSINGS_BENCHES) --schematic $(CROSSINGS_SCHEMATIC)

# datasheet curves from the run folders of the last sign-off run (make test)
datasheet:
	@test -f build/signoff/photon/spec/values.csv || { echo "datasheet: run make test first" >&2; exit 1; }
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py build/signoff/photon doc/images

# one transistor-level calibration under PRBS7 light at 20 uA, outside CI
cal-light: all build/stim/cal_light.inc
	signoff sim $(CROSSINGS_CONFIG) cal_light --corner $(CORNER) --out build/cal_light/$(CORNER)

build/stim/cal_light.inc: benches/cal_light/light.py $(PHOTON)
	PYTHONPATH=. $(PYTHON) benches/cal_light/light.py $@

# loss-of-signal levels with 20 mismatch samples at one corner, outside CI
los-samples: all
	signoff sim $(CROSSINGS_CONFIG) threshold_los --corner $(CORNER) --out build/los_samples/$(CORNER)

# calibration logic testbench, run by signoff in its own folder
sar-bench:
	@test -n "$(SIGNOFF_DIR)" || { echo "sar-bench: SIGNOFF_DIR is not set" >&2; exit 1; }
	iverilog -g2012 -o $(SIGNOFF_DIR)/rx_cal_tb.vvp rtl/rx_cal.sv tb/rx_cal_tb.sv
	vvp -n $(SIGNOFF_DIR)/rx_cal_tb.vvp

# OpenROAD flow of the calibration logic and its gate-level bench
flow:
	$(PYTHON) flow/bench.py

# error counter test records
cases:
	$(PYTHON) -m tests.make_cases

clean:
	rm -rf build
