# detff — double-edge-triggered D flip-flop

Pins: `CLK D Q VPWR VGND VPB VNB`. SPICE: `.subckt detff CLK D VGND VNB VPB VPWR Q`.
Q takes D on **every** edge of CLK, rising and falling.

Files: `detff.spice` is the hand-written schematic; it is never derived from layout. `detff.v` is the
behavioural model, with a specify block that `char/specify.py` fills in. The benches are in `sim/`:
`func.py`, `hold.py` and `summary.py`. Their gates are in `tests/test_sim_detff.py`, and the damaged
copies of the netlist are in `tests/cases/` (made by `tests/cases/detff_cases.py`).

## Circuit

This is the 15-transistor DET flip-flop of Tiwari, Singh and Gupta (ARTCom 2010, Fig. 3). It adds two
transistors for a local clock inverter (`CLKB = !CLK`), so it has 17 devices. Every device is
`sky130_fd_pr__nfet_01v8` or `__pfet_01v8`, with nfet bodies on VNB and pfet bodies on VPB.

| block | devices | from → to | gates | conducts while |
|---|---|---|---|---|
| clock inverter | MCKN, MCKP | CLK → CLKB | CLK | – |
| TG1 | MTG1N, MTG1P | D → A | n: CLK, p: CLKB | CLK high |
| INV1 | MI1N, MI1P | A → B | A | – |
| TG2 | MTG2N, MTG2P | B → C | n: CLKB, p: CLK | CLK low |
| TG3 | MTG3N, MTG3P | D → E | n: CLKB, p: CLK | CLK low |
| INV2 | MI2N, MI2P | E → F | E | – |
| TG4 | MTG4N, MTG4P | F → C | n: CLK, p: CLKB | CLK high |
| INV3 | MI3N, MI3P | C → Q | C | – |
| NM1 | MNM1 | Q ↔ A | CLKB | CLK low |

- The **upper path** (TG1, INV1, TG2) is a falling-edge master–slave. TG1 lets D through to A while CLK
  is high. At the falling edge TG1 closes and TG2 opens, so `C = !A` and `Q = A`.
- The **lower path** (TG3, INV2, TG4) is a rising-edge master–slave. TG3 lets D through to E while CLK
  is low. At the rising edge TG3 closes and TG4 opens, so `C = !E` and `Q = E`.
- **INV3** is the output driver and the only stage that drives Q. Each path inverts twice
  (INV1 or INV2, then INV3), so Q has the polarity of D.
- **NM1** is the paper's feedback switch. It is the only feedback device in the cell (see next
  section).

The reference copy is text only (Fig. 3 is not in it), so this netlist was checked against the prose:
- "upper data path consisting of TG1, INV1 and TG2 … negative edge"
- "lower data path consisting of TG3, INV2 and TG4 … positive edge"
- "output taken from INV3 whose input is connected with TG2 and TG4"
- "NM1 … one end connected with Q and other to an intermediate node X in upper data path"
- "when the clock is grounded … loop L1 which has two inverters INV1 and INV3 in the forward path and
  a switch NM1 in the feedback path"

The transistor count fits: 4 TGs × 2 + 3 inverters × 2 + NM1 = 15. The lead's analysis matches the
paper.

## Node X and clock phases

**Where X is.** Loop L1 has exactly two inverters, INV1 and INV3, in its forward path, and NM1 closes
it from Q. So X must be the input of INV1, which is node **A**, the output of TG1. Through the loop,
`Q = !C = !!A = A`. NM1 joins two nodes that should carry the same logic value, and the loop is
regenerative (an even number of inversions).

The loop has to be closed while CLK is **low**: the paper says "when the clock is grounded". In that
phase TG2 already carries A's value to C, and TG1 has released A. So NM1's gate is **CLKB**: it is on
while CLK is low and off while CLK is high, when TG1 drives A from D and NM1 would short D to Q.

**CLK low: static.**
- Loop A → INV1 → B → TG2 → C → INV3 → Q → NM1 → A holds the state.
- TG3 is open, so E and F follow D, but TG4 is off and the lower path is isolated.
- The DC operating point keeps Q, whatever D is (`sim/hold.py`).

**CLK high: dynamic.**
- E is isolated: TG3 is off, and E is held only by its capacitance.
- F = !E drives C through TG4, and nothing refreshes E.
- Leakage through the off TG3 pulls E towards D, so a stopped-high clock loses Q after some time
  (measured below).
- Meanwhile A follows D through TG1, and NM1 is off.

**The falling-edge race.**
- At the falling edge TG1 opens, TG2 closes and NM1 turns on together.
- Until the new value has passed INV1 → TG2 → C → INV3, Q still holds the *old* value, driven hard
  by INV3 into the load. A holds the *new* value, but only on its own small capacitance.
- NM1 therefore drags A towards the old Q. If A crosses INV1's threshold before Q has moved, the
  capture fails.
- This is the trap the lead measured with every device at L = 0.15. `tests/cases/detff_nm1_short.spice`
  keeps it as a must-fail case: NM1 at l = 0.15 fails only the falling-edge captures that change Q,
  13–19 of 80 bits at 21 fF, tt.
- The case old Q = 0 → new Q = 1 is the hard one, because an nfet passes a 0 strongly. In the other
  direction, NM1 can lift A only to `VDD − Vtn` and does it slowly, as a source follower.

**The degraded '1' at X.**
- When Q = 1 is held, NM1 passes only `VDD − Vtn(body)` into A, and A recovers only slowly, in
  sub-threshold.
- Right after a falling-edge capture of 0 → 1, A sits near 1.0–1.2 V. INV1 still resolves this to
  B = C ≈ 0, but INV1's pfet conducts. That is the held state's static current (measured below).
- After a long hold A creeps up. It settles where NM1's sub-threshold current balances TG1's leakage
  to D: DC A = 1.37 V with D = 0 and 1.53 V with D = 1 (tt).
- If the previous Q was already 1, A stays at VDD from TG1 and draws almost nothing.

**Rising edge.** NM1 turns off as TG4 opens. There is no fight with the keeper, only the short TG2/TG4
overlap on C.

## Sizing

The layout limits come from the 2.38 um row template (`src/cells/row.cpp`):
- single-finger devices, W ≥ 0.42 (a narrower nfet extracts as a `special_` device inside
  areaid.standardc, and the pfet model has no bin below 0.42);
- shared-gate columns: Wn ≤ 0.55, Wp ≤ 0.84 and Wn + Wp ≤ 1.315 (the gate contact between the
  diffusions: licon.14 to the nfet, licon.9 + psd.5a to the pfet);
- transmission-gate columns: Wn = Wp = 0.42. A gate contact fits between a column's diffusions
  (licon.14 above the nfet, licon.9 + psd.5a below the pfet) only if it is offset from the other
  gate's contact: with a 0.42 um pfet the two rows of contacts sit 0.475 um apart between centres,
  enough for one diagonal step (0.38 um) instead of a side-by-side pair. Until issue 6 the TG pfets
  were 0.46 (see below);
- NM1: W 0.42–0.55, L 0.15–1.5;
- every other L = 0.15.

The study below was run with INV2 and INV3 at 0.55 / 0.80. Their pfets were then trimmed to 0.765,
the widest a shared column holds next to a 0.55 nfet; the gates were re-run on the extracted
layout with that sizing (section "Measured (post-layout)").

| device | W (um) | L (um) | reason |
|---|---|---|---|
| MCKN / MCKP (clock inv.) | 0.42 / 0.42 | 0.15 | **minimum on purpose**: a slow CLKB turns NM1 on later at the falling edge and gives INV1–TG2–INV3 a head start. Also the smallest CLK input and clock power |
| MTG1N / MTG1P | 0.42 / 0.42 | 0.15 | both at the minimum, for the 16-site layout (was 0.42 / 0.46). TG splits were not sensitive |
| MI1N / MI1P (INV1) | 0.55 / 0.55 | 0.15 | nfet at its maximum: pulls C low through TG2 for the critical 0 → 1 capture. pfet below its maximum: a lower switching threshold resolves the degraded '1' from NM1, and less crowbar current in the held Q = 1 state. Going down to 0.42 breaks the 1 → 0 falling-edge capture in sf (B must recharge C through TG2 while NM1 lifts A) |
| MTG2N / MTG2P | 0.42 / 0.42 | 0.15 | as TG1 |
| MTG3N / MTG3P | 0.42 / 0.42 | 0.15 | as TG1 |
| MI2N / MI2P (INV2) | 0.55 / 0.765 | 0.15 | column maximum: fast rising-edge path |
| MTG4N / MTG4P | 0.42 / 0.42 | 0.15 | as TG1 |
| MI3N / MI3P (INV3) | 0.55 / 0.765 | 0.15 | column maximum: drives the FO14-like 21 fF |
| MNM1 | 0.42 | **1.5** | the weakest keeper the column allows (min W, max L): it must lose the race at the falling edge. It only has to hold against leakage |

Nodes A, B and C did not need a stronger INV1 than the column allows.

**Transmission-gate pfets 0.46 -> 0.42 (issue 6).** The 16-site layout needs every TG pfet at the
0.42 um minimum (see "Transmission-gate columns" above). Measured on the schematic with
`sim/func.py` (80 bits, both start phases, Q loads 21, 30 and 36 fF), the two sizings behave the
same: both capture every bit at 21 and 30 fF at tt and ss; at 36 fF both capture every bit at tt and
both lose the same 10 + 6 falling-edge captures at ss. CLK -> Q at 21 fF (mean, ps):

| TG pfets | corner | CLK rise -> Q rise | CLK rise -> Q fall | CLK fall -> Q rise | CLK fall -> Q fall |
|---|---|---|---|---|---|
| 0.46 | tt | 229 | 197 | 269 | 199 |
| 0.42 | tt | 228 | 198 | 268 | 203 |
| 0.46 | ss | 322 | 306 | 390 | 301 |
| 0.42 | ss | 320 | 308 | 389 | 308 |

The largest change is 2 %; the figures under "Measured (schematic)" below were taken with 0.46.

**How it was chosen.** I ran the functional bench (64 random bits, start low) on candidate netlists.
For each candidate I looked for the largest Q load that still captures every bit, in steps of 3 fF,
with the same inverter-driven inputs as `sim/func.py`. The tt and ss columns are the project corners.
fs and sf, at 100 C and 1.60 V, were run only to see where the race is tightest; they are not gated.

| candidate | tt | ss | fs (100 C, 1.6 V) | sf (100 C, 1.6 V) |
|---|---|---|---|---|
| NM1 l=0.15 (every L at 0.15), this sizing otherwise | fails at 21 fF | – | – | – |
| NM1 l=1.0, this sizing otherwise | 24 fF | 21 fF (no margin) | – | – |
| NM1 l=1.2, this sizing otherwise | 30 fF | 27 fF | – | – |
| first draft: NM1 l=1.5, clock inv. 0.55/0.80, INV1 0.55/0.80 | 30 fF | 30 fF | 24 fF | 36 fF |
| NM1 l=1.5, clock inv. 0.42/0.42, INV1 0.55/**0.42** | 39 fF | 39 fF | 27 fF | **24 fF** |
| **chosen** (table above) | **36 fF** | **33 fF** | **27 fF** | **≥ 42 fF** |

- The chosen sizing captures correctly at 21 fF and at 2 fF, at tt and ss, from both clock start
  phases.
- Its load margin over 21 fF is about 1.6× at ss and 1.3× at fs (the tightest).
- What limits it is always the falling-edge 0 → 1 capture: NM1 discharges A faster than INV3 can
  lift a heavy Q.
- Loads above about 30 fF need a buffer after Q. The topology gives nothing more to size: NM1 is
  already at minimum W and maximum L, and INV3 at the column maximum.
- Clock slew: with ideal ramps straight onto the pins (10–90 % from 16 ps to 1.2 ns, no driver), the
  chosen sizing captured 80/80 bits:
  - at 21 fF and 30 fF, at tt and ss;
  - at 21 fF and 27 fF, at fs and sf.

  The 1.2 ns runs used 4 ns between edges. The race does not depend on the clock slew in this range.
- An INV3 nfet of 0.42, or INV2 at 0.42/0.42, gained one 3 fF step at fs but slowed CLK → Q↓ by
  25–40 ps. That trade was not taken. Moving 0.04 um between a TG's n and p changed nothing.

## Measured (schematic)

**Schematic-level figures, not post-layout**, measured with the TG pfets at 0.46 um (issue 5; the
0.42 um figures at 21 fF are in "Sizing").
- Netlist: `cells/detff/detff.spice`.
- Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, sections `tt` and `ss`; the same
  set for every bench.
- ngspice 45, 1 thread.
- tt = 25 C, 1.80 V; ss = 100 C, 1.60 V.
- CLK and D each come through two minimum sky130 inverters. The slews at the cell pins (10–90 %) are:

  | corner | CLK rise | CLK fall |
  |---|---|---|
  | tt | 62 ps | 35 ps |
  | ss | 79 ps | 53 ps |

- The edges are 2 ns apart (a 250 MHz clock, as in the paper), with D changing midway between edges.
- Delays are from CLK at 50 % at the cell pin to Q at 50 %. They are means over the edges where Q
  changes (spread < 3 ps).
- Regenerate with `make sim` and then `python3 sim/summary.py build/sim/tt build/sim/ss`.

Clock-to-Q delay, and Q's 10–90 % transition:

| corner | load | CLK↑ → Q↑ | CLK↑ → Q↓ | CLK↓ → Q↑ | CLK↓ → Q↓ | Q 10–90 % (worst arc) |
|---|---|---|---|---|---|---|
| tt | 21 fF | 222 ps | 197 ps | 264 ps | 201 ps | 340 ps (CLK↓ → Q↑) |
| tt | 2 fF | 90 ps | 108 ps | 146 ps | 104 ps | 71 ps |
| ss | 21 fF | 312 ps | 306 ps | 383 ps | 304 ps | 449 ps (CLK↓ → Q↑) |
| ss | 2 fF | 137 ps | 173 ps | 222 ps | 158 ps | 105 ps |

- Functional gate: 80/80 bits at both loads and both start phases, tt and ss.
- The slowest arc is CLK↓ → Q↑, the falling-edge capture of 0 → 1. That is the race above: NM1 slows
  the edge while A recovers.

**Held states, clock stopped LOW** (static; gated). Supply current is from VPWR only:

| held state | corner | DC, D = 0 | DC, D = 1 | transient mean 0.1–1 µs after the edge (D = !Q) |
|---|---|---|---|---|
| Q = 0 | tt | 0.20 nA | 0.41 nA | 0.41 nA |
| Q = 0 | ss | 1.3 nA | 2.8 nA | 2.8 nA |
| Q = 1 | tt | 47 nA | 5.8 nA | 0.07 nA if Q was already 1; **182 nA** (121 nA at 1 µs) right after a 0 → 1 falling-edge capture |
| Q = 1 | ss | 35 nA | 1.9 nA | 1.5 nA if Q was already 1; **163 nA** (105 nA at 1 µs) right after a 0 → 1 capture |

- The Q = 1 figures are the degraded '1' at node X: INV1's pfet conducts while A is below VDD. The
  current decays as A creeps up through NM1.
- With D = 0, A settles lower (TG1 leaks towards D), which gives the 47 nA (tt) and 35 nA (ss) DC
  figures.
- Every clock-low hold kept Q within 10 % of its rail after 1 µs. The DC operating points, started
  from those voltages, kept Q on the same rail with D = 0 and D = 1.

**Clock stopped HIGH** (dynamic; reported, not gated). D is moved to the opposite value after the
capture, and survival is the time until Q leaves its 10 % band:

| held Q | tt survival | ss survival | tt current | ss current |
|---|---|---|---|---|
| Q = 0 | **140 µs** | **10.6 µs** | 0.28 nA | 2.1 nA |
| Q = 1 | > 2 ms (window) | > 2 ms (window) | 0.15 nA | 2.6 nA |

- For Q = 0, E = 0 floats and leaks up towards D.
- For Q = 1, E floats towards a leakage balance (about 0.9 V at tt) that still reads as Q = 1 through
  INV2 and INV3.
- **Do not stop the clock high for more than about 10 µs (ss).** Gate it low, where the cell is static.
- For comparison: without NM1, a floating X kept Q for 150–450 µs in the lead's transient at tt. The
  1 µs transient alone passes `tests/cases/detff_no_nm1.spice`; the DC check fails it (dc_not_static).
  - It fails there on the two Q = 0 states, with both D = 0 and D = 1.
  - The two Q = 1 states survive even in DC. The floating X settles at a leakage balance of about
    0.9 V, which INV1 still reads as '1'.
  - One failing state is enough to fail the gate. The test asserts that every reason given is
    dc_not_static, and that the transients pass.

**Corners outside CI** (informative; same benches, run through a wrapper; not gated and not
committed):

| corner | largest load with every bit captured (21 fF is the spec) | clock-low hold | clock-high survival, Q = 0 / Q = 1 |
|---|---|---|---|
| fs (100 C, 1.60 V) | 27 fF | pass | **0.26 µs** / 1.3 ms |
| sf (100 C, 1.60 V) | ≥ 42 fF | pass | 25 µs / 81 µs |
| ff (−40 C, 1.95 V) | 33 fF | pass | 1.4 ms / > 2 ms |
| ss at −40 C (1.60 V) | 27 fF | – | – |

- At fs and 100 C, the fast nfet of TG3 leaks E up within about 0.26 µs. A clock that stays high for
  longer than that loses a held 0: a high phase under about 0.25 µs means a clock above about 2 MHz
  at 50 % duty.
- In that same fs state the cell draws about 2.5 µA while E drifts.
- Held Q = 1 right after a 0 → 1 capture draws 2.7 µA at fs (0.87 µA DC with D = 0).

**Other observations.**
- At the falling edge, CLKB's rising edge couples through TG1's pfet gate and lifts A about 0.3 V
  above VDD for about 100 ps. This is harmless in simulation.
- Not yet measured: setup and hold times, input capacitances and energy. Those belong to the
  characteriser.

## Benches (sim/)

Every bench takes these options:
- `--netlist PATH`: the port order is read from the netlist's `.subckt detff` line; extra ports get a
  private dangling node and are listed under `port_map.extra_ports`.
- `--corner tt|ss`.
- `--out RUNDIR`.

Each writes a JSON verdict (`pass`, `reasons`, details) to RUNDIR and exits 1 on FAIL.

- `sim/func.py` writes `func.json`.
  - Stimulus: 80 fixed-seed random bits, one per edge, 2 ns between edges. It runs from CLK low and
    from CLK high, at 21 fF and 2 fF (`--loads`).
  - The same stimulus runs on `detff.v` in Icarus, which gives the expected Q after each edge.
  - A bit counts only if Q is within 10 % of VDD of its rail 50 ps before the next edge.
  - It also reports clock-to-Q delay per arc, Q's transition time and the slew at the CLK pin.
- `sim/hold.py` writes `hold.json`. It covers the clock-stopped states described above, and runs the
  DC operating points from `.nodeset` values: every node of the instance at the end of the hold.
- `sim/summary.py RUNDIR...` prints the Markdown tables used above.
- `make sim` (`mk/sim.mk`) runs both benches into `build/sim/tt` and `build/sim/ss`. To run on other
  netlists, set `SIM_NETLIST_tt` and `SIM_NETLIST_ss`, for example the extracted
  `build/cells/detff/ext/detff.rc_nom.spice` and `detff.rc_max.spice`.
- `tests/test_sim_detff.py` runs the benches on the schematic, or on `$DETFF_NETLIST_TT` /
  `$DETFF_NETLIST_SS` if set. It checks that every damaged case fails for its expected reason, and
  the 10 % limit on each rail. It takes about 1.5 min on one core.

## Layout

Generated by `build/bin/slf cell detff` from `src/cells/detff.cpp` on the row template
(`src/cells/row.cpp`); GDS, Magic `.mag` and LEF come from that one definition. The generator places
every lane, gate and gate contact at the distance a rule of the tech table (`src/tech/tech.h`) sets
from what it must clear, measured as the decks measure it (Euclidean from corner to corner); the
builder's self-check measures the same way and names the rule id of any violation.

- **Size:** 16 sites, 7.36 um x 2.38 um = **17.52 um2**; 17 transistors (15 of the paper + the
  2-device clock inverter). For scale, the kit's single-edge `sky130_fd_sc_hd__dfxtp_1` is
  7.36 x 2.72 um = 20.02 um2 on a taller row (SIZE in the kit's LEF): the detff takes **0.875x** its
  area. `tests/test_ci_kit_ratio.py` checks these figures against both LEF files. Until issue 6 the
  cell was 25 sites (11.50 x 2.38 um).
- **Placement:** one n diffusion strip with no break, an Euler path through all nine nfets:
  `E | TG3 | D | TG1 | A | NM1 | Q | INV3 | VGND | INV1 | B | TG2 | C | TG4 | F | INV2 | VGND | CK | CLKB`.
  The p strip uses the same lanes and breaks above NM1, which has no pfet.
- **Gate contacts** (10 for 17 gates):
  - TG3's nfet (CLKB): left of its gate, over lane E. Lane E's n and p parts are joined by a met1
    strap at the cell's left edge, so its middle is free for the contact.
  - TG1's nfet and TG3's pfet (CLK): one poly net. A run just above the n diffusion crosses lane D
    and rises to one contact in TG3's column, high, a poly space corner to corner from TG3's nfet.
    TG1's column holds no contact and is a minimum contacted pitch wide (0.43 um).
  - TG1's pfet and NM1 (CLKB): one poly net. A second run crosses lane A to one contact above NM1.
  - INV3 (C): its gate branches left across lane Q to a contact above NM1.
  - INV1 (A): a contact a poly space right of INV3's gate, one li1 pitch left of lane B, beside the
    VGND lane.
  - TG2's nfet and TG4's pfet (CLKB): one poly net, a run across lane C rising to one contact in
    TG4's column. TG2's pfet and TG4's nfet (CLK) have a contact each: three contacts for the pair.
  - INV2 (E): beside the right VGND lane. CK (CLK): right of its gate, over lane CLKB, whose n and p
    parts are joined by a met1 strap at the right cell edge.
- **Routing:** lanes D, A, Q, B, C and F tie their n and p contacts on li1. Five met1 wires run
  along the cell: CLKB (lowest), E, A, C and CLK, each at the height its contact pads allow (m1.2
  from the pads, m1.4/m1.5 around each mcon). CLK steps up where C begins. No met2.
- **Pins on li1:** D is lane D; CLK is TG4's contact column; Q is lane Q plus an li1 arm under the
  VPWR rail over NM1, where the p strip breaks and only four met1 wires pass, so the router has room
  for its via. `flow/pnr/pnr.tcl` writes every pin's access point in the routed block
  (`build/pnr/pin_access.txt`); `tests/test_pnr_block.py` requires one on li1 for D, CLK and Q of all
  16 flops, in both row orientations. In the block of this commit the router took, in every flop and
  either orientation: D at (1.15, 1.87), CLK at (5.75, 1.19), Q on the arm at (2.07, 1.87) (um, cell
  frame).
- **Row cells:** li1 rails with mcons on every site centre (so rails of abutting and mirrored cells
  coincide), nwell from 1.125 um up, an n+ band up to 0.91 um and a p+ band from 1.60 um (the edge
  of the narrowest pfet's implant; wider pfets extend it locally), areaid.standardc on the cell. The
  p+ band moved up from 1.485 um in issue 6, so that a contact below a 0.42 um pfet keeps licon.9;
  tap and fill moved with it and still abut the detff in mirrored rows (`make drc`, `make taprow`).

### Where the sites go

Lane to lane, left to right (um). The 25-site cell of issue 5 for comparison: four inverter columns
of 0.92 each, four split transmission-gate columns of 1.22 each, NM1 1.78, a diffusion break with a
second rail lane 0.56, margins 0.60.

| span | um | what sets it |
|---|---|---|
| left edge to lane E | 0.26 | diffusion 0.04 past the licon (licon.5a) + half a diffusion space |
| E to D (TG3) | 0.845 | TG3's nfet contact over lane E; the X1 contact a poly space (corner to corner) from TG3's nfet poly, one li1 pitch (0.34) from lane D |
| D to A (TG1) | 0.43 | minimum contacted pitch: licon.11 either side of the gate |
| A to Q (NM1) | 1.825 | the 1.5 um gate, licon.11 either side, and 0.045 so that INV3's wider nfet diffusion clears NM1's end cap (poly.4) |
| Q to B (INV3, VGND, INV1) | 0.975 | INV1's contact a poly space from INV3's gate and one li1 pitch from lane B |
| B to C (TG2) | 0.68 | TG2's pfet contact one li1 pitch from both lanes |
| C to F (TG4) | 1.10 | the X2 contact one li1 pitch from C; TG4's nfet contact diagonal to it (0.38 between centres); lane F where INV2's wider nfet clears that contact (licon.14) |
| F to CLKB (INV2, VGND, CK) | 0.975 | INV2's contact one li1 pitch from F, and CK's gate a poly space from it |
| lane CLKB to right edge | 0.27 | as on the left, and 0.01 to spare |
| **total** | **7.36** | 16 sites |

What recovered the nine sites: the unbroken n strip (the break and its second rail lane, 0.56);
gate contacts placed by the li1 and poly rules beside the lanes they must clear and in the free
middles of the rail lanes, the edge lanes and the space above NM1, instead of a site from each lane;
crossed poly that joins the same clock phase of two gates (three contacts per transmission-gate pair
instead of four, and none in TG1's column); met1 straps that join the edge lanes' n and p parts.

**Fifteen sites** (6.90 um) would need 0.45 um more, and the 0.01 um spare does not help:
- NM1 at L = 1.05 instead of 1.5 (the schematic study below: too strong at ss); or
- lane C joined n to p on met2 instead of li1. Its middle would then hold the X2 contact, and
  TG4's column would shrink from 1.10 to about 0.68 um. The cost is a met2 strap inside the cell,
  a via stack at each end, and one vertical met2 track less for the router over every flop; or
- E's route to INV2 off met1. Five met1 wires already fill the row's height where INV1's contact
  sits, so no other contact can move into a narrower column without moving a wire to met2.

## Measured (post-layout)

The Magic-extracted netlists with R and C (`build/cells/detff/ext/detff.rc_nom.spice` at tt,
`detff.rc_max.spice` at ss, style `ngspice(hrhc)`), the same model set and corners as above.
Timing, power and capacitance are the committed Liberty (`detff__tt.lib`, `detff__ss.lib`, made by
`char/characterize.py` and re-simulated by the independent `char/verify.py`); held states come
from `sim/hold.py`. Regenerate with `make extract`, `make char CHAR_NETLIST_tt=... CHAR_NETLIST_ss=...`
and `sim/hold.py --netlist ...`.

**Cell:** 16 sites, 17.52 um2, 17 transistors (sizes in "Sizing"). Pin capacitance CLK 6.7 fF, D
6.4 fF (tt); 7.6 / 7.1 fF (ss). Liberty leakage (mean of the 8 states) 14.5 nW (tt), 9.1 nW (ss):
- the static, clock-low states at their DC operating point: 0.36 / 0.71 nW with Q = 0 (D = 0 / 1),
  **84.5** / 29.1 nW with Q = 1 at tt (2.0 / 4.4 and **53.7** / 3.0 nW at ss). Held Q = 1 is the
  degraded '1' at node A: A settles below VDD through NM1 and INV1's pfet conducts.
- the dynamic, clock-high states (node E held by its charge) as the mean 20-30 ns after entry: 0.30 to
  0.52 nW at tt, 1.9 to 3.4 nW at ss. Their DC solution is another state: with CLK stopped high and
  D = 0 the cell settles with E at mid-rail and draws 20.7 uW at tt and 1.7 uW at ss
  (UNMET.md, `detff.clockhigh.dc`). Gate the clock low.

**16 sites against the 25-site cell of issue 5** (same circuit; the TG pfets 0.42 instead of 0.46):

| figure | corner | 25 sites | 16 sites | change |
|---|---|---|---|---|
| width | | 11.50 um | 7.36 um | -36 % |
| CLK -> Q at 21 fF, rise edge Q rise / Q fall (func bench) | tt | 339 / 357 ps | 318 / 319 ps | -6 / -11 % |
| CLK -> Q at 21 fF, fall edge Q rise / Q fall (func bench) | tt | 451 / 343 ps | 411 / 309 ps | -9 / -10 % |
| CLK -> Q at 21 fF, rise edge Q rise / Q fall (func bench) | ss | 525 / 609 ps | 486 / 543 ps | -7 / -11 % |
| CLK -> Q at 21 fF, fall edge Q rise / Q fall (func bench) | ss | 723 / 561 ps | 654 / 503 ps | -10 / -10 % |
| pin capacitance CLK / D | tt | 8.3 / 7.2 fF | 6.7 / 6.4 fF | -19 / -12 % |
| energy, falling edge with Q rising / falling | tt | 34.4 / 56.4 fJ | 34.7 / 53.3 fJ | +1 / -5 % |
| energy, rising edge with Q rising / falling | tt | 9.3 / 25.8 fJ | 7.0 / 18.9 fJ | -25 / -27 % |
| held Q = 1, D = 0 (static leakage state) | tt | 84.5 nW | 84.5 nW | 0 |
| clock-high survival of a held 0 | tt / ss | 209 / 17.3 us | 434 / 38.3 us | x2.1 / x2.2 |

Shorter internal nodes carry less junction and wiring capacitance: the delays fall 6-11 %, the
clock and data pins load their drivers less, and node E, with less junction area to leak through,
keeps a held 0 twice as long with the clock stopped high. The old figures are from the committed
files of issue 5 (`git show c7a48d8:cells/detff/detff__tt.lib`) and its README.

**CLK -> Q** (CLK slew 0.2 ns, Q load 6 fF, from the Liberty tables; ps):

| corner | CLK rise -> Q rise | CLK rise -> Q fall | CLK fall -> Q rise | CLK fall -> Q fall |
|---|---|---|---|---|
| tt | 216 (was 229) | 264 (287) | 357 (386) | 277 (299) |
| ss | 324 (344) | 416 (455) | 531 (579) | 406 (443) |

At 21 fF (the paper's FO14 load), from the functional bench on the extracted netlists: see the table
above. Every bit is captured at 21 fF and 2 fF, from both clock phases, at tt and ss.

**Setup and hold** per edge (D and CLK slews 0.2 ns, the Liberty's middle index; ps; the 25-site
cell's value at the same index in brackets):

| corner | setup rising, D rise / fall | setup falling, D rise / fall | hold rising, D rise / fall | hold falling, D rise / fall |
|---|---|---|---|---|
| tt | 217 (204) / 69 (56) | 23 (35) / 190 (203) | 114 (115) / -11 (-3) | 24 (29) / -86 (-34) |
| ss | 275 (248) / 77 (57) | 35 (55) / 238 (261) | 135 (136) / 7 (19) | 39 (44) / -42 (9) |

"D rise" is the Liberty `rise_constraint`: for setup D rises before the edge, for hold D rises *after*
it while the 0 the edge captured must survive.

**Energy per clock edge** (internal energy from VPWR, CLK slew 0.2 ns, Q 6 fF; fJ):

| corner | rising edge, Q rises / falls | falling edge, Q rises / falls | no output change, rising / falling edge |
|---|---|---|---|
| tt | 7.0 / 18.9 | 34.7 / 53.3 | -3.3 / 34.0 (D=Q=0); -3.2 / 24.4 (D=Q=1) |
| ss | 6.1 / 15.6 | 30.7 / 46.1 | -3.2 / 28.9 (D=Q=0); -3.2 / 21.8 (D=Q=1) |

The falling edge costs most: NM1 and INV1 fight over node A until the new value reaches Q.

**Held states, clock stopped low** (gated: 1 us transient and DC operating point keep Q):

| held state | tt: I(VPWR) DC, D=0 / D=1 | ss: I(VPWR) DC, D=0 / D=1 |
|---|---|---|
| Q = 0 | 0.19 nA / 0.37 nA | 1.24 nA / 2.58 nA |
| Q = 1, held since before | 46.9 nA / 16.1 nA (transient mean 0.04 nA) | 33.6 nA / 1.8 nA (transient mean 0.6 nA) |
| Q = 1, just captured 0 -> 1 | transient mean 287 nA over 0.1-1 us, 187 nA in the last 0.2 us | 280 nA, 196 nA |

**Clock stopped high** (reported, not gated): a held 0 lasts 434 us at tt and 38.3 us at ss; a held
1 lasts more than the 2 ms window at both. Gate the clock low.
