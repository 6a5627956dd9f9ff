CTRL_KIT = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
CTRL_LIBERTY = $(CTRL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_CELL_MODELS = $(CTRL_KIT)/verilog/primitives.v $(CTRL_KIT)/verilog/sky130_fd_sc_hd.v
CTRL_RTL = rtl/becat_ctrl.sv

build/cosim/becat_ctrl_cosim.vvp: rtl/becat_ctrl_cosim.sv $(CTRL_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/synth/becat_ctrl.v: synth/becat_ctrl.tcl $(CTRL_RTL)
	@mkdir -p $(@D)
	yosys -q -l build/synth/becat_ctrl.log -c synth/becat_ctrl.tcl

build/synth/becat_ctrl.spice: build/synth/becat_ctrl.v scripts/verilog_to_spice.py spice/becat_ctrl_cosim.spice
	python3 scripts/verilog_to_spice.py $< $@ --top becat_ctrl \
	  --cells $(CTRL_KIT)/spice/sky130_fd_sc_hd.spice --liberty $(CTRL_LIBERTY) \
	  --ports-from spice/becat_ctrl_cosim.spice

# the bench checks the bank against the scaling formula with the RTL's own
# N, which the netlist no longer names; the rtl view checks the two agree
CTRL_NOMINAL_HALF_CODES = $(shell sed -n 's/^ *localparam int NOMINAL_HALF_CODES = \([0-9][0-9]*\);.*/\1/p' $(CTRL_RTL))

build/ctrl/rtl.vvp: tests/ctrl/becat_ctrl_tb.sv $(CTRL_RTL)
	@test -n "$(CTRL_NOMINAL_HALF_CODES)" || { echo "no NOMINAL_HALF_CODES in $(CTRL_RTL)"; exit 1; }
	@mkdir -p $(@D)
	iverilog -g2012 -DNOMINAL_HALF_CODES=$(CTRL_NOMINAL_HALF_CODES) -o $@ $^

build/ctrl/netlist.vvp: tests/ctrl/becat_ctrl_tb.sv build/synth/becat_ctrl.v $(CTRL_RTL)
	@test -n "$(CTRL_NOMINAL_HALF_CODES)" || { echo "no NOMINAL_HALF_CODES in $(CTRL_RTL)"; exit 1; }
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DNOMINAL_HALF_CODES=$(CTRL_NOMINAL_HALF_CODES) \
	  -o $@ tests/ctrl/becat_ctrl_tb.sv build/synth/becat_ctrl.v $(CTRL_CELL_MODELS)

# the pass line is required as well as the exit status, so a bench that
# stops early cannot pass
ctrl-test: build/ctrl/rtl.vvp build/ctrl/netlist.vvp build/synth/becat_ctrl.spice build/cosim/becat_ctrl_cosim.vvp
	python3 tests/ctrl/test_verilog_to_spice.py
	for view in rtl netlist; do \
	  vvp -n build/ctrl/$$view.vvp > build/ctrl/$$view.log; status=$$?; \
	  cat build/ctrl/$$view.log; \
	  test $$status -eq 0 && grep -q '^becat_ctrl test passed' build/ctrl/$$view.log || exit 1; \
	done

.PHONY: ctrl-test
