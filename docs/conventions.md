# slicefabric conventions (shared by every area)

## Layout of the repository
| path | owner area | what |
|---|---|---|
| `src/<module>/` | geom | C++17 core (`geom`, `tech`, `gds`, `mag`, `lef`, `cells`, `cli`); one binary `slf` |
| `cells/<cell>/` | cells | every view of one cell: README.md, `cell.yaml` (its data: kind, pins, function or clock, `generated`, damage data; `flow/cells.py`), `<cell>.spice` (hand-written schematic), `<cell>.v`, `<cell>.lef` (committed copy), `<cell>__tt.lib`, `<cell>__ss.lib` |
| `spec/slicefabric.yaml` | flow | the one spec file: corners, RC pairs, derates, limits, SDC figures, tap spacing |
| `flow/signoff/` | flow | Magic DRC / KLayout DRC / extraction / netgen LVS / XOR scripts |
| `flow/pnr/` | flow | OpenROAD + OpenSTA scripts for the test block |
| `sim/` | char | ngspice functional and hold benches, Icarus comparison |
| `char/` | char | characteriser (Liberty writer), independent bench, Verilog specify generator |
| `mk/<area>.mk` | each area | Makefile fragment included by the top Makefile |
| `tests/test_<area>_*.py` | each area | pytest gates |
| `tests/cases/` | each area | inputs the project writes itself (damaged copies, past-the-limit cases) |
| `docs/brief.md` | lead | verbatim copy of the brief (`../shared/brief.md`); every row has an ID |
| `UNMET.md`, `tests/proofs.yaml` | every area | brief IDs not yet built and proven (with figures reported but not gated) / the tests that prove every other ID; `tests/test_ci_brief.py` keeps them in step |
| `build/` | nobody | every generated file; git-ignored; one run folder per job: `build/<area>/<run>/` |

## Interfaces
- `build/bin/slf cell <name> --out DIR` writes `DIR/<name>.gds`, `DIR/<name>.mag`, `DIR/<name>.lef`.
  `make cells` writes them to `build/cells/<name>/`.
- Cells: every cell list (Makefile `CELLS`, `mk/*.mk`, `flow/signoff`, the spec's `library_cells`, the
  tests) is `python3 flow/cells.py list --generated`: the cells whose `cells/<cell>/cell.yaml` says
  `generated: true`, which must be exactly the cells `slf list` names (`tests/test_ci_cells.py`). A new
  cell is a generator, a schematic, a Verilog model and its `cell.yaml`; every gate takes it from there.
  Pins and SPICE port order are each cell's `.subckt` line (detff: `CLK D VGND VNB VPB VPWR Q`).
- Extracted netlists (flow/signoff): `build/cells/<cell>/ext/<cell>.lvs.spice` (devices only),
  `build/cells/<cell>/ext/<cell>.rc_nom.spice` (R+C, extract style ngspice()) and
  `build/cells/<cell>/ext/<cell>.rc_max.spice` (R+C, style ngspice(hrhc)), `...rc_min.spice` (lrlc).
  A bench must take the netlist path and read the port order from its `.subckt` line.
- Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, `.lib ... tt` / `ss` (one model set for
  every bench; say so in reports).
- Corners: tt = 25 C, 1.80 V, RC nom; ss = 100 C, 1.60 V, RC max (the spec file is the authority).
- SPICE sizes in um (`w=0.42 l=0.15`), the form Magic's default ngspice style writes with `ext2spice scale off`.

## Rules for every check
- A gate writes a verdict the test reads; tools that exit 0 on failure (netgen, KLayout) are judged by their
  reports, never by exit code.
- Every gate has committed cases in `tests/cases/` just past its limit, on each side, that must fail, and
  the test asserts they fail *for the expected reason*.
- Runs are repeatable: one run folder per job, one thread per ngspice run (`OMP_NUM_THREADS=1`, `set num_threads=1`),
  fixed seeds, limits by count (steps, iterations), never by seconds.
- No `pytest.skip`/`xfail`; a figure not met goes in `UNMET.md` at the root.
- A brief row that becomes built and proven leaves `UNMET.md` for `tests/proofs.yaml`, with the tests
  (`tests/test_<area>_<name>.py::test_<name>`, no parametrisation) that prove it.
