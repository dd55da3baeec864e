proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc usage {} {
    fail "usage: model.tcl -params FILE -folder DIR ?-mode sndr|density? ?-settle N? ?-points N? ?-count N? ?-seed N? ?-amplitude OVER_VREF? ?-frequency HZ? ?-dc VOLTS?"
}

set root [file dirname [file dirname [file normalize [info script]]]]
set sources [list model/model_parameters.sv model/leaky_integrator.sv model/emmsd_model.sv]

# ARGUMENTS

set options [dict create -params "" -folder "" -mode sndr -settle "" -points 65536 -count 256 \
    -seed 1 -amplitude 0.5 -frequency 1000 -dc ""]
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {![dict exists $options $key]} usage
    dict set options $key $value
}
dict with options {}
if {${-params} eq "" || ${-folder} eq ""} usage
if {${-mode} ni {sndr density}} {fail "-mode is sndr or density, not '${-mode}'"}

# Settling and input default to the spectrum at -6 dBFS or to use case 1's
# count. The count takes a DC input alone.
if {${-mode} eq "sndr"} {
    if {${-settle} eq ""} {set -settle 256}
    if {${-dc} eq ""} {set -dc 0}
    set record ${-points}
} else {
    if {${-settle} eq ""} {set -settle 32}
    if {${-dc} eq ""} {set -dc 0.1}
    set -amplitude 0
    set record ${-count}
}
foreach key {-settle -points -count -seed} {
    set value [set $key]
    if {![string is integer -strict $value] || $value < 0} {fail "$key needs a whole number, not '$value'"}
}
if {$record < 1} {fail "the record needs at least one cycle"}
foreach key {-amplitude -frequency -dc} {
    set value [set $key]
    if {![string is double -strict $value]} {fail "$key needs a number, not '$value'"}
}
if {![file readable ${-params}]} {fail "cannot read parameter file ${-params}"}

# BUILD

set folder [file normalize ${-folder}]
file mkdir $folder
set binary [file join $folder emmsd_model.vvp]
set bits [file join $folder bits.txt]
file delete -force $binary $bits
set paths {}
foreach source $sources {lappend paths [file join $root $source]}
if {[catch {exec iverilog -g2012 -Wall -o $binary {*}$paths 2>@1} output]} {
    fail "iverilog failed:\n$output"
}

# RUN

set cycles [expr {${-settle} + $record}]
set log [file join $folder model.log]
set status [catch {
    exec vvp -n $binary +params=[file normalize ${-params}] +bits=$bits +cycles=$cycles \
        +seed=${-seed} +amplitude=${-amplitude} +frequency=${-frequency} +dc=${-dc} > $log 2>@1
} message]
set channel [open $log r]
set output [read $channel]
close $channel
if {$status} {fail "the model stopped:\n$output"}

set figures {}
foreach name {x1_peak x2_peak} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        fail "the model printed no $name:\n$output"
    }
    lappend figures $name $value
}

# MEASURE

if {${-mode} eq "sndr"} {
    set arguments [list --skip ${-settle} --points ${-points} --frequency ${-frequency}]
} else {
    set arguments [list --density --skip ${-settle} --count ${-count}]
}
if {[catch {exec python3 [file join $root scripts sndr.py] $bits {*}$arguments 2>@1} output]} {
    fail "sndr.py failed:\n$output"
}
foreach line [split [string trim $output] "\n"] {
    if {![regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
        fail "sndr.py printed '$line'"
    }
    puts "$name = $value"
}
foreach {name value} $figures {puts "$name = $value"}
