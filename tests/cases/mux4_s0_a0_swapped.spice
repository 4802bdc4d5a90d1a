* DAMAGED COPY of cells/mux4/mux4.spice -- the nets S0 and A0 exchanged inside the cell.
* Made by tests/cases/swap_cases.py from cells/mux4/cell.yaml damage.swap; a case that must FAIL
* (tests/test_sim_*.py, tests/test_signoff_extract_lvs.py).
* mux4 -- 4:1 multiplexer of the LUT tree: X = A[2*S1 + S0] (pins as sky130_fd_sc_hd__mux4_1)
* Hand-written schematic (never derived from layout). Sizes in um (w=, l=).
* A tree of transmission gates: the first level selects by S0 (M0 = A0 or A1, M1 = A2 or A3), the
* second by S1 (MX = M0 or M1); two inverters restore X to full swing (MB = !MX, X = !MB). The select
* complements S0B, S1B are made here by minimum inverters. 20 transistors.
* Sizing and its reasons: README.md.
.subckt mux4 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
* select inverters
XMS0N S0B A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS0P S0B A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMS1N S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS1P S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* first level: A0 -> M0 while S0 = 0, A1 -> M0 while S0 = 1
XMA0N M0 S0B S0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA0P M0 A0 S0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMA1N M0 A0 A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA1P M0 S0B A1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* first level: A2 -> M1 while S0 = 0, A3 -> M1 while S0 = 1
XMA2N M1 S0B A2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA2P M1 A0 A2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMA3N M1 A0 A3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA3P M1 S0B A3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* second level: M0 -> MX while S1 = 0, M1 -> MX while S1 = 1
XMT0N MX S1B M0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT0P MX S1 M0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMT1N MX S1 M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT1P MX S1B M1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output stage: MB = !MX (minimum), X = !MB (drives the load)
XMBN MB MX VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBP MB MX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMXN X MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMXP X MB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends mux4
