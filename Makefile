PYTHON ?= python3
CONFIG := signoff/pll.toml

.PHONY: all check tests rtl loop plots params signoff clean

all: rtl loop plots

# FDC LOGIC FOR CO-SIMULATION
rtl:
	$(MAKE) -C rtl

# TYPICAL-CORNER LOOP
loop: rtl
	mkdir -p build
	signoff sim $(CONFIG) loop --corner tt | tee build/loop_tt.txt

SIM := build/signoff/pll.sim

plots: loop
	signoff sim $(CONFIG) ringtune --corner tt,ss_hot,ff_cold -j 3
	$(PYTHON) scripts/plot_tuning.py $(foreach c,tt ss_hot ff_cold,$(c)=$(SIM).ringtune/spec/ringtune/$(c)/run.log)
	$(PYTHON) scripts/plot_lock.py $(SIM).loop/spec/loop/tt/loop.txt

# MODEL PARAMETERS AT TT
# wadringclock/model/data/tt.json and rtl/icp_table.svh are generated here and committed
params:
	signoff sim $(CONFIG) blocks --corner tt
	cp $(SIM).blocks/spec/blocks/tt/parameters.json wadringclock/model/data/tt.json
	$(PYTHON) scripts/icp_table.py

# TESTS AND SIGN-OFF
check: tests signoff

tests: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl test

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
