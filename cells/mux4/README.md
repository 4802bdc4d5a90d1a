# mux4 — 4:1 multiplexer of the LUT tree

Pins: `A0 A1 A2 A3 S0 S1 X VPWR VGND VPB VNB`, as the kit's `sky130_fd_sc_hd__mux4_1`. SPICE:
`.subckt mux4 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X`. `X = A[2*S1 + S0]`.

Files: `mux4.spice` is the hand-written schematic (never derived from layout), `mux4.v` the
behavioural model, `cell.yaml` the cell's data (pins, function, the issue's 16-site limit, kit
peer, damaged copies).
The comparison with the kit is `sim/kitcompare.py` (`make kit-mux4`), gated by
`tests/test_char_kit_mux4.py`.

## Circuit and sizing

20 devices, all `sky130_fd_pr__nfet_01v8` / `__pfet_01v8` (no hvt), L = 0.15 um, nfet bodies on
VNB, pfet bodies on VPB: a tree of transmission gates, as issue 7 asks (transmission gates on the
data path, the select complements made inside, an output stage restoring full swing).

| block | devices | W n / p (um) | what |
|---|---|---|---|
| select inverters | MS0N/MS0P, MS1N/MS1P | 0.42 / 0.42 | S0B = !S0, S1B = !S1 |
| first level: four transmission gates | MA0..MA3 | 0.42 / 0.42 | M0 = A0 (S0 = 0) or A1 (S0 = 1), M1 = A2 or A3 |
| second level: two transmission gates | MT0, MT1 | 0.42 / 0.42 | MX = M0 (S1 = 0) or M1 (S1 = 1) |
| output stage | MBN/MBP, MXN/MXP | 0.42 / 0.42, 0.42 / 0.84 | MB = !MX, X = !MB |

Count: 10 nfets and 9 pfets of 0.42, one pfet of 0.84 (X's pull-up: the widest pfet a shared gate
column holds with a gate contact below it, `Row::wp_max`). Every other device is the minimum: the
transmission gates pass the data without gain, so their width buys little against the diffusion
they add to M0, M1 and MX, and the output stage does the driving.

The kit's mux4_1 has 26 devices: first-level tristate inverters with the data on their gates, a
second level of transmission gates and one output inverter (0.65 / 1.0, high-Vt pfets). Its first
level needs no contact on a data lane but two more devices per input; the planning for this issue
(UNMET.md history) found a tree of transmission gates needs five diffusion strips, the tristate
version fewer strips but 8 more devices and a gate contact per data input. The tree is smaller here
because its data inputs are diffusion lanes (pins on li1 with no gate contact) and every select
reaches its gates by poly (below).

## Layout: 17 sites

`slf cell mux4` (src/cells/mux4.cpp) draws five diffusion strips, left to right:

    P  A0 | TGa | M0 | TGb | A1        Q  A3 | TGf | M1 | TGe | A2        S  S0B | S0i | VGND | S1i | S1B
    T  M0' | T1 | MX | T2 | M1'        O  MB | MXi | VGND | MBi | X

- The two gates of each transmission-gate pair take complementary selects. One select of the pair is
  a straight poly bar across the middle band, under the pair's middle lane, from the left gate's
  pfet to the right gate's nfet (P, T) or the mirror image (Q): a poly space above the low runs and
  below the high ones, so the pair sits at the minimum pitch (0.43 um a gate).
- The other two gates run past their end caps onto poly runs just clear of the diffusion (poly.4),
  which leave the pair under its outer lanes into the breaks. S0 is one poly net from the S0
  inverter's gate through Q's bar, the low run across the P/Q break, and P's bar; S1 likewise from
  the S1 inverter's gate into T's bar.
- S0B reaches TGe from a contact beside lane S0B whose li1 joins the lane; TGb and TGf (their high
  runs meet across the P/Q break) from a contact on that run; TGa from a contact at the cell's left
  edge. The last two reach lane S0B on met1. S1B: T1 beside lane S1B, T2 from a contact in the T/O
  break on met1.
- Lanes whose li1 would come within an li1 space of a contact's li1 step aside around it (A0, A1,
  A3, S0B, S1B, M1', MB, X). M0, M1, MX and MB run on met1, S0B and S1B on met1 between contacts.
- Pins on li1: A0-A3 and X are their lanes (with their steps), S0 and S1 the contacts on the select
  inverters' gates. The routed test block reaches every pin (`pin_access.txt`).

### Where the sites go

| | nm | |
|---|---|---|
| five strips at the minimum pitch (4 x 0.43 um each) | 4300 | |
| four breaks at the minimum (diffusion to diffusion, 0.52 um lane to lane) | 2080 | |
| both edges, lane to edge (half a diffusion space beyond the licon's diffusion) | 520 | 6900 = 15 sites |
| left edge: TGa's S0B contact left of lane A0 (its NPC half an NPC space inside the edge, A0's li1 stepping right as far as M0's li1 allows) | 310 | |
| Q/S break: TGe's contact clear of the S0 inverter's gate and, corner to corner, of the S0 pin's contact | 30 | |
| S/T break: T1's contact a poly space from the S1 pin's contact (both below the middle) | 85 | |
| T/O break: T2's contact (with lane M1' stepping aside) and lane MB's step around MXi's contact | 285 | |
| O: MXi and MBi apart for their contacts' li1 over the VGND stub (0.50 um, not 0.43) | 70 | |
| right edge: lane X's step around MBi's contact | 115 | 7795 |
| **cell** | **7820** | **17 sites** |

16 sites (7360 nm) needs 435 nm more. What was tried or measured: the narrowest breaks with a
contact between two stepped lanes (done at P/Q and T/O); moving the S0 and S1 pin contacts (one of
the two breaks beside the select inverters always pays, 545 + 605 either way); reversing O so that X
faces T (saves about 180 nm: still 17 sites); a second S0 inverter so that both first-level pairs
face an S0B lane (the exposed gates move to the outer ends, no gain). The two largest items are the
left edge and the T/O break, each a contact for one gate of a pair whose select comes from no
neighbour; a layout that needs neither (for example a select bus on met2, or a fabric tile that
gives the cell its select complements, as the public eFPGA's TG MUX4 of 17.52 um2 does) is the
next step.

## Area

| | ours | kit mux4_1 |
|---|---|---|
| row | 2.38 um (our 0.46 um site) | 2.72 um (hd, 0.46 um site) |
| sites | **17** (issue 7: at most 16, not met) | 21 |
| area | 7.82 x 2.38 um = **18.61 um2** (0.71x) | 9.66 x 2.72 um = 26.28 um2 |
| transistors | 20 | 26 |

## The bench (`sim/kitcompare.py`)

- **Kit cell:** Magic-extracted from the kit's own GDS at run time by `flow/signoff/extract.py`,
  the way our cells are: R+C, style from the spec's `rc_corners` of each corner (tt: RC nom,
  `ngspice()`; ss: RC max, `ngspice(hrhc)`), into `build/kitcompare/`. It is never committed.
  The extraction keeps the kit's 26 devices (13 hvt pfets) and adds 206 R and 221 C.
- **Ours:** the extracted `build/cells/mux4/ext/mux4.rc_nom.spice` (tt) / `.rc_max.spice` (ss)
  by default (`make extract`); `MUX4_NETLIST_TT` / `MUX4_NETLIST_SS` name another netlist for a
  study (the schematic: `cells/mux4/mux4.spice`), which the gate refuses.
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
of the planning study for this issue (331 / 438): that study used this simpler bench.
Other extractions on that bench (rise / fall): devices only 357 / 519, RC min 456 / 721, RC max
522 / 835, from the kit's `.mag` instead of its GDS the same as from the GDS; the other model set
(`libs.tech/ngspice`) 451 / 698.

## Against the kit's mux4_1

Our **extracted** mux4 (`make extract`: Magic R+C, RC nom at tt, RC max at ss) beside the kit's
extracted mux4_1, every arc, from `make kit-mux4` (`build/kitcompare/mux4/kitcompare.md`; the kit's
schematic is in that report too). Delays pin 50 % to X 50 %, slews 10-90 %, energy from the cell's
supply per transition; pin slew and capacitance (charge / VDD over the edge) as the bench's FO4
driver sees them.

**tt** (25 C, 1.80 V):

| arc | side inputs | kit delay (ps) | ours delay (ps) | ours / kit | kit X slew | ours X slew | kit energy (fJ) | ours energy (fJ) | kit pin slew / cap | ours pin slew / cap |
|---|---|---|---|---|---|---|---|---|---|---|
| A0 rise -> X rise | A1=0 A2=0 A3=0 S0=0 S1=0 | 558 | 482 | 0.86 | 594 | 501 | 105.8 | 92.2 | 139 ps / 1.86 fF | 209 ps / 7.93 fF |
| A0 fall -> X fall | A1=0 A2=0 A3=0 S0=0 S1=0 | 749 | 341 | 0.45 | 391 | 343 | 25.9 | 16.0 | 82 ps / 1.85 fF | 114 ps / 7.93 fF |
| A1 rise -> X rise | A0=0 A2=0 A3=0 S0=1 S1=0 | 569 | 484 | 0.85 | 597 | 501 | 104.5 | 93.7 | 138 ps / 1.77 fF | 211 ps / 8.03 fF |
| A1 fall -> X fall | A0=0 A2=0 A3=0 S0=1 S1=0 | 773 | 339 | 0.44 | 394 | 343 | 28.2 | 14.6 | 81 ps / 1.77 fF | 115 ps / 8.03 fF |
| A2 rise -> X rise | A0=0 A1=0 A3=0 S0=0 S1=1 | 567 | 481 | 0.85 | 597 | 501 | 104.8 | 93.7 | 140 ps / 1.90 fF | 207 ps / 7.82 fF |
| A2 fall -> X fall | A0=0 A1=0 A3=0 S0=0 S1=1 | 746 | 337 | 0.45 | 388 | 343 | 26.5 | 14.5 | 82 ps / 1.89 fF | 114 ps / 7.82 fF |
| A3 rise -> X rise | A0=0 A1=0 A2=0 S0=1 S1=1 | 558 | 483 | 0.87 | 596 | 501 | 103.4 | 95.1 | 139 ps / 1.83 fF | 209 ps / 7.92 fF |
| A3 fall -> X fall | A0=0 A1=0 A2=0 S0=1 S1=1 | 714 | 336 | 0.47 | 380 | 343 | 26.8 | 13.1 | 81 ps / 1.83 fF | 115 ps / 7.92 fF |
| S0 rise -> X rise | A0=0 A1=1 A2=0 A3=0 S1=0 | 575 | 564 | 0.98 | 597 | 501 | 103.7 | 93.0 | 184 ps / 4.84 fF | 177 ps / 4.10 fF |
| S0 rise -> X fall | A0=1 A1=0 A2=0 A3=0 S1=0 | 800 | 381 | 0.48 | 394 | 343 | 23.8 | 12.3 | 180 ps / 4.08 fF | 185 ps / 4.81 fF |
| S0 fall -> X rise | A0=1 A1=0 A2=0 A3=0 S1=0 | 670 | 554 | 0.83 | 594 | 501 | 120.8 | 107.0 | 95 ps / 4.14 fF | 96 ps / 4.81 fF |
| S0 fall -> X fall | A0=0 A1=1 A2=0 A3=0 S1=0 | 673 | 432 | 0.64 | 391 | 343 | 35.8 | 28.7 | 96 ps / 4.84 fF | 94 ps / 4.10 fF |
| S1 rise -> X rise | A0=0 A1=0 A2=1 A3=0 S0=0 | 489 | 480 | 0.98 | 595 | 501 | 100.3 | 96.3 | 163 ps / 3.47 fF | 156 ps / 2.73 fF |
| S1 rise -> X fall | A0=1 A1=0 A2=0 A3=0 S0=0 | 447 | 325 | 0.73 | 367 | 343 | 13.2 | 9.4 | 157 ps / 2.77 fF | 164 ps / 3.44 fF |
| S1 fall -> X rise | A0=1 A1=0 A2=0 A3=0 S0=0 | 536 | 452 | 0.84 | 593 | 501 | 113.2 | 106.0 | 87 ps / 2.77 fF | 89 ps / 3.44 fF |
| S1 fall -> X fall | A0=0 A1=0 A2=1 A3=0 S0=0 | 430 | 362 | 0.84 | 363 | 343 | 21.1 | 21.4 | 89 ps / 3.47 fF | 87 ps / 2.73 fF |

- kit: A0 -> X energy, mean of the rise and fall transitions: 65.8 fJ; driver supply 36.4 / 36.9 fJ (A0 rise / fall slot, all chains); load 28.8 fF (charge / VDD, X rising)
- ours: A0 -> X energy, mean of the rise and fall transitions: 54.1 fJ; driver supply 56.2 / 36.9 fJ (A0 rise / fall slot, all chains); load 28.8 fF (charge / VDD, X rising)

**ss** (100 C, 1.60 V):

| arc | side inputs | kit delay (ps) | ours delay (ps) | ours / kit | kit X slew | ours X slew | kit energy (fJ) | ours energy (fJ) | kit pin slew / cap | ours pin slew / cap |
|---|---|---|---|---|---|---|---|---|---|---|
| A0 rise -> X rise | A1=0 A2=0 A3=0 S0=0 S1=0 | 850 | 719 | 0.85 | 827 | 657 | 82.0 | 71.1 | 190 ps / 1.88 fF | 295 ps / 8.82 fF |
| A0 fall -> X fall | A1=0 A2=0 A3=0 S0=0 S1=0 | 1399 | 585 | 0.42 | 596 | 563 | 22.7 | 13.2 | 119 ps / 1.87 fF | 170 ps / 8.82 fF |
| A1 rise -> X rise | A0=0 A2=0 A3=0 S0=1 S1=0 | 871 | 722 | 0.83 | 832 | 657 | 81.0 | 72.2 | 189 ps / 1.80 fF | 298 ps / 8.94 fF |
| A1 fall -> X fall | A0=0 A2=0 A3=0 S0=1 S1=0 | 1447 | 582 | 0.40 | 599 | 563 | 24.5 | 12.1 | 119 ps / 1.80 fF | 174 ps / 8.94 fF |
| A2 rise -> X rise | A0=0 A1=0 A3=0 S0=0 S1=1 | 867 | 717 | 0.83 | 832 | 657 | 81.4 | 72.2 | 192 ps / 1.95 fF | 292 ps / 8.72 fF |
| A2 fall -> X fall | A0=0 A1=0 A3=0 S0=0 S1=1 | 1391 | 579 | 0.42 | 592 | 563 | 23.0 | 12.1 | 120 ps / 1.93 fF | 170 ps / 8.72 fF |
| A3 rise -> X rise | A0=0 A1=0 A2=0 S0=1 S1=1 | 847 | 719 | 0.85 | 830 | 657 | 80.3 | 73.2 | 190 ps / 1.87 fF | 295 ps / 8.82 fF |
| A3 fall -> X fall | A0=0 A1=0 A2=0 S0=1 S1=1 | 1329 | 576 | 0.43 | 581 | 563 | 23.0 | 11.1 | 120 ps / 1.87 fF | 173 ps / 8.81 fF |
| S0 rise -> X rise | A0=0 A1=1 A2=0 A3=0 S1=0 | 876 | 850 | 0.97 | 832 | 657 | 80.2 | 71.5 | 258 ps / 5.36 fF | 250 ps / 4.57 fF |
| S0 rise -> X fall | A0=1 A1=0 A2=0 A3=0 S1=0 | 1508 | 660 | 0.44 | 599 | 563 | 20.7 | 10.0 | 255 ps / 4.67 fF | 259 ps / 5.25 fF |
| S0 fall -> X rise | A0=1 A1=0 A2=0 A3=0 S1=0 | 1053 | 811 | 0.77 | 827 | 657 | 95.2 | 84.1 | 145 ps / 4.72 fF | 145 ps / 5.25 fF |
| S0 fall -> X fall | A0=0 A1=1 A2=0 A3=0 S1=0 | 1271 | 733 | 0.58 | 596 | 563 | 31.6 | 24.4 | 146 ps / 5.37 fF | 143 ps / 4.57 fF |
| S1 rise -> X rise | A0=0 A1=0 A2=1 A3=0 S0=0 | 701 | 684 | 0.98 | 828 | 657 | 77.7 | 74.3 | 229 ps / 3.81 fF | 217 ps / 2.97 fF |
| S1 rise -> X fall | A0=1 A1=0 A2=0 A3=0 S0=0 | 811 | 550 | 0.68 | 576 | 563 | 10.9 | 7.8 | 222 ps / 3.16 fF | 227 ps / 3.65 fF |
| S1 fall -> X rise | A0=1 A1=0 A2=0 A3=0 S0=0 | 792 | 622 | 0.79 | 824 | 657 | 88.8 | 83.1 | 132 ps / 3.16 fF | 132 ps / 3.65 fF |
| S1 fall -> X fall | A0=0 A1=0 A2=1 A3=0 S0=0 | 783 | 602 | 0.77 | 574 | 563 | 18.4 | 18.3 | 133 ps / 3.81 fF | 130 ps / 2.97 fF |

- kit: A0 -> X energy, mean of the rise and fall transitions: 52.3 fJ; driver supply 28.6 / 28.8 fJ (A0 rise / fall slot, all chains); load 28.1 fF (charge / VDD, X rising)
- ours: A0 -> X energy, mean of the rise and fall transitions: 42.2 fJ; driver supply 46.4 / 28.8 fJ (A0 rise / fall slot, all chains); load 28.1 fF (charge / VDD, X rising)

Reading the tables:
- A0 -> X at tt: 482 / 341 ps against the kit's 558 / 749 (0.86 / 0.45); at ss 719 / 585 against
  850 / 1399. Energy per output transition 54.1 fJ against 65.8 fJ at tt.
- The fall arcs gain most: our X is pulled down by a standard-Vt nfet behind one inverter, the kit's
  first level pulls its node up through two high-Vt pfets in series with about 1.4 kOhm of
  extracted resistance.
- The rising select arcs are closest (S0 and S1 rise -> X rise, 0.97-0.98 of the kit at both
  corners): a select edge first turns one transmission gate off and the other on through the
  select inverter, then the two-inverter output stage.
- The price of data inputs on diffusion: each data pin presents 7.8-8.0 fF at tt (the kit's 1.8-1.9
  fF), its transmission gate's diffusion and, through it, M0 or M1 and the next gate. Its FO4
  driver's edge is slower (209 ps against 139 ps rising), and the driver supply's energy is higher
  (56.2 against 36.4 fJ on A0's rising slot).

**Gate** (`tests/test_char_kit_mux4.py`): A0 -> X rise and fall no slower than the kit's at tt and
ss, on our extracted netlist (a named schematic fails, and so does a missing extracted netlist). Cases in `tests/cases/kit_mux4/`: ours 1 %
slower than the kit on any one of the four gated arcs fails on that arc; ours equal to the kit
passes; the kit 2.1 % off the issue's figures fails, 1.9 % passes; a schematic with a weak output
inverter fails on both tt arcs. The module takes about 1.7 CPU-min (kit extraction, 4 bench runs,
the damaged run); `make kit-mux4` (every arc, kit schematic included) about 6 CPU-min.
