# ============================================================================
# Makefile   set-up, build, unit tests and the main job
# ============================================================================
PACKAGES := cmake ninja-build g++ make pkg-config jq libcli11-dev nlohmann-json3-dev libfmt-dev libxxhash-dev libgtest-dev
BUILD    := build/cmake
TOOL     := $(BUILD)/bay-miller
WORKERS  ?= 2
CELLS    := tests/cases/drivers.txt
SAMPLE_CELLS := tests/cases/drivers_sample.txt
COMMITTED_CELLS := sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__a21oi_2
REFERENCE_CELLS := tests/cases/reference.txt
SHAPE_CELLS := tests/cases/three_state.txt
BUS_LENGTHS := 1500um
STUDY_LENGTHS := 500um 1000um 1500um 2200um 3000um
STUDY_RUNS := $(STUDY_LENGTHS:%=study-%)
STUDY_LIB ?= samples/lib
KIT_REFERENCE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib

.PHONY: all deps build test lib lib-drivers lib-sample lib-reference signoff map shape bus study $(STUDY_RUNS)

# Main job
all: signoff

deps:
	scripts/install-packages $(PACKAGES)
	scripts/check-tools

# CMake keeps the generator of an existing build folder, so a folder made for
# Unix Makefiles is removed before the Ninja configure
build: deps
	@grep -qs '^CMAKE_GENERATOR:INTERNAL=Ninja$$' $(BUILD)/CMakeCache.txt || rm -rf $(BUILD)
	cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j 2

# Unit tests
test: build
	ctest --test-dir $(BUILD) --output-on-failure --parallel 2

# Characterisation
lib: lib-drivers lib-reference

lib-drivers: build
	$(TOOL) char --cells $(CELLS) --corner tt_1v50_085C --out build/lib --jobs $(WORKERS)

# CI's fixed sample, one cell per code path, beside the committed files of
# the other two drivers, which lib-drivers regenerates
lib-sample: build
	$(TOOL) char --cells $(SAMPLE_CELLS) --corner tt_1v50_085C --out build/lib --jobs $(WORKERS)
	for cell in $(COMMITTED_CELLS); do \
		cp samples/lib/tt_1v50_085C/$$cell.lib build/lib/tt_1v50_085C/$$cell.lib || exit 1; \
		echo "lib-sample: $$cell.lib is the committed sample, not characterised in this run"; \
	done

lib-reference: build
	$(TOOL) char --cells $(REFERENCE_CELLS) --corner tt_100C_1v80 --out build/lib --jobs $(WORKERS)

# Sign-off; SIGNOFF OPEN exits 0 and leaves its rows in signoff/pending
signoff: lib
	signoff run signoff/reference.toml
	signoff run signoff/drivers.toml
	@echo "---- signoff/pending"
	@cat signoff/pending

# Yosys mapping of the bus driver onto the written cells
map: MAP_LIB ?= build/lib/tt_1v50_085C
map:
	scripts/map-design --design tests/cases/mapping/bus_driver.v --top bus_driver \
		--lib $(MAP_LIB) --cells $(CELLS) --out build/map

# ebufn_2 at the reference corner, outside the reference configuration's
# lib folder, with its disable tables beside the kit's
shape: build
	$(TOOL) char --cells $(SHAPE_CELLS) --corner tt_100C_1v80 --out build/shape --jobs $(WORKERS)
	scripts/disable-shape build/shape/tt_100C_1v80/sky130_fd_sc_hd__ebufn_2.report $(KIT_REFERENCE) \
		sky130_fd_sc_hd__ebufn_2

# Coupled met2 bus with the frozen switch factor, from layout to playback
bus: build
	for length in $(BUS_LENGTHS); do \
		$(TOOL) bus --layer met2 --bits 5 --length $$length --pitch min --driver sky130_fd_sc_hd__buf_8 \
			--load sky130_fd_sc_hd__nand3_1 --corner tt_1v50_085C --jobs $(WORKERS) || exit 1; \
	done

# Switch-factor study at the study lengths, outside CI; make -j5 study runs
# the lengths side by side. The committed samples serve the SPEF check.
study: $(STUDY_RUNS)
	$(TOOL) study --runs $(STUDY_LENGTHS:%=build/study/met2_5b_%_min_tt_1v50_085C_buf_8_nand3_1) --out build/study/study.txt

$(STUDY_RUNS): study-%: build
	$(TOOL) bus --layer met2 --bits 5 --length $* --pitch min --driver sky130_fd_sc_hd__buf_8 \
		--load sky130_fd_sc_hd__nand3_1 --corner tt_1v50_085C --jobs $(WORKERS) --out build/study \
		--lib $(STUDY_LIB) --study
