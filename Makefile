# Pomrel: build, run and test
PYTHON ?= python3
CORNER ?= tt
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
TOOLS := build/tools
RTL := $(sort $(wildcard rtl/*.sv))
COSIM := build/cosim/pomrel_cosim.so
# ngspice's own glue between d_cosim and a Verilated model
SHIM := $(firstword $(wildcard /usr/local/share/ngspice/scripts/src /usr/share/ngspice/scripts/src))

.PHONY: all setup tools cosim model test run loop-transistors sizing crossing layout extract plot-layout plot-tuning clean

# Cores: signoff runs JOBS bench runs at once and counts one core for each, and the benches' further
# ngspice processes take the SLOTS left over (scripts/benchlib.py), so no more ngspice processes
# run at once than there are cores.
CORES := $(shell nproc)
SLOTS := $(shell slots=$$(( $(CORES) / 4 )); echo $$(( slots < 1 ? 1 : slots )))
JOBS := $(shell jobs=$$(( $(CORES) - $(SLOTS) )); echo $$(( jobs < 1 ? 1 : jobs )))
SLOT_FOLDER := build/slots

all: tools cosim model

# packages the build and plots use, installed where missing; a missing tool is named and stops the build
setup:
	PYTHON=$(PYTHON) bash scripts/setup.sh

# the logic for ngspice's d_cosim: Verilated with ngspice's shim, linked as a shared library
cosim: $(COSIM)

$(COSIM): $(RTL)
	test -n "$(SHIM)" || { echo "ngspice's verilator_shim.cpp was not found"; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && verilator --Mdir obj --prefix Vlng --cc --top-module pomrel_cosim $(addprefix ../../,$(RTL))
	cd build/cosim/obj && for port in IN:inputs OUT:outputs INOUT:inouts; do \
	  echo "/* generated from Vlng.h */" > $${port#*:}.h; \
	  sed -n "s/^ *VL_$${port%%:*}[0-9]*(&\([a-z_]*\),\([0-9]*\),\([0-9]*\));.*/VL_DATA(0,\1,\2,\3)/p" Vlng.h >> $${port#*:}.h; done
	cd build/cosim && verilator --Mdir obj --prefix Vlng --CFLAGS -fpic --CFLAGS -I$(SHIM) --cc --build --exe \
	  -j $$(nproc) --top-module pomrel_cosim $(SHIM)/verilator_main.cpp $(SHIM)/verilator_shim.cpp $(addprefix ../../,$(RTL)) > build.log
	g++ --shared build/cosim/obj/verilator_shim.o build/cosim/obj/verilated.o build/cosim/obj/verilated_threads.o \
	  build/cosim/obj/Vlng__ALL.a -pthread -o $@

# the event-driven loop model around the Verilated logic, used by the model and loop benches
model:
	cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release
	cmake --build build/model -j $$(nproc)

tools:
	cmake -S tools -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(TOOLS) -j $$(nproc)

# the drawn oscillator cell, from the kit's device generators. Magic exits 0 even where the
# script stops on an error, so the target looks for the script's closing lines and a new GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build/layout
	rm -f build/layout/osc_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core/osc_core.tcl < /dev/null > build/layout/osc_core.log 2>&1
	grep "^osc_core: Magic DRC" build/layout/osc_core.log
	test -s build/layout/osc_core.gds

# its extracted netlist (capacitance only), which every bench simulates in place of the schematic
extract: layout
	signoff extract signoff/osc_core.toml osc_core --to build/extracted
	test -s build/extracted/osc_core.spice

# its picture in plots/, read with KLayout's Python module
plot-layout: layout
	$(PYTHON) scripts/plot_layout.py build/layout/osc_core.gds plots/layout.png

# every band's usable range at each corner and temperature, from the tuning runs of the last
# sign-off (make test)
plot-tuning:
	$(PYTHON) scripts/plot_tuning.py build/signoff/pomrel/spec/tuning plots/tuning.png

# the tests: the tools' own and the Python benches' measurements, then the whole sign-off of every
# configuration in signoff/, then the list of what is open
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: setup
	$(MAKE) tools cosim model
	ctest --test-dir $(TOOLS) --output-on-failure
	for t in tests/*_test.py; do $(PYTHON) $$t || exit 1; done
	$(MAKE) extract
	rm -rf $(SLOT_FOLDER) && mkdir -p $(SLOT_FOLDER) && for k in $$(seq $(SLOTS)); do touch $(SLOT_FOLDER)/slot$$k; done
	echo "signoff: -j $(JOBS) on $(CORES) cores, $(SLOTS) slots for the benches' further ngspice processes"
	status=0; for config in $(CONFIGS); do POMREL_SLOTS=$(CURDIR)/$(SLOT_FOLDER) signoff run -j $(JOBS) $$config || status=1; done; \
	  echo "---- signoff/pending"; cat signoff/pending; exit $$status

# the main job: the loop at one corner in the two-run form (its own block runs, the model, the
# settling run, the step on its deck and ten cycles on transistors), its figures and its plot
run: setup
	$(MAKE) tools cosim model extract
	mkdir -p build/loop plots
	signoff sim signoff/pomrel.toml loop --corner $(CORNER) --out build/loop/$(CORNER) | tee build/loop/$(CORNER).txt
	$(PYTHON) scripts/plot_lock.py $$(dirname $$(find build/loop/$(CORNER) -name settle_b -type d | head -n 1)) \
	  plots/lock_$(CORNER).png --title "Pomrel loop, $(CORNER) (schematic and extracted cell, two-run form)"

# The whole-transistor runs, outside CI: the 1 ns step at N = 12 for 2 us and 1 us locked at
# 800 MHz, at one corner (about 25 core-minutes). The log in build/loop-transistors is what the
# README records.
loop-transistors: setup
	$(MAKE) tools cosim model extract
	mkdir -p build/loop-transistors
	POMREL_LOOP_RUNS=transistors signoff sim signoff/pomrel.toml loop --corner $(CORNER) \
	  --out build/loop-transistors/$(CORNER) 2>&1 | tee build/loop-transistors/$(CORNER).txt

# the sizing sweeps behind the device sizes
sizing:
	$(PYTHON) scripts/spice_at tt benches/sizing/gmid.sp --out build/sizing/gmid > /dev/null
	$(PYTHON) scripts/spice_at tt benches/sizing/inv_delay.sp --out build/sizing/inv_delay > /dev/null
	@echo "logs in build/sizing/*/run.log"

# the crossing corners, once outside CI: every block bench, the model and the loop's two-run form
# at each, one log a bench and corner in build/crossing. The mismatch samples are left out, since
# CI runs them at its own corners.
CROSSING_BENCHES ?= bias pfdcp outbuf tuning reg model loop
CROSSING_CORNERS ?= ss_xcold ff_xhot
crossing: setup
	$(MAKE) tools cosim model extract
	mkdir -p build/crossing
	failed=""; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  log=build/crossing/$$bench.$$corner.txt; \
	  signoff sim benches/crossing/crossing.toml $$bench --corner $$corner --samples 0 --out build/crossing/$$bench.$$corner \
	    > $$log 2>&1 || failed="$$failed $$bench@$$corner"; \
	  grep -E '^row ' $$log || failed="$$failed $$bench@$$corner(no-rows)"; done; done; \
	  if [ -n "$$failed" ]; then echo "crossing runs that failed:$$failed"; exit 1; fi

clean:
	rm -rf build
