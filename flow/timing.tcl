# Timing of the routed vouchop_cal at one corner, in openroad

proc required_env { name } {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "timing: $name is not set"
  }
  return $::env($name)
}

set corner [required_env TIMING_CORNER]
set prefix [required_env TIMING_DIR]/$corner

# Design and constraints
foreach library [required_env TIMING_LIBERTY] {
  read_liberty $library
}
read_db [required_env TIMING_ODB]
read_sdc [required_env TIMING_SDC]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [required_env TIMING_RCX_RULES]
write_spef $prefix.spef
read_spef $prefix.spef

# Constraint coverage
# en and pok are the only inputs without an input delay, because they are asynchronous and
# bounded by set_max_delay instead.
check_setup -verbose -no_input_delay > $prefix.inputs.rpt
set bare_inputs {}
set stream [open $prefix.inputs.rpt r]
foreach line [split [read $stream] "\n"] {
  if { [regexp {^\s+(\S+)\s*$} $line -> port] } {
    lappend bare_inputs $port
  }
}
close $stream
if { [lsort $bare_inputs] ne {en pok} } {
  error "timing: inputs without an input delay are '$bare_inputs', expected en and pok"
}

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
  -generated_clocks -no_output_delay > $prefix.check.rpt
if { [file size $prefix.check.rpt] != 0 } {
  error "timing: check_setup found problems, see $prefix.check.rpt"
}

# Reports
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew capacitance fanout} -digits 4 > $prefix.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew capacitance fanout} -digits 4 > $prefix.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $prefix.electrical.rpt

# Worst slack
# The timer returns seconds, and a huge value when it found no path at all.
set figures {}
foreach {name min_max} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack_cmd $min_max]
  if { ![string is double -strict $slack] || abs($slack) > 1e-3 } {
    error "timing: no $min_max path was timed at $corner (worst slack '$slack')"
  }
  append figures [format "%s = %.4f\n" $name [expr { $slack * 1e9 }]]
}

set stream [open $prefix.txt w]
puts -nonewline $stream $figures
close $stream
puts -nonewline $figures
