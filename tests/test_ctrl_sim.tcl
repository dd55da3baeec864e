set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts ctrl_sim.tcl]
set cases [file join $here cases ctrl_sim]

proc run {args} {
    global script root
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

source [file join $here check.tcl]

# KNOWN ANSWERS
# Two failures in the testbench and one in the reset test add up to three.
lassign [run -folder $cases/known -run 0] status output
check known_sum [expr {$status == 0 && [regexp -line {^failures = 3$} $output]}] $output

# the tree as it stands compiles, runs both benches and passes
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ctrl_sim_test_[pid]]
cd $root
lassign [run -folder $scratch] status output
check clean_tree [expr {$status == 0 && [regexp -line {^failures = 0$} $output]
                        && [regexp -line {^ctrl_tb: [1-9][0-9]* checks, 0 failures$} $output]
                        && [regexp -line {^ctrl_reset_tb: [1-9][0-9]* checks, 0 failures$} $output]}] $output
file delete -force $scratch

# BAD INPUT MUST FAIL
foreach name {garbled no_checks twice no_line one_missing none} {
    lassign [run -folder $cases/$name -run 0] status output
    check "fails_on_$name" [expr {$status != 0 && ![regexp -line {^failures = } $output]}] $output
}
lassign [run -folder $cases/known -seed 3] status output
check fails_on_bad_option [expr {$status != 0}] $output

finish ctrl_sim
