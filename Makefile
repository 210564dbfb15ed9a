PYTHON ?= python3
CONFIG := signoff/pll.toml

.PHONY: all check tests rtl loop plots signoff clean

all: rtl loop plots

# FDC LOGIC FOR CO-SIMULATION
rtl:
	$(MAKE) -C rtl

# TYPICAL-CORNER LOOP
loop: rtl
	mkdir -p build
	signoff sim $(CONFIG) loop --corner tt | tee build/loop_tt.txt

# PLOTS
plots: loop
	signoff sim sweeps/plots.toml ringtune --corner tt,ss_hot,ff_cold -j 3
	$(PYTHON) scripts/plot_tuning.py $(foreach c,tt ss_hot ff_cold,$(c)=build/signoff/plots.sim.ringtune/spec/ringtune/$(c)/run.log)
	$(PYTHON) scripts/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt/loop.txt

# TESTS AND SIGN-OFF
check: tests signoff

tests: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl test

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
