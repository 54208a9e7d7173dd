# Pomrel: build, run and test
PYTHON ?= python3
CORNER ?= tt
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
TOOLS := build/tools

.PHONY: all tools test run sizing clean

all: tools

tools:
	cmake -S tools -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(TOOLS) -j $$(nproc)

# the tests: the tools' own, then the whole sign-off, then the list of what is open
test: tools
	ctest --test-dir $(TOOLS) --output-on-failure
	signoff run signoff/pomrel.toml; status=$$?; echo "---- signoff/pending"; cat signoff/pending; exit $$status

# the main job: the transistor loop at one corner, its figures and its plot
run: tools
	mkdir -p build/loop plots
	$(PYTHON) scripts/loop_bench.py --corner $(CORNER) --out build/loop/$(CORNER) | tee build/loop/$(CORNER).txt
	$(PYTHON) scripts/plot_lock.py build/loop/$(CORNER) plots/lock_$(CORNER).png --title "Pomrel transistor loop, $(CORNER) (schematic)"

# the sizing sweeps behind the device sizes
sizing:
	$(PYTHON) scripts/spice_at tt benches/sizing/gmid.sp --out build/sizing/gmid > /dev/null
	$(PYTHON) scripts/spice_at tt benches/sizing/inv_delay.sp --out build/sizing/inv_delay > /dev/null
	@echo "logs in build/sizing/*/run.log"

clean:
	rm -rf build
