# slicefabric -- top-level Makefile.
#
#   make              set up (Python packages the tests import) and build: the slf binary, every
#                     leaf cell's GDS/.mag/LEF in build/cells/<cell>/, the site LEF
#   make check        every sign-off gate; ends with pytest's summary line
#   make char CORNERS="tt ss"   characterise the cells into build/char/<corner>/
#   make lef          refresh the committed LEF views (cells/<cell>/<cell>.lef, cells/slf_site.lef)
#
# Flows run in parallel up to NPROC jobs, each in its own run folder under build/, each tool with
# one or two threads.

# (nproc honours OMP_NUM_THREADS, which the tools' runs set to 1: ask without it)
NPROC    ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK
export OMP_NUM_THREADS := 1

SLF     := build/bin/slf
CMAKE_BUILD := build/cmake
SRCS    := $(shell find src tests/unit -name '*.cpp' -o -name '*.h') CMakeLists.txt

.PHONY: all setup slf cells lef check check-fast clean
.DEFAULT_GOAL := all

# Every cell list comes from the cells' data (cells/<cell>/cell.yaml through flow/cells.py): CELLS are
# the cells `slf cell` makes (generated: true). build/cells.mk is remade after setup (flow/cells.py
# needs PyYAML) whenever the data changes, and make then restarts with it; mk/*.mk take their lists
# from CELLS. An empty list is an error.
build/cells.mk: build/.setup-done flow/cells.py $(wildcard cells/*/cell.yaml)
	@c="$$($(PYTHON) flow/cells.py list --generated)" && test -n "$$c" && echo "CELLS := $$c" > $@.tmp
	@mv $@.tmp $@
include build/cells.mk

all: setup cells

setup: build/.setup-done
build/.setup-done: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

slf: $(SLF)
$(SLF): $(SRCS)
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_BUILD) -j $(NPROC)
	@mkdir -p $(@D)
	cp $(CMAKE_BUILD)/slf $@

cells: $(foreach c,$(CELLS),build/cells/$(c)/$(c).gds) build/cells/slf_site.lef

# the three views of a cell are written together
define CELL_RULE
build/cells/$(1)/$(1).gds build/cells/$(1)/$(1).mag build/cells/$(1)/$(1).lef &: $(SLF)
	$(SLF) cell $(1) --out build/cells/$(1)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULE,$(c))))

build/cells/slf_site.lef: $(SLF)
	$(SLF) site --out $(@D)

lef: cells
	for c in $(CELLS); do cp build/cells/$$c/$$c.lef cells/$$c/$$c.lef; done
	cp build/cells/slf_site.lef cells/slf_site.lef

-include mk/*.mk

# Every gate. The extracted RC netlists (mk/signoff.mk) come first: the simulation and
# characterisation gates run on them (<CELL>_NETLIST_<CORNER> for every characterised cell, from
# mk/char.mk's CHAR_NETLIST_<cell>_<corner>). pytest then spreads the test modules over NPROC workers,
# one module per worker, each writing its own run folder under build/.
# The mux4 gates (tests/test_sim_cells.py, tests/test_char_kit_mux4.py) take the extracted
# build/cells/mux4/ext/mux4.rc_{nom,max}.spice themselves.
CHAR_JOBS ?= $(shell n=$$(( $(NPROC) / 2 )); [ $$n -ge 2 ] && echo $$n || echo 2)
check: all
	$(MAKE) extract
	CHAR_JOBS=$(CHAR_JOBS) $(CHAR_TEST_ENV) \
	  $(PYTHON) -m pytest -n $(NPROC) --dist loadfile -p no:cacheprovider --durations=20 tests/

clean:
	rm -rf build
