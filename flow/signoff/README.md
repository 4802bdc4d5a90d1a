# flow/signoff -- cell sign-off scripts

Run through `mk/signoff.mk` (`make drc extract lvs views xorguard taprow signoff-cases`) or
`$KLAYOUT_PY flow/signoff/signoff.py <gate>`; tests: `tests/test_signoff_*.py`. The cells are every
cell `slf cell` makes (`flow/cells.py list --generated`). Every gate writes a
JSON verdict with `pass`; no tool's exit code is used as a verdict.

| script | what |
|---|---|
| `magic_drc.py` + `magic_drc.tcl` | Magic `drc style drc(full)`, `drc check`, `drc catchup`; errors = boxes of `drc listall why`, per rule text; fails on a missing GDS / cell / empty cell |
| `klayout_drc.py` | kit `sky130A_mr.drc`, `-rd feol=1 beol=1 offgrid=1 floating_met=1 thr=2 top_cell=`, absolute paths; parses the .lyrdb; fails if the report is missing or a rule group did not run; also fails pin shapes (dt 16) not on drawing (dt 20): the deck reads dt 20 only |
| `layouts.py` | test layouts from the cells' GDS: `wrap` (tap/cell/tap), `array` (3 rows, 2nd flipped in y, T,C,Cx,F,T), `taprow` |
| `extract.py` + `magic_extract.tcl` | `<cell>.lvs.spice` (ext2spice lvs) and R+C `rc_nom` ngspice(), `rc_max` ngspice(hrhc), `rc_min` ngspice(lrlc); checks: same devices in all four, w/l in um, equal to the gates drawn in the GDS, each RC netlist loads in ngspice with `combined/sky130.lib.spice tt` and ngspice reads back w,l = netlist x 1e-6 |
| `lvs.py` + `netgen_setup.tcl` | netgen with the kit setup plus our `tap`/`fill` ignored as subcells; pass = `Final result: Circuits match uniquely.`, no property errors, no pin mismatch (report and -json); device-less cells: port names, Magic-reported port shorts must be allowed (the cell data's `ties`; tap: VPB=VPWR, VNB=VGND); a failure is named by `kinds` (net count / device count / pin / property / net mismatch) and `property_mismatches` |
| `lefcheck.py` | LEF pin RECTs == GDS pin shapes (dt 16, pwell 122/16) carrying the pin's label, per layer (XOR); SIZE == prBoundary/areaid extent; origin |
| `magview.py` + `magview.tcl` | Magic `load`s the .mag, `gds write`; XOR with our GDS on diff, tap, poly, licon1, li1, mcon, met1, via, met2, nwell, areaid.sc, prBoundary, pin shapes; labels; nsdm/psdm/npc/hvtp reported apart |
| `xor_guard.py` | diff/tap/poly/met1 of each cell vs every sky130_fd_sc_hd cell: a copy when XOR area / both cells' area <= 0.2 at the same origin or with a bbox corner (all layers, or one layer's) aligned in R0/MX/MY/R180; area-difference lower bound skips most kit cells (threshold and bound justified in the script) |
| `damage.py` | damaged copies for the cases in `tests/cases/signoff/damage_cases.json`: spacing (`space`), width (`spur`, `implant`), enclosure (`enclose`), cut gate contact, swapped labels, cut inner node, moved LEF pin; `signoff.py case` runs each through its gate, `signoff.py baseline` runs the undamaged cells through every (layout, gate) the cases use |
| `cases.py` | the case list: the `per_cell` templates made for every generated logic cell from its data (`cell.yaml` `damage`: the swapped pair, the LEF pin, the inner lane), plus the one-cell limit cases; `list [--all]` shows them (`--all`: also of cells not generated yet) |
| `taprow.py` | rows of a cell with taps N sites apart (centre to centre), Magic full DRC; `signoff.py taprow` runs it for every logic cell at the spec's N (must pass) and N + 1 (must fail latch-up only); `--sweep LO HI` measures the LU threshold |

## Measured facts (Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, ngspice 45)
- Magic latch-up reach on our rows: a diffusion 14.95 um from the nearest tap-contact centre passes,
  15.18 um fails (tap pitch 65 sites passes, 66 fails). The tech file grows the tap contact
  14.915 um from its edge (17 x 0.84 + 0.635 on the p side, 11 x 1.27 + 0.945 on the n side): 15.0 um
  from the centre of a 0.17 um contact. No 81/14 marker is needed for the 15 um reach.
- Magic regenerates nsdm/psdm/hvtp/npc on `gds write` from its device types (nsdm/psdm = diff bloated
  0.125, bridged to 0.38, grow/shrink 0.185; hvtp from pfet hvt, grow 0.18; npc from poly contacts,
  grow 0.1, bridged 0.27) and then ORs in the rectangles of `MASKHINTS_<LAYER>` properties of the .mag.
  With MASKHINTS_NSDM/PSDM/NPC (what our generator writes) the written layers equal our GDS exactly.
  Without hints Magic's nsdm/psdm cover only the bloated diffusion, not the cell. `gds maskhints yes`
  before `gds read` makes Magic store them from a GDS.
- Magic writes the prBoundary 235/4 from the .mag's FIXED_BBOX.
- `extresist all` segfaults (exit -11) on our tap cell, whose well pins VPB/VNB are shorted to
  VPWR/VGND by the tap; without the VPB/VNB labels it runs. extract.py then writes a C-only netlist and
  fails the gate saying so. Magic keeps one name per shorted net in the .subckt line (tap: VPB VNB).
- netgen prints `has no elements and/or nodes. Not checked.` for device-less cells (tap, fill).
- ngspice with the combined library: a pfet of w=0.415 has no model bin ("could not find a valid
  modelname"): the minimum is 0.42.
- The kit deck's floating-metal rule (m1.x) flags a bare fill cell whose rails have no mcon.
