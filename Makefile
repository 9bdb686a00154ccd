PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIG = signoff/tuprise.toml
CONFIGS = $(CONFIG) signoff/bangbang.toml

.PHONY: test unit signoff step model averaged-model plots figures efficiency-sweep half-unit-model layout extraction picture

# The whole check: measurement library tests, then the sign-off runs, the open items and the CPU log.
# Both configurations simulate the drawn bang-bang block, so its merged extraction is built first.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Each sign-off run is timed with its children by GNU time, and the total is printed in CPU-minutes. It gates
# nothing, because CPU seconds follow the machine, but an unread timing fails.
signoff: extraction
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	    /usr/bin/time -f "%U %S" -o build/cpu_$$(basename $$config .toml).txt $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== CPU seconds for each simulated microsecond"; $(PYTHON) -m tuprise.cpu build/signoff/tuprise/spec || status=1; \
	echo "== CPU-minutes of the sign-off runs, children included"; \
	$(PYTHON) -m tuprise.cpu --minutes $(foreach config,$(CONFIGS),build/cpu_$(basename $(notdir $(config))).txt) || status=1; \
	exit $$status

# The headline 0.6 to 2.2 V step at the typical corner. Every whole-loop deck simulates the drawn bang-bang block.
step: extraction
	$(SIGNOFF) sim $(CONFIG) step --corner tt

# The switching model against the transistors at tt, with its parameters from the block decks.
model: extraction
	$(SIGNOFF) sim $(CONFIG) model --corner tt

averaged-model:
	$(PYTHON) design/loop.py

plots:
	mkdir -p build/plots
	$(PYTHON) design/loop.py --plots build/plots

# Datasheet plots of the step, the sine, the trip samples and the model's two-tone run and loop gain, from the last
# signoff run, which RUN names (make figures RUN="sign-off run of 1234abc").
figures: model-binary
	test -n "$(RUN)"
	$(PYTHON) -m tuprise.figures --folder build/signoff/tuprise/spec --corner tt --out doc --run "$(RUN)"

# Efficiency against the output voltage at tt and fast_cold, ten steady runs of about 4 CPU-minutes each. signoff
# sim exits 1 where a point misses a row (0.6 V misses regulation and ripple), so the plot checks that every point
# gave its efficiency.
SWEEP = 0.6,1.0,1.4,1.8,2.2
comma := ,
efficiency-sweep: extraction
	test -n "$(RUN)"
	for corner in tt fast_cold; do \
	    $(SIGNOFF) sim $(CONFIG) steady --corner $$corner --at envelope=$(SWEEP) --out build/sweep_$$corner \
	        || echo "efficiency-sweep: a row missed or a run failed at $$corner"; \
	done
	$(PYTHON) -m tuprise.figures --out doc --run "$(RUN)" --points $(words $(subst $(comma), ,$(SWEEP))) \
	    --sweep tt build/sweep_tt/spec --sweep fast_cold build/sweep_fast_cold/spec

# The bang-bang block's GDS, from circuit/bangbang.sp. The old GDS goes first, so that a failed
# script cannot leave a stale one behind.
# IHP's PCell library writes preprocessed modules under a fixed name in the temporary folder and deletes them, so
# each KLayout run gets a folder of its own, and two builds at once (the faults' copies) cannot take each other's.
layout:
	mkdir -p build/layout build/tmp
	rm -f build/layout/bangbang.gds
	folder=$$(mktemp -d $(CURDIR)/build/tmp/klayout.XXXXXX) && \
	    TMPDIR=$$folder KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/bangbang.py && \
	    rm -rf $$folder
	test -s build/layout/bangbang.gds

# Magic's extraction of the bang-bang block, then the same with its parallel fingers merged, which
# both configurations simulate. Old netlists go first, as with the GDS. Magic extracts with merged
# set to "", because signoff refuses a configuration whose merged netlist does not exist yet.
extraction: layout
	mkdir -p build/extracted
	rm -f build/extracted/bangbang.spice build/extracted/bangbang_merged.spice
	$(SIGNOFF) extract -D merged= signoff/bangbang.toml bangbang
	$(PYTHON) layout/merge.py build/extracted/bangbang.spice build/extracted/bangbang_merged.spice

picture: layout
	$(KLAYOUT) -zz -r layout/picture.py

# How the planted half-width unit moves the model's step rise at tt. The model bench runs on the project and on a
# copy of its tracked files with the fault's patch, each with its own drawing and extraction.
half-unit-model: extraction model-binary
	rm -rf build/half_unit build/half_unit_normal
	mkdir -p build/half_unit
	git ls-files -z | xargs -0 tar cf - | tar xf - -C build/half_unit
	cd build/half_unit && patch -p1 < tests/faults/bangbang_half_unit.patch && $(MAKE) extraction model-binary
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/half_unit_normal
	cd build/half_unit && $(SIGNOFF) sim $(CONFIG) model --corner tt --out build/faulted
	@for run in build/half_unit_normal build/half_unit/build/faulted; do \
	    echo "== $$run"; grep -E "^(bangbang_current_ma|model_rise_ns|transistor_rise_ns|rise_error_pct) =" \
	        $$run/spec/model/tt/command.log || exit 1; \
	done

# The real-number switching model, built by Verilator into build/model/modulator with plain -O2.
VERILATOR ?= verilator
.PHONY: model-binary
model-binary: build/model/modulator

build/model/modulator: model/modulator.sv model/harness.cpp
	mkdir -p build/model
	$(VERILATOR) --cc --exe --build -j 2 --top-module modulator --Mdir build/model/obj -o ../modulator \
	    -CFLAGS -O2 -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" model/modulator.sv model/harness.cpp

# Envelope bandwidth: the switching model on sine envelopes of 0.5 to 5 MHz at tt and slow_hot, with the parameters
# that the model bench takes from its block decks at each corner, beside the sine deck's 1 MHz figure of the last
# sign-off run. signoff sim exits 1 where the model bench misses a row, and its parameters are written before its
# transistor step, so the sweep goes on and fails only where a corner's parameter file is missing.
BANDWIDTH_CORNERS = tt slow_hot
.PHONY: bandwidth
bandwidth: extraction model-binary
	for corner in $(BANDWIDTH_CORNERS); do \
	    rm -rf build/bandwidth/$$corner; \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/bandwidth/$$corner \
	        || echo "bandwidth: the model bench missed a row or failed at $$corner"; \
	done
	$(PYTHON) -m tuprise.bandwidth --model build/model/modulator --values build/signoff/tuprise/spec/values.csv \
	    --out build/bandwidth/sweep \
	    $(foreach corner,$(BANDWIDTH_CORNERS),--params $(corner)=build/bandwidth/$(corner)/spec/model/$(corner)/model.params)
