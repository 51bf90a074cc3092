PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/dartherm.toml
SAR_VVP := build/dt_sar.vvp
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: setup rtl conversion test check signoff layout layout-plots tables plots dac-transfer droop junction-op msf-inversion sensor-op clean

setup: $(VENV)/.installed rtl

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

rtl: $(SAR_VVP)

$(SAR_VVP): rtl/dt_sar.sv benches/dt_sar_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/dt_sar_cosim.sv rtl/dt_sar.sv

# MAIN JOB
conversion: setup
	signoff sim $(CONFIG) channel --corner tt

# TESTS
test: setup
	$(PY) -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG)

check: test signoff

# LAYOUT
layout: setup
	$(PY) layout/comparator.py

layout-plots: layout
	mkdir -p doc/plots
	for cell in dt_preamp dt_latch; do \
	  klayout -zz -r layout/plot.py -rd gds=build/gds/$$cell.gds -rd lyp=$(LYP) -rd out=doc/plots/$$cell.png -rd width=800 || exit 1; \
	done

# GENERATED FILES
tables: setup
	$(PY) -m dartherm.gmid

plots: setup
	$(PY) -m dartherm.plot_conversion

# RUNS OUTSIDE CI
dac-transfer: setup
	$(PY) -m dartherm.deck benches/dac_transfer.sp --corner tt
	$(PY) -m dartherm.deck benches/dac_transfer.sp --corner tt --seed 1
	$(PY) -m dartherm.deck benches/dac_transfer.sp --corner tt --seed 2

droop: setup
	$(PY) -m dartherm.deck benches/droop.sp --corner tt
	$(PY) -m dartherm.deck benches/droop.sp --corner fast

junction-op: setup
	$(PY) -m dartherm.deck benches/junction_op.sp --corner tt

# MSF inversion level at 8I at the fast corner, from the simulated current and the committed table
msf-inversion: setup
	@current=$$($(PY) -m dartherm.deck benches/sensor_op.sp --corner fast | sed -n 's/^msf_current_8i_ua = //p'); \
	test -n "$$current" || { echo "sensor_op printed no MSF current"; exit 1; }; \
	echo "msf_current_8i_ua = $$current"; \
	$(PY) -m dartherm.gmid --lookup nmos ff 1 $$($(PY) -c "print($$current / 1320)")

sensor-op: setup
	$(PY) -m dartherm.deck benches/sensor_op.sp --corner slow --vdd 1.08 --temp 125
	$(PY) -m dartherm.deck benches/sensor_op.sp --corner slow --vdd 1.08 --temp -40

clean:
	rm -rf build
