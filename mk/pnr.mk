# mk/pnr.mk -- place & route, sign-off and timing of the test block (flow area).
# Included by the top Makefile; also runs alone from the repository root: make -f mk/pnr.mk block sta
#
#   make block   floorplan/taps/PDN/place/fill/route (OpenROAD), tap + library check, GDS merge,
#                Magic full DRC, KLayout DRC, Magic extraction, netgen LVS      -> build/pnr/
#   make sta     OpenRCX extraction + OpenSTA sign-off per CI corner (tt, ss)    -> build/pnr/<corner>/
#
# Cells: every cell `slf cell` makes (flow/cells.py list --generated; the top Makefile's CELLS), from
# build/cells/<cell>/ (make cells); the Liberty of every logic cell among them from cells/<cell>/
# (or every one from the folder PNR_LIB_DIR names). To build the flow
# on stand-in views: make -f mk/pnr.mk block sta PNR_CELL_DIR=/tmp/x PNR_LIB_DIR=/tmp/x PNR_DIR=build/pnr_x
# Every step appends "<step> <seconds>" to $(PNR_DIR)/runtimes.txt. At most 2 threads per tool.
#
# Failures: a step first removes what it writes and what every later step built on it wrote (so
# that no verdict of an earlier run outlives a failure upstream), writes its verdict even when its
# check fails, and then exits non-zero; make stops with that code (nothing is ignored). A step that
# passed leaves its stamp <step>.ok, which is what later steps and `block` / `sta` depend on: a
# failed step has none and runs again next time.

PDK_ROOT      ?= /opt/pdk
PYTHON        ?= python3
KLAYOUT_PY    ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
OPENROAD      ?= openroad
STA           ?= sta
PNR_THREADS   ?= 2

PNR_DIR       ?= build/pnr
PNR_TOP       ?= shiftreg16
PNR_VERILOG   ?= flow/pnr/shiftreg16.v
CELLS         ?= $(shell $(PYTHON) flow/cells.py list --generated)
PNR_CELLS     := $(CELLS)
PNR_CELL_DIR  ?= build/cells
PNR_LIB_DIR   ?=
PNR_LOGIC_CELLS ?= $(filter $(PNR_CELLS),$(shell $(PYTHON) flow/cells.py list --kind sequential combinational))
PNR_COMB_CELLS ?= $(filter $(PNR_CELLS),$(shell $(PYTHON) flow/cells.py list --kind combinational))
# a logic cell's Liberty at a corner: $(call pnr_lib,CELL,CORNER)
pnr_lib = $(or $(PNR_LIB_DIR),cells/$(1))/$(1)__$(2).lib
PNR_TECH_LEF  ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
PNR_SITE_LEF  ?= cells/slf_site.lef
PNR_CELL_LEFS ?= $(foreach c,$(PNR_CELLS),$(PNR_CELL_DIR)/$(c)/$(c).lef)
PNR_CELL_GDS  ?= $(foreach c,$(PNR_CELLS),$(PNR_CELL_DIR)/$(c)/$(c).gds)
PNR_CELL_SPICE ?= $(foreach c,$(PNR_CELLS),cells/$(c)/$(c).spice)
PNR_CORNERS   ?= $(shell $(PYTHON) flow/spec.py ci-corners 2>/dev/null)

PNR_TIMED = flow/pnr/timed.sh $(PNR_DIR)/runtimes.txt
PNR_ENV = SLF_OUT=$(PNR_DIR) SLF_TECH_LEF=$(PNR_TECH_LEF) SLF_SITE_LEF=$(PNR_SITE_LEF) \
          SLF_CELL_LEFS="$(PNR_CELL_LEFS)" SLF_VERILOG=$(PNR_VERILOG) SLF_TOP=$(PNR_TOP) \
          SLF_THREADS=$(PNR_THREADS) PDK_ROOT=$(PDK_ROOT)

.PHONY: block sta pnr-clean
.PRECIOUS: $(PNR_DIR)/%.spec.tcl $(PNR_DIR)/%.sdc

# the corner place and route takes its figures from (rows, taps, site)
PNR_PR_CORNER := tt

# what each step writes; removed before the step runs
PNR_OUT_PNR     = $(addprefix $(PNR_DIR)/,pnr.ok block.odb block.def block.v block_pg.v block_sta.v \
                    route_drc.rpt antenna.rpt pin_access.txt pnr_verdict.txt runtimes_pnr.txt pnr.log)
PNR_OUT_TAPS    = $(addprefix $(PNR_DIR)/,taps.ok taps_verdict.txt check_taps.log)
PNR_OUT_SIGNOFF = $(addprefix $(PNR_DIR)/,signoff.ok signoff_verdict.json merge_verdict.txt block.gds \
                    runtimes_signoff.txt signoff.log signoff)
pnr_out_rcx = $(addprefix $(PNR_DIR)/$(1)/,rcx.ok block.spef rcx_used.txt runtimes_rcx.txt) $(PNR_DIR)/rcx_$(1).log
pnr_out_sta = $(addprefix $(PNR_DIR)/$(1)/,sta.ok sta_verdict.txt sta_effective.sdc setup.rpt hold.rpt \
                limits.rpt worst.rpt annotation.rpt check_setup.rpt runtimes_sta.txt) $(PNR_DIR)/sta_$(1).log
PNR_OUT_TIMING  = $(foreach c,$(PNR_CORNERS),$(call pnr_out_rcx,$(c)) $(call pnr_out_sta,$(c)))
# everything built on the routed block
PNR_OUT_ROUTED  = $(PNR_OUT_PNR) $(PNR_OUT_TAPS) $(PNR_OUT_SIGNOFF) $(PNR_OUT_TIMING)

block: $(PNR_DIR)/taps.ok $(PNR_DIR)/signoff.ok
sta: $(foreach c,$(PNR_CORNERS),$(PNR_DIR)/$(c)/sta.ok)
	@test -n "$(PNR_CORNERS)" || { echo "mk/pnr.mk: flow/spec.py named no CI corner" >&2; exit 1; }

# generated inputs: written whole or not at all; a new one outdates every step that reads it
$(PNR_DIR)/%.spec.tcl: spec/slicefabric.yaml flow/spec.py
	@mkdir -p $(@D)
	@rm -rf $@ $(call pnr_out_rcx,$*) $(call pnr_out_sta,$*) $(if $(filter $(PNR_PR_CORNER),$*),$(PNR_OUT_ROUTED))
	$(PYTHON) flow/spec.py tcl --corner $* > $@.tmp
	@mv $@.tmp $@

$(PNR_DIR)/%.sdc: spec/slicefabric.yaml flow/pnr/gen_sdc.py flow/spec.py
	@mkdir -p $(@D)
	@rm -rf $@ $(call pnr_out_sta,$*)
	$(PYTHON) flow/pnr/gen_sdc.py --corner $* --out $@.tmp
	@mv $@.tmp $@

# place and route (corner-independent; the spec figures of tt are used: rows, taps, site);
# fails when the router leaves violations (pnr_verdict.txt says how many)
$(PNR_DIR)/pnr.ok: $(PNR_DIR)/$(PNR_PR_CORNER).spec.tcl $(PNR_VERILOG) $(PNR_CELL_LEFS) $(PNR_SITE_LEF) \
  flow/pnr/pnr.tcl flow/pnr/common.tcl flow/pnr/strip_supply.py
	@mkdir -p $(PNR_DIR)
	@rm -rf $(PNR_OUT_ROUTED) $(PNR_DIR)/runtimes.txt
	$(PNR_TIMED) pnr $(PNR_DIR)/pnr.log $(PNR_ENV) SLF_SPEC_TCL=$(PNR_DIR)/$(PNR_PR_CORNER).spec.tcl \
	  $(OPENROAD) -threads $(PNR_THREADS) -no_init -no_splash -exit flow/pnr/pnr.tcl
	$(PYTHON) flow/pnr/strip_supply.py $(PNR_DIR)/block.v $(PNR_DIR)/block_sta.v
	@touch $@

# taps and library-only check of the DEF; exit 1 on FAIL (taps_verdict.txt written first)
$(PNR_DIR)/taps.ok: $(PNR_DIR)/pnr.ok flow/pnr/check_taps.py flow/spec.py spec/slicefabric.yaml
	@rm -rf $(PNR_OUT_TAPS)
	$(PNR_TIMED) check_taps $(PNR_DIR)/check_taps.log $(PYTHON) flow/pnr/check_taps.py \
	  --def $(PNR_DIR)/block.def --tap-lef $(PNR_CELL_DIR)/tap/tap.lef --out $(PNR_DIR)/taps_verdict.txt
	@touch $@

# GDS merge, both DRCs, extraction, LVS; exit 1 if a gate fails or crashes (signoff_verdict.json
# written first, with the crash in it)
$(PNR_DIR)/signoff.ok: $(PNR_DIR)/pnr.ok $(PNR_CELL_GDS) $(PNR_CELL_SPICE) \
  flow/pnr/block_signoff.py flow/pnr/merge_gds.py flow/pnr/v2spice.py
	@rm -rf $(PNR_OUT_SIGNOFF)
	$(PNR_TIMED) signoff $(PNR_DIR)/signoff.log $(KLAYOUT_PY) flow/pnr/block_signoff.py --dir $(PNR_DIR) \
	  --top $(PNR_TOP) --lef $(PNR_TECH_LEF) $(PNR_SITE_LEF) $(PNR_CELL_LEFS) --gds $(PNR_CELL_GDS) \
	  --cell-spice $(PNR_CELL_SPICE)
	@$(PYTHON) -c "import json; v=json.load(open('$(PNR_DIR)/signoff_verdict.json')); [print(k, 'PASS' if x['pass'] else 'FAIL') for k,x in v.items()]"
	@touch $@

# one RC corner per openroad process
PNR_RCXS := $(foreach c,$(PNR_CORNERS),$(PNR_DIR)/$(c)/rcx.ok)
PNR_STAS := $(foreach c,$(PNR_CORNERS),$(PNR_DIR)/$(c)/sta.ok)

# static pattern rules: a missing input (e.g. the corner's Liberty) is an error, never a silent skip
$(PNR_RCXS): $(PNR_DIR)/%/rcx.ok: $(PNR_DIR)/pnr.ok $(PNR_DIR)/%.spec.tcl flow/pnr/rcx.tcl flow/pnr/common.tcl
	@rm -rf $(call pnr_out_rcx,$*) $(call pnr_out_sta,$*)
	$(PNR_TIMED) rcx_$* $(PNR_DIR)/rcx_$*.log $(PNR_ENV) SLF_SPEC_TCL=$(PNR_DIR)/$*.spec.tcl \
	  $(OPENROAD) -threads $(PNR_THREADS) -no_init -no_splash -exit flow/pnr/rcx.tcl
	@touch $@

# STA fails (exit 1) when slack < 0 or a limit is broken; the verdict file is written first
$(PNR_STAS): $(PNR_DIR)/%/sta.ok: $(PNR_DIR)/%/rcx.ok $(PNR_DIR)/%.sdc $(PNR_DIR)/%.spec.tcl \
  flow/pnr/sta.tcl flow/pnr/common.tcl $(foreach c,$(PNR_LOGIC_CELLS),$(call pnr_lib,$(c),%))
	@rm -rf $(call pnr_out_sta,$*)
	$(PNR_TIMED) sta_$* $(PNR_DIR)/sta_$*.log SLF_OUT=$(PNR_DIR) SLF_SPEC_TCL=$(PNR_DIR)/$*.spec.tcl \
	  SLF_LIB="$(foreach c,$(PNR_LOGIC_CELLS),$(call pnr_lib,$(c),$*))" SLF_TOP=$(PNR_TOP) \
	  SLF_COMB_CELLS="$(PNR_COMB_CELLS)" $(STA) -no_init -no_splash -exit flow/pnr/sta.tcl
	@grep -E "wns|verdict|fail=" $(PNR_DIR)/$*/sta_verdict.txt
	@touch $@

pnr-clean:
	@rm -rf $(PNR_DIR)
