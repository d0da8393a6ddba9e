BUILD := build/cmake
JOBS ?= 2

.PHONY: deps build bench test signoff

deps:
	scripts/install-deps.sh

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j$(JOBS)

# main job: benches of every configured net at tt, ss and ff, with the short reports
bench: build
	$(BUILD)/kaptra kit
	$(BUILD)/kaptra bench --report doc/results

test: build
	cd $(BUILD) && ctest --output-on-failure -j$(JOBS)
	$(MAKE) signoff

signoff:
	signoff run signoff/kaptra.toml
