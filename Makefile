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

# the whole lane on transistors at one corner, run by hand
lane: measure
	python3 benches/lane/lane.py --corner $(CORNER) --dir $(BUILD)/lane/$(CORNER)

# the same bench with every assembly behavioural, for bring-up of the bench itself
lane-standin: measure
	python3 benches/lane/lane.py --corner $(CORNER) --dir $(BUILD)/lane-standin/$(CORNER) \
		--standin tx_core,tx_line,tx_clock,rx_clock,rx_lane_clock,rx_lane_load,rx_data

signoff: measure
	signoff run signoff/lane.toml

clean:
	rm -rf $(BUILD)
