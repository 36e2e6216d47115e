# dabchick-ref build and checks

CELLS := bgr_core bgr_startup bgr_inject bgr_extract bgr_trim bgr_lvok bgr_ls bgr_testmux
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/bgr_testreg.spice
CONFIG := signoff/bandgap.toml
TT_RUN := build/signoff/bandgap.sim.tc/spec/tc/tt
# tc outside signoff, on the header and netlist of the last tt run
TC_AT_TT = SIGNOFF_CORNER=tt SIGNOFF_HEADER=$(CURDIR)/$(TT_RUN)/header.spice \
	SIGNOFF_NETLIST=$(CURDIR)/$(TT_RUN)/cells.spice python3 benches/tc.py

.PHONY: all netlist layout extract rc trim-yield test tt signoff units r7 f3 datasheet-plots model-records clean

all: netlist

netlist: $(NETLISTS)

# netlist one leaf schematic as a subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# test register: its RTL compiled for Icarus, run inside ngspice by d_cosim
build/netlist/bgr_testreg.spice: rtl/bgr_testreg.sv cells/bgr_testreg_cosim.spice
	@mkdir -p build/netlist build/testreg
	iverilog -g2012 -o build/testreg/bgr_testreg.vvp rtl/bgr_testreg.sv
	sed 's#@VVP@#$(CURDIR)/build/testreg/bgr_testreg.vvp#' cells/bgr_testreg_cosim.spice > $@

# macro bench's test words
benches/macro_words.sp: scripts/serial_words.py
	python3 scripts/serial_words.py $@

# bgr_core drawn by Magic, then EXTBlock over its rppd units, which Magic does not write
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/bgr_core.gds

build/layout/bgr_core.gds: layout/bgr_core.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bgr_core.tcl > build/layout/magic.log 2>&1 \
		|| { tail -n 20 build/layout/magic.log >&2; exit 1; }
	@grep -q '^bgr_core: wrote' build/layout/magic.log || { tail -n 20 build/layout/magic.log >&2; rm -f $@; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# bgr_core extracted by signoff, then selft=0 on every npn13G2 unit
# Clear core_extracted here: with the key set, signoff extract copies the project's netlist
# over build/extracted/bgr_core.spice instead of extracting the layout.
EXTRACTED := build/extracted/bgr_core_selft0.spice
extract: $(EXTRACTED)

$(EXTRACTED): build/layout/bgr_core.gds build/netlist/bgr_core.spice layout/selft.py
	@rm -f $@
	signoff extract -D core_extracted= signoff/bgr_core.toml bgr_core
	python3 layout/selft.py build/extracted/bgr_core.spice $@

# bgr_core extracted with wire resistance, outside CI: the wiring in series with R1, R2, Ra and Rb,
# then tc at tt on that netlist with the metal's temperature coefficient on every wire, beside tc on
# the capacitance-only extraction, results in doc/runs
RC := build/rc
rc: netlist layout extract
	@mkdir -p $(RC) doc/runs
	sed 's/^extracted = .*/parasitics = "rc"/' signoff/bgr_core.toml > $(RC)/bgr_core_rc.toml
	sed 's#^extracted = "$(EXTRACTED)"#extracted = "$(RC)/bgr_core_rc_selft0.spice"#' $(CONFIG) > $(RC)/bandgap_rc.toml
	@grep -q '^extracted = "$(RC)/' $(RC)/bandgap_rc.toml || { echo "rc: no extracted key to replace in $(CONFIG)" >&2; exit 1; }
	signoff extract -D core_extracted= $(RC)/bgr_core_rc.toml bgr_core
	mv build/extracted/bgr_core.spice $(RC)/bgr_core_rc.spice
	@{ echo "# written by make rc: Magic's resistance extraction of bgr_core (signoff extract, parasitics rc), layout/wires.py, then tc at tt"; \
	cd layout && python3 wires.py ../$(RC)/bgr_core_rc.spice ../$(RC)/bgr_core_rc_tc1.spice && cd .. && \
	python3 layout/selft.py $(RC)/bgr_core_rc_tc1.spice $(RC)/bgr_core_rc_selft0.spice && \
	echo "== tc at tt, capacitance-only extraction" && \
	signoff sim $(CONFIG) tc --corner tt --samples 0 --out $(RC)/tc_c | grep -E '^tc ' && \
	echo "== tc at tt, resistance extraction with tc1 on every wire" && \
	signoff sim $(RC)/bandgap_rc.toml tc --corner tt --samples 0 --out $(RC)/tc_rc | grep -E '^tc '; } | tee doc/runs/rc_wiring.txt
	@grep -c '^tc ' doc/runs/rc_wiring.txt | grep -qx 2 || { echo "rc: a tc run gave no figures" >&2; exit 1; }

# picture of the drawn core for the documentation
doc/bgr_core_layout.png: build/layout/bgr_core.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@ $(PDK_ROOT)

test: netlist
	python3 -m pytest -v tests

# the macro at the typical corner: trimmed VREF, box coefficient and the whole-macro bench
tt: netlist layout extract
	signoff sim $(CONFIG) tc --corner tt --samples 0
	signoff sim $(CONFIG) macro --corner tt

signoff: netlist layout extract
	signoff run $(CONFIG)

# leaf testbenches at the three corners
units: netlist
	@for bench in benches/unit/*.sp; do \
		for corner in tt slow_cold fast_hot; do \
			echo "== $$bench $$corner"; \
			scripts/spice_run $$bench $$corner | grep -E '^[a-z_0-9]+ *= ' || exit 1; \
		done; \
	done

# ladder switches: tt with the code forced either side of mid range, results in doc/runs
r7: netlist layout extract
	signoff sim $(CONFIG) tc --corner tt --samples 0 > /dev/null
	@mkdir -p doc/runs
	@{ echo "# written by make r7: tc at tt (bgr_core extracted, other leaves schematic), code forced to 31 and to 32"; \
	for code in 31 32; do \
		SIGNOFF_DIR=$(CURDIR)/build/r7/code$$code $(TC_AT_TT) --code $$code || exit 1; \
	done; } | tee doc/runs/r7_tt.txt

# datasheet curves from the run folders of the last signoff run (or SIM=folder)
SIM ?= build/signoff
datasheet-plots:
	python3 scripts/plot_datasheet.py $(SIM)

# each leaf's unit testbench once at the crossings of the specification's ranges, results in doc/runs
crossings: netlist
	@mkdir -p doc/runs
	@{ echo "# written by make crossings (scripts/crossings): each unit testbench at each crossing, schematic leaves"; \
	scripts/crossings 4; } | tee doc/runs/crossings.txt

# op-amp offset and VREF before trim over 300 samples at tt, outside CI, results in doc/runs
offset300: netlist layout extract
	@mkdir -p doc/runs
	@{ echo "# written by make offset300: signoff sim offset at tt over 300 fixed-seed samples, extracted core"; \
	signoff sim $(CONFIG) offset --corner tt --samples 300 -j 6 | grep -E '^(offset|row)'; } | tee doc/runs/offset_300.txt

# trim codes that 3 sigma of the spread before trim needs at each corner, from the tc runs of the
# last signoff run (or RUN=folder) and the 300-sample record, results in doc/runs
RUN ?= build/signoff/bandgap
trim-yield:
	python3 scripts/trim_yield.py $(RUN) doc/runs/offset_300.txt doc/runs/trim_yield.txt

# trimmed box coefficient at tt with one block's mismatch at a time, results in doc/runs
F3_SAMPLES := 10
f3: netlist layout extract
	python3 scripts/f3_attribution.py $(F3_SAMPLES) doc/runs/f3_attribution.txt

# model at tt: trimmed box over mismatch draws beside tc's 20 samples, and output noise, results in doc/runs
MODEL_BLOCK_SAMPLES := 10
MODEL_DRAWS := 1000
model-records: netlist layout extract
	python3 scripts/model_records.py $(MODEL_BLOCK_SAMPLES) $(MODEL_DRAWS) doc/runs/model_records.txt

clean:
	rm -rf build
