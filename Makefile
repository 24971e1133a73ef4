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

MODEL := $(BUILD)/model/ilona_model
MODEL_TEST := $(BUILD)/model/test_model
MODEL_ANALOG := $(BUILD)/model/libilona_analog.a
MODEL_LOGIC := $(BUILD)/model/ilona_ctrl
MODEL_ANALOG_SOURCES := model/params.cpp model/blocks.cpp model/noise.cpp model/linear.cpp model/loop.cpp model/measure.cpp
MODEL_SOURCES := model/controller.cpp model/tasks.cpp model/main.cpp
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_CASE := tests/cases/model_synthetic.json
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
MODEL_FLAGS := -std=c++17 -O2 -DNDEBUG -Wall -Wextra -I/usr/include/eigen3 -Imodel
MODEL_LIBS := -lfftw3 -lm -lpthread

.PHONY: all model test-rtl test-model test-python check plots clean

all: $(RTL_TEST) $(COSIM_LIBS) $(MODEL)

# rtl testbench
$(RTL_TEST): $(RTL_TEST_SOURCES) $(RTL_TEST_MAIN)
	@mkdir -p $(dir $@)
	$(VERILATOR) --cc --exe --build --timing -j $(JOBS) -O3 --top-module mash_tb \
		-Mdir $(BUILD)/rtl -o mash_tb $(RTL_TEST_SOURCES) $(ROOT)/$(RTL_TEST_MAIN)

test-rtl: $(RTL_TEST)
	$(RTL_TEST)

# loop model: the analog blocks as a library, linked by the model and by any bench that drives ilona_ctrl
model: $(MODEL)

$(BUILD)/model/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_FLAGS) -c $< -o $@

$(MODEL_ANALOG): $(MODEL_ANALOG_SOURCES:model/%.cpp=$(BUILD)/model/%.o)
	rm -f $@
	$(AR) rcs $@ $^

$(MODEL_LOGIC)/libVilona_ctrl.a: $(RTL_SOURCES)
	rm -rf $(MODEL_LOGIC)
	$(VERILATOR) --cc --build -j $(JOBS) -O3 --x-initial-edge --top-module ilona_ctrl -Mdir $(MODEL_LOGIC) $(RTL_SOURCES)

$(BUILD)/model/controller.o: model/controller.cpp $(MODEL_HEADERS) $(MODEL_LOGIC)/libVilona_ctrl.a
	$(CXX) $(MODEL_FLAGS) -I$(MODEL_LOGIC) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd \
		-c $< -o $@

$(MODEL): $(MODEL_SOURCES:model/%.cpp=$(BUILD)/model/%.o) $(MODEL_ANALOG) $(MODEL_LOGIC)/libVilona_ctrl.a
	$(CXX) -o $@ $(filter %.o,$^) $(MODEL_ANALOG) $(MODEL_LOGIC)/libVilona_ctrl.a $(MODEL_LOGIC)/libverilated.a $(MODEL_LIBS)

$(MODEL_TEST): tests/model/test_model.cpp $(MODEL_ANALOG) $(MODEL_HEADERS)
	$(CXX) $(MODEL_FLAGS) -o $@ $< $(MODEL_ANALOG) $(MODEL_LIBS)

test-model: $(MODEL_TEST)
	$(MODEL_TEST) $(MODEL_CASE)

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
check: all test-rtl test-model test-python
	$(SIGNOFF) run signoff/ilona.toml
	@echo "open items in signoff/pending:"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) tools/plots.py $(BUILD)/signoff/ilona doc/plots

clean:
	rm -rf $(BUILD)
