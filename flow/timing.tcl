read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)

# Read the SPEF again, because a port load set after it is timed wrongly until then.
read_spef $::env(TIMING_SPEF)

# REPORTS
report_parasitic_annotation
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# SLACK
set corner $::env(TIMING_CORNER)
foreach {side figure} {max setup min hold} {
  set slack [worst_slack -$side]
  if {abs($slack) > 1e6} { error "no constrained $figure path at the $corner corner" }
  puts [format "%s_slack_%s_ns = %.4f" $figure $corner $slack]
}

# DERATE
# The derate is read back from the constraints that the session holds, as the
# smallest of its early and late factors on cells and on nets.
write_sdc -no_timestamp $::env(TIMING_SDC)
set deviations {}
set file [open $::env(TIMING_SDC)]
foreach line [split [read $file] "\n"] {
  set words [regexp -all -inline {\S+} $line]
  if {[lindex $words 0] ne "set_timing_derate"} continue
  set factor [lindex $words end]
  if {![string is double -strict $factor]} continue
  set kinds {}
  foreach kind {cell_delay cell_check net_delay} {
    if {"-$kind" in $words} { lappend kinds $kind }
  }
  # Without a kind, as write_sdc puts it when cells and nets share a factor,
  # the derate applies to both.
  if {![llength $kinds]} { set kinds {cell_delay net_delay} }
  foreach kind $kinds {
    foreach {side sign} {early -1.0 late 1.0} {
      if {"-$side" ni $words} continue
      set deviation [expr {$sign * ($factor - 1.0) * 100.0}]
      set key $kind,$side
      if {![dict exists $deviations $key] || $deviation < [dict get $deviations $key]} {
        dict set deviations $key $deviation
      }
    }
  }
}
close $file

set percent 100.0
foreach key {cell_delay,early cell_delay,late net_delay,early net_delay,late} {
  set percent [expr {[dict exists $deviations $key] ? min($percent, [dict get $deviations $key]) : 0.0}]
}
puts [format "derate_pct = %.2f" $percent]
