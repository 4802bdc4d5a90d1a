# mux4 — 4:1 multiplexer of the LUT tree

Pins: `A0 A1 A2 A3 S0 S1 X VPWR VGND VPB VNB`, as the kit's `sky130_fd_sc_hd__mux4_1`. SPICE:
`.subckt mux4 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X`. `X = A[2*S1 + S0]`.

Files: `mux4.spice` is the hand-written schematic (never derived from layout), `mux4.v` the
behavioural model, `cell.yaml` the cell's data (pins, function, at most 16 sites, kit peer).
The comparison with the kit is `sim/kitcompare.py` (`make kit-mux4`), gated by
`tests/test_char_kit_mux4.py`.

> **Draft (issue 7).** The layout generator is not in yet. Every figure of "ours" below is the
> **schematic's**; the area and the post-layout rows are placeholders marked **[layout]**, filled
> in from `make extract` and `make kit-mux4` once the generator lands.

## Circuit and sizing

28 devices, all `sky130_fd_pr__nfet_01v8` / `__pfet_01v8` (no hvt), L = 0.15 um, nfet bodies on
VNB, pfet bodies on VPB.

| block | devices | W n / p (um) | what |
|---|---|---|---|
| select inverters | MS0N/MS0P, MS1N/MS1P | 0.42 / 0.42 | S0B = !S0, S1B = !S1 |
| first level: four tristate inverters | MA0..MA3: 4 devices each | 0.42 / 0.42 | data on the gates; the select devices (S0/S0B) next to the rails, the data devices next to the shared node: M0 = !A0 (S0 = 0) or !A1 (S0 = 1), M1 = !A2 or !A3 |
| second level: two transmission gates | MT0N/MT0P, MT1N/MT1P | 0.42 / 0.42 | M0 -> MX while S1 = 0, M1 -> MX while S1 = 1 |
| output inverter, two fingers | MXN1/MXN2, MXP1/MXP2 | 2 x 0.42 / 2 x 0.55 | X = !MX |

Count: 14 nfets of 0.42, 12 pfets of 0.42, 2 pfets of 0.55.

The kit's mux4_1 (its schematic in the kit's SPICE, and 26 devices in its Magic extraction) has
the same two levels: 12 nfets of 0.42 and one of 0.65, 12 `pfet_01v8_hvt` of 0.42 and one of 1.0.
The differences: its pfets are all high-Vt; its output inverter is one 0.65 / 1.0 pair (ours: two
fingers, 0.84 / 1.10 in all, standard Vt); its tristate stacks have the data device at the rail and
the select device at the shared node (ours the other way round).

## Area

| | ours | kit mux4_1 |
|---|---|---|
| row | 2.38 um (our 0.46 um site) | 2.72 um (hd, 0.46 um site) |
| sites | **[layout]** (at most 16) | 21 |
| area | **[layout]**: at most 16 x 0.46 x 2.38 = 17.52 um2 | `sky130_fd_sc_hd__mux4_1` is 9.66 x 2.72 um = 26.28 um2 |
| transistors | 28 | 26 |

## The bench (`sim/kitcompare.py`)

- **Kit cell:** Magic-extracted from the kit's own GDS at run time by `flow/signoff/extract.py`,
  the way our cells are: R+C, style from the spec's `rc_corners` of each corner (tt: RC nom,
  `ngspice()`; ss: RC max, `ngspice(hrhc)`), into `build/kitcompare/`. It is never committed.
  The extraction keeps the kit's 26 devices (13 hvt pfets) and adds 206 R and 221 C.
- **Ours:** the extracted `build/cells/mux4/ext/mux4.rc_nom.spice` (tt) / `.rc_max.spice` (ss)
  by default; until the layout exists, the schematic, named with
  `MUX4_NETLIST_TT=cells/mux4/mux4.spice MUX4_NETLIST_SS=cells/mux4/mux4.spice`.
- **Models and corners:** `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, from the spec:
  tt = tt models, 25 C, 1.80 V; ss = ss models, 100 C, 1.60 V. ngspice 45, one thread.
- **Unit inverter:** nfet_01v8 W 0.65 with pfet_01v8_hvt W 1.0, L 0.15, built from the PDK's
  devices in the bench (no kit cell is instantiated).
- **Inputs (FO4-driven):** each of the six pins has its own chain on a driver supply of its own: a
  20 ps ideal ramp drives unit inverter 1, which drives unit 2 and three dummy units (fanout 4);
  unit 2 drives the pin and three dummy units (fanout 4, the pin one of the four). Four stages give
  the same delays to 0.1 ps (the pin's slews within 1.1 ps). At the pins (10-90 %), tt: data 128-140 ps rising,
  77-82 ps falling; selects 137-184 / 82-96 ps (the larger select pins slow their own edge).
- **Output (FO14):** X drives 14 unit inverters, real gates on a supply of their own, outputs open.
  Their input charge over a full swing is 28.8 fF x VDD at tt (28.1 fF at ss): the issue's 28.7 fF
  is 14 of these gates.
- **Arcs:** every input, each edge, with the side inputs that make X follow it (from
  `cell.yaml`'s function: fewest inputs at 1). Data inputs: the other data inputs 0, selects
  choosing the input. S0: S1 = 0 and A1 = 1 (X follows S0) or A0 = 1 (X opposes S0). S1: S0 = 0
  and A2 = 1 or A0 = 1. One event every 4 ns (tt) / 6 ns (ss).
- **Figures:** delay from the pin at 50 % to X at 50 %; slews 10-90 %; energy from the cell's
  supply (VPWR and VPB) over the event's slot, minus the slot's leakage (under 0.05 fJ); the
  driver supply's energy and the pin's charge are reported apart (the pin's share of the driver
  energy is VDD x its charge: 6.0 fJ for the kit's A0, 3.6 fJ for ours at tt).
  "Energy per output transition" of A0 -> X is the mean of the rise and the fall transition.

**The issue's figures are reproduced:** the kit's extracted mux4_1 on this bench, tt, A0 -> X:
**558 ps rise, 749 ps fall, 65.8 fJ** (issue: 562, 742, 65.6; -0.7 %, +0.9 %, +0.3 %).
`tests/test_char_kit_mux4.py` holds them within 2 %. The benches tried on the way (kit extracted,
tt, A0 -> X rise / fall, ps):

| input driver | X load | rise | fall |
|---|---|---|---|
| two inverters 0.42 / 0.64 (no fanout) | 28.7 fF capacitor | 485 | 765 |
| FO4 chain of 0.42 / 0.64 inverters | 28.7 fF capacitor | 506 | 783 |
| ideal ramp at the pin, 2 ps / 150 ps | 28.7 fF capacitor | 473 / 499 | 757 / 791 |
| two inverters 0.42 / 0.64 | 14 unit inverters | 534 | 733 |
| FO4 chain of 0.42 / 0.64 inverters | 14 unit inverters | 555 | 751 |
| **FO4 chain of unit inverters (this bench)** | **14 unit inverters** | **558** | **749** |

A capacitor cannot give both figures: a slower input edge lengthens both delays, while real
gates shift delay from the fall to the rise (their gate capacitance depends on X). With two
0.42 / 0.64 inverters and a 28.7 fF capacitor the kit's *schematic* gives 329 / 436 ps, the figures
of the earlier schematic study (UNMET.md, cell.mux4: 331 / 438): that study used this simpler bench.
Other extractions on that bench (rise / fall): devices only 357 / 519, RC min 456 / 721, RC max
522 / 835, from the kit's `.mag` instead of its GDS the same as from the GDS; the other model set
(`libs.tech/ngspice`) 451 / 698.

## Against the kit's mux4_1

Delays in ps, energy per transition in fJ. "kit" is the kit's extracted mux4_1, "kit sch." its
schematic (no parasitics; informative), "ours" our **schematic** (**[layout]**: the extracted
column comes with the generator). Regenerate with `make kit-mux4` (the schematic:
`MUX4_NETLIST_TT=cells/mux4/mux4.spice MUX4_NETLIST_SS=cells/mux4/mux4.spice`).

**tt** (25 C, 1.80 V; kit RC nom):

| arc | side inputs | kit | kit sch. | ours | ours / kit | ours extracted | kit energy | ours energy |
|---|---|---|---|---|---|---|---|---|
| A0 rise -> X rise | others 0 | 558 | 388 | 302 | 0.54 | **[layout]** | 105.8 | 102.2 |
| A0 fall -> X fall | others 0 | 749 | 428 | 341 | 0.45 | **[layout]** | 25.9 | 12.4 |
| A1 rise / fall | S0 = 1 | 569 / 773 | 386 / 428 | 302 / 341 | 0.53 / 0.44 | **[layout]** | 104.5 / 28.2 | 102.1 / 12.5 |
| A2 rise / fall | S1 = 1 | 567 / 746 | 386 / 429 | 301 / 341 | 0.53 / 0.46 | **[layout]** | 104.8 / 26.5 | 100.8 / 13.9 |
| A3 rise / fall | S0 = S1 = 1 | 558 / 714 | 384 / 429 | 301 / 341 | 0.54 / 0.48 | **[layout]** | 103.4 / 26.8 | 100.7 / 13.9 |
| S0 rise -> X rise | A1 = 1 | 575 | 386 | 305 | 0.53 | **[layout]** | 103.7 | 102.4 |
| S0 fall -> X fall | A1 = 1 | 673 | 377 | 358 | 0.53 | **[layout]** | 35.8 | 21.1 |
| S0 rise -> X fall | A0 = 1 | 800 | 434 | 397 | 0.50 | **[layout]** | 23.8 | 11.7 |
| S0 fall -> X rise | A0 = 1 | 670 | 439 | 345 | 0.51 | **[layout]** | 120.8 | 112.3 |
| S1 rise -> X rise | A2 = 1 | 489 | 360 | 274 | 0.56 | **[layout]** | 100.3 | 99.0 |
| S1 fall -> X fall | A2 = 1 | 430 | 300 | 257 | 0.60 | **[layout]** | 21.1 | 12.0 |
| S1 rise -> X fall | A0 = 1 | 447 | 318 | 280 | 0.63 | **[layout]** | 13.2 | 8.5 |
| S1 fall -> X rise | A0 = 1 | 536 | 382 | 281 | 0.52 | **[layout]** | 113.2 | 106.4 |

A0 -> X energy per output transition (mean of rise and fall): kit **65.8 fJ**, ours 57.3 fJ
(**[layout]**). X slew, rise / fall: kit 594 / 391 ps, ours 332 / 230 ps. Pin capacitance (charge /
VDD over the edge): A0 kit 1.86 fF, ours 1.11 fF; S0 4.1-4.8 / 3.0-3.1 fF; S1 2.8-3.5 / 1.5-2.2 fF
(ours without wiring until the layout exists).

**ss** (100 C, 1.60 V; kit RC max):

| arc | side inputs | kit | kit sch. | ours | ours / kit | ours extracted | kit energy | ours energy |
|---|---|---|---|---|---|---|---|---|
| A0 rise -> X rise | others 0 | 850 | 539 | 432 | 0.51 | **[layout]** | 82.0 | 78.9 |
| A0 fall -> X fall | others 0 | 1399 | 724 | 542 | 0.39 | **[layout]** | 22.7 | 9.7 |
| A1 rise / fall | S0 = 1 | 871 / 1447 | 535 / 725 | 432 / 542 | 0.50 / 0.37 | **[layout]** | 81.0 / 24.5 | 78.8 / 9.8 |
| A2 rise / fall | S1 = 1 | 867 / 1391 | 536 / 726 | 431 / 543 | 0.50 / 0.39 | **[layout]** | 81.4 / 23.0 | 77.8 / 10.8 |
| A3 rise / fall | S0 = S1 = 1 | 847 / 1329 | 533 / 726 | 431 / 543 | 0.51 / 0.41 | **[layout]** | 80.3 / 23.0 | 77.8 / 10.8 |
| S0 rise -> X rise | A1 = 1 | 876 | 534 | 442 | 0.50 | **[layout]** | 80.2 | 79.1 |
| S0 fall -> X fall | A1 = 1 | 1271 | 642 | 561 | 0.44 | **[layout]** | 31.6 | 16.4 |
| S0 rise -> X fall | A0 = 1 | 1508 | 746 | 634 | 0.42 | **[layout]** | 20.7 | 9.1 |
| S0 fall -> X rise | A0 = 1 | 1053 | 620 | 493 | 0.47 | **[layout]** | 95.2 | 86.7 |
| S1 rise -> X rise | A2 = 1 | 701 | 485 | 381 | 0.54 | **[layout]** | 77.7 | 76.3 |
| S1 fall -> X fall | A2 = 1 | 783 | 512 | 418 | 0.53 | **[layout]** | 18.4 | 9.3 |
| S1 rise -> X fall | A0 = 1 | 811 | 541 | 459 | 0.57 | **[layout]** | 10.9 | 6.5 |
| S1 fall -> X rise | A0 = 1 | 792 | 520 | 384 | 0.49 | **[layout]** | 88.8 | 82.2 |

A0 -> X energy per output transition: kit 52.3 fJ, ours 44.3 fJ (**[layout]**).

Reading the tables:
- The kit's own extraction costs it 44 % (rise) and 75 % (fall) on A0 at tt over its schematic:
  Magic puts about 1.7 kOhm of contact and diffusion resistance in series with its output pfet
  (849 Ohm at X, 875 Ohm at VPWR), and 1.4 kOhm between the two pfets of three of its four
  first-level stacks (A0, A1, A2; 0.2 kOhm in A3's, whose fall arc is the fastest). Our
  schematic's margin (0.45-0.63 of the kit) is what our layout's parasitics may take before the
  gate fails.
- Our fall arcs gain most: on a falling X the kit's first level pulls its node up through two
  high-Vt pfets in series with that resistance; ours through two standard-Vt pfets.
- Per output transition the rising edge costs about the same in both (the 28.8 fF load dominates,
  C V^2 = 93 fJ at tt); ours draws about half the kit's energy on falling edges.

**Gate** (`tests/test_char_kit_mux4.py`): A0 -> X rise and fall no slower than the kit's at tt and
ss, on our extracted netlist (the schematic until the generator lands; then a named schematic
fails, and so does a missing extracted netlist). Cases in `tests/cases/kit_mux4/`: ours 1 %
slower than the kit on any one of the four gated arcs fails on that arc; ours equal to the kit
passes; the kit 2.1 % off the issue's figures fails, 1.9 % passes; a schematic with a weak output
inverter fails on both tt arcs. The module takes about 1.7 CPU-min (kit extraction, 4 bench runs,
the damaged run); `make kit-mux4` (every arc, kit schematic included) about 6 CPU-min.
