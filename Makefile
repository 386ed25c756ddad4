# ============================================================================
# Makefile   set-up, build, unit tests and the main job
# ============================================================================
PACKAGES := cmake g++ make pkg-config libcli11-dev nlohmann-json3-dev libfmt-dev libxxhash-dev libgtest-dev
BUILD    := build/cmake
TOOL     := $(BUILD)/bay-miller
WORKERS  ?= 2
CELLS    := tests/cases/drivers.txt
REFERENCE_CELLS := tests/cases/reference.txt

.PHONY: all deps build test lib lib-drivers lib-reference signoff

# Main job
all: signoff

deps:
	scripts/install-packages $(PACKAGES)
	scripts/check-tools

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j 2

# Unit tests
test: build
	ctest --test-dir $(BUILD) --output-on-failure --parallel 2

# Characterisation
lib: lib-drivers lib-reference

lib-drivers: build
	$(TOOL) char --cells $(CELLS) --corner tt_1v50_085C --out build/lib --jobs $(WORKERS)

lib-reference: build
	$(TOOL) char --cells $(REFERENCE_CELLS) --corner tt_100C_1v80 --out build/lib --jobs $(WORKERS)

# Sign-off; SIGNOFF OPEN exits 0 and leaves its rows in signoff/pending
signoff: lib
	signoff run signoff/reference.toml
	signoff run signoff/drivers.toml
	@echo "---- signoff/pending"
	@cat signoff/pending
