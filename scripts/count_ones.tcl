# Counts DOUT at the rising edges of DCLK in a wrdata table and prints the figures

proc fail {message} {
    puts stderr "count_ones: $message"
    exit 1
}

proc usage {} {
    fail "usage: count_ones.tcl ?-file F? ?-skip N? ?-cycles N? ?-gap N? ?-after SIGNAL? ?-state P,N? ?-before SECONDS? ?-applied MV? ?-prefix NAME?"
}

# ARGUMENTS

set options [dict create -file "" -skip 32 -cycles 256 -gap "" -after "" -state "" -before 100e-9 -applied 0 -prefix ""]
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {![dict exists $options $key]} usage
    dict set options $key $value
}
set file [dict get $options -file]
if {$file eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {fail "no -file and no SIGNOFF_DIR"}
    set file [file join $env(SIGNOFF_DIR) dout.txt]
}
foreach key {-skip -cycles} {
    set value [dict get $options $key]
    if {![string is integer -strict $value] || $value < 0} {fail "$key needs a whole number, not '$value'"}
}
set skip [dict get $options -skip]
set cycles [dict get $options -cycles]
set gap [dict get $options -gap]
if {$gap ne ""} {
    if {![string is integer -strict $gap] || $gap < 0} {fail "-gap needs a whole number, not '$gap'"}
    if {[dict get $options -state] eq ""} {fail "-gap needs -state"}
}
set applied [dict get $options -applied]
if {![string is double -strict $applied]} {fail "-applied needs a number of millivolts, not '$applied'"}
set before [dict get $options -before]
if {![string is double -strict $before] || $before < 0} {fail "-before needs a time in seconds, not '$before'"}
if {$cycles < 1} {fail "-cycles must be at least 1"}

# TABLE

if {![file readable $file]} {fail "cannot read $file"}
set channel [open $file r]
set lines [split [string trim [read $channel]] "\n"]
close $channel
if {[llength $lines] < 3} {fail "$file holds no waveform"}

set header [regexp -all -inline {\S+} [lindex $lines 0]]
set columns [dict create]
set index 0
foreach name $header {
    set name [string tolower $name]
    regsub {^v\((.*)\)$} $name {\1} name
    dict set columns $name $index
    incr index
}
proc column {name} {
    global columns file
    if {![dict exists $columns $name]} {fail "$file has no column '$name'"}
    return [dict get $columns $name]
}

set wanted [list [column time] [column vdd] [column dclk] [column dout]]
set after [dict get $options -after]
if {$after ne ""} {lappend wanted [column $after]}
set state [dict get $options -state]
if {$state ne ""} {
    set pair [split $state ,]
    if {[llength $pair] != 2} {fail "-state needs two columns, P,N"}
    foreach name $pair {lappend wanted [column $name]}
    foreach name {vrefp vrefn} {lappend wanted [column $name]}
}

set rows {}
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $header]} {fail "line $number has [llength $fields] fields, not [llength $header]"}
    set row {}
    foreach column $wanted {
        set value [lindex $fields $column]
        if {![string is double -strict $value]} {fail "line $number: '$value' is no number"}
        lappend row $value
    }
    lappend rows $row
}

# EDGES

# DCLK and DOUT swing rail to rail, so each edge is taken at half the supply
# of the same row, and every other column is interpolated at that instant.
set edges {}
set previous [lindex $rows 0]
foreach row [lrange $rows 1 end] {
    set half0 [expr {[lindex $previous 1] / 2.0}]
    set half1 [expr {[lindex $row 1] / 2.0}]
    set below [expr {[lindex $previous 2] - $half0}]
    set above [expr {[lindex $row 2] - $half1}]
    if {$below < 0 && $above >= 0} {
        set fraction [expr {-$below / ($above - $below)}]
        set sample {}
        foreach a $previous b $row {
            lappend sample [expr {$a + $fraction * ($b - $a)}]
        }
        lappend edges $sample
    }
    set previous $row
}

set first 0
if {$after ne ""} {
    set first -1
    set index 0
    foreach edge $edges {
        if {[lindex $edge 4] > [lindex $edge 1] / 2.0} {
            set first $index
            break
        }
        incr index
    }
    if {$first < 0} {fail "$after never rises at a DCLK edge"}
}
set start [expr {$first + $skip}]
set windows [list [list $start [expr {$start + $cycles - 1}]]]
if {$gap ne ""} {
    set second [expr {$start + $cycles + $gap}]
    lappend windows [list $second [expr {$second + $cycles - 1}]]
}
set stop [lindex $windows end 1]
if {$stop >= [llength $edges]} {
    fail "[llength $edges] DCLK edges, but the window needs [expr {$stop + 1}]"
}

# COUNT

proc count {first last} {
    global edges
    set ones 0
    foreach edge [lrange $edges $first $last] {
        if {[lindex $edge 3] > [lindex $edge 1] / 2.0} {incr ones}
    }
    return $ones
}

set ones 0
foreach window $windows {incr ones [count {*}$window]}
set prefix [dict get $options -prefix]
puts "${prefix}ones = $ones"
puts "${prefix}ones_density = [format %.6f [expr {double($ones) / ($cycles * [llength $windows])}]]"

# INPUT FROM THE COUNT AND INT1'S STATE

# Over N cycles int1 gains 0.5 (u - v) a cycle, so the mean input is the mean
# feedback plus 2 (x_end - x_start) / N.  The state is read at the window's
# first edge and just past its last one, each a little ahead of the edge,
# because the switches start to move as DCLK rises.
proc at_time {time} {
    global rows
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time < [lindex $rows $low 0] || $time > [lindex $rows $high 0]} {
        fail "no sample at [format %.4g $time] s"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {set low $middle} else {set high $middle}
    }
    set a [lindex $rows $low]
    set b [lindex $rows $high]
    set span [expr {[lindex $b 0] - [lindex $a 0]}]
    set fraction [expr {$span > 0 ? ($time - [lindex $a 0]) / $span : 0.0}]
    set sample {}
    foreach x $a y $b {lappend sample [expr {$x + $fraction * ($y - $x)}]}
    return $sample
}

# The leak of int1 takes 2 (1 - pole) times the window's mean state off that
# input. With -gap the bench moves the state between two windows, and the
# input is interpolated to a mean state of zero, where the modulator keeps it.
proc window_input {first last} {
    global edges before cycles state_column
    set x0 [differential [at_time [expr {[lindex $edges $first 0] - $before}]] $state_column]
    set x1 [differential [at_time [expr {[lindex $edges [expr {$last + 1}] 0] - $before}]] $state_column]
    set reference 0.0
    set level 0.0
    foreach edge [lrange $edges $first $last] {
        set reference [expr {$reference + [differential $edge [expr {$state_column + 2}]]}]
        set level [expr {$level + [differential [at_time [expr {[lindex $edge 0] - $before}]] $state_column]}]
    }
    set reference [expr {$reference / $cycles}]
    set feedback [expr {$reference * (2.0 * [count $first $last] - $cycles) / $cycles}]
    return [list [expr {$feedback + 2.0 * ($x1 - $x0) / $cycles}] [expr {$level / $cycles}]]
}

proc differential {sample column} {
    return [expr {[lindex $sample $column] - [lindex $sample [expr {$column + 1}]]}]
}

if {$state ne ""} {
    if {$stop + 1 >= [llength $edges]} {fail "no DCLK edge after the window to read int1's state"}
    set state_column [expr {[llength $wanted] - 4}]
    lassign [window_input {*}[lindex $windows 0]] input level
    if {$gap ne ""} {
        lassign [window_input {*}[lindex $windows 1]] second_input second_level
        if {abs($second_level - $level) < 0.05} {
            fail "the windows' mean states differ by [format %.1f [expr {1000.0 * abs($second_level - $level)}]] mV, too little to interpolate"
        }
        foreach name {first second} value [list $input $second_input] mean [list $level $second_level] {
            puts "${prefix}${name}_input_mv = [format %.4f [expr {1000.0 * $value}]]"
            puts "${prefix}${name}_state_mv = [format %.2f [expr {1000.0 * $mean}]]"
        }
        set input [expr {$input - ($second_input - $input) * $level / ($second_level - $level)}]
    }
    puts "${prefix}input_mv = [format %.4f [expr {1000.0 * $input}]]"
    puts "${prefix}offset_mv = [format %.4f [expr {1000.0 * $input - $applied}]]"
}
