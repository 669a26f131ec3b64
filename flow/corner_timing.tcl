foreach file $::env(STROBE_LIBS) { read_liberty $file }
read_db $::env(STROBE_ODB)
read_spef $::env(STROBE_SPEF)
set ::clock_tree_built 1
source $::env(STROBE_SDC)

# The SDC sets its output loads after the first read, and they are timed wrongly until it is read again.
read_spef $::env(STROBE_SPEF)

# CONSTRAINTS AND PATHS
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 2
report_checks -path_delay min -fields {slew cap fanout} -digits 2
report_check_types -violators

# WORST SLACK
set corner $::env(STROBE_CORNER)
foreach {side check} {max setup min hold} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1e-6} { error "no constrained $check path at the $corner corner" }
    puts [format "%s_slack_%s_ns = %.4f" $check $corner [expr {$slack * 1e9}]]
}

# DERATE
# The worst paths are timed again with the derate removed. Every delay from the launch pin to the
# endpoint scales by the derate, so the ratio of the two is the factor that the timer applied.
# The smaller of the late and the early derate is given.
proc path_delay {path_end} {
    set points [get_property $path_end points]
    expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}
}

set worst {}
foreach side {max min} {
    set path_end [lindex [find_timing_paths -path_delay $side] 0]
    set start [get_property [lindex [get_property $path_end points] 0] pin]
    lappend worst $side $start [get_property $path_end endpoint] [path_delay $path_end]
}

unset_timing_derate
set derates {}
foreach {side start end derated} $worst {
    set path_end [lindex [find_timing_paths -path_delay $side -from $start -to $end] 0]
    set plain [path_delay $path_end]
    if {$plain <= 0} { error "the $side path from [get_full_name $start] has no delay" }
    puts [format "run: %s path %s to %s, %.2f ps as constrained and %.2f ps with no derate" $side \
              [get_full_name $start] [get_full_name $end] $derated $plain]
    set ratio [expr {$derated / $plain}]
    lappend derates [expr {($side eq "max" ? $ratio - 1 : 1 - $ratio) * 100}]
}
puts [format "derate_pct_%s = %.2f" $corner [tcl::mathfunc::min {*}$derates]]
