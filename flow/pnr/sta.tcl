# Sign-off timing of the routed block for ONE corner, with its extracted parasitics (OpenSTA 3.1).
#
#   SLF_SPEC_TCL=build/pnr/<corner>.spec.tcl SLF_OUT=build/pnr SLF_LIB=cells/detff/detff__<corner>.lib \
#   SLF_TOP=shiftreg16 sta -no_init -exit flow/pnr/sta.tcl
#
# SDC: build/pnr/<corner>.sdc written by flow/pnr/gen_sdc.py from the spec (clock, both-edge I/O
# delays, transitions, load, limits, derates). detff samples on both edges: its Liberty has
# rising_edge and falling_edge CLK->Q arcs and setup/hold_rising and _falling checks; this script
# requires timed paths launched from BOTH edges of the clock and captured at BOTH edges, in setup
# and in hold, and asserts slack >= 0 in Tcl (sta -exit returns 1 only on a Tcl error: `error`
# is how a failure leaves this script).
# Writes into $SLF_OUT/<corner>/: setup.rpt hold.rpt checks.rpt sta_effective.sdc sta_verdict.txt

source [file join [file dirname [info script]] common.tcl]
slf_require_env {SLF_OUT SLF_SPEC_TCL SLF_LIB SLF_TOP}
source $::env(SLF_SPEC_TCL)
set corner $::slf(corner)
set out [file join $::env(SLF_OUT) $corner]
file mkdir $out
file delete -force $out/sta_verdict.txt $out/sta_effective.sdc
slf_runtime_reset $out/runtimes_sta.txt

# inputs of the run folder; SLF_NETLIST / SLF_SDC / SLF_SPEF override them (tests/cases/pnr/sta)
set netlist [slf_env SLF_NETLIST [file join $::env(SLF_OUT) block_sta.v]]
set sdc     [slf_env SLF_SDC [file join $::env(SLF_OUT) $corner.sdc]]
set spef    [slf_env SLF_SPEF [file join $out block.spef]]
slf_step sta_read {
  foreach l $::env(SLF_LIB) { read_liberty $l }
  read_verilog $netlist
  link_design $::env(SLF_TOP)
  read_sdc $sdc
  read_spef $spef
}

set fail {}
proc slf_fail {msg} { lappend ::fail $msg; puts "SLF: FAIL $msg" }

slf_step sta_report {
  report_parasitic_annotation -report_unannotated > $out/annotation.rpt
  # digits enough for the spec comparison's tolerance (flow/spec.py: 1e-4 relative, 1e-6 floor)
  write_sdc -no_timestamp -digits 8 $out/sta_effective.sdc
  check_setup -verbose > $out/check_setup.rpt
  report_checks -path_delay max -group_path_count 50 -format full_clock_expanded \
    -fields {slew cap input_pin fanout} -digits 4 > $out/setup.rpt
  report_checks -path_delay min -group_path_count 50 -format full_clock_expanded \
    -fields {slew cap input_pin fanout} -digits 4 > $out/hold.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -verbose > $out/limits.rpt
  report_worst_slack -max -digits 4 >  $out/worst.rpt
  report_worst_slack -min -digits 4 >> $out/worst.rpt
}

# every driver annotated by the SPEF
set fh [open $out/annotation.rpt]; set ann [read $fh]; close $fh
set unann 0
foreach {m n} [regexp -all -inline {Found (\d+) unannotated drivers} $ann] { incr unann $n }
if {$unann > 0} { slf_fail "$unann drivers without parasitics (annotation.rpt)" }

# nothing unclocked / unconstrained
set fh [open $out/check_setup.rpt]; set cs [string trim [read $fh]]; close $fh
if {$cs ne ""} { slf_fail "check_setup reports problems (check_setup.rpt)" }

# both launch edges x both capture edges x setup and hold, at EVERY flip-flop: a path counts for a
# register when it starts at its CLK or Q pin (launch; OpenSTA names Q) or ends at its D pin (capture).
set clk [get_clocks $::slf(clock_name)]
set regs {}
foreach c [get_cells *] { if {[get_property $c ref_name] eq "detff"} { lappend regs [get_full_name $c] } }
set nregs [llength $regs]
if {$nregs == 0} { slf_fail "no detff in the netlist" }
set lines [list "registers=$nregs"]
set worst(max) 1e30
set worst(min) 1e30
foreach delay {max min} {
  foreach edge {rise fall} {
    set launch {}
    set s 1e30
    foreach p [find_timing_paths -${edge}_from $clk -path_delay $delay -group_path_count 100000 \
                 -endpoint_path_count 100] {
      set v [get_property $p slack]
      if {$v < $s} { set s $v }
      set sp [get_full_name [get_property $p startpoint]]
      if {[regexp {^(.*)/(CLK|Q)$} $sp -> inst]} { dict set launch $inst 1 }
    }
    if {$s < $worst($delay)} { set worst($delay) $s }
    set capture {}
    foreach p [find_timing_paths -${edge}_to $clk -path_delay $delay -group_path_count 100000 \
                 -endpoint_path_count 100] {
      set v [get_property $p slack]
      if {$v < $worst($delay)} { set worst($delay) $v }
      set ep [get_full_name [get_property $p endpoint]]
      if {[regexp {^(.*)/D$} $ep -> inst]} { dict set capture $inst 1 }
    }
    set nl [dict size $launch]
    set nc [dict size $capture]
    lappend lines "regs_${delay}_launch_${edge}=$nl" "regs_${delay}_capture_${edge}=$nc" "slack_${delay}_launch_${edge}=$s"
    set what [expr {$delay eq "max" ? "setup" : "hold"}]
    if {$nl < $nregs} { slf_fail "$what: only $nl of $nregs flip-flops launch a timed path at the $edge edge of the clock" }
    if {$nc < $nregs} { slf_fail "$what: only $nc of $nregs flip-flops are checked at the $edge edge of the clock" }
  }
}
# every arc of every combinational cell instance timed: for each of its input pins, a timed path
# through that pin and one of its outputs (SLF_COMB_CELLS: the combinational cells' names).
set comb [expr {[info exists ::env(SLF_COMB_CELLS)] ? $::env(SLF_COMB_CELLS) : {}}]
set ncomb 0
foreach c [get_cells *] {
  if {[lsearch -exact $comb [get_property $c ref_name]] < 0} { continue }
  incr ncomb
  set inst [get_full_name $c]
  set outs [get_pins -of_objects $c -filter "direction == output"]
  set nin 0
  set ntimed 0
  foreach p [get_pins -of_objects $c -filter "direction == input"] {
    incr nin
    if {[llength [find_timing_paths -through $p -through $outs -path_delay max]] > 0} { incr ntimed }
  }
  lappend lines "comb_${inst}_timed_inputs=$ntimed/$nin"
  if {$ntimed < $nin} { slf_fail "$inst ([get_property $c ref_name]): only $ntimed of $nin inputs have a timed path to an output" }
}
lappend lines "comb_instances=$ncomb"
if {$worst(max) < 0} { slf_fail "setup slack $worst(max) < 0" }
if {$worst(min) < 0} { slf_fail "hold slack $worst(min) < 0" }

set nslew [sta::max_slew_violation_count]
set ncap  [sta::max_capacitance_violation_count]
set nfo   [sta::max_fanout_violation_count]
if {$nslew > 0} { slf_fail "$nslew max transition violations (limits.rpt)" }
if {$ncap > 0}  { slf_fail "$ncap max capacitance violations (limits.rpt)" }
if {$nfo > 0}   { slf_fail "$nfo max fanout violations (limits.rpt)" }

set fh [open $out/sta_verdict.txt w]
puts $fh "corner=$corner"
foreach l $::env(SLF_LIB) { puts $fh "liberty=[file normalize $l]" }
puts $fh "spef=[file normalize $spef]"
puts $fh "sdc=[file normalize $sdc]"
puts $fh "netlist=[file normalize $netlist]"
puts $fh "setup_wns_ns=$worst(max)"
puts $fh "hold_wns_ns=$worst(min)"
puts $fh "unannotated_drivers=$unann"
puts $fh "max_slew_violations=$nslew"
puts $fh "max_cap_violations=$ncap"
puts $fh "max_fanout_violations=$nfo"
foreach l $lines { puts $fh $l }
puts $fh "verdict=[expr {[llength $fail] ? "FAIL" : "PASS"}]"
foreach f $fail { puts $fh "fail=$f" }
close $fh
puts "SLF: $corner setup WNS $worst(max) ns, hold WNS $worst(min) ns"
if {[llength $fail]} { error "SLF: STA $corner failed: [join $fail {; }]" }
puts "SLF: STA $corner PASS"
