# Counts the short modulator records that ran to their end, corner by corner

proc fail {message} {
    puts stderr "robust: $message"
    exit 1
}

# One record's log: 1 when it printed record_us at the full length, 0 when the
# transient stopped, an error for anything else.
proc completed {log length} {
    if {![file readable $log]} {fail "cannot read $log"}
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp {Timestep too small|simulation\(s\) aborted} $text]} {return 0}
    if {![regexp -line {^record_us\s*=\s*(\S+)\s*$} $text -> reached]} {fail "$log has no record_us"}
    if {![string is double -strict $reached]} {fail "$log: record_us '$reached' is no number"}
    if {$reached < $length - 1e-3} {return 0}
    return 1
}

# Folder of one corner's runs: every sample folder is counted, and a corner
# with fewer folders than samples fails.
proc count_corner {folder corner samples length} {
    set runs [lsort -dictionary [glob -nocomplain -directory $folder -type d ${corner}_sample_*]]
    if {[llength $runs] != $samples} {fail "$folder holds [llength $runs] runs of $corner, not $samples"}
    set done 0
    set stopped {}
    foreach run $runs {
        if {[completed [file join $run run.log] $length]} {
            incr done
        } else {
            lappend stopped [lindex [split [file tail $run] _] end]
        }
    }
    return [list $done $stopped]
}

proc main {argv} {
    set options [dict create config signoff/emmsd.toml bench robust corners {tt ss_cold ff_hot} \
        samples 8 length 62.5 folder "" run 1 jobs ""]
    if {[llength $argv] % 2} {fail "usage: robust.tcl ?-corners LIST? ?-samples N? ?-jobs N? ?-folder DIR -run 0?"}
    foreach {key value} $argv {
        set key [string range $key 1 end]
        if {![dict exists $options $key]} {fail "unknown option -$key"}
        dict set options $key $value
    }
    dict with options {}
    if {![string is integer -strict $samples] || $samples < 1} {fail "-samples needs a whole number"}
    set parallel {}
    if {$jobs ne ""} {
        if {![string is integer -strict $jobs] || $jobs < 1} {fail "-jobs needs a whole number"}
        set parallel [list -j $jobs]
    }
    if {$folder eq ""} {
        set name [file rootname [file tail $config]]
        set folder build/signoff/$name.sim.$bench/spec/$bench
    }

    set total 0
    set total_done 0
    foreach corner $corners {
        if {$run} {
            catch {exec signoff sim $config $bench --corner $corner --samples $samples {*}$parallel 2>@1} output
            puts $output
        }
        lassign [count_corner $folder $corner $samples $length] done stopped
        set line "robust $corner: $done of $samples records completed"
        if {[llength $stopped]} {append line " (stopped: samples [join $stopped {, }])"}
        puts $line
        incr total $samples
        incr total_done $done
    }
    puts "robust: $total_done of $total records completed"
}

main $argv
