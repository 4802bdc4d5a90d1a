* tests/cases/kit_mux4/mux4_weak_output.spice -- damaged copy of cells/mux4/mux4.spice for
* tests/test_char_kit_mux4.py: a weak output inverter makes A0 -> X slower than the kit's mux4_1
* on the kitcompare bench, rise and fall; the A0 gate must fail on both arcs.
* (was:) mux4 -- 4:1 multiplexer of the LUT tree: X = A[2*S1 + S0] (pins as the kit's mux4_1)
* Hand-written schematic (never derived from layout). Sizes in um (w=, l=).
* First level: four tristate inverters, data on the gates, one per input; the select devices sit
*   next to the rails and the data devices next to the shared output (M0 = !A0 or !A1, M1 = !A2 or !A3):
*   A0, A2 drive while S0 = 0 (n select gate S0B, p select gate S0); A1, A3 while S0 = 1.
* Second level: two transmission gates onto MX (M0 while S1 = 0, M1 while S1 = 1).
* Output: X = !MX, two fingers. Select complements S0B, S1B made here by minimum inverters.
* Series order inside each stack is the layout's (netgen compares stacks as drawn). Sizing: README.md.
.subckt mux4 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
* select inverters
XMS0N S0B S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS0P S0B S0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMS1N S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS1P S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* A0 -> M0 while S0 = 0
XMA0SN N0 S0B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA0N M0 A0 N0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA0SP P0 S0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMA0P M0 A0 P0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* A1 -> M0 while S0 = 1
XMA1SN N1 S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA1N M0 A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA1SP P1 S0B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMA1P M0 A1 P1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* A2 -> M1 while S0 = 0
XMA2SN N2 S0B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA2N M1 A2 N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA2SP P2 S0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMA2P M1 A2 P2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* A3 -> M1 while S0 = 1
XMA3SN N3 S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA3N M1 A3 N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA3SP P3 S0B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMA3P M1 A3 P3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* second level: M0 -> MX while S1 = 0, M1 -> MX while S1 = 1
XMT0N MX S1B M0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT0P MX S1 M0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMT1N MX S1 M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT1P MX S1B M1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter DAMAGED: one finger each, nfet L 1.0, pfet L 0.2 (the schematic: two fingers, nfet 0.42, pfet 0.55, L 0.15)
XMXN1 X MX VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMXP1 X MX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.2
.ends mux4
