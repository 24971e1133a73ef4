VERILATOR ?= verilator
YOSYS ?= yosys
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 2

BUILD := build
ROOT := $(CURDIR)

RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_MODULES := $(basename $(notdir $(RTL_SOURCES)))

COSIM := loop_mash divider_seq
COSIM_LIBS := $(COSIM:%=$(BUILD)/cosim/%.so)

RTL_TEST_NAMES := mash spread regs ctrl
RTL_TESTS := $(RTL_TEST_NAMES:%=$(BUILD)/rtl/%_tb)
RTL_TEST_MAIN := tests/rtl/main.cpp
RESET_TEST := $(BUILD)/rtl/reset_tb.vvp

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

LOGIC_BENCH := $(BUILD)/logic/logic_bench
LOGIC_TOP := $(BUILD)/logic/bench_top
LOGIC_SOURCES := benches/logic/main.cpp benches/logic/harness.cpp
LOGIC_PARAMETERS := tests/cases/model_tt.json
ACTIVITY_TB := $(BUILD)/logic/activity_tb.vvp
CELL_MODELS := $(wildcard $(FLOW_HOME)/platforms/asap7/verilog/stdcell/asap7sc7p5t_*_RVT_TT_*.v)

# ASAP7 standard cells, RVT, typical corner
LIBERTY_DIR ?= $(FLOW_HOME)/platforms/asap7/lib/NLDM
LIBERTY_NAMES := asap7sc7p5t_AO_RVT_TT_nldm_211120 asap7sc7p5t_INVBUF_RVT_TT_nldm_220122 \
	asap7sc7p5t_OA_RVT_TT_nldm_211120 asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120 \
	asap7sc7p5t_SEQ_RVT_TT_nldm_220123
LIBERTY := $(LIBERTY_NAMES:%=$(BUILD)/lib/%.lib)
LIBERTY_ARGS := $(LIBERTY:%=-liberty %)
DONT_USE_ARGS := -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*
SYNTH := $(BUILD)/synth

.PHONY: all lint synth flow model test-rtl reset-test test-model test-python logic-build logic-bench test-logic check plots model-case crossings wire2 clean

all: $(RTL_TESTS) $(COSIM_LIBS) synth $(MODEL) logic-build $(ACTIVITY_TB)

# rtl lint, every module as top
lint:
	@for module in $(RTL_MODULES); do \
		$(VERILATOR) --lint-only --quiet -Wall --top-module $$module $(RTL_SOURCES) || exit 1; \
	done
	@echo "lint: $(words $(RTL_MODULES)) modules, no warnings"

# rtl testbenches
# --x-initial-edge lets a reset held from time zero act on the divided domain
# before tc has moved, as it does in an event-driven simulator.
$(BUILD)/rtl/%_tb: tests/rtl/%_tb.sv $(RTL_SOURCES) $(RTL_TEST_MAIN)
	@mkdir -p $(BUILD)/rtl/$*
	$(VERILATOR) --cc --exe --build --timing --x-initial-edge -j $(JOBS) -O3 -Wno-fatal \
		--top-module $*_tb --prefix Vtestbench -Mdir $(BUILD)/rtl/$* -o $(ROOT)/$@ \
		$< $(RTL_SOURCES) $(ROOT)/$(RTL_TEST_MAIN) > $(BUILD)/rtl/$*.build.log 2>&1 || \
		{ cat $(BUILD)/rtl/$*.build.log; exit 1; }

# A testbench that ends without its summary line counts as a failure.
test-rtl: $(RTL_TESTS)
	@passed=0; failed=0; status=0; \
	for test in $(RTL_TESTS); do \
		name=$$(basename $$test); \
		$$test > $$test.log 2>&1; code=$$?; \
		grep '^FAIL' $$test.log; \
		line=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $$test.log | tail -n 1); \
		if [ -z "$$line" ]; then \
			echo "$$name: no summary, exit code $$code"; \
			failed=$$((failed + 1)); status=1; continue; \
		fi; \
		echo "$$name: $$line"; \
		count=$${line%% passed*}; passed=$$((passed + count)); \
		count=$${line#*, }; count=$${count%% failed}; failed=$$((failed + count)); \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "rtl tests: $$passed passed, $$failed failed"; \
	exit $$status

# Icarus reset test with tc held still
$(RESET_TEST): tests/rtl/reset_tb.sv $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s reset_tb $^

reset-test: $(RESET_TEST)
	$(VVP) -n $(RESET_TEST)

# synthesis of ilona_ctrl
$(BUILD)/lib/%.lib:
	@mkdir -p $(dir $@)
	@if [ -f $(LIBERTY_DIR)/$*.lib.gz ]; then gunzip -c $(LIBERTY_DIR)/$*.lib.gz > $@.part; \
	elif [ -f $(LIBERTY_DIR)/$*.lib ]; then cp $(LIBERTY_DIR)/$*.lib $@.part; \
	else echo "no Liberty file $*.lib in $(LIBERTY_DIR)"; exit 1; fi
	@mv $@.part $@

# abc keeps its scratch files under TMPDIR
$(SYNTH)/ilona_ctrl_area.txt: $(RTL_SOURCES) $(LIBERTY)
	@mkdir -p $(SYNTH) $(BUILD)/tmp
	TMPDIR=$(abspath $(BUILD))/tmp $(YOSYS) -q -l $(SYNTH)/yosys.log -p " \
		$(foreach lib,$(LIBERTY),read_liberty -lib $(lib);) \
		read_slang $(RTL_SOURCES) --top ilona_ctrl; \
		hierarchy -check -top ilona_ctrl; \
		synth -flatten -top ilona_ctrl; \
		dfflibmap $(DONT_USE_ARGS) -liberty $(BUILD)/lib/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib; \
		abc $(DONT_USE_ARGS) $(LIBERTY_ARGS); \
		opt_clean -purge; \
		hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L; \
		check -assert; \
		select -assert-none t:DHL* t:DLL*; \
		tee -q -o $(SYNTH)/ilona_ctrl_stat.txt stat $(LIBERTY_ARGS); \
		write_verilog -noattr $(SYNTH)/ilona_ctrl.v"
	@area=$$(sed -n "s/^ *Chip area for module '.ilona_ctrl': *\([0-9.]*\).*/\1/p" \
		$(SYNTH)/ilona_ctrl_stat.txt); \
	test -n "$$area" || { echo "no cell area in $(SYNTH)/ilona_ctrl_stat.txt"; exit 1; }; \
	echo "cell_area_um2 = $$area" > $@

synth: $(SYNTH)/ilona_ctrl_area.txt
	@echo "ilona_ctrl, ASAP7 RVT cells at tt, Yosys: $$(cat $(SYNTH)/ilona_ctrl_area.txt)"

# stock OpenROAD flow of ilona_ctrl to a routed design, with its slack and violations
flow:
	NUM_CORES=$(JOBS) sh flow/run.sh $(BUILD)/flow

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
	@mkdir -p $(MODEL_LOGIC)
	$(VERILATOR) --cc --build -j $(JOBS) -O3 --x-initial-edge --top-module ilona_ctrl -Mdir $(MODEL_LOGIC) $(RTL_SOURCES)

$(BUILD)/model/controller.o: model/controller.cpp $(MODEL_HEADERS) $(MODEL_LOGIC)/libVilona_ctrl.a
	$(CXX) $(MODEL_FLAGS) -I$(MODEL_LOGIC) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd \
		-c $< -o $@

$(MODEL): $(MODEL_SOURCES:model/%.cpp=$(BUILD)/model/%.o) $(MODEL_ANALOG) $(MODEL_LOGIC)/libVilona_ctrl.a
	$(CXX) -o $@ $(filter %.o,$^) $(MODEL_ANALOG) $(MODEL_LOGIC)/libVilona_ctrl.a $(MODEL_LOGIC)/libverilated.a $(MODEL_LIBS)

$(MODEL_TEST): tests/model/test_model.cpp $(MODEL_ANALOG) $(MODEL_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_FLAGS) -o $@ $< $(MODEL_ANALOG) $(MODEL_LIBS)

test-model: $(MODEL_TEST) $(MODEL)
	$(MODEL_TEST) $(MODEL_CASE)

# logic bench: the Verilated controller closed around the model's analog blocks, and the reset test
$(LOGIC_TOP)/libVbench_top.a: benches/logic/bench_top.sv $(RTL_SOURCES)
	rm -rf $(LOGIC_TOP)
	@mkdir -p $(BUILD)/logic
	$(VERILATOR) --cc --build -j $(JOBS) -O3 --x-initial-edge --top-module bench_top -Mdir $(LOGIC_TOP) \
		$< $(RTL_SOURCES) > $(BUILD)/logic/bench_top.log 2>&1 || { cat $(BUILD)/logic/bench_top.log; exit 1; }

$(LOGIC_BENCH): $(LOGIC_SOURCES) benches/logic/harness.hpp $(MODEL_HEADERS) $(MODEL_ANALOG) $(LOGIC_TOP)/libVbench_top.a
	$(CXX) $(MODEL_FLAGS) -I$(LOGIC_TOP) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd \
		-o $@ $(LOGIC_SOURCES) $(LOGIC_TOP)/libVbench_top.a $(LOGIC_TOP)/libverilated.a $(MODEL_ANALOG) $(MODEL_LIBS)

logic-build: $(LOGIC_BENCH) $(RESET_TEST)

# gate-level replay of the synthesised ilona_ctrl on the platform's cell models, for the logic's power
# Icarus says "sorry" to the flops' edge-sensitive ifnone paths, whose delays are all zero, so only a failed
# build shows its log.
$(ACTIVITY_TB): benches/logic/activity_tb.v $(SYNTH)/ilona_ctrl_area.txt
	@test -n "$(CELL_MODELS)" || { echo "no ASAP7 cell models under $(FLOW_HOME)/platforms/asap7/verilog/stdcell"; exit 1; }
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s activity_tb $< $(SYNTH)/ilona_ctrl.v $(CELL_MODELS) > $(BUILD)/logic/activity_tb.log 2>&1 || \
		{ cat $(BUILD)/logic/activity_tb.log; exit 1; }

logic-bench: logic-build
	@VVP=$(VVP) sh benches/logic/run.sh $(LOGIC_BENCH) $(LOGIC_PARAMETERS) $(RESET_TEST)

$(BUILD)/logic/test_harness: tests/logic/test_harness.cpp benches/logic/harness.cpp benches/logic/harness.hpp \
		$(MODEL_HEADERS) $(MODEL_ANALOG) $(LOGIC_TOP)/libVbench_top.a
	$(CXX) $(MODEL_FLAGS) -Ibenches/logic -I$(LOGIC_TOP) -isystem $(VERILATOR_ROOT_DIR)/include \
		-isystem $(VERILATOR_ROOT_DIR)/include/vltstd -o $@ $< benches/logic/harness.cpp \
		$(LOGIC_TOP)/libVbench_top.a $(LOGIC_TOP)/libverilated.a $(MODEL_ANALOG) $(MODEL_LIBS)

test-logic: $(BUILD)/logic/test_harness logic-build
	$(BUILD)/logic/test_harness $(MODEL_CASE)
	@VVP=$(VVP) sh tests/logic/test_run.sh $(LOGIC_BENCH) $(MODEL_CASE) $(RESET_TEST)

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
check: all lint test-rtl reset-test test-model test-python test-logic
	$(SIGNOFF) run signoff/ilona.toml
	@echo "open items in signoff/pending:"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# the model's parameter file at tt, which the logic bench reads
# The bench fails when the model is not built, after it has written the file, so its exit code is
# ignored here and the copy checks that the file is whole.
model-case:
	-$(SIGNOFF) sim signoff/ilona.toml model --corner tt --out $(BUILD)/model-case
	$(PYTHON) benches/model.py --case $(BUILD)/model-case/spec/model/tt/model_params.json tests/cases/model_tt.json

# datasheet plots from the last sign-off run, or from signoff sim folders of the ring, loop and model benches:
# make plots RING_RUN=... LOOP_RUN=... MODEL_RUN=...
RUN ?= $(BUILD)/signoff/ilona
RING_RUN ?= $(RUN)
LOOP_RUN ?= $(RUN)
MODEL_RUN ?= $(RUN)

plots:
	$(PYTHON) tools/plots.py --ring $(RING_RUN) --loop $(LOOP_RUN) --model $(MODEL_RUN) doc/plots

# one signoff sim run kept in $@.part with its command, times, revision and exit status: $(call logged_sim,BENCH ARGS)
define logged_sim
	@echo "$(SIGNOFF) sim signoff/ilona.toml $(1)"
	@{ echo "command: $(SIGNOFF) sim signoff/ilona.toml $(1)"; \
		echo "started: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
		echo "revision: $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- cells benches model rtl signoff 2>/dev/null || echo ', with uncommitted changes')"; } > $@.part
	@status=0; $(SIGNOFF) sim signoff/ilona.toml $(1) >> $@.part 2>&1 || status=$$?; \
	echo "ended: $$(date -u '+%Y-%m-%d %H:%M UTC'), signoff sim exit status $$status" >> $@.part
endef

# crossings of the corners, outside CI: make -j2 crossings
CROSSINGS := ss_cold ff_hot ss_passives ff_passives
CROSSING_BENCHES := ring divider pump
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=$(BUILD)/crossings/$(bench)-%.txt))

# The pump also runs at tt with the hot, low-supply end, where its disabled state once failed to converge.
CROSSING_RUNS += $(BUILD)/crossings/pump-tt_hot.txt
crossing_tt_hot := --corner tt --at temp=100 --at vdd=0.665

crossing_ss_cold := --corner ss --at temp=-40
crossing_ff_hot := --corner ff --at temp=100 --at vdd=0.665
crossing_ss_passives := --corner ss --at rscale=0.8 --at cscale=0.8
crossing_ff_passives := --corner ff --at rscale=1.2 --at cscale=1.2

# No divider cell holds a resistor or capacitor of the passive spread, so its deck
# takes neither scale and these two crossings are its plain corners.
crossing_divider_ss_passives := --corner ss
crossing_divider_ff_passives := --corner ff

# The ring and divider wire loads are held at 1, because signoff sim would otherwise add a run
# with them doubled for the rows that set them.
crossing_wires_ring := --at wire_ring=1 --at wire_div=1
crossing_wires_divider := --at wire_ring=1 --at wire_div=1

crossing_bench = $(word 1,$(subst -, ,$*))
crossing_name = $(word 2,$(subst -, ,$*))
crossing_args = $(strip $(or $(crossing_$(crossing_bench)_$(crossing_name)),$(crossing_$(crossing_name))) $(crossing_wires_$(crossing_bench)))

$(CROSSINGS:%=$(BUILD)/crossings/ring-%.txt): benches/ring.sp benches/ring_post.py benches/measure_bands.py
$(CROSSINGS:%=$(BUILD)/crossings/divider-%.txt): benches/divider.sp benches/divider_post.py \
	benches/divider_seq.sv benches/measure_counts.py
$(CROSSINGS:%=$(BUILD)/crossings/pump-%.txt) $(BUILD)/crossings/pump-tt_hot.txt: benches/pump.sp

# Runs of one bench share signoff's run folder, which every run empties first,
# so they are chained and only different benches run side by side.
$(foreach bench,$(CROSSING_BENCHES),$(eval $(BUILD)/crossings/$(bench)-ff_hot.txt: | $(BUILD)/crossings/$(bench)-ss_cold.txt))
$(foreach bench,$(CROSSING_BENCHES),$(eval $(BUILD)/crossings/$(bench)-ss_passives.txt: | $(BUILD)/crossings/$(bench)-ff_hot.txt))
$(foreach bench,$(CROSSING_BENCHES),$(eval $(BUILD)/crossings/$(bench)-ff_passives.txt: | $(BUILD)/crossings/$(bench)-ss_passives.txt))
$(BUILD)/crossings/pump-tt_hot.txt: | $(BUILD)/crossings/pump-ff_passives.txt

# Every run keeps its output with signoff's exit status on the last line, so that a run whose
# rows could not all be judged stands out and is not run again by the next make.
$(BUILD)/crossings/%.txt: $(COSIM_LIBS) signoff/ilona.toml $(wildcard cells/*.spice)
	@mkdir -p $(dir $@)
	@rm -rf $(@:.txt=.run)
	$(call logged_sim,$(crossing_bench) $(crossing_args))
	@cp -r $(BUILD)/signoff/ilona.sim.$(crossing_bench)/spec/$(crossing_bench) $(@:.txt=.run)
	@mv $@.part $@

crossings: $(CROSSING_RUNS)
	@failed=$$(grep -L 'signoff sim exit status 0$$' $(CROSSING_RUNS)); \
	if [ -n "$$failed" ]; then echo "signoff sim exited non-zero in:"; echo "$$failed"; exit 1; fi
	@echo "crossing runs in $(BUILD)/crossings"

# ring, divider, loop and model with the ring and divider wire loads doubled, outside CI: make -j3 wire2
WIRE2_BENCHES := ring prescaler divider loop model
WIRE2_CORNERS := tt ss ff
WIRE2_RUNS := $(foreach bench,$(WIRE2_BENCHES),$(WIRE2_CORNERS:%=$(BUILD)/wire2/$(bench)-%.txt))
wire2_args = --corner $(word 2,$(subst -, ,$*)) --at wire_ring=2 --at wire_div=2 --out $(BUILD)/wire2/$*.out

# Each run has its own output folder, so runs of one bench can go side by side.
$(BUILD)/wire2/%.txt: $(COSIM_LIBS) $(MODEL) signoff/ilona.toml $(wildcard cells/*.spice) $(wildcard benches/*)
	@mkdir -p $(dir $@)
	@rm -rf $(@:.txt=.out)
	$(call logged_sim,$(word 1,$(subst -, ,$*)) $(wire2_args))
	@mv $@.part $@

wire2: $(WIRE2_RUNS)
	@failed=$$(grep -L 'signoff sim exit status 0$$' $(WIRE2_RUNS)); \
	if [ -n "$$failed" ]; then echo "signoff sim exited non-zero in:"; echo "$$failed"; exit 1; fi

clean:
	rm -rf $(BUILD)
