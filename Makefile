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

# the short benches once at each crossing of process, supply, temperature and passives, outside CI
.PHONY: crossings
crossings: cosim
	mkdir -p build/crossings
	logs=; \
	for corner in ss_n40c_1v89 ss_105c_1v71 ff_105c_1v71 ff_n40c_1v89 ss_n40c_1v71_rc_low ff_105c_1v89_rc_high; do \
	  for bench in bias comparator frontend noise; do \
	    log=build/crossings/$$bench.$$corner.log; \
	    signoff sim signoff/crossings.toml $$bench --corner $$corner > $$log 2>&1; \
	    logs="$$logs $$log"; \
	  done; \
	done; \
	$(PYTHON) -m majra.crossings $$logs > build/crossings/table.rst; status=$$?; \
	cat build/crossings/table.rst; exit $$status
