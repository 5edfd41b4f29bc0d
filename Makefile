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

# committed figures from the lane's run folders at tt and ss_cold, which make lane leaves in RUN/tt and
# RUN/ss_cold (LANE_TT and LANE_SS_COLD can point elsewhere, for example at a CI run's folders). RUN_NAME
# names the run in every caption. CI draws nothing, so matplotlib is installed here when it is missing.
RUN ?= $(BUILD)/lane
LANE_TT ?= $(RUN)/tt
LANE_SS_COLD ?= $(RUN)/ss_cold
.PHONY: plots
plots:
	@test -n "$(RUN_NAME)" || { echo 'plots: name the run in RUN_NAME, for example RUN_NAME="CI run of commit 2bf6bb3"'; exit 1; }
	for file in $(LANE_TT)/training.csv $(foreach folder,$(LANE_TT) $(LANE_SS_COLD),$(addprefix $(folder)/,wave.txt codes.json figures.json eye_window.json)); do \
		test -f $$file || { echo "plots: $$file is missing"; exit 1; }; done
	python3 -c 'import matplotlib, PIL' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 channel/plot_loss.py --dir $(BUILD)/plots/channel
	python3 benches/lane/plot_eye.py $(LANE_TT) tt doc/lane_eye_tt.png --run "$(RUN_NAME)"
	python3 benches/lane/plot_eye.py $(LANE_SS_COLD) ss_cold doc/lane_eye_ss_cold.png --run "$(RUN_NAME)"
	python3 benches/lane/plot_training.py $(LANE_TT)/training.csv tt doc/training_tt.png --run "$(RUN_NAME)"
