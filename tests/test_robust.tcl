set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts robust.tcl]
set cases [file join $here cases robust]

proc run {args} {
    global script
    set status [catch {exec tclsh $script -run 0 -corners tt {*}$args 2>@1} output]
    return [list $status $output]
}

source [file join $here check.tcl]

# KNOWN ANSWERS
# Samples 1, 3 and 10 ran through and sample 2 stopped; 10 sorts after 3.
lassign [run -folder $cases/known -samples 4] status output
check known_count [expr {$status == 0 && [string match "*robust tt: 3 of 4 records completed (stopped: samples 2)*" $output]}] $output
check known_total [expr {[string match "*robust: 3 of 4 records completed*" $output]}] $output

# a record that ended early without an error message is not complete
lassign [run -folder $cases/short -samples 1] status output
check short_record [expr {$status == 0 && [string match "*0 of 1 records completed (stopped: samples 1)*" $output]}] $output

# a longer expected record turns the known complete ones into stopped ones
lassign [run -folder $cases/known -samples 4 -length 100] status output
check longer_length [expr {$status == 0 && [string match "*robust tt: 0 of 4 records*" $output]}] $output

# BAD INPUT MUST FAIL
foreach {name arguments} [list \
    garbled_figure [list -folder $cases/garbled -samples 1] \
    missing_figure [list -folder $cases/no_figure -samples 1] \
    missing_log [list -folder $cases/no_log -samples 1] \
    missing_folder [list -folder $cases/none -samples 1] \
    fewer_runs [list -folder $cases/known -samples 5] \
    bad_samples [list -folder $cases/known -samples four] \
    bad_jobs [list -folder $cases/known -samples 4 -jobs four] \
    bad_option [list -folder $cases/known -seed 3]] {
    lassign [run {*}$arguments] status output
    check "fails_on_$name" [expr {$status != 0}] $output
}

finish robust
