* DAMAGED COPY of cells/detff/detff.spice -- the nets D and CLK exchanged inside the cell.
* Made by tests/cases/swap_cases.py from cells/detff/cell.yaml damage.swap; a case that must FAIL
* (tests/test_sim_*.py, tests/test_signoff_extract_lvs.py).
* detff -- double-edge-triggered D flip-flop (Tiwari, Singh, Gupta, ARTCom 2010, Fig. 3)
* Hand-written schematic (never derived from layout). Sizes in um (w=, l=).
* 15 transistors of the paper + 2 of a local clock inverter (CLKB = !CLK).
* Nodes: A = X of the paper (INV1 input), B = INV1 out, C = INV3 in,
*        E = INV2 in, F = INV2 out, CLKB = local inverted clock.
* Upper path (negative-edge): TG1 D->A (open while CLK=1), INV1 A->B, TG2 B->C (open while CLK=0)
* Lower path (positive-edge): TG3 D->E (open while CLK=0), INV2 E->F, TG4 F->C (open while CLK=1)
* INV3 C->Q; NM1 Q->A gate CLKB (on while CLK=0): static loop A-INV1-B-TG2-C-INV3-Q-NM1-A.
* Sizing and its reasons: README.md "Sizing".
.subckt detff CLK D VGND VNB VPB VPWR Q
* local clock inverter (minimum: a slow CLKB delays NM1 at the falling edge, see README)
XMCKN CLKB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCKP CLKB D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* TG1: D -> A, transparent while CLK high
XMTG1N A D CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTG1P A CLKB CLK VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* INV1: A -> B (balanced n/p: resolves the degraded '1' NM1 passes, drives C through TG2)
XMI1N B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMI1P B A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* TG2: B -> C, transparent while CLK low
XMTG2N C CLKB B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTG2P C D B VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* TG3: D -> E, transparent while CLK low
XMTG3N E CLKB CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTG3P E D CLK VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* INV2: E -> F
XMI2N F E VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMI2P F E VPWR VPB sky130_fd_pr__pfet_01v8 w=0.765 l=0.15
* TG4: F -> C, transparent while CLK high
XMTG4N C D F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTG4P C CLKB F VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* INV3: C -> Q (output driver)
XMI3N Q C VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMI3P Q C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.765 l=0.15
* NM1: feedback switch Q -> A (node X), on while CLK low; long channel = weak keeper
XMNM1 A CLKB Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
.ends detff
