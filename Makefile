# islandretentionram build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/islandretentionram.toml
DEV_CONFIG = benches/dev/dev.toml
GEN_CHECK = build/generated

.PHONY: all rtl test-rtl test demo generated check-generated pytest signoff pending dumps cpu-table clean

all: rtl

IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD = build/rtl
CTRL_SOURCES = rtl/drowsy_ctrl.sv

rtl: $(RTL_BUILD)/drowsy_ctrl_cosim.vvp $(RTL_BUILD)/tb_drowsy_ctrl.vvp

$(RTL_BUILD):
	mkdir -p $@

# Icarus image for d_cosim; the wrapper must come first so it is the top module
$(RTL_BUILD)/drowsy_ctrl_cosim.vvp: rtl/drowsy_ctrl_cosim.sv $(CTRL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(RTL_BUILD)/tb_drowsy_ctrl.vvp: rtl/tb_drowsy_ctrl.sv $(CTRL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

test-rtl: $(RTL_BUILD)/tb_drowsy_ctrl.vvp
	$(VVP) -n $<

# regenerate the typed-out netlists and decks
generated:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) benches/stimulus.py

# committed generated files must equal what their generators write
check-generated:
	rm -rf $(GEN_CHECK) && mkdir -p $(GEN_CHECK)/netlist $(GEN_CHECK)/benches
	$(PYTHON) scripts/gen_array.py --out $(GEN_CHECK)/netlist
	$(PYTHON) benches/stimulus.py --out $(GEN_CHECK)/benches
	for f in $(GEN_CHECK)/netlist/*.spice; do diff -q $$f netlist/$$(basename $$f); done
	for f in $(GEN_CHECK)/benches/*.sp; do diff -q $$f benches/$$(basename $$f); done
	@echo "generated files match their generators"

pytest:
	$(PYTHON) -m pytest -q measure

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: check-generated pytest test-rtl signoff pending

demo: rtl
	$(SIGNOFF) sim $(CONFIG) function --corner tt

dumps: rtl
	$(SIGNOFF) sim $(DEV_CONFIG) dumps --corner tt | tee doc/runs/dumps_tt.txt

clean:
	rm -rf build
