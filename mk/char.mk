# mk/char.mk -- Liberty characterisation of every characterised cell (area: char).  Included by the top Makefile.
#
# Cells: every cell of kind sequential or combinational in cells/<cell>/cell.yaml (flow/cells.py), or CHAR_CELLS.
#   make char                 characterise every cell at every corner of CORNERS
#                                                            -> build/char/<cell>/<corner>/<cell>__<corner>.lib
#   make char-verify          independent bench on each of them       -> build/char/<cell>/<corner>/verify.json
#                             + libcompare against the committed cells/<cell>/<cell>__<corner>.lib
#                             + OpenSTA read/timing check             -> build/char/<cell>/<corner>/{libcompare,sta}.json
#   make char-specify         rewrite the specify block of cells/<cell>/<cell>.v from cells/<cell>/<cell>__tt.lib
#   make char-commit          copy build/char/<cell>/<corner>/<cell>__<corner>.lib to cells/<cell>/ (then char-specify)
#   make char-<cell>          one cell only (char-verify-<cell>, char-commit-<cell>, char-specify-<cell> likewise)
#
# Netlists: by default the Magic RC extractions of the spec's RC pairing of each corner (tt = RC nom, ss = RC max;
# `make extract` writes them; `make check` runs the gates on them), so the committed Liberty files are post-layout.
# Override per cell and corner, e.g. the schematic:
#   make char CHAR_CELLS=detff CHAR_NETLIST_detff_tt=cells/detff/detff.spice CHAR_NETLIST_detff_ss=cells/detff/detff.spice
# Run times are reported in the top README ("CI time"), never asserted.
PYTHON     ?= python3
JOBS       ?= 2
CORNERS    ?= tt ss
CHAR_DIR   ?= build/char
CHAR_CELLS ?= $(shell $(PYTHON) flow/cells.py list --kind sequential combinational)


char_rc = $(shell $(PYTHON) flow/spec.py get corners.$(1).rc)
define CHAR_NETLIST_DEFAULT
CHAR_NETLIST_$(1)_$(2) ?= build/cells/$(1)/ext/$(1).rc_$(call char_rc,$(2)).spice
endef
$(foreach c,$(CHAR_CELLS),$(foreach k,$(CORNERS),$(eval $(call CHAR_NETLIST_DEFAULT,$(c),$(k)))))

# what `make check` hands the tests: <CELL>_NETLIST_<CORNER>=<absolute netlist> for every cell and CI corner
char_upper = $(shell echo $(1) | tr a-z A-Z)
CHAR_TEST_ENV = $(foreach c,$(CHAR_CELLS),$(foreach k,tt ss,$(call char_upper,$(c))_NETLIST_$(call char_upper,$(k))=$(abspath $(CHAR_NETLIST_$(c)_$(k)))))

CHAR_PAIRS := $(foreach c,$(CHAR_CELLS),$(foreach k,$(CORNERS),$(c)@$(k)))
char_cell = $(word 1,$(subst @, ,$(1)))
char_corner = $(word 2,$(subst @, ,$(1)))

.PHONY: char char-verify char-specify char-commit $(addprefix char-,$(CHAR_CELLS)) \
        $(addprefix char-verify-,$(CHAR_CELLS)) $(addprefix char-specify-,$(CHAR_CELLS)) \
        $(addprefix char-commit-,$(CHAR_CELLS)) $(addprefix char-one-,$(CHAR_PAIRS)) $(addprefix char-verify-one-,$(CHAR_PAIRS))

# cells and corners run one after the other (each uses JOBS cores), also under make -j
char:
	@set -e; for c in $(CHAR_CELLS); do $(MAKE) --no-print-directory char-$$c; done
char-verify:
	@rc=0; for c in $(CHAR_CELLS); do $(MAKE) --no-print-directory char-verify-$$c || rc=1; done; exit $$rc
char-specify: $(addprefix char-specify-,$(CHAR_CELLS))
char-commit: $(addprefix char-commit-,$(CHAR_CELLS))

$(addprefix char-,$(CHAR_CELLS)): char-%:
	@set -e; for k in $(CORNERS); do $(MAKE) --no-print-directory char-one-$*@$$k; done
$(addprefix char-verify-,$(CHAR_CELLS)): char-verify-%:
	@rc=0; for k in $(CORNERS); do $(MAKE) --no-print-directory char-verify-one-$*@$$k || rc=1; done; exit $$rc

$(addprefix char-one-,$(CHAR_PAIRS)): char-one-%:
	@test -f $(CHAR_NETLIST_$(call char_cell,$*)_$(call char_corner,$*)) || { echo "char: \
	$(CHAR_NETLIST_$(call char_cell,$*)_$(call char_corner,$*)) missing: run 'make extract' (or set \
	CHAR_NETLIST_$(call char_cell,$*)_$(call char_corner,$*))"; exit 1; }
	@mkdir -p $(CHAR_DIR)/$(call char_cell,$*)/$(call char_corner,$*)
	OMP_NUM_THREADS=1 $(PYTHON) char/characterize.py --cell $(call char_cell,$*) \
	    --netlist $(CHAR_NETLIST_$(call char_cell,$*)_$(call char_corner,$*)) --corner $(call char_corner,$*) --jobs $(JOBS) \
	    --out $(CHAR_DIR)/$(call char_cell,$*)/$(call char_corner,$*)/$(call char_cell,$*)__$(call char_corner,$*).lib \
	    --rundir $(CHAR_DIR)/$(call char_cell,$*)/$(call char_corner,$*)/runs

$(addprefix char-verify-one-,$(CHAR_PAIRS)): char-verify-one-%:
	@c=$(call char_cell,$*); k=$(call char_corner,$*); d=$(CHAR_DIR)/$$c/$$k; rc=0; \
	OMP_NUM_THREADS=1 $(PYTHON) char/verify.py --cell $$c --lib $$d/$${c}__$$k.lib \
	    --netlist $(CHAR_NETLIST_$(call char_cell,$*)_$(call char_corner,$*)) --corner $$k --jobs $(JOBS) \
	    --out $$d/verify.json --rundir $$d/verify_runs --sims $$d/verify_sims.json || rc=1; \
	$(PYTHON) char/libcompare.py --ref cells/$$c/$${c}__$$k.lib --new $$d/$${c}__$$k.lib --out $$d/libcompare.json || rc=1; \
	$(PYTHON) char/stacheck.py --cell $$c --lib $$d/$${c}__$$k.lib --out $$d/sta.json || rc=1; \
	exit $$rc

$(addprefix char-specify-,$(CHAR_CELLS)): char-specify-%:
	$(PYTHON) char/specify.py --cell $* --lib cells/$*/$*__tt.lib --model cells/$*/$*.v

$(addprefix char-commit-,$(CHAR_CELLS)): char-commit-%:
	for k in $(CORNERS); do cp $(CHAR_DIR)/$*/$$k/$*__$$k.lib cells/$*/$*__$$k.lib; done
