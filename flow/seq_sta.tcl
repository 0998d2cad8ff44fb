set corner $::env(SEQ_CORNER)

read_liberty $::env(SEQ_LIBERTY)
read_verilog $::env(SEQ_NETLIST)
link_design seq
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# a re-encoded state machine would no longer keep the two written state bits
set state_registers {}
foreach register [all_registers -cells] {
  set name [get_full_name $register]
  if {[string match {state*} $name]} { lappend state_registers $name }
}
if {[llength $state_registers] != 2} {
  error "expected the two written state registers, found: $state_registers"
}

sta::with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp -line {^Found 0 unannotated drivers\.$} $annotation]
    || ![regexp -line {^Found 0 partially unannotated drivers\.$} $annotation]} {
  error "parasitics not fully annotated: $annotation"
}
sta::with_output_to_variable unchecked { check_setup -verbose }
if {[string trim $unchecked] ne ""} {
  error "constraints incomplete: $unchecked"
}

foreach {figure side} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e6} { error "no $figure path at $corner" }
  puts [format "%s_slack_%s_ns = %.4f" $figure $corner $slack]
}
