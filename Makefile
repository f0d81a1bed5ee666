# UGLI flow: one worker per corner and cell, run with make -j

KIT ?= sky130A
CORNER ?= tt_025C_1v80
CELLS ?= nand3_1 nor4_1 a2111oi_0 einvp_1 ebufn_2 ebufn_8 inv_1 buf_1 nand2_1
BUILD ?= build
JOBS ?= $(shell nproc)

UGLI := $(BUILD)/cmake/ugli
LIBRARY := $(BUILD)/lib/ugli_sky130_fd_sc_hd__$(CORNER).lib
RESULTS := $(BUILD)/results/$(CORNER).json
SHARDS := $(foreach cell,$(CELLS),$(BUILD)/results/$(CORNER)/$(cell).json)
comma := ,
empty :=
space := $(empty) $(empty)
CELL_LIST := $(subst $(space),$(comma),$(strip $(CELLS)))

.PHONY: all bench test corner liberty report rewrite sample clean
.DELETE_ON_ERROR:

all: corner

# Build the bench
bench:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD)/cmake -j $(JOBS)

$(UGLI): bench

# Characterise one cell in its own worker and session
$(BUILD)/results/$(CORNER)/%.json: | bench
	$(UGLI) characterise --kit $(KIT) --corner $(CORNER) --cell $* \
	  --run-dir $(BUILD)/run/$(CORNER)/$* --cache $(BUILD)/cache --out $@

$(RESULTS): $(SHARDS)
	$(UGLI) merge --out $@ $^

liberty: $(RESULTS)
	$(UGLI) liberty --kit $(KIT) --results $(RESULTS) --cells $(CELL_LIST) \
	  --pending signoff/pending --out $(LIBRARY)

report: $(RESULTS)
	$(UGLI) report --results $(RESULTS) --out $(BUILD)/reports/$(CORNER).md

corner: liberty report

# Copy the corner's library and report to the committed samples
sample: corner
	mkdir -p lib reports
	cp $(LIBRARY) lib/
	cp $(BUILD)/reports/$(CORNER).md reports/

test: bench
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

clean:
	rm -rf $(BUILD)/results $(BUILD)/lib $(BUILD)/reports $(BUILD)/run

# Rebuild the bench and write the library again from the stored results, with no simulation
rewrite:
	cmake -S . -B $(BUILD)/rewrite -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD)/rewrite -j $(JOBS) --target ugli
	$(BUILD)/rewrite/ugli liberty --kit $(KIT) --results $(RESULTS) --cells $(CELL_LIST) \
	  --pending signoff/pending --out $(LIBRARY)
