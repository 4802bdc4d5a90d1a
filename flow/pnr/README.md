# flow/pnr -- the test block: place & route, sign-off, timing

`make -f mk/pnr.mk block sta` (or `make block sta` from the top Makefile) takes
`flow/pnr/shiftreg16.v` (16 `detff` in a chain, structural, our cells only) to a routed, merged,
DRC-clean, LVS-matched and timed block in `build/pnr/`. Every figure comes from
`spec/slicefabric.yaml` through `flow/spec.py`.

| step | tool | script | output (build/pnr/) |
|---|---|---|---|
| spec figures | python3 | `flow/spec.py tcl --corner C` | `C.spec.tcl` |
| SDC | python3 | `gen_sdc.py` | `C.sdc` |
| floorplan, tracks (li1 too), taps, PDN, place, fill, route | openroad 26Q2, 2 threads | `pnr.tcl` | `block.odb/.def`, `block.v`, `block_pg.v`, `route_drc.rpt`, `antenna.rpt`, `pnr_verdict.txt`, `pnr.ok` |
| logic netlist for STA | python3 | `strip_supply.py` | `block_sta.v` |
| taps, library-only | python3 | `check_taps.py` | `taps_verdict.txt` |
| GDS merge, Magic drc(full), KLayout sky130A_mr, Magic extraction, netgen LVS | KLayout Python, magic, klayout, netgen | `block_signoff.py` (+ `merge_gds.py`, `v2spice.py`, `flow/signoff/*`) | `block.gds`, `signoff/`, `signoff_verdict.json` |
| parasitics, one corner per process | openroad (OpenRCX) | `rcx.tcl` | `C/block.spef`, `C/rcx_used.txt`, `rcx_C.log` |
| timing with parasitics | sta (OpenSTA 3.1) | `sta.tcl` | `C/setup.rpt`, `C/hold.rpt`, `C/limits.rpt`, `C/sta_effective.sdc`, `C/sta_verdict.txt` |

Failures: every step removes what it writes, and what the steps built on it wrote, before it runs;
a step whose check fails writes its verdict and then exits non-zero (`pnr.tcl` on router
violations, `check_taps.py`, `block_signoff.py` on any failed or crashed gate, `sta.tcl`), and make
stops with that code -- no recipe ignores errors. A step that passed leaves a stamp (`pnr.ok`,
`taps.ok`, `signoff.ok`, `C/rcx.ok`, `C/sta.ok`) that the later steps and `block` / `sta` depend on,
so a failed step runs again next time. `tests/pnr_flow.py` reads make's exit code; when make failed,
an output older than that make (its step never ran) is not taken as a verdict.

Runtimes: `runtimes.txt` (each make step), `runtimes_pnr.txt` (each OpenROAD step),
`runtimes_signoff.txt`, `C/runtimes_rcx.txt`, `C/runtimes_sta.txt`.

## Choices and limits
- No CTS, buffering, repair_design/repair_timing, tie cells or antenna repair: the library has no
  buffer, inverter, tie or diode cell yet. The clock net is routed as a plain net and timed as a
  propagated clock (its wire RC is in the SPEF); `check_antennas` is only reported, and means little
  until our cell LEFs carry ANTENNAGATEAREA / ANTENNADIFFAREA.
- Taps: the spec's `tap_spacing_um` P is a centre-to-centre tap pitch along a well strip (the well
  two mirrored rows share), row ends at most P/2 from a tap centre (the slf formula: 2 x LU.2/LU.3).
  `tapcell -distance D` of OpenROAD 26Q2 floors D to whole sites; bottom/top rows get a tap every
  2*floor(D/2) sites, interior rows every 2D (odd rows offset by D): every strip has its first tap at
  most D in (exactly D on some) and taps at most D apart. So pnr.tcl passes
  D = floor_sites(P/2 - tap width/2) rounded down to an even site count (13.80 um = 30 sites for
  P = 29.9): the row ends decide, and the block gets about twice the taps the pitch alone would need.
  Even, because with an odd D tapcell puts taps of neighbouring rows diagonally corner to corner and
  our tap's full-width nsdm then touches the other tap's nsdm at a point (KLayout nsdm.1/.2, psdm.1/.2
  from the fill cells in the other quadrants) -- a tap-cell weakness reported to the generator. `check_taps.py` checks the DEF against P;
  `tests/test_pnr_block.py::test_tapcell_distance_semantics` re-measures tapcell.
- STA: detff samples on both clock edges. `sta.tcl` requires, for setup and for hold, that EVERY
  flip-flop launches a timed path at the rising and at the falling clock edge and is checked at both
  edges (a Liberty with one edge only fails), then slack >= 0, no max transition / capacitance /
  fanout violation, every driver annotated by the SPEF, nothing from `check_setup`. It leaves with a
  Tcl `error` (sta -exit returns 1 only then).
- The block's pins (met2 signal pins, met4 supply straps) are drawn on the drawing datatype as well
  as the pin datatype by `merge_gds.py`: KLayout's DEF reader writes DEF pins on datatype 16 only.
- LVS schematic: `block_pg.v` (OpenROAD, with supplies) converted to SPICE with each cell's port order
  from its `.subckt`; tap and fill stand as empty subcircuits (no devices; netgen_setup ignores them).
