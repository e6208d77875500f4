# rovringclock build, tests and benches

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CORNER ?= tt
CONFIG := signoff/rovringclock.toml
BIN := build/bin

.PHONY: all tools test unit cli signoff loop osc bench loop-behaviour plots clean

all: tools

tools: $(BIN)/loopmeas

$(BIN)/loopmeas: tools/loopmeas.cpp tools/meas.cpp tools/meas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tools/loopmeas.cpp tools/meas.cpp

$(BIN)/test_meas: tests/test_meas.cpp tools/meas.cpp tools/meas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_meas.cpp tools/meas.cpp

# unit and command-line tests of the measurements
test: unit cli

unit: $(BIN)/test_meas
	$(BIN)/test_meas

cli: $(BIN)/loopmeas
	bash tests/test_cli.sh $(BIN)/loopmeas

# whole sign-off, every bench at every corner
signoff: tools
	signoff run $(CONFIG)

# closed transistor loop at one corner (the main job)
loop: tools
	signoff sim $(CONFIG) loop --corner $(CORNER)

osc: tools
	signoff sim $(CONFIG) osc --corner $(CORNER)

# one block deck, for example: make bench BENCH=cp_int CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# closed loop with behavioural blocks swapped in, for example:
# make loop-behaviour BEHAVIOURAL="ringosc pfd" CORNER=tt
loop-behaviour: tools
	bash bench/loop_behaviour.sh $(CORNER) $(BEHAVIOURAL)

plots:
	bash doc/plots/make_plots.sh

clean:
	rm -rf build
