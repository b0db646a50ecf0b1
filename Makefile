IVERILOG ?= iverilog
PYTHON ?= python3

LOGIC_RTL = rtl/majra_ctrl.sv rtl/majra_sum.sv rtl/majra_logic.sv

.PHONY: cosim test

# logic in ngspice through d_cosim
cosim: build/majra_cosim.vvp

build/majra_cosim.vvp: rtl/majra_cosim.sv $(LOGIC_RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -s majra_cosim -o $@ rtl/majra_cosim.sv $(LOGIC_RTL)

test: cosim
	$(PYTHON) -m pytest tests
