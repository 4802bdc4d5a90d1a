# slicefabric test block: floorplan -> taps -> PDN -> placement -> fill -> route (OpenROAD 26Q2).
#
#   openroad -threads 2 -no_init -exit flow/pnr/pnr.tcl      (driven by mk/pnr.mk)
#
# Inputs (environment):
#   SLF_OUT        run folder (build/pnr)
#   SLF_SPEC_TCL   Tcl figures from the spec (python3 flow/spec.py tcl --corner tt)
#   SLF_TECH_LEF   kit tech LEF (sky130_fd_sc_hd__nom.tlef)
#   SLF_SITE_LEF   cells/slf_site.lef
#   SLF_CELL_LEFS  our cell LEFs, space separated (detff tap fill)
#   SLF_VERILOG    structural netlist of the block; SLF_TOP its top module
#   SLF_THREADS    thread count (2)
#
# Not done, on purpose: no CTS, no buffering, no repair_design/repair_timing, no antenna repair,
# no tie cells: our library has no buffer, inverter, tie or diode cell yet. The clock net is routed
# as a plain signal net and timed as a propagated clock by flow/pnr/sta.tcl.
# Outputs: $SLF_OUT/block.odb .def, block.v (logic only, for STA), block_pg.v (with power, for LVS),
# route_drc.rpt (router's remaining violations), taps.txt, runtimes.txt, pnr_verdict.txt.
# Exits with an error (after writing pnr_verdict.txt) when the router leaves violations.

source [file join [file dirname [info script]] common.tcl]
slf_require_env {SLF_OUT SLF_SPEC_TCL SLF_TECH_LEF SLF_SITE_LEF SLF_CELL_LEFS SLF_VERILOG SLF_TOP}
source $::env(SLF_SPEC_TCL)
set out $::env(SLF_OUT)
file mkdir $out
file delete -force $out/pnr_verdict.txt $out/route_drc.rpt $out/pin_access.txt
slf_runtime_reset $out/runtimes_pnr.txt
set_thread_count [slf_env SLF_THREADS 2]

# ---------------------------------------------------------------------------------------------- read
slf_step read {
  read_lef $::env(SLF_TECH_LEF)
  read_lef $::env(SLF_SITE_LEF)
  foreach l $::env(SLF_CELL_LEFS) { read_lef $l }
  read_verilog $::env(SLF_VERILOG)
  link_design $::env(SLF_TOP)
}

set block [ord::get_db_block]
set dbu [$block getDefUnits]
set site_w $::slf(site_width_um)
set row_h  $::slf(row_height_um)

# the block may use our cells only (the gate in tests/test_pnr_block.py checks the DEF as well)
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  if {[lsearch -exact $::slf(library_cells) $m] < 0} { error "SLF: instance [$inst getName] is a $m: not a slicefabric cell" }
}

# ------------------------------------------------------------------------------------- floorplan
# Size: the cells' site count at 45 % row utilisation over 6 rows (taps and routing need the rest).
set nrows 6
set sites 0
foreach inst [$block getInsts] {
  set sites [expr {$sites + [[$inst getMaster] getWidth] / double(round($site_w * $dbu))}]
}
set row_sites [expr {int(ceil($sites / 0.45 / $nrows))}]
# core origin on the site grid and on the 0.34 um met1/li1 y pitch (2.38 = 7 x 0.34)
proc slf_um {x} { return [format %.3f $x] }
set core_x0 [slf_um [expr {10 * $site_w}]]
set core_y0 [slf_um [expr {2 * $row_h}]]
set core_x1 [slf_um [expr {$core_x0 + $row_sites * $site_w}]]
set core_y1 [slf_um [expr {$core_y0 + $nrows * $row_h}]]
set die_x1  [slf_um [expr {$core_x1 + 10 * $site_w}]]
set die_y1  [slf_um [expr {$core_y1 + 2 * $row_h}]]
slf_step floorplan {
  initialize_floorplan -site $::slf(site) \
    -die_area  [list 0 0 $die_x1 $die_y1] \
    -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]
  # li1 tracks too, or pin access stops with ODB-0139 (our pins are on li1)
  make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
  make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
  make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
  make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
  make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
  make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
}
puts "SLF: die 0 0 $die_x1 $die_y1  core $core_x0 $core_y0 $core_x1 $core_y1  ($nrows rows x $row_sites sites)"

# ------------------------------------------------------------------------------------------ taps
# OpenROAD 26Q2 `tapcell -distance D`, measured (tests/test_pnr_block.py::test_tapcell_distance_semantics
# re-measures it): D is floored to whole sites; the bottom and top rows get a tap every 2*floor(D/2)
# sites, the first that far from the row start; interior rows every 2*D, even ones starting D in, odd
# ones 2*D in. So along every well strip (the well two mirrored rows share) the first tap's left edge
# is at most D from the row start (exactly D on some strips) and taps are at most D apart. The spec's
# tap_spacing_um P is a centre-to-centre pitch with row ends at most P/2 from a tap centre
# (spec/slicefabric.yaml), hence
#   D = floor_sites(P/2 - tap width/2)
# An odd D puts taps of neighbouring rows diagonally corner to corner (e.g. 31 sites for P = 29.9);
# our cells' implants must stand that: tests/test_pnr_block.py::test_diagonal_and_stacked_taps_drc_clean.
# flow/pnr/check_taps.py then checks the placed DEF against P.
set tap_w [expr {[[[ord::get_db] findMaster $::slf(tap_cell)] getWidth] / double($dbu)}]
set tap_sites [expr {int(floor(($::slf(tap_spacing_um) / 2.0 - $tap_w / 2.0) / $site_w + 1e-9))}]
set tap_distance [slf_um [expr {$tap_sites * $site_w}]]
slf_step tapcell {
  tapcell -distance $tap_distance -tapcell_master $::slf(tap_cell) -tap_prefix TAP_
}

# ------------------------------------------------------------------------------------------- pdn
proc slf_global_connect {} {
  clear_global_connect
  add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
  add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
  add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
  add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
  global_connect
}
slf_step pdn {
  slf_global_connect
  set_voltage_domain -name CORE -power VPWR -ground VGND
  define_pdn_grid -name grid -voltage_domains CORE -pins {met4}
  # met1 rails on the cells' rails (same width), met4 straps over them, the straps are the pins
  add_pdn_stripe -grid grid -layer met1 -width $::slf(rail_width_um) -followpins
  add_pdn_stripe -grid grid -layer met4 -width 1.60 -pitch 27.14 -offset 5.0
  add_pdn_connect -grid grid -layers {met1 met4}
  pdngen
}

# ------------------------------------------------------------------------------------- placement
slf_step place {
  place_pins -hor_layers met3 -ver_layers met2
  global_placement -density 0.55 -skip_io
  detailed_placement
  check_placement -verbose
}

# ------------------------------------------------------------------------------------------ fill
slf_step fill {
  filler_placement -prefix FILL_ $::slf(fill_cells)
  # inserted taps/fill need their supplies tied: global_connect again
  slf_global_connect
  check_placement -verbose
}

# ----------------------------------------------------------------------------------------- route
slf_step groute {
  set_routing_layers -signal met1-met4
  global_route -verbose
}
slf_step droute {
  detailed_route -output_drc $out/route_drc.rpt -or_seed 42 -verbose 1 -droute_end_iter 64
}

# pin access: the detailed router's preferred access point of every signal pin of every instance of
# our cells, in the cell's own frame (um from the cell origin, the placed orientation undone: the
# router reports it relative to the placed origin) -> pin_access.txt
slf_step pin_access {
  set fh [open $out/pin_access.txt w]
  puts $fh "# instance master orient pin access_points x_um y_um layer (preferred point, cell frame)"
  set dbu [$block getDbUnitsPerMicron]
  foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set mw [$m getWidth]
    set mh [$m getHeight]
    set o [$inst getOrient]
    foreach it [$inst getITerms] {
      set mt [$it getMTerm]
      if {[$mt getSigType] ne "SIGNAL"} continue
      set aps [$it getPrefAccessPoints]
      if {[llength $aps] == 0} {
        puts $fh "[$inst getName] [$m getName] [$inst getOrient] [$mt getName] 0 - - -"
        continue
      }
      foreach ap $aps {
        lassign [$ap getPoint] x y
        if {$o eq "MX" || $o eq "R180"} { set y [expr {$mh - $y}] }
        if {$o eq "MY" || $o eq "R180"} { set x [expr {$mw - $x}] }
        puts $fh [format "%s %s %s %s %d %.3f %.3f %s" [$inst getName] [$m getName] [$inst getOrient] \
          [$mt getName] [llength $aps] [expr {double($x) / $dbu}] [expr {double($y) / $dbu}] [[$ap getLayer] getName]]
      }
    }
  }
  close $fh
}

# antenna: reported, not repaired (no diode cell in our library); the count goes to the verdict
slf_step antenna {
  set ::slf_antenna_nets [check_antennas -report_file $out/antenna.rpt]
}

# ---------------------------------------------------------------------------------------- output
slf_step write {
  write_db $out/block.odb
  write_def $out/block.def
  write_verilog -remove_cells [list $::slf(tap_cell) {*}$::slf(fill_cells)] $out/block.v
  write_verilog -include_pwr_gnd $out/block_pg.v
}

# router's remaining violations: one "violation type" entry per marker in the report
set nviol 0
if {[file exists $out/route_drc.rpt]} {
  set fh [open $out/route_drc.rpt]
  foreach line [split [read $fh] \n] { if {[string match "*violation type*" $line]} { incr nviol } }
  close $fh
}
set fh [open $out/pnr_verdict.txt w]
puts $fh "route_drc_violations=$nviol"
puts $fh "instances=[llength [$block getInsts]]"
puts $fh "die_um=0 0 $die_x1 $die_y1"
puts $fh "core_um=$core_x0 $core_y0 $core_x1 $core_y1"
puts $fh "tapcell_distance_um=$tap_distance"
puts $fh "tap_width_um=[slf_um $tap_w]"
puts $fh "antenna_violating_nets=$::slf_antenna_nets"
puts $fh "verdict=[expr {$nviol ? "FAIL" : "PASS"}]"
if {$nviol} { puts $fh "fail=router left $nviol violations (route_drc.rpt)" }
close $fh
puts "SLF: route_drc_violations=$nviol"
# the verdict is written; a failed check leaves with an error (openroad -exit returns 1 only then)
if {$nviol} { error "SLF: router left $nviol violations, see $out/route_drc.rpt" }
