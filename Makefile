# fawave top level: `make lib` characterises and merges, `make check` is the test command

SET ?= ci
CELLS_ci := xnor2_1 nand2_8 einvp_2 inv_1 buf_1
CELLS_full := a21oi_1 mux2i_1 xnor2_1 nand2_8 o22ai_2 einvp_2 inv_1 buf_1
CELLS := $(CELLS_$(SET))
CORNERS := tt_025C_1v80 tt_100C_1v80
LIBRARIES := sky130_fd_sc_hd sky130_fd_sc_hdll
JOBS ?= $(shell nproc)
CHAR_FLAGS ?=
BUILD := build
FAWAVE := $(BUILD)/fawave

comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: all build extract char lib merge test mapping signoff pending check bench clean

all: lib

# Every compile goes through ccache, kept in build/ccache with paths taken relative to the project,
# so that a copy of the project (a planted fault's) compiles only the files its patch touches.
# ccache hashes the locale, so both builds set it rather than take the caller's.
CCACHE_ENV := CCACHE_DIR=$(CURDIR)/$(BUILD)/ccache CCACHE_BASEDIR=$(CURDIR) CCACHE_NOHASHDIR=1 LANG=C LC_ALL=C LC_CTYPE=C LC_MESSAGES=C

build:
	@tools/packages.sh
	$(CCACHE_ENV) cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache
	$(CCACHE_ENV) cmake --build $(BUILD) -j $(JOBS)

extract:
	extract/run.sh hd $(CELLS)
	extract/run.sh hdll $(CELLS)

# char replaces the per-cell files of the cells and corners it runs and their entries in
# build/char/report.CORNER.json, and removes the earlier file of a cell it leaves out; every other
# cell's and corner's files stay. CHAR_FLAGS=--fresh simulates every session again instead of
# reading build/cache. char exits 1 when it leaves a cell out; LISTED_IN=signoff/pending accepts
# that only where every left-out cell of the set stands in that list with its measured error.
LISTED_IN ?=
char:
	status=0; $(FAWAVE) char --pairs cells/pairs.txt --cells $(subst $(space),$(comma),$(CELLS)) \
	  $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS) $(CHAR_FLAGS) || status=$$?; \
	if [ $$status -eq 1 ] && [ -n "$(LISTED_IN)" ]; then \
	  $(FAWAVE) left-out --pending $(LISTED_IN) --cells $(subst $(space),$(comma),$(CELLS)) \
	    $(addprefix $(BUILD)/char/report.,$(addsuffix .json,$(CORNERS))); \
	else exit $$status; fi

# exactly the cells of the set, less those that char's report lists as left out; a missing file fails
merge:
	@for library in $(LIBRARIES); do for corner in $(CORNERS); do \
	  $(FAWAVE) merge $(foreach cell,$(CELLS),lib/$$library/$$corner/$${library}__$(cell).lib) \
	    --char-report $(BUILD)/char/report.$$corner.json -o lib/$${library}__$$corner.lib || exit 1; \
	done; done

lib: build extract
	$(MAKE) --no-print-directory char
	$(MAKE) --no-print-directory merge

test: build
	cd $(BUILD) && ctest --output-on-failure
	tests/mapping_test.sh

mapping:
	sta/check_libs.sh lib $(BUILD)/mapping

signoff:
	signoff run signoff/hd.toml -D set=$(SET)
	signoff run signoff/hdll.toml -D set=$(SET)

bench: build
	$(BUILD)/fawave_bench

pending:
	@echo "signoff/pending:"; cat signoff/pending

check:
	tests/check.sh
