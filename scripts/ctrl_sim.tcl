source [file join [file dirname [info script]] options.tcl]

proc fail {message} {
    puts stderr "ctrl_sim: $message"
    exit 1
}

# The closing line of one simulation's log: its failures, or an error when the line is
# missing, repeated or garbled, or when the simulation ran no check.
proc failures_in {log name} {
    if {![file readable $log]} {fail "cannot read $log"}
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line "^$name:.*\$" $text]
    if {[llength $lines] != 1} {fail "$log holds [llength $lines] closing lines of $name, not one"}
    if {![regexp "^$name: (\[0-9\]+) checks, (\[0-9\]+) failures\$" [lindex $lines 0] -> checks failures]} {
        fail "$log: garbled closing line '[lindex $lines 0]'"
    }
    if {$checks == 0} {fail "$log: $name ran no check"}
    if {$failures > $checks} {fail "$log: $name counts more failures than checks"}
    return $failures
}

proc main {argv} {
    global env
    set options [read_options $argv {folder "" run 1} "usage: ctrl_sim.tcl ?-folder DIR? ?-run 0?"]
    dict with options {}
    if {$folder eq ""} {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/ctrl_sim"}]
    }
    file mkdir $folder

    set total 0
    foreach bench {ctrl_tb ctrl_reset_tb} {
        set log [file join $folder $bench.log]
        if {$run} {
            set image [file join $folder $bench.vvp]
            file delete -force $image $log
            if {[catch {exec iverilog -g2012 -Wall -o $image rtl/emmsd_ctrl.sv benches/$bench.sv 2>@1} output]} {
                puts $output
                fail "$bench does not compile"
            }
            if {$output ne ""} {puts $output}

            # vvp's exit status is 0 after $finish, so the log's closing line decides
            set status [catch {exec vvp -n $image > $log 2>@1} output]
            if {$status} {
                puts $output
                fail "vvp stopped on $bench"
            }
            set channel [open $log r]
            puts -nonewline [read $channel]
            close $channel
        }
        incr total [failures_in $log $bench]
    }
    puts "failures = $total"
}

main $argv
