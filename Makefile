CONFIG := signoff/pll.toml
VENV := .venv
PYTHON := $(VENV)/bin/python3

# Every recipe, the benches that signoff starts included, runs in the project's own Python environment, and a
# pipeline fails when any of its commands does.
export PATH := $(abspath $(VENV))/bin:$(PATH)
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all check tests rtl layout loop plots crossings ringhold fdc params first-carry signoff clean python

all: rtl layout loop plots

# PYTHON ENVIRONMENT
python: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# FDC LOGIC FOR CO-SIMULATION
rtl:
	$(MAKE) -C rtl

# RING LAYOUT
# Magic exits 0 after a failed script, so the script's last line and the GDS are both required.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

layout: build/ring.gds

build/ring.gds: $(LAYOUT_SOURCES)
	mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl < /dev/null > build/ring_layout.log 2>&1
	grep -q "^ring layout written" build/ring_layout.log || { tail -20 build/ring_layout.log; exit 1; }
	test -s $@

# TYPICAL-CORNER LOOP
loop: rtl layout python
	mkdir -p build
	signoff sim $(CONFIG) loop --corner tt | tee build/loop_tt.txt

# PLOTS
# The tuning curves are the extracted ring's, with the schematic's drawn faint behind them.
plots: loop layout python
	signoff sim sweeps/plots.toml ringtune --corner tt,ss_hot,ff_cold -j 3
	signoff sim sweeps/plots.toml ringtune --corner tt,ss_hot,ff_cold -j 3 --schematic --out build/signoff/plots.sim.ringtune_schematic
	$(PYTHON) scripts/plot_tuning.py $(foreach c,tt ss_hot ff_cold,$(c)=build/signoff/plots.sim.ringtune/spec/ringtune/$(c)/run.log) \
		$(foreach c,tt ss_hot ff_cold,--schematic $(c)=build/signoff/plots.sim.ringtune_schematic/spec/ringtune/$(c)/run.log)
	$(PYTHON_EXE) scripts/plot_layout.py build/ring.gds doc/img/ring_layout.png --width 1400
	$(PYTHON) scripts/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt/loop/loop.txt
# The model bench exits non-zero while a row is missed, so its exit is ignored. An old table is removed first,
# so that plot_noise.py stops on a run that wrote none.
	rm -f build/signoff/pll.sim.model/spec/model/tt/phase_noise.txt
	-signoff sim $(CONFIG) model --corner tt
	$(PYTHON) scripts/plot_noise.py build/signoff/pll.sim.model/spec/model/tt/phase_noise.txt --corner tt
	$(PYTHON) scripts/plot_sequence.py wadringclock/model/data/tt.json --n 20

# CROSSED CORNERS, OUTSIDE CI
# Every bench runs even when one fails, and the target fails at the end if any did.
CROSSINGS := bias pump pfdcp phasebig divider buffer calhold fdcfront fdcint fdcsh fdcquant ring
CROSSED_CORNERS := ss_cold,ff_hot_low,ss_passives_low,ff_passives_high
JOBS ?= 4

crossings: layout python
	mkdir -p build/crossings
	failed=""; \
	for bench in $(CROSSINGS); do \
		signoff sim sweeps/crossings.toml $$bench --corner $(CROSSED_CORNERS) -j $(JOBS) \
			> build/crossings/$$bench.txt 2>&1 || failed="$$failed $$bench"; \
		cat build/crossings/$$bench.txt; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi

# HELD RING FROM ENABLE, OUTSIDE CI
ringhold: layout python
	signoff sim sweeps/ringhold.toml ringhold --corner tt,ss_hot,ff_cold -j 3

# TRANSISTOR FDC READING, OUTSIDE CI
fdc: rtl layout python
	signoff sim sweeps/fdc.toml fdc --corner tt,ss_hot,ff_cold -j 3

# MODEL PARAMETERS AT TT
# wadringclock/model/data/tt.json and rtl/icp_table.svh are generated here and committed
params: layout python
	signoff sim sweeps/plots.toml blocks --corner tt
	cp build/signoff/plots.sim.blocks/spec/blocks/tt/parameters.json wadringclock/model/data/tt.json
	$(PYTHON) scripts/icp_table.py

# DIVIDER'S FIRST CARRY AT THE THREE CORNERS
# wadringclock/model/data/first_carry.json is generated here and committed; the logic bench starts its plant's
# divider with it
first-carry: python
	signoff sim $(CONFIG) divider --corner tt,ss_hot,ff_cold -j 3
	$(PYTHON) scripts/first_carry.py

# TESTS AND SIGN-OFF
check: tests signoff

tests: rtl python
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl test

# Both configurations run whole; the ring's short one runs beside the PLL's and is printed after it.
signoff: rtl layout python
	status=0; \
	signoff run signoff/ring.toml > build/signoff_ring.txt 2>&1 & ring=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$ring || status=1; \
	cat build/signoff_ring.txt; \
	exit $$status

clean:
	rm -rf build
