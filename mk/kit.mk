# mk/kit.mk -- our cells beside the kit's on one bench (area: char). Included by the top Makefile.
#   make kit-mux4    mux4 against sky130_fd_sc_hd__mux4_1, the kit cell Magic-extracted from the kit's
#                    GDS at run time (never committed), every arc at tt and ss (sim/kitcompare.py)
#                    -> build/kitcompare/mux4/kitcompare.json, kitcompare.md (~6 CPU-min, one core)
# Our netlist: $(MUX4_NETLIST_TT) / $(MUX4_NETLIST_SS) if set, else the extracted
# build/cells/mux4/ext/mux4.rc_nom.spice / .rc_max.spice. To bench the schematic:
#   make kit-mux4 MUX4_NETLIST_TT=cells/mux4/mux4.spice MUX4_NETLIST_SS=cells/mux4/mux4.spice
PYTHON ?= python3
KIT_MUX4_OUT ?= build/kitcompare/mux4

.PHONY: kit-mux4
kit-mux4:
	OMP_NUM_THREADS=1 $(PYTHON) sim/kitcompare.py --kit-schematic --out $(KIT_MUX4_OUT) \
	    $(if $(MUX4_NETLIST_TT),--netlist-tt $(MUX4_NETLIST_TT)) $(if $(MUX4_NETLIST_SS),--netlist-ss $(MUX4_NETLIST_SS))
