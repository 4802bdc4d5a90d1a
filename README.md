# slicefabric

A small eFPGA macro for SKY130 built from our own leaf cells. A C++17 geometry core (Boost.Polygon)
generates every cell's GDS, Magic `.mag` and LEF from one definition; Magic, KLayout, netgen, ngspice,
Icarus, OpenROAD and OpenSTA sign them off.

## Set up and build, then test

```
make          # installs the Python packages the scripts import, builds build/bin/slf and every cell
make check    # every sign-off gate; ends with pytest's summary line
```

`make` needs cmake, g++ and the Boost headers (`apt-get install cmake g++ libboost-dev`), and the EDA
tools and kit of this machine kind (magic, netgen, klayout, ngspice, yosys, iverilog, openroad, sta,
sky130A under `$PDK_ROOT`). `.ci/run` installs the packages, checks the tools' versions and runs both.

## Using it

```
build/bin/slf cell detff --out build/     # build/detff.gds, build/detff.mag, build/detff.lef
build/bin/slf cell mux4 --out build/      # the LUT tree's 4:1 multiplexer (cells/mux4/README.md)
build/bin/slf cell tap --out build/       # and fill: the row cells the checks need
build/bin/slf list                        # every cell slf generates
build/bin/slf site --out build/           # build/slf_site.lef, the 0.46 x 2.38 um site
build/bin/slf spec tap                    # tap pitch derived from the latch-up rule
make char CORNERS="tt ss"                 # Liberty of every cell at the named corners (build/char/<cell>/<corner>/)
make drc extract lvs views xorguard taprow # cell sign-off steps (mk/signoff.mk), verdicts in build/signoff/
make block sta                            # the test block (16 flops and a mux4): place, route, DRC, LVS, STA (mk/pnr.mk)
make kit-mux4                             # mux4 against the kit's extracted mux4_1, every arc (mk/kit.mk)
make sim                                  # functional and hold benches (mk/sim.mk)
```

`make char` characterises every sequential and combinational cell of `cells/*/cell.yaml` (detff,
mux4) from its Magic RC extraction (`make extract`; tt = RC nom, ss = RC max), or from the netlist
`CHAR_NETLIST_<cell>_<corner>` names (`make char CHAR_CELLS=detff CHAR_NETLIST_detff_tt=cells/detff/detff.spice ...`);
the committed `cells/<cell>/<cell>__{tt,ss}.lib` are post-layout, and `make check` compares them with
a fresh characterisation of the extracted cell.

An unknown cell, an unwritable `--out`, or a kit other than sky130A (`--pdk nokit`, `PDK=nokit`) gets
a one-line error and nothing is written.

## Layout of the repository

See `docs/conventions.md`: `src/<module>/` is the C++ core (`geom`, `tech`, `cell`, `gds`, `mag`,
`lef`, `cells`, `cli`); `cells/<cell>/` holds each cell's committed views, README and data (`cell.yaml`:
every gate's list of cells is `python3 flow/cells.py list --generated`, the cells `slf cell` makes); `spec/slicefabric.yaml`
is the one spec file; `flow/` the sign-off and place-and-route scripts; `sim/` and `char/` the
ngspice benches and the characteriser; `tests/` the gates.

## The row template

2.38 um rows (7 tracks of 0.34 um), our own 0.46 um site `slf_site`, met1 rails 0.48 um centred on
the cell edges (VGND bottom, VPWR top), signal pins on li1, areaid.standardc on every cell, one nwell
edge and implant bands shared by every cell so that cells abut in mirrored rows. Tap cells every
`slf spec tap` sites (derived from LU.2/LU.3). Every rule the generators use carries its kit rule id
in `src/tech/tech.h`.

Every row of the brief (`docs/brief.md`, by ID) that is not yet built and proven by a test is listed
in `UNMET.md`, with the figures reported but not gated; `tests/proofs.yaml` names the tests that
prove every other row.

## Stand-ins

Every package the brief or this README names is served on this machine kind, so nothing stands in:
the EDA tools (Magic, KLayout and its Python module, netgen, ngspice, Icarus Verilog, Yosys, OpenROAD,
OpenSTA) and the sky130A kit come with it, the Boost headers from the distribution (`libboost-dev`),
the Python packages of `requirements.txt` from PyPI. Where a named package is not served, a row below
names the one that stands in; `tests/test_ci_conventions.py` checks that every named package is found
here or has its row, and that every row names a package that is missing.

| named package | stands in | why |
|---|---|---|

## Models

Every bench uses `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (corners tt, ss).

## CI time

`.ci/run` on a fresh clone with an empty HOME, pinned to two cores (`taskset -c 0,1`), measured
2026-12-17 after issue 6 (the 16-site detff): **41.5 min** wall (78 CPU-min; pytest 40.6 min, 558
tests; apt, build and extraction under 1 min). `make check` runs pytest with one worker per core, one
test module per worker; the characterisation module (`tests/test_char_detff.py`) is the critical
path, and the other worker finishes every other module inside it:

| where (pytest's durations, same run) | 2-core wall |
|---|---|
| characterise detff, tt / ss (15 tasks each, 2 jobs) | 10.8 / 9.7 min |
| independent bench, tt / ss (every one of the 427 Liberty entries; ~417 runs each) | 6.0 / 6.2 min |
| the rest of the module: damaged Liberty, model and libcompare cases (62; the bench reuses its run memo, only moved setup/hold brackets are simulated), specify, OpenSTA | about 8 min |
| every other module, on the other worker, inside that time; the slowest: damaged layouts 5.0 min, cell DRC 1.9 min, functional bench tt 1.8 min / ss 2.1 min | - |

Issue 5's measurement (the 25-site cell, 545 tests) was 21.0 min and 39 CPU-min. The new cell is not
the cause: run side by side on this machine, the independent bench at tt (3 jobs) took 5.0 min on
the issue-5 cell's extraction and 4.7 min on the 16-site cell's, where issue 5 had measured 2.8 min
on 2 jobs. The machine ran about twice as slow for this measurement.

The setup/hold searches are the largest share of the characterisation (~80 % of its runs): each
entry starts from its neighbours' limits and stops at 0.25 ps. `make check` prints its 20 slowest
tests. Times are reported here, never asserted by a test.

Issue 7 adds `tests/test_char_comb.py` (mux4, on its schematic until its layout lands), measured alone
on this machine with two jobs, not yet by `.ci/run`: **8.4 min** wall, 15.1 CPU-min (65 tests). It
takes the characterisation lock that `tests/test_char_detff.py` takes, so on two cores it adds about
that much to the critical path (about 50 min, from the 41.5 above):

| where (mux4, 2 jobs) | wall | CPU |
|---|---|---|
| characterise tt / ss (6 tasks each) | 1.5 / 1.6 min | 3.0 / 3.2 min |
| independent bench tt / ss (1143 comparisons, ~410 runs each) | 2.0 / 2.2 min | 3.6 / 4.0 min |
| determinism rerun, 51 damaged cases (the bench's memo: no new runs), OpenSTA, specify, Icarus | 0.7 min | - |

With three jobs: characterise 1.1 / 1.2 min, bench 1.5 / 1.7 min (tt / ss), 3.0 / 3.3 and 4.0 / 4.7
CPU-min. The machine was shared with other runs; figures moved by up to a fifth between runs.
