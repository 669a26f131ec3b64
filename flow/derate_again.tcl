# write_sdc leaves the derate out of the stage constraints, so it is read from the SDC again.
set constraints [open $::env(STROBE_SDC)]
foreach line [split [read $constraints] "\n"] {
    if {[regexp {^\s*set_timing_derate\s} $line]} { eval $line }
}
close $constraints
