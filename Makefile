# ravel-photon build and checks

PYTHON ?= python3
STIM := build/stim
RTL := build/rtl
CONFIG := signoff/photon.toml
PHOTON := photon/stimulus.py photon/prbs.py photon/error_counter.py

.PHONY: all deps rtl stimulus sim test blocks sar-bench cases clean

all: rtl stimulus

# co-simulation image of the calibration logic
rtl: $(RTL)/rx_cal_cosim.vvp

$(RTL)/rx_cal_cosim.vvp: rtl/rx_cal.sv rtl/rx_cal_cosim.sv
	@mkdir -p $(RTL)
	iverilog -g2012 -o $@ $^

# photocurrent records of the link benches
stimulus: $(STIM)/link20.inc $(STIM)/link200.inc $(STIM)/link1g6.inc

$(STIM)/link20.inc: $(PHOTON)
	$(PYTHON) -m photon.stimulus $@ --rate-gbps 1.25 --amplitude-ua 20 --start-ns 540

$(STIM)/link200.inc: $(PHOTON)
	$(PYTHON) -m photon.stimulus $@ --rate-gbps 1.25 --amplitude-ua 200 --start-ns 540

$(STIM)/link1g6.inc: $(PHOTON)
	$(PYTHON) -m photon.stimulus $@ --rate-gbps 1.6 --amplitude-ua 20 --start-ns 540

# the receiver at typical
sim: all
	signoff sim $(CONFIG) link20 --corner tt

# test runner for the Python code
deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

# everything that CI runs
test: deps all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

# block testbenches at one corner, for example: make blocks CORNER=ss_cold
CORNER ?= tt
BLOCK_BENCHES := tia_ac tia_overload slicer_dc slicer_stages slicer_prbs slicer_overload \
	dac_dc dac_step dac_noise dac_startup

blocks:
	signoff sim benches/blocks/blocks.toml $(BLOCK_BENCHES) --corner $(CORNER) -j 4 --out build/blocks/$(CORNER)

# calibration logic testbench, run by signoff in its own folder
sar-bench:
	@test -n "$(SIGNOFF_DIR)" || { echo "sar-bench: SIGNOFF_DIR is not set" >&2; exit 1; }
	iverilog -g2012 -o $(SIGNOFF_DIR)/rx_cal_tb.vvp rtl/rx_cal.sv tb/rx_cal_tb.sv
	vvp -n $(SIGNOFF_DIR)/rx_cal_tb.vvp

# error counter test records
cases:
	$(PYTHON) -m tests.make_cases

clean:
	rm -rf build
