# orthoband-lna

PYTHON ?= python3
CONFIG ?= signoff/orthoband.toml
CORNER ?= tt
BAND ?= 6e9:10e9
BENCHES ?= ac sp noise loop mirror power powerdown startup wake pulse duty twotone
CROSSINGS ?= ss_bcs ff_wcs ff_cold ff_hot_low
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: tables size logic sim crossings test check

# Device tables and input network fit
tables:
	$(PYTHON) -m orthoband.tables build/tables

size: tables
	$(PYTHON) -m orthoband.size --band $(BAND) --tables build/tables --out build/size.json

# Sequencer as standard cells
logic: build/logic/lna_seq.spice

build/logic/lna_seq.spice: rtl/lna_seq.sv logic/lna_seq.tcl logic/netlist_to_spice.py
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -c logic/lna_seq.tcl
	$(PYTHON) logic/netlist_to_spice.py build/logic/lna_seq.json $(CELLS)/spice/sg13g2_stdcell.spice \
		build/logic/lna_seq.spice --ports "clk rst_n en tpre1 tpre0 pwr_n pre rdy"

# One corner, bench by bench
sim: logic
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Short benches at the corner crossings, outside CI
crossings: logic
	@for corner in $(CROSSINGS); do \
		for bench in ac sp noise loop pulse wake; do \
			echo "== $$bench at $$corner"; \
			signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
		done; \
	done

# Extractor tests and the sequencer's RTL and gate benches
test: logic
	$(PYTHON) -m pytest -q tests
	iverilog -g2012 -Wall -o build/logic/lna_seq_tb.vvp rtl/lna_seq.sv rtl/lna_seq_tb.sv
	vvp -n build/logic/lna_seq_tb.vvp
	iverilog -g2012 -DKIT_CELLS -o build/logic/lna_seq_gates.vvp rtl/lna_seq_tb.sv build/logic/lna_seq.v \
		$(CELLS)/verilog/sg13g2_stdcell.v $(CELLS)/verilog/sg13g2_udp.v
	vvp -n build/logic/lna_seq_gates.vvp

# Everything that CI runs
check: test
	signoff run $(CONFIG)
