# mk/signoff.mk -- cell sign-off (flow area): Magic full DRC + KLayout DRC, extraction, netgen LVS,
# LEF / Magic-view / kit-XOR checks, tap-spacing rows, damaged-copy cases.
# Included by the top Makefile; also runs alone from the repository root: make -f mk/signoff.mk drc lvs extract
#
#   make drc        bare cell (KLayout), tap|cell|tap and a 3-row mirrored array (Magic drc(full) + KLayout)
#                                                          -> build/signoff/drc/<cell>.json
#   make extract    Magic: <cell>.lvs.spice, .rc_nom/.rc_max/.rc_min.spice (+ ngspice load check)
#                                                          -> build/cells/<cell>/ext/, build/signoff/extract/<cell>.json
#   make lvs        netgen, extracted vs cells/<cell>/<cell>.spice -> build/signoff/lvs/<cell>.json
#                   (re-extracts the LVS netlist when it is missing or older than the GDS)
#   make views      LEF vs GDS, Magic .mag -> GDS XOR        -> build/signoff/views/<cell>.json
#   make xorguard   none of our cells equals a sky130_fd_sc_hd cell -> build/signoff/xor/xor.json
#   make taprow     rows at the spec's tap_spacing_sites (must pass) and one site more (must fail LU)
#   make signoff-cases  damaged copies (tests/cases/signoff/damage_cases.json) -> build/signoff/cases/,
#                   and every gate they use on the undamaged cells -> build/signoff/baseline/
# Cells: every cell `slf cell` makes (flow/cells.py list --generated; the top Makefile's CELLS), views
# from $(SIGNOFF_CELL_DIR)/<cell>/<cell>.{gds,mag,lef} (make cells). Tools use <= 2 threads.
# Each target exits non-zero when its verdict fails; the verdict JSONs are what tests read.

PDK_ROOT          ?= /opt/pdk
PYTHON            ?= python3
KLAYOUT_PY        ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CELLS             ?= $(shell $(PYTHON) flow/cells.py list --generated)
SIGNOFF_CELLS     ?= $(CELLS)
SIGNOFF_CELL_DIR  ?= build/cells
SIGNOFF_SCHEM_DIR ?= cells
SIGNOFF_DIR       ?= build/signoff
SIGNOFF_THREADS   ?= 2

SIGNOFF = test -n "$(SIGNOFF_CELLS)" || { echo "mk/signoff.mk: no cells (flow/cells.py list --generated)" >&2; exit 1; }; \
          PDK_ROOT=$(PDK_ROOT) SLF_THREADS=$(SIGNOFF_THREADS) OMP_NUM_THREADS=1 \
          $(KLAYOUT_PY) flow/signoff/signoff.py
SIGNOFF_ARGS = --cells $(SIGNOFF_CELLS) --cell-dir $(SIGNOFF_CELL_DIR) --schematic-dir $(SIGNOFF_SCHEM_DIR)

.PHONY: drc extract lvs views xorguard taprow signoff-cases signoff

signoff: drc extract lvs views xorguard taprow

drc:
	$(SIGNOFF) drc $(SIGNOFF_ARGS) --run $(SIGNOFF_DIR)/drc

extract:
	$(SIGNOFF) extract $(SIGNOFF_ARGS) --run $(SIGNOFF_DIR)/extract

lvs:
	$(SIGNOFF) lvs $(SIGNOFF_ARGS) --run $(SIGNOFF_DIR)/lvs

views:
	$(SIGNOFF) views $(SIGNOFF_ARGS) --run $(SIGNOFF_DIR)/views

xorguard:
	$(SIGNOFF) xor $(SIGNOFF_ARGS) --run $(SIGNOFF_DIR)/xor

taprow:
	$(SIGNOFF) taprow $(SIGNOFF_ARGS) --run $(SIGNOFF_DIR)/taprow

signoff-cases:
	$(SIGNOFF) baseline $(SIGNOFF_ARGS) --run $(SIGNOFF_DIR)/baseline
	$(SIGNOFF) case $(SIGNOFF_ARGS) --run $(SIGNOFF_DIR)/cases
