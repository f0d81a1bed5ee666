# UGLI flow: one worker per corner and cell, run with make -j

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk

KIT ?= sky130A
CORNER ?= tt_025C_1v80
CATALOGUE := $(shell sed -n 's/^\[\([a-z0-9_]*\)\]$$/\1/p' data/cells.toml)
CELLS ?= $(CATALOGUE)
BUILD ?= build
CACHE ?= $(BUILD)/cache
# nproc follows OMP_NUM_THREADS, which a caller may set to 1 for its own simulator
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
VIEW ?= extracted
PREFIX := sky130_fd_sc_hd__

# Corners whose data arcs are timed, on the committed index lists; CI's sample times tt_025C_1v80 alone
TIMED_CORNERS ?= tt_025C_1v80
INDEX_LISTS := data/index_lists.toml
TIMED := $(and $(filter extracted,$(VIEW)),$(filter $(CORNER),$(TIMED_CORNERS)))

# The grid refinement of the timed corners, whose points the index lists add to the kit's, and its workers' results
REFINEMENT := data/refinement.toml
REFINE_DIR := $(BUILD)/refine
REFINED := $(foreach corner,$(TIMED_CORNERS),$(foreach cell,$(CATALOGUE),$(REFINE_DIR)/$(corner)/$(cell).json))

# The bench reads data and deck templates of this copy of the project, also from a binary built elsewhere
export UGLI_ROOT := $(CURDIR)

# Compiled objects are cached in the build folder, so a copy of the project rebuilds only what its patch changed
export CCACHE_DIR := $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := true
LAUNCHER := $(if $(shell command -v ccache),-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)

comma := ,
empty :=
space := $(empty) $(empty)

# A run over fewer cells than the catalogue writes its merged results, library and report under the subset's
# name, the cells in the catalogue's order joined by '-', so it never replaces the whole library
ORDERED_CELLS := $(filter $(CELLS),$(CATALOGUE)) $(filter-out $(CATALOGUE),$(CELLS))
SUBSET := $(if $(filter-out $(CELLS),$(CATALOGUE))$(filter-out $(CATALOGUE),$(CELLS)),$(subst $(space),-,$(strip $(ORDERED_CELLS))))
SCOPE := $(if $(SUBSET),__subset_$(SUBSET))
SUBSET_DIR := $(if $(SUBSET),/subset)

# The plain view's outputs go to folders of their own, so they never pass for the released view's
VIEW_DIR := $(if $(filter extracted,$(VIEW)),,/$(VIEW))
CMAKE_DIR := $(BUILD)/cmake
BUILT_UGLI := $(CMAKE_DIR)/ugli
UGLI ?= $(BUILT_UGLI)
LIBRARY := $(BUILD)/lib$(VIEW_DIR)$(SUBSET_DIR)/ugli_sky130_fd_sc_hd__$(CORNER)$(SCOPE).lib
RESULTS := $(BUILD)/results$(VIEW_DIR)/$(CORNER)$(SCOPE).json
REPORT := $(BUILD)/reports$(VIEW_DIR)/$(CORNER)$(SCOPE).md
SHARDS := $(foreach cell,$(CELLS),$(BUILD)/results$(VIEW_DIR)/$(CORNER)/$(cell).json)
CELL_LIST := $(subst $(space),$(comma),$(strip $(CELLS)))
EXTRACTED := $(BUILD)/extracted
EXTRACTED_NETLISTS := $(foreach cell,$(CELLS),$(EXTRACTED)/$(PREFIX)$(cell).spice)
NETLISTS := $(if $(filter extracted,$(VIEW)),$(EXTRACTED_NETLISTS))

# The stack cells in the other view, printed beside this view's in the leakage split and the stack studies
STACK_CELLS := inv_1 nand2_1 nand3_1 nor4_1
OTHER_VIEW := $(if $(filter extracted,$(VIEW)),plain,extracted)
OTHER_DIR := $(if $(filter extracted,$(OTHER_VIEW)),,/$(OTHER_VIEW))
OTHER_SHARDS := $(foreach cell,$(STACK_CELLS),$(BUILD)/results$(OTHER_DIR)/$(CORNER)/$(cell).json)
OTHER_RESULTS := $(BUILD)/results$(OTHER_DIR)/$(CORNER)-stack.json

# Sweeps of the stacks' devices alone, for the stack studies
DEVICES := $(BUILD)/results/devices/$(CORNER).json

# What a worker's results depend on besides its netlist: the bench, the sources that turn ngspice output
# into a result, the deck templates, the catalogue, and a record of the corner's entry, model files, kit
# Liberty header and index lists that `ugli inputs` touches only when they change
MEASUREMENT_SOURCES := $(wildcard src/measure/* src/results/* src/ngspice/* src/deck/* decks/*) data/cells.toml data/kits.toml
INPUTS := $(BUILD)/inputs$(VIEW_DIR)/$(CORNER).txt
OTHER_INPUTS := $(BUILD)/inputs$(OTHER_DIR)/$(CORNER).txt
DEVICE_INPUTS := $(BUILD)/inputs/devices/$(CORNER).txt

# The independent checker and the tests run in a virtual environment of their own
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
KIT_LIBERTY := $(PDK_ROOT)/$(KIT)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(CORNER).lib
CHECK_REPORT := $(BUILD)/check/$(CORNER)$(SCOPE).md

.PHONY: all configure bench tool venv test extract corner recharacterise liberty report kit-median check \
  check-leakage map sample checked-report cache-benchmark index-lists refine jobs clean FORCE
.DELETE_ON_ERROR:

all: corner

# Configure the build folder once, and again from scratch when it was made for another copy of the project.
# cmake --build configures again by itself when a CMakeLists.txt changes.
configure:
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && \
	  ! grep -qxF 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $(CMAKE_DIR)/CMakeCache.txt; then \
	  echo "$(CMAKE_DIR) was configured for another source folder; configuring it again"; \
	  rm -rf $(CMAKE_DIR); \
	fi
	@if [ ! -f $(CMAKE_DIR)/CMakeCache.txt ]; then \
	  cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=RelWithDebInfo $(LAUNCHER); \
	fi

# Build the bench and its tests
bench: configure
	cmake --build $(CMAKE_DIR) -j $(JOBS)

# Build the bench alone, for the flow. make reads the binary's time again after the build, so the workers
# run again only when it was relinked.
# A bench built elsewhere (UGLI=...) is taken as it is.
tool: $(UGLI)

ifeq ($(UGLI),$(BUILT_UGLI))
$(UGLI): configure FORCE
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target ugli
endif

# Write the index lists of the data arcs from the kit's tt Liberty, with the points of the refinement
index-lists: tool
	$(UGLI) index-lists --kit $(KIT) --refinement $(REFINEMENT) --out $(INDEX_LISTS)

# Refine the index lists of every cell at each timed corner, one worker per cell, then merge the workers'
# results and write the index lists again. This is the full build's step, never CI's. A worker starts from
# the kit's lists, so it runs at every call and takes the points already simulated from the cache.
refine: tool
	$(MAKE) -j$(JOBS) $(REFINED)
	$(UGLI) refinement --out $(REFINEMENT) $(REFINED)
	$(MAKE) index-lists

define refine_worker
$(REFINE_DIR)/$(1)/%.json: $(EXTRACTED)/$(PREFIX)%.spice FORCE
	$(UGLI) refine --kit $(KIT) --corner $(1) --cell $$* --extracted $(EXTRACTED) --run-dir $(REFINE_DIR)/run/$(1)/$$* \
	  --cache $(CACHE) --index-lists $(INDEX_LISTS) --out $$@
endef
$(foreach corner,$(TIMED_CORNERS),$(eval $(call refine_worker,$(corner))))

# Extract each cell's layout in a run of its own with its own log folder, so that a bad cell fails alone
extract: $(NETLISTS)

$(EXTRACTED)/$(PREFIX)%.spice:
	signoff extract signoff/ugli.toml --out $(BUILD)/extract/$* --to $(EXTRACTED) $(PREFIX)$*

# Record the inputs of each kind of worker at the corner
$(INPUTS): $(UGLI) FORCE
	$(UGLI) inputs --kit $(KIT) --corner $(CORNER) --view $(VIEW) $(if $(TIMED),--timing --index-lists $(INDEX_LISTS)) \
	  --out $@

$(OTHER_INPUTS): $(UGLI) FORCE
	$(UGLI) inputs --kit $(KIT) --corner $(CORNER) --view $(OTHER_VIEW) --out $@

$(DEVICE_INPUTS): $(UGLI) FORCE
	$(UGLI) inputs --kit $(KIT) --corner $(CORNER) --out $@

# Characterise one cell in its own worker and session
$(BUILD)/results$(VIEW_DIR)/$(CORNER)/%.json: $(if $(NETLISTS),$(EXTRACTED)/$(PREFIX)%.spice) \
  $(if $(TIMED),$(INDEX_LISTS)) $(INPUTS) $(MEASUREMENT_SOURCES) $(UGLI)
	$(UGLI) characterise --kit $(KIT) --corner $(CORNER) --cell $* --view $(VIEW) --extracted $(EXTRACTED) \
	  --run-dir $(BUILD)/run$(VIEW_DIR)/$(CORNER)/$* --cache $(CACHE) --out $@ \
	  $(if $(TIMED),--timing --index-lists $(INDEX_LISTS))

$(BUILD)/results$(OTHER_DIR)/$(CORNER)/%.json: $(if $(filter extracted,$(OTHER_VIEW)),$(EXTRACTED)/$(PREFIX)%.spice) \
  $(OTHER_INPUTS) $(MEASUREMENT_SOURCES) $(UGLI)
	$(UGLI) characterise --kit $(KIT) --corner $(CORNER) --cell $* --view $(OTHER_VIEW) --extracted $(EXTRACTED) \
	  --run-dir $(BUILD)/run$(OTHER_DIR)/$(CORNER)/$* --cache $(CACHE) --out $@

$(OTHER_RESULTS): $(OTHER_SHARDS) $(UGLI)
	$(UGLI) merge --out $@ $(OTHER_SHARDS)

$(DEVICES): $(DEVICE_INPUTS) $(MEASUREMENT_SOURCES) $(UGLI)
	$(UGLI) devices --kit $(KIT) --corner $(CORNER) --run-dir $(BUILD)/run/devices/$(CORNER) --cache $(CACHE) --out $@

$(RESULTS): $(SHARDS) $(UGLI)
	$(UGLI) merge --out $@ $(SHARDS)

# Write the library, and the report only after it, so that a failed library leaves the report as it was
SCOPE_OPTIONS := --kit $(KIT) --corner $(CORNER) --view $(VIEW) --cells $(CELL_LIST) $(if $(SUBSET),--subset $(SUBSET))

$(LIBRARY): $(RESULTS) $(INPUTS) signoff/pending $(UGLI)
	$(UGLI) liberty $(SCOPE_OPTIONS) --results $(RESULTS) --pending signoff/pending --out $@

$(REPORT): $(LIBRARY) $(RESULTS) $(OTHER_RESULTS) $(DEVICES) signoff/pending $(UGLI)
	$(UGLI) report $(SCOPE_OPTIONS) --library $(LIBRARY) --results $(RESULTS) --compare $(OTHER_RESULTS) \
	  --devices $(DEVICES) --pending signoff/pending --out $@

liberty: $(LIBRARY)

report: $(REPORT)

corner: liberty report

# Print the worker command lines of the corner, for a cluster
jobs: tool
	$(UGLI) jobs --kit $(KIT) --corner $(CORNER) --cells $(CELL_LIST) --view $(VIEW) --build $(BUILD) --cache $(CACHE) \
	  $(if $(TIMED),--timing --index-lists $(INDEX_LISTS))

# Compare the corner's tables with the kit's through the sign-off's reference check, and write the report
# with its median. The command reads every corner of signoff/ugli.toml, so each one's library must exist.
SIGNOFF_DIR := $(BUILD)/signoff/ugli
kit-median: liberty report
	$(if $(TIMED),,$(error $(CORNER) is not timed, so it has no tables to compare))
	$(if $(SUBSET),$(error signoff reads the whole library of each corner; run kit-median without CELLS))
	signoff run signoff/ugli.toml --only reference
	$(UGLI) report $(SCOPE_OPTIONS) --library $(LIBRARY) --results $(RESULTS) --compare $(OTHER_RESULTS) \
	  --devices $(DEVICES) --signoff $(SIGNOFF_DIR) --pending signoff/pending --out $(REPORT)

# Characterise the released view of a corner again, keeping the cache, and write its library
recharacterise:
	rm -rf $(BUILD)/results/$(CORNER) $(RESULTS) $(LIBRARY)
	$(MAKE) -j$(JOBS) liberty

# Check the corner's library and report with fresh ngspice runs, and its leakage against the kit's
# A corner that is not timed has no tables for the checker to simulate
CHECKS := leakage,capacitance,shipped$(if $(TIMED),$(comma)timing)
CHECKER = $(PYTHON) check/ugli-check corner --lib $(LIBRARY) --report $(REPORT) --extracted $(EXTRACTED) \
  --kit-lib $(KIT_LIBERTY) --pending signoff/pending --jobs $(JOBS)

check: | venv
	mkdir -p $(dir $(CHECK_REPORT))
	$(CHECKER) --only $(CHECKS) $(if $(TIMED),--unseen tests/cases/unseen/points.toml tests/cases/unseen/between.toml --json $(CHECK_REPORT:.md=.json)) \
	  --out $(CHECK_REPORT) 2>&1 | tee $(CHECK_REPORT:.md=.log); exit $${PIPESTATUS[0]}

# Check the leakage of the corner's report and library alone, of the cells in CHECK_CELLS where it is given
check-leakage: | venv
	mkdir -p $(dir $(CHECK_REPORT))
	$(CHECKER) --only leakage $(if $(CHECK_CELLS),--cells $(CHECK_CELLS)) --out $(CHECK_REPORT:.md=-leakage.md)

# Map the test design with every written and committed library
map:
	mkdir -p $(BUILD)/synth
	synth/map.sh $(wildcard $(BUILD)/lib/*.lib) $(wildcard lib/*.lib) 2>&1 | tee $(BUILD)/synth/map.log; \
	  exit $${PIPESTATUS[0]}

# Copy the corner's library, report and check report to the committed samples; a timed corner's report
# carries the median against the kit's tables
sample: corner
	$(if $(VIEW_DIR),$(error the committed samples are of the released view; run make sample with VIEW=extracted))
	$(if $(SUBSET),$(error the committed samples hold the whole catalogue; run make sample without CELLS))
	$(if $(TIMED),$(MAKE) kit-median)
	$(MAKE) check
	$(if $(TIMED),$(MAKE) paths)
	$(if $(TIMED),$(MAKE) checked-report)
	mkdir -p lib reports
	cp $(LIBRARY) lib/
	cp $(REPORT) reports/
	cp $(CHECK_REPORT) reports/check_$(CORNER).md
	$(if $(TIMED),cp $(PATHS_REPORT).md reports/paths_$(CORNER).md)

# Write a timed corner's report again with the median against the kit's tables, the checker's errors against
# fresh runs and the timed paths, from the outputs of make kit-median, check and paths
checked-report:
	$(UGLI) report $(SCOPE_OPTIONS) --library $(LIBRARY) --results $(RESULTS) --compare $(OTHER_RESULTS) \
	  --devices $(DEVICES) --signoff $(SIGNOFF_DIR) --check $(CHECK_REPORT:.md=.json) --paths $(PATHS_REPORT).json \
	  --pending signoff/pending --out $(REPORT)

# Time cold and warm runs of the CI sample, each against a cache of the benchmark's own
cache-benchmark:
	CORNERS="$(CORNERS)" RUNS="$(RUNS)" JOBS=$(JOBS) BUILD=$(BUILD) tools/cache_benchmark.sh

$(VENV)/ready: check/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r check/requirements.txt
	touch $@

venv: $(VENV)/ready

test: bench venv
	cd $(CMAKE_DIR) && ctest --output-on-failure -j $(JOBS)
	UGLI_CMAKE_DIR=$(abspath $(CMAKE_DIR)) $(PYTHON) -m pytest -v check/tests tests/synth tests/flow tests/tools

clean:
	rm -rf $(BUILD)/results $(BUILD)/lib $(BUILD)/reports $(BUILD)/run

# Time the listed paths of the test design with OpenSTA and ngspice, on the corner's library and the gate
# netlist that Yosys maps from it
PATHS_NETLIST := $(BUILD)/paths/$(notdir $(LIBRARY:.lib=.v))
PATHS_REPORT := $(BUILD)/check/paths_$(CORNER)

.PHONY: paths
paths: | venv
	$(if $(TIMED),,$(error $(CORNER) is not timed, so its library has no tables to time the paths with))
	synth/map.sh --netlist $(BUILD)/paths $(LIBRARY)
	mkdir -p $(BUILD)/check
	$(PYTHON) check/ugli-check paths --lib $(LIBRARY) --netlist $(PATHS_NETLIST) --extracted $(EXTRACTED) \
	  --paths tests/cases/paths/paths.toml --pending signoff/pending --out $(PATHS_REPORT).md --json $(PATHS_REPORT).json \
	  --jobs $(JOBS) 2>&1 | tee $(PATHS_REPORT).log; exit $${PIPESTATUS[0]}
