# char/ -- Liberty characterisation of detff

| file | what |
|---|---|
| `characterize.py` | ngspice 45 -> Liberty (NLDM), `--cell detff --netlist N --corner tt\|ss --out F.lib --jobs 2` |
| `verify.py` | the independent bench: own decks, stimuli and measurements; JSON verdict |
| `specify.py` | writes / `--check`s the specify block of `cells/detff/detff.v` from the tt Liberty |
| `libcompare.py` | committed vs regenerated Liberty: same structure, every figure within 1 % or a floor |
| `stacheck.py` | OpenSTA 3.1 reads the Liberty without warnings and times both clock edges |
| `libmutate.py` | builds the damaged cases of `tests/cases/char_detff/*.json` from the committed files |
| `libparse.py`, `slfspice.py` | Liberty reader; spec corner reader and netlist port order (no bench code) |

Make: `make char` (CORNERS ?= tt ss, one corner after the other, JOBS ?= 2), `make char-verify`,
`make char-commit` (copies build/char/<c>/detff__<c>.lib to cells/detff/), `make char-specify`.
Netlists: by default the Magic RC extractions of the spec's pairing, tt = `build/cells/detff/ext/detff.rc_nom.spice`,
ss = `...rc_max.spice` (port order read from the `.subckt` line), the ones `make check` gives the tests
through DETFF_NETLIST_TT / DETFF_NETLIST_SS; the committed `cells/detff/detff__{tt,ss}.lib` are therefore
post-layout. Schematic: `make char CHAR_NETLIST_tt=cells/detff/detff.spice CHAR_NETLIST_ss=cells/detff/detff.spice`.
Gate: `tests/test_char_detff.py` (reuses the products of `make char` / `make char-verify` when their
netlist and code hashes match, else regenerates them; DETFF_NETLIST_* must name existing netlists: unset
or missing is a failure, never a switch to the schematic).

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

## Run times
Reported, never asserted: the top README's "CI time" section has the measured 2-core figures.
