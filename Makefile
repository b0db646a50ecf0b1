IVERILOG ?= iverilog
VENV = build/venv

LOGIC_RTL = rtl/majra_ctrl.sv rtl/majra_sum.sv rtl/majra_logic.sv
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# the benches' scripts run on the venv's python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all cosim layout venv sim test pytest signoff crossings flow sweep histogram curves

all: cosim layout

# python packages, made once from requirements.txt
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# logic in ngspice through d_cosim, alone and with its always-on cells
cosim: build/majra_cosim.vvp build/majra_cosim_aon.vvp

build/majra_cosim.vvp: rtl/majra_cosim.sv $(LOGIC_RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -s majra_cosim -o $@ rtl/majra_cosim.sv $(LOGIC_RTL)

# the always-on cells from the kit's functional models, with the unit delay defined empty
build/majra_cosim_aon.vvp: rtl/majra_cosim_aon.sv rtl/majra_digital.sv rtl/majra_aon.sv $(LOGIC_RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s majra_cosim_aon -o $@ rtl/majra_cosim_aon.sv rtl/majra_digital.sv \
	  rtl/majra_aon.sv $(LOGIC_RTL) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# the convert bench at typical, with its progress shown from its command log as it runs
SIM_LOG = build/sim/spec/convert/tt/command.log

sim: venv cosim layout
	rm -rf build/sim
	python3 -m majra.progress $(SIM_LOG) signoff sim signoff/majra.toml convert --corner tt --samples 0 --out build/sim

# unit tests, then the whole sign-off; its last line is the verdict
test: pytest signoff

pytest: venv cosim
	python3 -m pytest -q tests

# the drawn array's own configuration first, which stops here unless it passes or is open
signoff: venv cosim layout
	signoff run signoff/cdac_array.toml
	python3 -m majra.provenance build/signoff/majra.source.txt
	signoff run signoff/majra.toml

# one side's DAC array, drawn by klayout.db
layout: build/gds/cdac_array.gds

build/gds/cdac_array.gds: layout/cdac_array.py majra/weights.py $(VENV)/ready
	python3 -m layout.cdac_array $@

# the short benches once at each crossing of process, supply, temperature and passives, and convert at two,
# then wake, comparator and convert with VDDA and VDDD apart, outside CI; every run has its own folder
CROSSINGS = ss_n40c_1v89 ss_105c_1v71 ff_105c_1v71 ff_n40c_1v89 ss_n40c_1v71_rc_low ff_105c_1v89_rc_high
CROSSING_BENCHES = bias comparator frontend noise wake
CONVERT_CROSSINGS = ss_105c_1v71 ff_105c_1v71
# VDDA and VDDD apart, each way, at the fast and slow extremes
SPLIT_CROSSINGS = ff_105c_a1v89_d1v71 ff_105c_a1v71_d1v89 ss_n40c_a1v89_d1v71 ss_n40c_a1v71_d1v89
SPLIT_BENCHES = wake comparator convert
CROSSING_JOBS ?= 6

crossings: venv cosim layout
	rm -rf build/crossings
	mkdir -p build/crossings
	{ for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done; \
	  for corner in $(CONVERT_CROSSINGS); do echo convert $$corner; done; \
	  for corner in $(SPLIT_CROSSINGS); do for bench in $(SPLIT_BENCHES); do echo $$bench $$corner; done; done; } | \
	xargs -P $(CROSSING_JOBS) -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 \
	  --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; true'
	python3 -m majra.crossings build/crossings/*.log > build/crossings/table.rst; status=$$?; \
	cat build/crossings/table.rst; exit $$status

# the model's weight-error sweep at typical, outside CI, recorded in doc/sweep.rst and doc/sweep.png
sweep: venv layout
	rm -rf build/sweep
	signoff sim benches/sweep.toml sweep --corner tt --samples 0 --out build/sweep
	python3 -m majra.sweep_table build/sweep/spec/sweep/tt/command.log doc/sweep.rst doc/sweep.png

# the model's code-density INL and DNL on a slow ramp at each corner, calibrated, outside CI
HISTOGRAM_CORNERS = tt slow fast

histogram: venv cosim layout
	rm -rf build/histogram
	for corner in $(HISTOGRAM_CORNERS); do \
	  signoff sim benches/histogram.toml histogram --corner $$corner --samples 0 --out build/histogram/$$corner || exit 1; \
	done
	python3 -m majra.curves histogram build/histogram doc/histogram.png

# the datasheet's deviation and wake curves from the last whole run of signoff/majra.toml
curves: venv
	python3 -m majra.curves signoff build/signoff/majra doc

# the logic through the stock OpenROAD flow into build/flow, then the placed load that the power-up deck
# includes; benches/logic_rail.spice is committed
flow: venv
	python3 -m majra.flow build/flow
	python3 -m majra.logic_rail build/flow benches/logic_rail.spice
