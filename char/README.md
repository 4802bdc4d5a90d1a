# char/ -- Liberty characterisation of the library's cells

| file | what |
|---|---|
| `characterize.py` | ngspice 45 -> Liberty (NLDM), `--cell CELL --netlist N --corner tt\|ss --out F.lib --jobs 2`; detff's benches |
| `charcomb.py` | the benches and Liberty writer of every combinational cell (called by `characterize.py`) |
| `verify.py` | the independent bench: own decks, stimuli and measurements; JSON verdict; detff's checks |
| `verify_comb.py` | the independent bench's checks of a combinational cell (called by `verify.py`) |
| `specify.py` | writes / `--check`s the specify block of `cells/<cell>/<cell>.v` from the tt Liberty |
| `libcompare.py` | committed vs regenerated Liberty: same structure, every figure within 1 % or a floor |
| `stacheck.py` | OpenSTA 3.1 reads the Liberty without warnings and times detff's both clock edges / every arc of a combinational cell |
| `libmutate.py` | builds the damaged cases of `tests/cases/char_<cell>/*.json` from the committed files |
| `libparse.py`, `slfspice.py` | Liberty reader; spec corner reader and netlist port order (no bench code) |

Cells: every cell of kind `sequential` or `combinational` in `cells/<cell>/cell.yaml` (`flow/cells.py list
--kind sequential combinational`): detff and mux4. A combinational cell needs nothing cell-specific here:
its pins, `function` and table axes (`char: slews_ns, loads_pf`) are its data.

Make (`mk/char.mk`): `make char` (CORNERS ?= tt ss, cells and corners one after the other, JOBS ?= 2),
`make char-verify` (bench, libcompare, OpenSTA), `make char-commit` (copies
build/char/<cell>/<corner>/<cell>__<corner>.lib to cells/<cell>/), `make char-specify`; `make char-<cell>`,
`char-verify-<cell>`, `char-commit-<cell>`, `char-specify-<cell>` for one cell; CHAR_CELLS selects cells.
Netlists: `CHAR_NETLIST_<cell>_<corner>`, by default the Magic RC extraction of the spec's pairing
(tt = `build/cells/<cell>/ext/<cell>.rc_nom.spice`, ss = `...rc_max.spice`; port order read from the
`.subckt` line), the ones `make check` gives the tests as <CELL>_NETLIST_TT / <CELL>_NETLIST_SS; the
committed Liberty files are therefore post-layout. **mux4's layout has not landed**: `mk/char.mk` names
its schematic `cells/mux4/mux4.spice` for both corners until it does (two lines to delete then; the
committed `cells/mux4/mux4__{tt,ss}.lib` must then be regenerated from the extraction:
`make extract char-mux4 char-commit-mux4 char-specify-mux4`).
Schematic of another cell: `make char CHAR_CELLS=detff CHAR_NETLIST_detff_tt=cells/detff/detff.spice CHAR_NETLIST_detff_ss=cells/detff/detff.spice`.
Gates: `tests/test_char_detff.py`, `tests/test_char_comb.py` (every combinational cell); both reuse the
products of `make char` / `make char-verify` when their netlist and code hashes match, else regenerate them
(`tests/char_common.py`); <CELL>_NETLIST_* must name existing netlists: unset or missing is a failure,
never a switch to the schematic.

## Tables and definitions (also in each Liberty header)
- Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, section tt / ss; corners from
  `spec/slicefabric.yaml` (tt 25 C 1.80 V, ss 100 C 1.60 V).
- CLK->Q (`rising_edge`, `falling_edge`): 5 x 5, CLK slew 0.01 0.05 0.2 0.6 1.5 ns x load 0.0005 0.002
  0.006 0.015 0.03 pF. Delays 50-50 %, transitions 20-80 %, linear input ramps.
- The load axis stops at 0.03 pF: above ~0.033 pF (ss) the falling-edge capture of a 1 fails (NM1
  discharges node A before INV3 lifts Q; cells/detff/README.md). `max_capacitance` is 0.03 pF.
- Setup/hold (`setup_rising`, `hold_rising`, `setup_falling`, `hold_falling`): 3 x 3, D slew x CLK
  slew 0.01 0.2 1.5 ns, Q load 0.003 pF. A table is named after D's transition at the check (the
  Liberty convention OpenSTA relies on): setup `rise_constraint` = D rises before the edge (a 1 is
  captured); hold `rise_constraint` = D rises *after* the edge while the 0 that edge captured must
  survive. Bisection to 0.25 ps from the stimulus's bounds, or galloping out (16 ps x 4^k) from the
  limit of the entries already found; failure = Q does not cross 50 % toward the captured value,
  clk->Q more than 10 % above the reference (D far from the edge), a second Q crossing, or Q ends more
  than 10 % VDD from the rail. The passing end is reported.
- Internal energy (pJ): VDD x charge of VPWR+VPB over a stated window minus the static current before
  it; every input-pin event starts from a settled state (a CLK event with D = Q = 1 has node A at VDD,
  not at the VDD - Vt a falling-edge 0 -> 1 capture leaves). Pin capacitance: full-swing charge / VDD.
- Leakage (nW), 8 (CLK, D, Q) states entered in a stated order: the static states (CLK low, keeper
  loop closed) at their DC operating point (`.op` with every cell node `.nodeset` to its value 20 ns
  after entry); the dynamic states (CLK high: node E is held by charge only, and the DC solution of
  such a state is another state, e.g. 11.6 uA at tt with E at mid-rail) as the mean over 20-30 ns
  after entry. `cell_leakage_power` is the mean of the 8.

## Independent bench (verify.py)
Different deck writer, edge order, runner (batch decks, Gear integration) and methods, and its own
reading of the Liberty definition (`constraint_meaning`): trig/targ delays; a circuit charge integrator
for energies and pin charge (slow 2 ns ramp for capacitance); setup/hold by a bracket per entry (the
check passes with D at v + m and fails at v - m, m = the loose bound) and, on each table's diagonal, a
scan inside the bracket (2 stages x 4 trials, 1/25 of the bracket); leakage of the static states by a
0.5 s Gear transient from the bench's own entry history (against the characteriser's `.op`), of the
dynamic states at 25 ns after entry in the header's order.
- **Every entry of every table is compared** (427 at each corner: 200 CLK->Q delay/transition, 72
  constraints, 100 Q energies, 40 pin energies, 6 capacitances, 8 leakage states and the cell mean).
- Loose bound, every entry: 10 % or 3 ps (times), 10 % or 0.1 fF, 15 % or 0.01 nW, energies 15 % or
  4 % of the table's largest simulated |entry| (a floor scaled to the entries it judges: the CLK
  pin-power entries are -0.02 to -1.4 fJ).
- Tight bound, every entry of the tight set (each 2-D table's diagonal, every entry of a 1-D table,
  every scalar): 5 % or 2 ps, 5 % or 0.05 fF, 5 % or 0.005 nW, energies 5 % or 2 % of the table's
  largest |entry|.
- `--sims FILE` is a memo of every simulated run keyed by its full stimulus (and the netlist and
  verify.py hashes): a damaged copy re-simulates only the constraint brackets its values move.
- Past-the-limit cases (`tests/cases/char_detff/loose_*`): every entry type (delay, transition, setup,
  hold, Q energy, pin energy, capacitance, static and dynamic leakage) scaled just past the loose bound (must fail it) and
  just inside it (must fail only the tight bound), on both sides; `hold_sense_swapped_*` puts back the
  old, swapped hold senses and must fail.

## Combinational cells (charcomb.py; also in each Liberty header)
- Arcs from the function: every input the output depends on; a sensitising state (a value of the other
  inputs in which the input changes the output) is positive or negative; timing_sense positive_unate /
  negative_unate when all have that sense, else non_unate (mux4: A0..A3 positive_unate, S0 and S1 non_unate).
- Side inputs: for each (input, sense) the sensitising state with the largest sum of the input-rise and
  input-fall delays at the table centre (every sensitising state is simulated there): the first in binary
  order within 1 ps of the largest, so that numerical noise cannot move the choice; written as a comment
  in each timing group and as the `when` of the output's internal_power group of (input, sense). mux4 tt:
  A0 with A1&!A2&!A3&!S0&!S1; S0 positive with !A0&!A1&!A2&A3&S1, negative with A0&!A1&A2&!A3&!S1. The
  spread over the states is small (A0 -> X fall 345 vs 356 ps at 0.2 ns / 12 fF, side input A1 0 / 1; S0
  and S1 under 2 %).
- non_unate tables: each entry the larger of the two input edges (max). mux4 S0 -> X rise at 0.2 ns /
  12 fF: S0 rising 219 ps, S0 falling 297 ps: the table holds 297 (the damaged case
  `nonunate_min_for_max` writes the 219s and fails the bench).
- Axes (mux4): slew 0.01 0.05 0.2 0.6 1.5 ns (top = spec `limits.max_transition_ns`) x load 0.0005 0.003
  0.012 0.04 0.12 pF (top = X's `max_capacitance`; X's 20-80 % rise at ss with a 1.5 ns input is about
  1.2 ns there, 1.49 ns at 0.15 pF).
- Energy windows: output events W = 1.0 + 1.5*ramp + 25 ns/pF*Cload*(1.8/VDD)^2 ns, input-pin events (in the
  pin's first non-sensitising state, its `when`) W = 1.0 + 1.5*ramp ns; static current = the mean over the
  0.2 ns before, after a settle as long again as the window's load term.
- Pin capacitance: the largest over every state of the other inputs (Gray-code order), rise and fall.
- Leakage: all 2^n input states (`when`), each at its DC operating point; cell_leakage_power the mean.
- Steps: one trapezoidal sequence per table row; steps of 1/8 of the input ramp (to 0.3 ns after it) and of
  a rough output transition inside each event's windows (PWL corners of tick sources: ngspice steps onto
  every corner), 20 ps elsewhere. Checked against 2 ps steps everywhere: delays within 0.5 %,
  transitions 1.5 %, energies 1.4 %.

Independent bench (verify_comb.py): the arcs and senses from the Liberty `function` (its own evaluator),
thresholds from the library attributes, input ramps from slew_lower/upper and slew_derate; every run from
its own DC point (no sequence), Gear, trig/targ. cell_rise of a positive_unate arc = the input rising, of
a negative_unate arc the input falling, of a non_unate arc the larger of both. On the diagonal (the
tight set) each table is judged against the worst sensitising state the bench found at the centre (its
own pick, per input edge and output edge); off the diagonal (loose bound) in the state the Liberty's
`when` names. Output and input-pin energies in each group's `when` state (which must sensitise,
resp. leave the output alone), every entry. Pin capacitance by a 1 ns ramp and a charge integrator in
every state of the other inputs (binary order). Leakage: each state ramped in from all-0 and held 0.5 s
(Gear). Structure: every arc the function implies with its timing_sense, no other, 2^n leakage states,
max_capacitance = the top of the load axis, four pg_pins. mux4: 1143 comparisons a corner.
Past-the-limit cases (`tests/cases/char_mux4/loose_*`): delay, transition, output energy, pin energy,
capacitance, one state's leakage and every leakage with cell_leakage_power scaled just past the loose
bound (must fail it) and just inside it (must fail only the tight bound), both sides; named cases: a delay
halved, rise and fall swapped (delays; transitions), positive_unate labelled negative, non_unate labelled
positive, min for max (S0 cell_rise, S1 cell_fall), a pin capacitance doubled, one state's leakage
doubled, an arc dropped, max_capacitance off the load axis; libcompare and specify cases on each side of
their limits (specify also a polarity changed); an OpenSTA case (an arc naming a pin the cell lacks).

## Run times
Reported, never asserted: the top README's "CI time" section has the measured 2-core figures.
