# mk/char.mk -- Liberty characterisation of detff (area: char).  Included by the top Makefile.
#
#   make char                 characterise every corner of CORNERS  -> build/char/<corner>/detff__<corner>.lib
#   make char-verify          independent bench on each of them     -> build/char/<corner>/verify.json
#                             + libcompare against the committed cells/detff/detff__<corner>.lib
#                             + OpenSTA read/timing check           -> build/char/<corner>/{libcompare,sta}.json
#   make char-specify         rewrite the specify block of cells/detff/detff.v from cells/detff/detff__tt.lib
#   make char-commit          copy build/char/<corner>/detff__<corner>.lib to cells/detff/ (then re-run char-specify)
#
# Netlists: by default the Magic RC extractions of the spec's RC pairing (tt = RC nom, ss = RC max; `make
# extract` writes them; `make check` runs the gates on them), so the committed Liberty files are post-layout.
# The schematic instead:  make char CHAR_NETLIST_tt=cells/detff/detff.spice CHAR_NETLIST_ss=cells/detff/detff.spice
# Run times are reported in the top README ("CI time"), never asserted.
PYTHON  ?= python3
JOBS    ?= 2
CORNERS ?= tt ss
CHAR_DIR ?= build/char
CHAR_EXT ?= build/cells/detff/ext
CHAR_NETLIST_tt ?= $(CHAR_EXT)/detff.rc_nom.spice
CHAR_NETLIST_ss ?= $(CHAR_EXT)/detff.rc_max.spice

.PHONY: char char-verify char-specify char-commit $(addprefix char-,$(CORNERS)) $(addprefix char-verify-,$(CORNERS))

# the corners run one after the other (each uses JOBS cores), also under make -j
char:
	@set -e; for c in $(CORNERS); do $(MAKE) --no-print-directory char-$$c; done
char-verify:
	@rc=0; for c in $(CORNERS); do $(MAKE) --no-print-directory char-verify-$$c || rc=1; done; exit $$rc

$(addprefix char-,$(CORNERS)): char-%:
	@test -f $(CHAR_NETLIST_$*) || { echo "char: $(CHAR_NETLIST_$*) missing: run 'make extract' (or set CHAR_NETLIST_$*)"; exit 1; }
	@mkdir -p $(CHAR_DIR)/$*
	OMP_NUM_THREADS=1 $(PYTHON) char/characterize.py --cell detff --netlist $(CHAR_NETLIST_$*) --corner $* \
	    --jobs $(JOBS) --out $(CHAR_DIR)/$*/detff__$*.lib --rundir $(CHAR_DIR)/$*/runs

$(addprefix char-verify-,$(CORNERS)): char-verify-%:
	@rc=0; \
	OMP_NUM_THREADS=1 $(PYTHON) char/verify.py --lib $(CHAR_DIR)/$*/detff__$*.lib --netlist $(CHAR_NETLIST_$*) \
	    --corner $* --jobs $(JOBS) --out $(CHAR_DIR)/$*/verify.json --rundir $(CHAR_DIR)/$*/verify_runs \
	    --sims $(CHAR_DIR)/$*/verify_sims.json || rc=1; \
	$(PYTHON) char/libcompare.py --ref cells/detff/detff__$*.lib --new $(CHAR_DIR)/$*/detff__$*.lib \
	    --out $(CHAR_DIR)/$*/libcompare.json || rc=1; \
	$(PYTHON) char/stacheck.py --lib $(CHAR_DIR)/$*/detff__$*.lib --out $(CHAR_DIR)/$*/sta.json || rc=1; \
	exit $$rc

char-specify:
	$(PYTHON) char/specify.py --lib cells/detff/detff__tt.lib --model cells/detff/detff.v

char-commit:
	for c in $(CORNERS); do cp $(CHAR_DIR)/$$c/detff__$$c.lib cells/detff/detff__$$c.lib; done
