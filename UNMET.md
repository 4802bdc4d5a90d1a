# Figures not yet met

One row per gate or figure that is not yet built or not yet met. `.ci/run` prints this file; no
release is cut while it holds a row. Nothing else in the project is skipped or marked expected-to-fail.

The first table holds every ID of the brief (`docs/brief.md`, a verbatim copy of `../shared/brief.md`)
that is not yet built and proven by a test. Every other ID is a key of `tests/proofs.yaml`, which
names the tests that prove it. `tests/test_ci_brief.py` keeps the two in step: each ID of the brief
is in exactly one of them, and every test named there exists.

| ID | state | why / next step |
|---|---|---|
| cmd.cell | partly built | `slf cell NAME --out DIR` writes GDS, .mag and LEF for detff, mux4, tap and fill (`tests/test_geom.py`); the other leaf cells (cfglatch, pass, detff18, inv, buf, clkbuf, tie, decap) have no generator yet. Next: one generator per cell, in the order of the brief. |
| cmd.tile | not built | No `slf tile`, no tiler, no connectivity list; it needs cfglatch, mux4 and pass first. Next: the tiler that writes GDS, .mag, LEF, the schematic and Verilog of one LUT4 tile from its own connectivity list. |
| cmd.fabric | not built | No `slf fabric`; it follows `slf tile`. |
| cmd.bits | not built | No `slf bits`, no configuration-chain format, no `tests/cases/xor2.cfg`; it follows cfglatch and the tile. |
| cmd.char | partly built | `make char CORNERS="tt ss"` characterises every sequential and combinational cell from its extraction (detff, mux4; `mk/char.mk` loops over the cells' data); tap and fill have no Liberty. Next: a Liberty for the physical cells (area, leakage and pg_pins). |
| cmd.corners | not built | No `make corners-all`. The spec defines ff (-40 C, 1.95 V, RC min) besides tt and ss, but nothing characterises or checks it (the README's ff figures are informative runs, not committed); the spec names no further temperatures per corner. |
| cell.cfglatch | not built | No configuration latch (write word line, bit line, readback, hvt pfets in the latch). One of the first five cells. |
| cell.mux4 | built, area not met | `slf cell mux4` (a tree of transmission gates, 20 devices) passes the sign-off gates (both DRCs between taps and in the mirrored array, LVS, views, XOR guard, every damaged copy), the combinational bench on its extraction at tt and ss (`tests/test_sim_cells.py`), its Liberty at tt and ss from its extraction with the independent bench, libcompare, OpenSTA and the specify block (`tests/test_char_comb.py`), the kit comparison (A0 -> X faster than the kit's extracted mux4_1, `tests/test_char_kit_mux4.py`) and the test block (routed, both DRCs, LVS, STA timing every mux input). Not met: **the issue's 16-site limit: the cell is 17 sites** (7.82 x 2.38 = 18.61 um2, 0.71x mux4_1); `cells/mux4/README.md` ("Where the sites go") accounts for the 0.9 um over the contact-free floor of 15 sites and what 16 would take. No test holds the area to a limit until it is met. |
| cell.pass | not built | No switch-box pass cell, no stated output swing. One of the first five cells. |
| cell.detff18 | not built | No 18-transistor transmission-gate DET flip-flop (the one reference 002 compares with). One of the first five cells. |
| cell.inv | not built | No inverter cell. |
| cell.buf | not built | No buffer cell. |
| cell.clkbuf | not built | No clock buffer or clock inverter, so no CTS: the 16-flop test block has no clock tree and its `clk` port drives every detff (0.15 pF with wiring at tt). The block relies on the integrator's driver, assumed to be a `clkbuf_2`-class cell (spec `limits.max_capacitance_pf`). Next: a clock buffer cell and CTS in `flow/pnr`. |
| cell.tie | not built | No tie-high / tie-low cell. |
| cell.tap | built, not through every gate | Layout, DRC in both decks (between taps, in mirrored arrays), LVS, views, the XOR guard, the latch-up row and the test block pass (`tests/test_signoff_*.py`, `tests/test_pnr_block.py`). Missing: the stated DC or transient test gate.sim asks of a cell with no logic, and a Liberty (gate.lib, cmd.char). |
| cell.fill | partly built | No decap cell ("decap where they fit"). The 1-site fill cell passes the same gates as the tap and lacks the same two (stated DC or transient test, Liberty). |
| gate.sim | met for detff and mux4 | detff: ngspice on the extracted R+C netlists matches the Verilog model in Icarus at tt and ss (`tests/test_sim_detff.py::test_func_passes`); mux4: every input combination and every single-input change from each, on its extraction, against Icarus, with a DC operating point per combination (`tests/test_sim_cells.py::test_comb_passes`). tap and fill, cells with no logic, have no stated DC or transient test. No reduced-swing cell exists yet. |
| fault.blcontact | not built | Needs cell.cfglatch. |
| bench.paper | not built | `sim/func.py` checks function only: there is no one-session bench with buffered CLK and D, the paper's data patterns over 16 cycles, the D-Q delay sweep, the power-delay product and the 1.8 V to 1.0 V supply sweep. It also needs detff18. |
| bench.compare | partly built | mux4 against the kit's extracted `sky130_fd_sc_hd__mux4_1` on one bench (`make kit-mux4`, `sim/kitcompare.py`; its A0 -> X gated by `tests/test_char_kit_mux4.py`, the rest reported in `cells/mux4/README.md`). Still missing: detff18, and the flops against the kit's extracted `sky130_fd_sc_hd__dfxtp_1` on one bench (issue 9). |
| fabric.xor2 | not built | Needs the 2x2 fabric (cmd.fabric) and its configuration (cmd.bits). |
| fabric.counter | not built | Needs the 2x2 fabric and its configuration. |
| fabric.lvs | not built | Needs the fabric and the tiler's own schematic. |
| next.fab4x4 | not built | Next release. |
| next.lut5 | not built | Next release. |
| next.ddff | not built | Next release: the dual dynamic flip-flop of reference 003 with its keeper and charge-sharing margin tests. |

## Figures reported but not gated

A figure here is measured and written down, but no test holds it to a limit. The key is this file's
own name for the figure.

| key | state | why / next step |
|---|---|---|
| block.antenna | reported, not gated | `flow/pnr/pnr.tcl` runs `check_antennas` on the routed test block and writes `antenna.rpt` and `antenna_violating_nets` in `pnr_verdict.txt`; no test reads them. The count means little while our cell LEFs carry no ANTENNAGATEAREA / ANTENNADIFFAREA, and the library has no diode cell to repair with. Next: antenna areas in the LEF writer, then a gate on the count. |
| detff.bench.figures | reported, not gated | `cells/detff/README.md` reports figures that come from the benches, not the Liberty, and no test holds them to a limit or re-simulates them independently: the functional bench's clock-to-Q and Q transition at 21 fF and 2 fF (and the 16-site against 25-site changes built on them), the held-state supply currents of `sim/hold.py`, the schematic comparison of the transmission-gate pfets at 0.46 and 0.42 um, and the router's access-point coordinates (`tests/test_pnr_block.py` gates only that every pin has one, on li1). The Liberty figures beside them are re-simulated by `char/verify.py`. Next: a bench-to-Liberty cross-check of the 21 fF delays, and limits on the held-state currents once the spec states them. |
| detff.clockhigh.survival | reported, not gated | With CLK stopped high the cell is dynamic. `sim/hold.py` reports how long Q survives: a held 0 lasts 434 us at tt and 38.3 us at ss (post-layout, 16 sites), a held 1 outlasts the 2 ms window. `tests/test_sim_detff.py::test_hold_passes` checks only that the figures are there. |
| detff.clockhigh.dc | reported, not gated | With CLK stopped high the dynamic node E loses its charge; the DC solution with D = 0 has E at mid-rail and draws 20.7 uW at tt and 1.7 uW at ss. `char/characterize.py` records the DC point of every clock-high state (`runs/raw.json`, `dc_of_dynamic_states`); `cells/detff/README.md` reports it. The Liberty's clock-high leakage states are dynamic by definition (mean power 20-30 ns after entry), so they do not describe a clock stopped high. Next: a gate on it once the library states a maximum clock-high time. |
| limits.li5_enclosure | known limit of gate.limits | There is no past-the-limit case for li1 enclosure of licon (li.5). Every licon in detff already sits at 0.08, where a cut would remove a pin label or another contact, and li.5 is one-directional. The met1 enclosure of mcon case covers the enclosure kind. |
| limits.drc_width_spur | known limit of gate.limits | The DRC width cases add a spur at or under the rule instead of narrowing an existing shape, because every li1 and met1 signal shape of detff is already at minimum width. |
| kit.mux4.figures | reported, not gated | `cells/mux4/README.md` reports, from `make kit-mux4`, every arc of mux4 and of the kit's mux4_1 (A1-A3, S0 and S1 in both senses, at tt and ss), their energies, X slews and pin capacitances; only A0 -> X (rise and fall, tt and ss) and the kit's match to the issue's figures are gated (`tests/test_char_kit_mux4.py`). The Liberty's own tables are re-simulated by the independent bench. |
| comb.settle | reported, not gated | The combinational bench (`sim/comb.py`) reports the slowest settling time per input (`worst_settle_ps_by_input`); only the value before the next change is gated (within 10 % of its rail). |
| comb.bench.offdiag | known limit of gate.indep | The combinational bench (`char/verify_comb.py`) times each table entry in the input state the Liberty's `when` (or its comment) names; only on the tight diagonal does it search its own worst sensitising state. A Liberty measured in a milder state off the diagonal would pass there. |
| ci.time | over the aim, at the limit | Two fresh-clone `.ci/run` runs on 2 pinned cores of this machine after issue 7: 54.7 min (1bf1cab) and 61.9 min (8d8063b, pytest 59.9 min), both green; the aim is 25 min and the limit 60. This machine ran issue 6's last commit 1.7 times slower than the CI machine. The critical path is the chain of detff's and mux4's characterisations and benches under one lock (README.md "CI time"). Next: shorten that chain (the setup/hold searches are 80 % of detff's runs) before the next cell adds its own. |
