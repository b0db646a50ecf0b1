IVERILOG ?= iverilog
PYTHON ?= python3

LOGIC_RTL = rtl/majra_ctrl.sv rtl/majra_sum.sv rtl/majra_logic.sv

.PHONY: all cosim sim test pytest signoff

all: cosim

# logic in ngspice through d_cosim
cosim: build/majra_cosim.vvp

build/majra_cosim.vvp: rtl/majra_cosim.sv $(LOGIC_RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -s majra_cosim -o $@ rtl/majra_cosim.sv $(LOGIC_RTL)

# the convert bench at typical
sim: cosim
	signoff sim signoff/majra.toml convert --corner tt --samples 0

# unit tests, then the whole sign-off; its last line is the verdict
test: pytest signoff

pytest: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run signoff/majra.toml

# one side's DAC array, drawn by klayout.db
.PHONY: layout
layout: build/gds/cdac_array.gds

build/gds/cdac_array.gds: layout/cdac_array.py majra/weights.py
	$(PYTHON_EXE) -m layout.cdac_array $@
