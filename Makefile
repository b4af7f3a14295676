PYTHON := build/venv/bin/python
CONFIG := signoff/hanvern.toml
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all setup rtl test signoff check lock plots spacing spacing-sources behavioural logic dac_presets clean

all: rtl test

setup: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# logic: d_cosim library with default presets, and a synthesis check
rtl: build/rtl/verilated.so build/rtl/synth.log

build/rtl/verilated.so: $(RTL)
	mkdir -p build/rtl
	rm -rf build/rtl/_obj_dir build/rtl/.so
	cd build/rtl && ngspice vlnggen -- --top-module hanvern_cosim $(abspath $(RTL)) > vlnggen.log 2>&1
	mv build/rtl/.so $@

build/rtl/synth.log: $(RTL)
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_slang $(RTL) --top hanvern_logic; synth -top hanvern_logic; check -assert; stat"

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	signoff run $(CONFIG)

check: rtl test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# tt lock on transistors and its plot
lock: setup
	LOOP_FULL_SETTLE=1 signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) doc/plots/lock_transient.py build/signoff/hanvern.sim.loop/spec/loop/tt/lock_differences.csv doc/lock_transient.png

plots: setup
	signoff sim $(CONFIG) oscillator --corner tt
	$(PYTHON) doc/plots/tuning_curve.py build/signoff/hanvern.sim.oscillator/spec/oscillator/tt/tuning.csv doc/tuning_curve.png

# phase spacing over the mismatch seeds at tt, and the spacings of its worst seed
spacing: setup rtl
	signoff sim $(CONFIG) spacing --corner tt
	$(PYTHON) doc/plots/spacing.py build/signoff/hanvern.sim.spacing/spec/spacing/tt/spacings.csv doc/spacing.png ", tt, schematic"

# spacing at tt with mismatch on one group at a time, outside the sign-off run
spacing-sources: setup rtl
	$(PYTHON) benches/spacing_sources.py --jobs 5

# settled slow nodes of the fine DAC reference at every bench condition, for the benches' decks;
# run after a change to the reference, its clock, the replica bias or the preset deck
dac_presets: setup
	$(PYTHON) benches/dac_presets.py

# closed loop on behavioural oscillator, divider and TDC around the real logic
behavioural: setup
	$(PYTHON) benches/loop_behavioural.py

# calibrating logic around its real-number models, and the reset test
logic: setup
	$(PYTHON) benches/logic.py

clean:
	rm -rf build/rtl build/signoff build/blocks
