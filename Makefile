PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/dartherm.toml
SAR_VVP := build/dt_sar.vvp
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: setup rtl conversion test check signoff layout layout-plots tables results plots datasheet-plots model logic flow ramp dac-transfer droop linearity sensor-noise junction-op msf-inversion sensor-op corners crossings clean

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
conversion: setup layout
	signoff sim $(CONFIG) channel --corner tt

# TESTS
test: setup
	$(PY) -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG)
	signoff run signoff/comparator.toml
	signoff run signoff/bias.toml
	signoff run signoff/sensor.toml

check: test signoff

# LAYOUT
layout: setup
	$(PY) layout/comparator.py
	$(PY) layout/dt_sensor.py
	$(PY) layout/dt_bias.py

layout-plots: layout
	mkdir -p doc/plots
	for cell in dt_preamp dt_latch dt_sensor dt_bias; do \
	  klayout -zz -r layout/plot.py -rd gds=build/gds/$$cell.gds -rd lyp=$(LYP) -rd out=doc/plots/$$cell.png -rd width=800 || exit 1; \
	done

# GENERATED FILES
tables: setup
	$(PY) -m dartherm.gmid

plots: setup
	$(PY) -m dartherm.plot_conversion

# Every table of results, from the values of the run in doc/results
results: setup
	$(PY) -m dartherm.results write

# The model at every corner with 25 parts, and the agreement runs, for the datasheet's curves
datasheet-plots: setup layout
	$(PY) -m dartherm.plot_datasheet

# SINGLE BENCHES
model: setup layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/runs/model_tt

logic: setup
	signoff sim $(CONFIG) logic --out build/runs/logic

flow: setup
	signoff sim $(CONFIG) flow --out build/runs/flow

# RUNS OUTSIDE CI
# Each run has its own folder, so that two can go at once. Runs with the comparator in them build its
# layout first, because they simulate its extraction.
RUNS := benches/runs.toml
SIM := signoff sim $(RUNS)

dac-transfer: setup layout
	$(SIM) dac_transfer --corner tt --samples 0 --out build/runs/dac_transfer
	$(SIM) dac_transfer --corner tt --samples 2 --out build/runs/dac_transfer_mismatch

droop: setup layout
	$(SIM) droop --corner tt,fast,fast_low --out build/runs/droop

linearity: setup
	$(SIM) linearity --corner tt,slow,fast --out build/runs/linearity

sensor-noise: setup
	$(SIM) sensor_noise --corner tt --out build/runs/sensor_noise

junction-op: setup
	$(SIM) junction_op --corner tt --out build/runs/junction_op

ramp: setup layout
	$(SIM) channel_ramp --corner tt --out build/runs/ramp

sensor-op: setup
	$(SIM) sensor_op --corner slow,fast_low --at temp=-40,125 --out build/runs/sensor_op

# Whole channel at the corners the rows do not reach, and every block's shortest bench at the crossings
corners: setup layout
	$(SIM) channel_corner --corner slow,fast --at temp=-40,125 -j 4 --out build/runs/corners
	$(SIM) channel_corner --corner fast_low --out build/runs/corners_fast_low

CROSSINGS := slow,fast_low,fast_devices_slow_passives,slow_devices_fast_passives

crossings: setup layout
	$(SIM) startup sensor_op droop noise decision --corner $(CROSSINGS) -j 4 --out build/runs/crossings

# MSF inversion level at 8I at the fast corner, from the simulated current, the drawn size and the committed table
msf-inversion: setup
	$(SIM) sensor_op --corner fast --out build/runs/msf_inversion
	@current=$$(sed -n 's/^msf_current_8i_ua = //p' build/runs/msf_inversion/spec/sensor_op/fast/run.log); \
	size=$$(sed -n 's/^XMSF .* w=\([0-9.]*\)u l=\([0-9.]*\)u.*/\1 \2/p' cells/dt_sensor.spice); \
	test -n "$$current" || { echo "sensor_op printed no MSF current"; exit 1; }; \
	test -n "$$size" || { echo "no MSF size in cells/dt_sensor.spice"; exit 1; }; \
	set -- $$size; echo "msf_current_8i_ua = $$current, W = $$1 um, L = $$2 um"; \
	$(PY) -m dartherm.gmid --lookup nmos ff $$2 $$($(PY) -c "print($$current / $$1)")

clean:
	rm -rf build
