# rovringclock build, tests and benches

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CORNER ?= tt
CONFIG := signoff/rovringclock.toml
BIN := build/bin

.PHONY: all tools test unit cli test-offset test-monitor test-datasheet test-flow test-jitter-bench test-devices test-cpu-table test-monitor-table test-nodeset signoff loop loop-tau osc model-bench drift jitter logic-bench bench loop-behaviour crossings plots clean

all: tools

tools: $(BIN)/loopmeas $(BIN)/params $(BIN)/trackmeas

$(BIN)/loopmeas: tools/loopmeas.cpp tools/meas.cpp tools/meas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tools/loopmeas.cpp tools/meas.cpp

$(BIN)/test_meas: tests/test_meas.cpp tests/checks.hpp tools/meas.cpp tools/meas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_meas.cpp tools/meas.cpp

# block measurements of the model bench and their tests
.PHONY: params test-params

params: $(BIN)/params

$(BIN)/params: tools/params.cpp tools/params.hpp tools/meas.cpp tools/meas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tools/params.cpp tools/meas.cpp

$(BIN)/test_params: tests/test_params.cpp tests/checks.hpp tools/params.cpp tools/params.hpp tools/meas.cpp tools/meas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -DPARAMS_LIBRARY -o $@ tests/test_params.cpp tools/params.cpp tools/meas.cpp

test-params: $(BIN)/test_params
	$(BIN)/test_params

# band tracking figures of the oscillator bench, and their tests
.PHONY: track test-track

track: $(BIN)/trackmeas

$(BIN)/trackmeas: tools/track.cpp tools/track.hpp tools/meas.cpp tools/meas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tools/track.cpp tools/meas.cpp

$(BIN)/test_track: tests/test_track.cpp tests/checks.hpp tools/track.cpp tools/track.hpp tools/meas.cpp tools/meas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -DTRACK_LIBRARY -o $@ tests/test_track.cpp tools/track.cpp tools/meas.cpp

test-track: $(BIN)/test_track $(BIN)/trackmeas
	$(BIN)/test_track
	bash tests/test_track_cli.sh $(BIN)/trackmeas

# ring phase noise by the impulse sensitivity function, and its tests
.PHONY: isf test-isf

isf: $(BIN)/isf

$(BIN)/isf: tools/isf.cpp tools/isf.hpp tools/meas.cpp tools/meas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tools/isf.cpp tools/meas.cpp

$(BIN)/test_isf: tests/test_isf.cpp tests/checks.hpp tools/isf.cpp tools/isf.hpp tools/meas.cpp tools/meas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -DISF_LIBRARY -o $@ tests/test_isf.cpp tools/isf.cpp tools/meas.cpp

test-isf: $(BIN)/test_isf
	$(BIN)/test_isf

# loop model around the Verilated controller, and its tests
.PHONY: model test-model

MODEL_OBJ := build/model/obj
MODEL_SOURCES := model/params.cpp model/blocks.cpp model/loop.cpp model/response.cpp model/analyses.cpp model/jitter.cpp
MODEL_HEADERS := $(wildcard model/*.hpp)
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)

model: $(BIN)/pllmodel

$(MODEL_OBJ)/libVpll_ctrl.a: $(wildcard rtl/*.sv)
	@mkdir -p $(MODEL_OBJ)
	verilator --cc --build --build-jobs 1 -O2 -Mdir $(MODEL_OBJ) --top-module pll_ctrl rtl/*.sv

$(BIN)/pllmodel: model/main.cpp model/controller.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) tools/meas.cpp tools/meas.hpp \
		$(MODEL_OBJ)/libVpll_ctrl.a
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -isystem $(MODEL_OBJ) -isystem $(VERILATOR_ROOT_DIR)/include \
		-isystem $(VERILATOR_ROOT_DIR)/include/vltstd -o $@ model/main.cpp model/controller.cpp $(MODEL_SOURCES) \
		tools/meas.cpp $(MODEL_OBJ)/libVpll_ctrl.a $(MODEL_OBJ)/libverilated.a -pthread

$(BIN)/test_model: tests/test_model.cpp tests/checks.hpp $(MODEL_SOURCES) $(MODEL_HEADERS) tools/meas.cpp tools/meas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_model.cpp $(MODEL_SOURCES) tools/meas.cpp

test-model: $(BIN)/test_model
	$(BIN)/test_model

# self-checking logic bench, the Verilated controller around the loop model
.PHONY: logic

LOGIC_OBJ := build/logic/obj
LOGIC_SOURCES := bench/logic/logic_bench.cpp model/controller.cpp model/params.cpp model/blocks.cpp model/loop.cpp

logic: $(BIN)/logic_bench

$(LOGIC_OBJ)/libVpll_ctrl.a: $(wildcard rtl/*.sv)
	@mkdir -p $(LOGIC_OBJ)
	verilator --cc --build --build-jobs 1 -O2 --x-initial unique -Mdir $(LOGIC_OBJ) --top-module pll_ctrl rtl/*.sv

$(BIN)/logic_bench: $(LOGIC_SOURCES) $(MODEL_HEADERS) $(LOGIC_OBJ)/libVpll_ctrl.a
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -isystem $(LOGIC_OBJ) -isystem $(VERILATOR_ROOT_DIR)/include \
		-isystem $(VERILATOR_ROOT_DIR)/include/vltstd -o $@ $(LOGIC_SOURCES) \
		$(LOGIC_OBJ)/libVpll_ctrl.a $(LOGIC_OBJ)/libverilated.a -pthread

# unit and command-line tests of the measurements and the model, and the controller's lint
test: unit cli test-params test-track test-isf test-model test-offset test-monitor test-datasheet test-flow test-jitter-bench test-devices test-cpu-table test-monitor-table test-nodeset rtl-lint

unit: $(BIN)/test_meas
	$(BIN)/test_meas

cli: $(BIN)/loopmeas
	bash tests/test_cli.sh $(BIN)/loopmeas

# the benches' operating points from a nodeset, on a resistor divider
test-nodeset:
	bash tests/test_nodeset.sh

# the offset bench's zero search on a synthetic detector
test-offset:
	bash tests/test_offset.sh

# the monitor bench's code sweep and log checks on a stand-in comparator
test-monitor:
	bash tests/test_monitor_rule.sh

test-datasheet:
	bash tests/test_datasheet.sh

test-flow:
	bash tests/test_flow.sh

test-jitter-bench:
	bash tests/test_jitter_bench.sh

# transistor counts, and bank_driver's budget of 180
test-devices:
	bash tests/test_devices.sh

# the CPU table of a sign-off run, on a made-up run folder
test-cpu-table:
	bash tests/test_cpu_table.sh

# the datasheet's monitor table of a sign-off run, on made-up run folders
test-monitor-table:
	bash tests/test_monitor_table.sh

# whole sign-off, every bench at every corner
signoff: tools layout
	signoff run signoff/ringosc.toml
	signoff run $(CONFIG)

# closed transistor loop at one corner (the main job); the bench's stages and the main run's
# simulated time are printed as they come
loop: tools layout
	bash bench/follow.sh build/signoff/$(basename $(notdir $(CONFIG))).sim.loop/spec/loop/$(CORNER)/command.log \
	  signoff sim $(CONFIG) loop --corner $(CORNER)

# the closed loop held at least 4 us after the step, with one exponential fitted to the
# phase error from LOOP_FIT_FROM_US after it and the model's slow time constant beside it,
# for example: make loop-tau CORNER=ss
loop-tau: tools layout
	LOOP_SETTLE_US=$${LOOP_SETTLE_US:-4} LOOP_FIT_FROM_US=$${LOOP_FIT_FROM_US:-1} \
	  bash bench/follow.sh build/signoff/$(basename $(notdir $(CONFIG))).sim.loop/spec/loop/$(CORNER)/command.log \
	  signoff sim $(CONFIG) loop --corner $(CORNER)

osc: tools layout
	signoff sim $(CONFIG) osc --corner $(CORNER)

# loop model at one corner: bandwidth, peaking and lock time, then the drift case
model-bench: tools layout
	signoff sim $(CONFIG) model --corner $(CORNER)

drift: tools layout
	signoff sim $(CONFIG) drift --corner $(CORNER)

# jitter estimate at one corner, for example: make jitter CORNER=ss
jitter: tools layout
	signoff sim $(CONFIG) jitter --corner $(CORNER)

logic-bench:
	signoff sim $(CONFIG) logic

# one block deck, for example: make bench BENCH=cp_int CORNER=ss
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every block's deck at the crossings of supply, temperature and passives, into doc/crossings.md
crossings: tools layout
	bash bench/crossings.sh

# closed loop with behavioural blocks swapped in, for example:
# make loop-behaviour BEHAVIOURAL="ringosc pfd" CORNER=tt
loop-behaviour: tools
	bash bench/loop_behaviour.sh $(CORNER) $(BEHAVIOURAL)

# controller: lint (any warning fails) and the Icarus reset test
.PHONY: rtl-lint reset

rtl-lint:
	verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv

reset:
	bash bench/reset.sh

# controller through the stock OpenROAD flow: slack at the slow and fast corners, routing violations
.PHONY: flow

flow:
	bash flow/run.sh

plots:
	bash doc/plots/make_plots.sh

# drawn oscillator core
.PHONY: layout

layout:
	@mkdir -p build/gds
	python3 layout/ringosc.py build/gds/ringosc.gds

clean:
	rm -rf build
