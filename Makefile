BUILD := build/cmake
JOBS ?= 2

.PHONY: deps build bench reports segments sweep study benchmark test signoff

deps:
	scripts/install-deps.sh

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j$(JOBS)

# main job: benches of every configured net at tt, ss and ff, results under build/results
bench: build
	$(BUILD)/kaptra kit
	$(BUILD)/kaptra bench

# the committed reports of doc/results, rewritten only on purpose
reports: build
	$(BUILD)/kaptra bench --report doc/results

# the committed record of the segment counts in config/nets.toml
segments: build
	scripts/segments-record.sh $(BUILD)/kaptra doc/results/segments.md

# the surrogate study's direct sweep (outside CI), results under build/sweep: the first two nets at tt
# and ss over the whole grid, the other nets at tt at their reduced pairs
SWEEP_WORKERS ?= 6
OTHER_NETS := clk_icg_mixed q_dffl q_dhl q_sdfh q_asr rst_asr
sweep: build
	$(BUILD)/kaptra kit
	$(BUILD)/kaptra sweep --workers $(SWEEP_WORKERS)
	$(BUILD)/kaptra sweep $(foreach net,$(OTHER_NETS),--net $(net)) --corner tt --workers $(SWEEP_WORKERS)

# the study's committed figures from the sweep under build/sweep: doc/surrogate/ and doc/surrogate.rst,
# and the core's scores at 20 ps with the drivers characterised at 10, 40 and 80 ps only
study: build
	scripts/study-record.sh $(BUILD)/kaptra $(SWEEP_WORKERS)
	scripts/slew-blend-record.sh $(BUILD)/kaptra $(SWEEP_WORKERS)

# one evaluation of each basis against one ngspice run, and runs per arc against the sweep's
benchmark: build
	$(BUILD)/kaptra benchmark --net clk_icg --corner tt

# ctest, the driver arcs against the kit's tables at every corner (median gate), then signoff
test: build
	cd $(BUILD) && ctest --output-on-failure -j$(JOBS)
	$(BUILD)/kaptra kit-tables
	$(MAKE) signoff

signoff:
	signoff run signoff/kaptra.toml
