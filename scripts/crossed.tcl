proc fail {message} {
    puts stderr "crossed: $message"
    exit 2
}

# Verdict of one row line, as a dict of status (met, missed or failed), value, unit,
# limit and text. Lines look like these:
#   row ota1_gain, met on the schematic: 63.1945 dB (at least 50) at ss_bcs_low_cold temp=-40.0
#   row bias_startup, not measured: 1 of 1 runs gave no value: at ...
proc verdict {line case} {
    set failed [dict create status failed value "" unit "" limit "" text "unreadable: $line"]
    if {![regexp {^row \S+, ([a-z ]+?)(?: on the [a-z]+)?: (.*)$} $line -> word rest]} {
        return $failed
    }
    if {$word ni {met missed}} {
        dict set failed text $line
        return $failed
    }
    if {![regexp {^(\S+)(?: (\S+))? \(([^)]*)\) at (\S+)(?: .*)?$} $rest -> value unit limit where]} {
        return $failed
    }
    if {![string is double -strict $value]} {return $failed}
    if {[regexp {; [0-9]+ values} $rest]} {
        dict set failed text "more than one run: $line"
        return $failed
    }
    if {$where ne $case} {
        dict set failed text "run of another case: $line"
        return $failed
    }
    return [dict create status $word value $value unit $unit limit $limit text $line]
}

# Every row line of one case's logs, by row name. A row printed twice in a case is
# no verdict, because the case then mixes runs.
proc case_verdicts {folder case rows} {
    set found [dict create]
    set logs [lsort [glob -nocomplain -directory [file join $folder $case] -type f *.log]]
    foreach log $logs {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        foreach line [split $text "\n"] {
            if {![regexp {^row (\S+),} $line -> row] || $row ni $rows} continue
            if {[dict exists $found $row]} {
                dict set found $row [dict create status failed value "" unit "" limit "" \
                    text "printed more than once in $case"]
                continue
            }
            dict set found $row [verdict $line $case]
        }
    }
    foreach row $rows {
        if {![dict exists $found $row]} {
            set reason [expr {[llength $logs] ? "no line for the row in $case" : "no run log in $folder/$case"}]
            dict set found $row [dict create status failed value "" unit "" limit "" text $reason]
        }
    }
    return $found
}

proc cell {result} {
    switch [dict get $result status] {
        met {return [format %.4g [dict get $result value]]}
        missed {return "[format %.4g [dict get $result value]] MISS"}
        default {return FAIL}
    }
}

proc main {argv} {
    set options [dict create folder build/crossed cases "" rows {ota1_gain int1_settling \
        ota_phase_margin cmfb_phase_margin bias_startup nonoverlap_min nonoverlap_max \
        comparator_decision comparator_offset}]
    if {[llength $argv] % 2} {fail "usage: crossed.tcl -cases LIST ?-folder DIR? ?-rows LIST?"}
    foreach {key value} $argv {
        set key [string range $key 1 end]
        if {![dict exists $options $key]} {fail "unknown option -$key"}
        dict set options $key $value
    }
    dict with options {}
    if {![llength $cases]} {fail "-cases names no case"}
    if {![llength $rows]} {fail "-rows names no row"}
    if {![file isdirectory $folder]} {fail "no folder $folder"}

    # VERDICTS
    set results [dict create]
    foreach case $cases {
        dict set results $case [case_verdicts $folder $case $rows]
    }

    # TABLE
    set widths [list [string length case]]
    foreach case $cases {
        lset widths 0 [expr {max([lindex $widths 0], [string length $case])}]
    }
    foreach row $rows {
        set width [string length $row]
        foreach case $cases {
            set width [expr {max($width, [string length [cell [dict get $results $case $row]]])}]
        }
        lappend widths $width
    }
    set line [format %-*s [lindex $widths 0] case]
    foreach row $rows width [lrange $widths 1 end] {
        append line "  " [format %-*s $width $row]
    }
    puts [string trimright $line]
    foreach case $cases {
        set line [format %-*s [lindex $widths 0] $case]
        foreach row $rows width [lrange $widths 1 end] {
            append line "  " [format %-*s $width [cell [dict get $results $case $row]]]
        }
        puts [string trimright $line]
    }

    # LIMITS, MISSES AND FAILURES
    puts ""
    foreach row $rows {
        foreach case $cases {
            set result [dict get $results $case $row]
            if {[dict get $result limit] ne ""} {
                puts [string trimright "$row: [dict get $result limit] [dict get $result unit]"]
                break
            }
        }
    }
    puts ""
    set held 0
    set missed 0
    set failed 0
    foreach case $cases {
        foreach row $rows {
            set result [dict get $results $case $row]
            switch [dict get $result status] {
                met {incr held}
                missed {
                    incr missed
                    puts "miss $case $row: [dict get $result text]"
                }
                default {
                    incr failed
                    puts "fail $case $row: [dict get $result text]"
                }
            }
        }
    }
    set total [expr {[llength $cases] * [llength $rows]}]
    puts "crossed: $held of $total checks hold, $missed missed, $failed failed"
    return [expr {$failed > 0}]
}

exit [main $argv]
