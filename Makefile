# orthoband-lna

PYTHON ?= python3
CONFIG ?= signoff/orthoband.toml
CORNER ?= tt
BAND ?= 6e9:10e9
BENCHES ?= ac sp noise op loop mirror precharge power powerdown startup wake pulse duty twotone
CROSSINGS ?= ss_bcs ff_wcs ff_cold ff_hot_low
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

# The project's Python environment comes first on PATH, for the scripts and signoff's post scripts
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: tables size logic sim crossings sweep package test check layout wake-plot datasheet model $(addprefix crossing-,$(CROSSINGS))

# Device tables and input network fit
tables:
	$(PYTHON) -m orthoband.tables build/tables

size: tables
	$(PYTHON) -m orthoband.size --band $(BAND) --tables build/tables --out build/size.json

# Sequencer as standard cells, from the flow's final netlist
logic: build/logic/lna_seq.spice

build/logic/lna_seq.spice: rtl/lna_seq.sv $(wildcard flow/*) logic/flow_netlist.tcl logic/netlist_to_spice.py
	@mkdir -p build/logic
	flow/run.sh build/flow/lna_seq
	yosys -q -l build/logic/yosys.log -c logic/flow_netlist.tcl
	$(PYTHON) logic/netlist_to_spice.py build/logic/lna_seq.json $(CELLS)/spice/sg13g2_stdcell.spice \
		build/logic/lna_seq.spice --ports "clk rst_n en tpre1 tpre0 pwr_n pre rdy" \
		--origin "rtl/lna_seq.sv through the OpenROAD flow"

# Drawn core (lna_core) for DRC, LVS and extraction, and its LEF abstract from Magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	$(PYTHON) layout/lna_core.py build/gds/lna_core.gds
	@mkdir -p build/lef && rm -f build/lef/lna_core.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl </dev/null >build/lef/lna_core.log 2>&1 \
		|| { tail -20 build/lef/lna_core.log; exit 1; }
	@grep -q '^ *PIN ' build/lef/lna_core.lef || { echo "layout: build/lef/lna_core.lef is missing or has no PIN"; exit 1; }
	@echo "lna_core: $$(grep -c '^ *PIN ' build/lef/lna_core.lef) pins -> build/lef/lna_core.lef"

# Python environment, made on first use
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# One corner, bench by bench
sim: $(VENV)/installed logic layout
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Every bench once at the corner crossings, outside CI; a miss is printed and the run goes on.
# Corners run side by side with make -j4 crossings; each writes build/crossings/CORNER.log.
CROSSING_BENCHES ?= ac sp noise op loop mirror precharge power powerdown startup wake pulse duty twotone
CROSSING_SCHEMATIC ?= ac sp noise
crossings: $(addprefix crossing-,$(CROSSINGS))

$(addprefix crossing-,$(CROSSINGS)): crossing-%: logic layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench at $*"; \
		signoff sim benches/crossings.toml $$bench --corner $* --samples 0 --out build/signoff/crossings_$* \
			|| echo "== $$bench at $* missed a row or failed"; \
	done 2>&1 | tee build/crossings/$*.log
	@for bench in $(CROSSING_SCHEMATIC); do \
		echo "== $$bench at $* on the schematic"; \
		signoff sim benches/crossings.toml $$bench --corner $* --samples 0 --schematic --out build/signoff/crossings_$*_schematic \
			|| echo "== $$bench at $* on the schematic missed a row or failed"; \
	done 2>&1 | tee build/crossings/$*_schematic.log

# M1 width sweep, input network re-fitted at each width
SWEEP_OPTIONS ?= --fingers 72,90,108,126,144 --branches cs2,cex,dcblock --evaluations 150 --workers 3
sweep:
	$(PYTHON) -m orthoband.sweep $(SWEEP_OPTIONS)
	$(PYTHON) -m orthoband.plot_sweep build/sweep/sweep.csv doc/sweep.png

# ac, sp and noise at tt and ss_hot over the package spread of bond wire, pad and detector wiring,
# on the extracted core of the last make layout; fails on any point that misses gain, NF or S11
PACKAGE_OPTIONS ?= --grid box
package: $(VENV)/installed
	$(PYTHON) -m orthoband.package $(PACKAGE_OPTIONS)

# Wake-up waveform at ss_cold, tpre 1, for the datasheet
WAKE_RUN ?= build/signoff/wake_plot
# A missed row still leaves the waveform to plot; signoff empties the run folder first, so a failed run leaves none.
wake-plot: logic layout
	-signoff sim $(CONFIG) wake --corner ss_cold --at tpre=1 --out $(WAKE_RUN)
	$(PYTHON) -m orthoband.plot_wake $(WAKE_RUN) doc/wake_ss_cold.png --corner ss_cold --tpre 1

# Long records of the Verilog-A model at tt, outside CI: a fresh fit, a pulse train, the pulse
# against the transistors and a compression sweep; writes build/records/records.md and two plots in doc
RECORDS ?= build/records
model: $(VENV)/installed logic layout
	$(PYTHON) -m orthoband.records --out $(RECORDS)

# Datasheet from the last signoff run of the macro (make check), with the RF benches again on the schematic
# A missing run is made first; the generator stops on any missing record or value. The schematic
# run misses the open rows as the extracted one does, so its exit status does not stop the datasheet.
DATASHEET_RUN ?= build/signoff/orthoband
DATASHEET_SCHEMATIC ?= build/signoff/datasheet_schematic
datasheet: $(VENV)/installed logic layout
	@test -f $(DATASHEET_RUN)/report.json || { echo "datasheet: no run in $(DATASHEET_RUN), running signoff run $(CONFIG)"; \
		signoff run $(CONFIG) || echo "datasheet: signoff run ended without a pass; the generator checks its records"; }
	-signoff sim $(CONFIG) ac sp noise --corner tt,ss_hot,ss_cold,ff_hot --schematic --samples 0 --out $(DATASHEET_SCHEMATIC)
	$(PYTHON) -m orthoband.datasheet $(DATASHEET_RUN) $(DATASHEET_SCHEMATIC) --out doc/datasheet.md --plots doc/datasheet --touchstone build/datasheet

# Extractor tests and the sequencer's RTL and flow netlist benches
test: logic
	$(PYTHON) -m pytest -q tests
	iverilog -g2012 -Wall -o build/logic/lna_seq_tb.vvp rtl/lna_seq.sv rtl/lna_settle_model.sv rtl/lna_seq_tb.sv
	vvp -n build/logic/lna_seq_tb.vvp
	iverilog -g2012 -DKIT_CELLS -o build/logic/lna_seq_gates.vvp rtl/lna_settle_model.sv rtl/lna_seq_tb.sv \
		build/flow/lna_seq/results/ihp-sg13g2/lna_seq/base/6_final.v \
		$(CELLS)/verilog/sg13g2_stdcell.v $(CELLS)/verilog/sg13g2_udp.v
	vvp -n build/logic/lna_seq_gates.vvp

# Everything that CI runs, both configurations
check: test layout
	signoff run signoff/lna_core.toml
	signoff run $(CONFIG)
