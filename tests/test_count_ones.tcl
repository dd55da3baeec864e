set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts count_ones.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] count_ones_test_[pid]]
file mkdir $scratch

# HELPERS

# One clock period a row group: DCLK rises at (k+1) T and falls half a period later;
# DOUT holds bit k for a quarter period either side of the rise, then shows bit k+1.
proc waveform {path bits args} {
    set period 1.0e-6
    set vdd 1.2
    set extra [dict create {*}$args]
    set names [list time vdd v(dclk) v(dout) {*}[dict keys $extra]]
    set channel [open $path w]
    puts $channel [join $names " "]
    set count [llength $bits]
    for {set k 0} {$k < $count} {incr k} {
        foreach {phase dclk bit} [list -0.25 0 $k -0.01 0 $k 0.01 $vdd $k 0.25 $vdd [expr {$k + 1}] 0.49 $vdd [expr {$k + 1}] 0.51 0 [expr {$k + 1}]] {
            set time [expr {($k + 1 + $phase) * $period}]
            set value [expr {[lindex $bits [expr {min($bit, $count - 1)}]] ? $vdd : 0.0}]
            set row [list [format %.9e $time] $vdd $dclk $value]
            dict for {name samples} $extra {
                set value [lindex $samples [expr {min($bit, $count - 1)}]]
                # the state kicks a third of its next step as DCLK rises, as the switches do
                if {$phase == 0.01 && $name in {v(o1p) v(o1n)}} {
                    set next [lindex $samples [expr {min($bit + 1, $count - 1)}]]
                    set value [expr {$value + ($next - $value) / 3.0}]
                }
                lappend row $value
            }
            puts $channel [join $row " "]
        }
    }
    close $channel
}

proc run {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {return $value}
    return ""
}

source [file join $here check.tcl]

# KNOWN ANSWER

set bits {}
for {set k 0} {$k < 300} {incr k} {lappend bits [expr {($k % 5) < 3}]}
# cycles 0 to 31 all ones, so a window that starts too early counts more
for {set k 0} {$k < 32} {incr k} {lset bits $k 1}
set expected 0
foreach bit [lrange $bits 32 287] {incr expected $bit}
waveform $scratch/known.txt $bits
lassign [run -file $scratch/known.txt] status output
check known_answer_count [expr {$status == 0 && [figure $output ones] == $expected}] "$expected: $output"
check known_answer_density [expr {$status == 0 && abs([figure $output ones_density] - $expected / 256.0) < 1e-6}] $output

set half 0
foreach bit [lrange $bits 32 159] {incr half $bit}
lassign [run -file $scratch/known.txt -cycles 128] status output
check window_of_128 [expr {$status == 0 && [figure $output ones] == $half}] "$half: $output"

# SWAPPED EDGE: DOUT reads bit k+1 at DCLK's falling edge
set shifted 0
foreach bit [lrange $bits 33 288] {incr shifted $bit}
check pattern_detects_edge [expr {$shifted != $expected}] "pattern must tell the edges apart"

# POLARITY
set inverted {}
foreach bit $bits {lappend inverted [expr {!$bit}]}
waveform $scratch/inverted.txt $inverted
lassign [run -file $scratch/inverted.txt] status output
check inverted_stream [expr {$status == 0 && [figure $output ones] == 256 - $expected}] $output

# WINDOW AFTER AN ENABLE
set enable {}
for {set k 0} {$k < 340} {incr k} {lappend enable [expr {$k >= 20 ? 1.2 : 0.0}]}
set long {}
for {set k 0} {$k < 340} {incr k} {lappend long [expr {($k % 7) < 4}]}
set after 0
foreach bit [lrange $long 52 307] {incr after $bit}
waveform $scratch/enable.txt $long v(test_en) $enable
lassign [run -file $scratch/enable.txt -after test_en] status output
check window_after_enable [expr {$status == 0 && [figure $output ones] == $after}] "$after: $output"

# INPUT FROM A FIRST-ORDER LOOP OF KNOWN INPUT
foreach input {0.0123 -0.0341} {
    set reference 0.5
    set state 0.0
    set loop {}
    set statep {}
    set staten {}
    set vrefp {}
    set vrefn {}
    for {set k 0} {$k < 120} {incr k} {
        set y [expr {$state >= 0 ? 1 : 0}]
        lappend loop $y
        lappend statep [expr {0.6 + $state / 2}]
        lappend staten [expr {0.6 - $state / 2}]
        lappend vrefp 0.85
        lappend vrefn 0.35
        set state [expr {$state + 0.5 * ($input - $reference * (2 * $y - 1))}]
    }
    waveform $scratch/loop.txt $loop v(o1p) $statep v(o1n) $staten v(vrefp) $vrefp v(vrefn) $vrefn
    lassign [run -file $scratch/loop.txt -skip 10 -cycles 64 -state o1p,o1n -before 0.1e-6] status output
    set value [figure $output input_mv]
    check "loop_input_$input" [expr {$status == 0 && $value ne "" && abs($value - 1000 * $input) < 0.01}] $output
    # at 0.0123 the steps at the two ends of the window differ, so reading the
    # state at the edges themselves must give a wrong input
    if {$input == 0.0123} {
        lassign [run -file $scratch/loop.txt -skip 10 -cycles 64 -state o1p,o1n -before 0] status output
        set value [figure $output input_mv]
        check edge_kick_detected [expr {$status != 0 || $value eq "" || abs($value - 1000 * $input) > 0.5}] $output
    }
    lassign [run -file $scratch/loop.txt -skip 10 -cycles 64 -state o1p,o1n -before 0.1e-6 -applied 5] status output
    set value [figure $output offset_mv]
    check "loop_offset_$input" [expr {$status == 0 && $value ne "" && abs($value - (1000 * $input - 5)) < 0.01}] $output
}

# LEAKY LOOP, TWO WINDOWS
# An alternating decision with one decision repeated between the windows, as
# the offset bench drives it. One window is off by 2 (1 - pole) times its mean
# state, and the two interpolate to the input. Cycle 19 repeats a 0 and lifts
# the state, cycle 20 repeats a 1 and lowers it.
proc leaky_loop {path input slip {pole 0.998}} {
    set state 0.06
    set levels {}
    foreach name {loop statep staten vrefp vrefn} {set $name {}}
    for {set k 0} {$k < 40} {incr k} {
        set y [expr {$k < $slip ? $k % 2 : ($k + 1) % 2}]
        lappend loop $y
        lappend levels $state
        lappend statep [expr {0.6 + $state / 2}]
        lappend staten [expr {0.6 - $state / 2}]
        lappend vrefp 0.85
        lappend vrefn 0.35
        set state [expr {$pole * $state + 0.5 * ($input - 0.5 * (2 * $y - 1))}]
    }
    waveform $path $loop v(o1p) $statep v(o1n) $staten v(vrefp) $vrefp v(vrefn) $vrefn
    return $levels
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

foreach {input slip} {0.0008 19 -0.0013 20} {
    set levels [leaky_loop $scratch/leaky.txt $input $slip]
    set first [mean [lrange $levels 10 17]]
    set second [mean [lrange $levels 22 29]]
    lassign [run -file $scratch/leaky.txt -skip 10 -cycles 8 -gap 4 -state o1p,o1n] status output
    set value [figure $output input_mv]
    check "leaky_input_$slip" [expr {$status == 0 && $value ne "" && abs($value - 1000 * $input) < 0.01}] $output
    set value [figure $output first_state_mv]
    check "leaky_first_state_$slip" [expr {$value ne "" && abs($value - 1000 * $first) < 0.01}] $output
    set value [figure $output second_state_mv]
    check "leaky_second_state_$slip" [expr {$value ne "" && abs($value - 1000 * $second) < 0.01}] $output
    set value [figure $output first_input_mv]
    check "leaky_first_input_$slip" [expr {$value ne "" && abs($value - 1000 * ($input - 2 * (1 - 0.998) * $first)) < 0.01}] $output
    lassign [run -file $scratch/leaky.txt -skip 10 -cycles 8 -state o1p,o1n] status output
    set value [figure $output input_mv]
    check "leak_shows_in_one_window_$slip" [expr {$status == 0 && $value ne "" && abs($value - 1000 * $input) > 0.1}] $output
    check "slip_direction_$slip" [expr {($second > $first) == ($slip % 2)}] "$first $second"
}
leaky_loop $scratch/unmoved.txt 0.0008 100

# BAD INPUT MUST FAIL
set cases [file join $here cases]
foreach {name arguments} [list \
    missing_file [list -file $scratch/none.txt] \
    garbled_number [list -file $cases/garbled.txt -skip 0 -cycles 1] \
    missing_column [list -file $cases/no_dout.txt -skip 0 -cycles 1] \
    short_row [list -file $cases/short_row.txt -skip 0 -cycles 1] \
    too_few_edges [list -file $scratch/known.txt -skip 100 -cycles 256] \
    bad_option [list -file $scratch/known.txt -skip two] \
    negative_before [list -file $scratch/known.txt -before -1e-9] \
    gap_not_a_number [list -file $scratch/leaky.txt -skip 10 -cycles 8 -gap x -state o1p,o1n] \
    negative_gap [list -file $scratch/leaky.txt -skip 10 -cycles 8 -gap -1 -state o1p,o1n] \
    gap_without_state [list -file $scratch/leaky.txt -skip 10 -cycles 8 -gap 4] \
    gap_past_the_record [list -file $scratch/leaky.txt -skip 10 -cycles 8 -gap 30 -state o1p,o1n] \
    state_not_moved [list -file $scratch/unmoved.txt -skip 10 -cycles 8 -gap 4 -state o1p,o1n] \
    no_enable [list -file $scratch/known.txt -after dout_missing]] {
    lassign [run {*}$arguments] status output
    check "fails_on_$name" [expr {$status != 0}] $output
}

file delete -force $scratch
finish count_ones
