CORNER ?= tt
BUILD := build
MEASURE := $(BUILD)/measure

.PHONY: all measure test lane lane-standin signoff clean

all: measure

measure:
	cmake -S measure -B $(MEASURE) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(MEASURE) -j 4

# tests labelled miss are known failures: they run and print, and gate nothing (tests/misses.rst)
test: measure
	-ctest --test-dir $(MEASURE) -L miss
	python3 -m unittest discover -s tests -p 'test_*.py'
	for folder in benches/*/; do (cd $$folder && python3 -m unittest discover -p 'test_*.py') || exit 1; done
	ctest --test-dir $(MEASURE) -LE miss --output-on-failure
	$(MAKE) --no-print-directory model
	ctest --test-dir $(BUILD)/model --output-on-failure

# the whole lane on transistors at one corner, run by hand
lane: measure model
	python3 benches/lane/lane.py --corner $(CORNER) --dir $(BUILD)/lane/$(CORNER)

# the same bench with every assembly behavioural, for bring-up of the bench itself
lane-standin: measure model
	python3 benches/lane/lane.py --corner $(CORNER) --dir $(BUILD)/lane-standin/$(CORNER) \
		--standin tx_core,tx_line,tx_clock,rx_clock,rx_lane_clock,rx_lane_load,rx_data

# the model around the Verilated logic, its lane program and the logic bench; a build folder
# configured for another copy of the project (as a fault run makes) is built again from scratch
.PHONY: model
model:
	if [ -f $(BUILD)/model/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/model' $(BUILD)/model/CMakeCache.txt; then rm -rf $(BUILD)/model; fi
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/model -j 2

signoff: measure
	signoff run signoff/lane.toml

clean:
	rm -rf $(BUILD)

# both dies with every Verilator warning; a waiver in rtl/ carries its reason beside it
.PHONY: lint
lint:
	for top in die_a die_b; do verilator --lint-only -Wall rtl/*.sv --top-module $$top || exit 1; done
