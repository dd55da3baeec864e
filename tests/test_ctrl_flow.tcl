set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts ctrl_flow.tcl]
set cases [file join $here cases ctrl_flow]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ctrl_flow_test_[pid]]

source [file join $here check.tcl]

# HELPERS

proc text_of {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder as the flow leaves it: both timing logs, the router's log and its DRC
# report. A piece given as "missing" is left out.
proc folder {name slow fast route report} {
    global scratch
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    set base ihp-sg13g2/emmsd_ctrl/base
    foreach {file text} [list sta_slow.log $slow sta_fast.log $fast logs/$base/5_2_route.log $route \
                             reports/$base/5_route_drc.rpt $report] {
        if {$text ne "missing"} {put [file join $path $file] $text}
    }
    return $path
}

proc run {path} {
    global script
    set status [catch {exec tclsh $script -folder $path -run 0 2>@1} output]
    return [list $status $output]
}

proc figures_are {output setup hold violations} {
    return [expr {[regexp -line "^setup_slack_ns = $setup\$" $output]
                  && [regexp -line "^hold_slack_ns = $hold\$" $output]
                  && [regexp -line "^route_violations = $violations\$" $output]}]
}

set slow [text_of sta_slow.log]
set fast [text_of sta_fast.log]
set route [text_of route_clean.log]
set route_14 [text_of route_14.log]
set clean [text_of drc_clean.rpt]
set drc_14 [text_of drc_14.rpt]

# KNOWN ANSWERS
# The recorded run: setup is worst at the slow corner, hold at the fast one.
lassign [run [folder known $slow $fast $route $clean]] status output
check known_run [expr {$status == 0 && [figures_are $output 398.232 0.125 0]}] $output

# the same logs with the corners swapped give the same worst figures
lassign [run [folder swapped $fast $slow $route $clean]] status output
check swapped_corners [expr {$status == 0 && [figures_are $output 398.232 0.125 0]}] $output

# negative slack keeps its sign, whichever corner holds it
set slow_negative [string map {"worst slack min 0.2965" "worst slack min -0.0420"} $slow]
set fast_negative [string map {"worst slack max 398.7854" "worst slack max -1.5000"} $fast]
lassign [run [folder negative $slow_negative $fast_negative $route $clean]] status output
check negative_slack [expr {$status == 0 && [figures_are $output -1.500 -0.042 0]}] $output
lassign [run [folder negative_swapped $fast_negative $slow_negative $route $clean]] status output
check negative_swapped [expr {$status == 0 && [figures_are $output -1.500 -0.042 0]}] $output

# a router stopped after its first pass: 53, then 14 violations, and 14 in the report
lassign [run [folder violations $slow $fast $route_14 $drc_14]] status output
check route_violations [expr {$status == 0 && [figures_are $output 398.232 0.125 14]}] $output

# BAD INPUT MUST FAIL
set infinite [string map {"worst slack max 398.2317" "worst slack max INF"} $slow]
set garbled [string map {"worst slack min 0.2965" "worst slack min 0.29.65"} $slow]
set no_hold [string map {"worst slack min 0.2965" ""} $slow]
set twice "$slow\nworst slack max 500.0000\n"
set no_count [regsub -all -line {^\[INFO DRT-0199\].*$} $route ""]
foreach {name pieces} [list \
    missing_fast [list $slow missing $route $clean] \
    missing_slow [list missing $fast $route $clean] \
    infinite_slack [list $infinite $fast $route $clean] \
    garbled_slack [list $garbled $fast $route $clean] \
    missing_hold [list $no_hold $fast $route $clean] \
    repeated_slack [list $twice $fast $route $clean] \
    missing_route_log [list $slow $fast missing $clean] \
    missing_drc_report [list $slow $fast $route missing] \
    no_violation_count [list $slow $fast $no_count $clean] \
    report_disagrees [list $slow $fast $route_14 $clean]] {
    lassign [run [folder $name {*}$pieces]] status output
    check "fails_on_$name" [expr {$status != 0 && ![regexp -line {^(setup|hold)_slack_ns = } $output]}] $output
}
lassign [run [file join $scratch none]] status output
check fails_on_missing_folder [expr {$status != 0}] $output

file delete -force $scratch
finish ctrl_flow
