VERILATOR ?= verilator
NGSPICE ?= ngspice
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 2

BUILD := build
ROOT := $(CURDIR)

RTL_SOURCES := $(wildcard rtl/*.sv)

COSIM := loop_mash divider_seq
COSIM_LIBS := $(COSIM:%=$(BUILD)/cosim/%.so)

RTL_TEST := $(BUILD)/rtl/mash_tb
RTL_TEST_SOURCES := tests/rtl/mash_tb.sv rtl/ilona_mash3.sv rtl/ilona_divword.sv
RTL_TEST_MAIN := tests/rtl/mash_main.cpp

.PHONY: all test-rtl test-python check plots model-case clean

all: $(RTL_TEST) $(COSIM_LIBS)

# rtl testbench
$(RTL_TEST): $(RTL_TEST_SOURCES) $(RTL_TEST_MAIN)
	@mkdir -p $(dir $@)
	$(VERILATOR) --cc --exe --build --timing -j $(JOBS) -O3 --top-module mash_tb \
		-Mdir $(BUILD)/rtl -o mash_tb $(RTL_TEST_SOURCES) $(ROOT)/$(RTL_TEST_MAIN)

test-rtl: $(RTL_TEST)
	$(RTL_TEST)

# d_cosim libraries
# vlnggen names its library after a .v source only, so a .sv top comes out
# as a bare ".so" in the work folder and is renamed here. The script exits 0
# even when Verilator fails, so the library itself is the success test, and
# it runs the verilator found on PATH whatever VERILATOR says.
$(COSIM_LIBS): $(BUILD)/cosim/%.so: benches/%.sv $(RTL_SOURCES)
	rm -rf $(BUILD)/cosim/$*.work $@
	mkdir -p $(BUILD)/cosim/$*.work
	cd $(BUILD)/cosim/$*.work && $(NGSPICE) vlnggen -- --timing -j $(JOBS) \
		--timescale 1ps/1ps --top-module $* -y $(ROOT)/rtl +libext+.sv \
		$(ROOT)/$< < /dev/null > vlnggen.log 2>&1
	@test -f $(BUILD)/cosim/$*.work/.so || \
		{ cat $(BUILD)/cosim/$*.work/vlnggen.log; echo "vlnggen made no library for $*"; exit 1; }
	mv $(BUILD)/cosim/$*.work/.so $@

# measurement code
test-python:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# sign-off, then the open items
check: all test-rtl test-python
	$(SIGNOFF) run signoff/ilona.toml
	@echo "open items in signoff/pending:"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# the model's parameter file at tt, which the logic bench reads
# The bench fails when the model is not built, after it has written the file, so its exit code is
# ignored here and the copy checks that the file is whole.
model-case:
	-$(SIGNOFF) sim signoff/ilona.toml model --corner tt --out $(BUILD)/model-case
	$(PYTHON) benches/model.py --case $(BUILD)/model-case/spec/model/tt/model_params.json tests/cases/model_tt.json

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) tools/plots.py $(BUILD)/signoff/ilona doc/plots

clean:
	rm -rf $(BUILD)
