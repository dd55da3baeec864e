source [file join [file dirname [info script]] options.tcl]

proc fail {message} {
    puts stderr "dc_range: $message"
    exit 1
}

proc main {argv} {
    set options [read_options $argv {log "" input 0.4 reference 0.5 cycles 256} \
        "usage: dc_range.tcl -log FILE ?-input V? ?-reference V? ?-cycles N?"]
    dict with options {}
    foreach name {input reference} {
        if {![string is double -strict [set $name]]} {fail "-$name needs a number of volts"}
    }
    if {$reference <= 0} {fail "-reference must be positive"}
    if {![string is integer -strict $cycles] || $cycles < 1} {fail "-cycles needs a whole number"}
    if {![file readable $log]} {fail "cannot read $log"}

    set channel [open $log r]
    set text [read $channel]
    close $channel

    # FIGURE LINE
    # signoff prints one line per run: "uc1 CORNER [AT]: name=value, ..."
    set lines [regexp -all -inline -line {^uc1 [^:]*: .*$} $text]
    if {[llength $lines] == 0} {fail "$log holds no uc1 line"}
    if {[llength $lines] > 1} {fail "$log holds [llength $lines] uc1 lines, not one"}
    set line [lindex $lines 0]
    if {[regexp {ngspice:|aborted} $line]} {fail "the record failed: $line"}
    set figures [dict create]
    foreach item [split [string range $line [expr {[string first ": " $line] + 2}] end] ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {dict set figures $name $value}
    }
    foreach name {ones ones_density} {
        if {![dict exists $figures $name]} {fail "no $name in: $line"}
    }
    set ones [dict get $figures ones]
    set density [dict get $figures ones_density]
    if {![string is integer -strict $ones] || $ones < 0 || $ones > $cycles} {fail "ones '$ones' is no count of $cycles cycles"}
    if {![string is double -strict $density]} {fail "ones_density '$density' is no number"}
    if {abs(double($ones) / $cycles - $density) > 0.5 / $cycles} {
        fail "ones_density $density does not match $ones of $cycles"
    }

    # DIFFERENCE FROM THE IDEAL DENSITY
    set u [expr {double($input) / $reference}]
    set ideal [expr {(1.0 + $u) / 2.0}]
    set ideal_ones [expr {$ideal * $cycles}]
    puts "ones = $ones"
    puts "ones_density = [format %.6f $density]"
    puts "ideal_density = [format %.6f $ideal]"
    puts "ideal_ones = [format %.1f $ideal_ones]"
    puts "count_error = [format %+.1f [expr {$ones - $ideal_ones}]]"
}

main $argv
