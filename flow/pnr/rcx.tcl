# Parasitic extraction of the routed block for ONE corner (one RC corner per openroad process).
#
#   SLF_SPEC_TCL=build/pnr/<corner>.spec.tcl SLF_OUT=build/pnr openroad -threads 2 -no_init -exit flow/pnr/rcx.tcl
#
# The rule file comes from the spec (corner -> rc -> openrcx_rules). What was used is written to
# $SLF_OUT/<corner>/rcx_used.txt, which tests/test_spec.py compares with the spec.
source [file join [file dirname [info script]] common.tcl]
slf_require_env {SLF_OUT SLF_SPEC_TCL SLF_TECH_LEF SLF_SITE_LEF SLF_CELL_LEFS}
source $::env(SLF_SPEC_TCL)
set corner $::slf(corner)
set out [file join $::env(SLF_OUT) $corner]
file mkdir $out
file delete -force $out/block.spef $out/rcx_used.txt
slf_runtime_reset $out/runtimes_rcx.txt
set_thread_count [slf_env SLF_THREADS 2]

slf_step rcx_read {
  read_db [file join $::env(SLF_OUT) block.odb]
}
set rules $::slf(openrcx_rules)
if {![file exists $rules]} { error "SLF: rule file $rules missing" }
slf_step rcx_extract {
  define_process_corner -ext_model_index 0 $corner
  extract_parasitics -ext_model_file $rules
}
slf_step rcx_write {
  write_spef $out/block.spef
}
set fh [open $out/rcx_used.txt w]
puts $fh "corner=$corner"
puts $fh "rc=$::slf(rc)"
puts $fh "openrcx_rules=$rules"
close $fh
