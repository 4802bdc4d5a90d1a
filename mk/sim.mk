# mk/sim.mk -- transistor-level benches (area: char).  Included by the top Makefile.
#   make sim                 detff functional + hold benches, and the functional bench of every
#                            generated combinational cell, at tt and ss into build/sim/<corner>/
#   make sim-tt / sim-ss     one corner
#   make sim SIM_NETLIST_tt=build/cells/detff/ext/detff.rc_nom.spice \
#            SIM_NETLIST_ss=build/cells/detff/ext/detff.rc_max.spice
# The combinational cells (flow/cells.py list --kind combinational --generated) run sim/comb.py on
# their Magic R+C extraction of the corner's RC pairing (make extract); on a schematic instead:
#   python3 sim/comb.py --cell mux4 --corner tt --netlist cells/mux4/mux4.spice --out build/sim/tt/mux4
# Verdicts: build/sim/<corner>/func.json, build/sim/<corner>/hold.json,
#           build/sim/<corner>/<cell>/comb.json (exit 1 if any fails).
PYTHON  ?= python3
NGSPICE ?= ngspice
SIM_CORNERS    ?= tt ss
SIM_NETLIST_tt ?= cells/detff/detff.spice
SIM_NETLIST_ss ?= cells/detff/detff.spice
SIM_COMB_CELLS ?= $(shell $(PYTHON) flow/cells.py list --kind combinational --generated)
SIM_TARGETS := $(addprefix sim-,$(SIM_CORNERS))

.PHONY: sim $(SIM_TARGETS)
sim: $(SIM_TARGETS)

$(SIM_TARGETS): sim-%:
	@rc=0; \
	NGSPICE=$(NGSPICE) OMP_NUM_THREADS=1 $(PYTHON) sim/func.py --corner $* \
	    --netlist $(SIM_NETLIST_$*) --out build/sim/$* || rc=1; \
	NGSPICE=$(NGSPICE) OMP_NUM_THREADS=1 $(PYTHON) sim/hold.py --corner $* \
	    --netlist $(SIM_NETLIST_$*) --out build/sim/$* || rc=1; \
	for c in $(SIM_COMB_CELLS); do \
	  NGSPICE=$(NGSPICE) OMP_NUM_THREADS=1 $(PYTHON) sim/comb.py --cell $$c --corner $* \
	      --out build/sim/$*/$$c || rc=1; \
	done; \
	exit $$rc
