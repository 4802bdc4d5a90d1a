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
2026-12-17 after issue 7's mux4 (commit 1bf1cab): **54.7 min** wall (pytest 52.7 min, 741 tests; apt,
build and extraction about 2 min); a second run on 8d8063b (README only since) took **61.9 min** (pytest
59.9 min). That is at the 60-minute limit and over the 25-minute aim (UNMET.md, `ci.time`). Issue 6's
last commit (ce26568, 563 tests) measured 39.9 min on this machine and 22.9 min on the CI machine
(1375 s), so this machine runs about 1.7 times slower.

`make check` runs pytest with one worker per core and one test module per worker. The two
characterisation modules (`tests/test_char_detff.py` and `tests/test_char_comb.py`) share one lock
for their heavy steps, so the characterisations and independent benches of detff and mux4 run one
after another, each on both cores. That chain is the critical path; the other worker finishes every
other module inside it.

| where (pytest's durations, same run; the heavy steps wait for each other) | 2-core wall |
|---|---|
| characterise detff tt / ss | 10.6 / 8.9 min |
| characterise mux4 tt / ss | 3.8 / 9.2 min |
| independent bench detff tt / ss | 5.0 / 7.8 min |
| independent bench mux4 tt / ss | 6.6 / 8.4 min |
| detff's determinism rerun and its bench of the committed Liberty | 2.2 / 2.7 min |
| the damaged-Liberty cases of both cells (the benches reuse their run memo; the slowest 1 min each) | - |
| on the other worker, inside that time: damaged layouts 7.0 min, cell DRC 2.0 min, kit extraction 1.6 min, functional benches 1 to 2 min each | - |

The figures include the two workers' competition for the cores: alone on two jobs, mux4's whole
module measured 8.4 min (characterise 1.5 / 1.6 min and bench 2.0 / 2.2 min at tt / ss). The
setup/hold searches are the largest share of detff's characterisation (about 80 % of its runs).
`make check` prints its 20 slowest tests. Times are reported here, never asserted by a test.
