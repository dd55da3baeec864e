set here [file dirname [file normalize [info script]]]
set runner [file join [file dirname $here] scripts model.tcl]
set cases [file join $here cases model]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch

# HELPERS

proc run {args} {
    global runner
    set status [catch {exec tclsh $runner {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {return $value}
    return ""
}

proc within {value low high} {
    return [expr {$value ne "" && [string is double -strict $value] && $value >= $low && $value <= $high}]
}

proc read_bits {path} {
    set channel [open $path r]
    set bits [regexp -all -inline {[01]} [read $channel]]
    close $channel
    return $bits
}

# A copy of a case with lines changed: pairs of a pattern and its replacement
proc variant {name source args} {
    global cases scratch
    set channel [open [file join $cases $source] r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {![regsub -line -- $pattern $text $replacement text]} {error "no '$pattern' in $source"}
    }
    set path [file join $scratch $name.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# REFERENCE OF THE EQUATIONS
# The same recursion written again in Tcl, to hold the model's bits and peaks to.

proc read_params {path} {
    set params [dict create]
    set channel [open $path r]
    foreach line [split [read $channel] "\n"] {
        regsub {#.*} $line {} line
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {dict set params $name $value}
    }
    close $channel
    return $params
}

proc table {params prefix} {
    set points {}
    foreach mv {-750 -700 -650 -600 -550 -500 -450 -400 -300 -200 -100 0 100 200 300 400 450 500 550 600 650 700 750} {
        set suffix [expr {$mv == 0 ? "0" : ($mv < 0 ? "m[expr {-$mv}]" : "p$mv")}]
        lappend points [expr {$mv / 1000.0}] [dict get $params ${prefix}_a_db_$suffix]
    }
    return $points
}

proc ota_gain {points voltage} {
    set db [lindex $points end]
    if {$voltage <= [lindex $points 0]} {
        set db [lindex $points 1]
    } else {
        foreach {v0 db0} [lrange $points 0 end-2] {v1 db1} [lrange $points 2 end] {
            if {$voltage <= $v1} {
                set db [expr {$db0 + ($db1 - $db0) * ($voltage - $v0) / ($v1 - $v0)}]
                break
            }
        }
    }
    return [expr {10.0 ** ($db / 20.0)}]
}

# One phase 2: charge and output before, charge and output after
proc integrate {params prefix charge step} {
    set gain [dict get $params ${prefix}_gain]
    set share [dict get $params ${prefix}_share]
    set points [table $params $prefix]
    set rest [ota_gain $points 0.0]
    set transfer [expr {$gain / (1.0 - $gain * (1.0 + $share) / $rest)}]
    set leak [expr {$transfer * (1.0 + $share)}]
    set total [expr {$charge + $transfer * $step}]
    set x [expr {$total / (1.0 + $leak / $rest)}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set a [ota_gain $points $x]
        set x [expr {$total / ((1.0 + 1.0 / $a) / (1.0 + 1.0 / $rest) + $leak / $a)}]
    }
    set a [ota_gain $points $x]
    return [list [expr {$x * (1.0 + 1.0 / $a) / (1.0 + 1.0 / $rest)}] $x]
}

proc reference {path cycles dc amplitude} {
    set params [read_params $path]
    set vref [dict get $params vref]
    set offset [expr {1.0e-3 * [dict get $params comp_offset_mv]}]
    set pi 3.14159265358979323846
    set x1 0.0
    set x2 0.0
    set q1 0.0
    set q2 0.0
    set bits {}
    set peak1 0.0
    set peak2 0.0
    for {set n 0} {$n < $cycles} {incr n} {
        set u [expr {$dc + $amplitude * $vref * sin(2.0 * $pi * 1000.0 * $n / 1.024e6)}]
        set y [expr {$x2 > $offset ? 1 : -1}]
        lappend bits [expr {$y > 0}]
        set peak1 [expr {max($peak1, abs($x1))}]
        set peak2 [expr {max($peak2, abs($x2))}]
        set feedback [expr {$vref * $y}]
        lassign [integrate $params int1 $q1 [expr {$u + 0.0 - $feedback}]] q1 next
        lassign [integrate $params int2 $q2 [expr {$x1 + 0.0 - $feedback}]] q2 x2
        set x1 $next
    }
    set peak1 [expr {max($peak1, abs($x1))}]
    set peak2 [expr {max($peak2, abs($x2))}]
    return [list $bits $peak1 $peak2]
}

source [file join $here check.tcl]

# IDEAL LOOP AGAINST THE ARCHITECTURE'S FIGURES

set ideal [file join $cases ideal.txt]
lassign [run -params $ideal -folder $scratch/ideal] status output
puts $output
set ideal_sndr [figure $output sndr_db]
check ideal_sqnr [expr {$status == 0 && [within $ideal_sndr 85.0 86.0]}] $output
check ideal_level [expr {$status == 0 && [within [figure $output signal_dbfs] -6.07 -5.97]}] $output
check ideal_x1_peak [expr {$status == 0 && [within [figure $output x1_peak] [expr {1.35 * 0.5}] [expr {1.39 * 0.5}]]}] $output
check ideal_x2_peak [expr {$status == 0 && [within [figure $output x2_peak] [expr {1.03 * 0.5}] [expr {1.07 * 0.5}]]}] $output

foreach {dc low high} {0.1 153 154 0 127 129 -0.1 102 103} {
    lassign [run -params $ideal -folder $scratch/ideal -mode density -dc $dc] status output
    puts $output
    check "ideal_ones_at_$dc" [expr {$status == 0 && [within [figure $output ones] $low $high]}] $output
}

# EQUATIONS AGAINST THE REFERENCE
# Low OTA gain, charge sharing and an offset, so every term of the step counts.

set low_gain [file join $cases low_gain.txt]
foreach {dc cycles} {0.1 288 -0.3 288} {
    lassign [run -params $low_gain -folder $scratch/reference -mode density -dc $dc] status output
    lassign [reference $low_gain $cycles $dc 0.0] bits peak1 peak2
    check "reference_bits_at_$dc" [expr {$status == 0 && [read_bits $scratch/reference/bits.txt] eq $bits}] $output
    check "reference_x1_peak_at_$dc" [expr {$status == 0 && abs([figure $output x1_peak] - $peak1) < 1e-6}] "$peak1: $output"
    check "reference_x2_peak_at_$dc" [expr {$status == 0 && abs([figure $output x2_peak] - $peak2) < 1e-6}] "$peak2: $output"
}
lassign [run -params $low_gain -folder $scratch/reference -settle 0 -points 4096] status output
lassign [reference $low_gain 4096 0.0 0.5] bits peak1 peak2
check reference_bits_sine [expr {$status == 0 && [read_bits $scratch/reference/bits.txt] eq $bits}] $output
check reference_x1_peak_sine [expr {$status == 0 && abs([figure $output x1_peak] - $peak1) < 1e-6}] "$peak1: $output"

# LOW GAIN AND LEAK LOWER THE SNDR

foreach name {low_gain leaky} {
    lassign [run -params [file join $cases $name.txt] -folder $scratch/$name] status output
    puts $output
    check "${name}_lowers_sndr" [expr {$status == 0 && [within [figure $output sndr_db] 0 [expr {$ideal_sndr - 10}]]}] $output
}

# NOISE OF KNOWN LEVEL
# White noise of sigma (in vref) gives 2 M sigma^2 / N in the M = 252 noise bins.
# At integrator 2 it reaches the output through 2 z^-1 (1 - z^-1).

set points 65536
set signal 0.125
set quantization [expr {$signal / 10.0 ** ($ideal_sndr / 10.0)}]
set white 0.0
set shaped 0.0
for {set k 2} {$k <= 256} {incr k} {
    if {$k >= 63 && $k <= 65} continue
    set white [expr {$white + 1.0}]
    set shaped [expr {$shaped + 16.0 * sin(3.14159265358979 * $k / $points) ** 2}]
}
foreach {name line uv weight} [list noise1 {^noise1_uv = 0$} 1000 $white noise2 {^noise2_uv = 0$} 30000 $shaped] {
    set path [variant $name ideal.txt $line "${name}_uv = $uv"]
    set sigma [expr {$uv * 1e-6 / 0.5}]
    set expected [expr {10 * log10($signal / (2 * $sigma ** 2 / $points * $weight + $quantization))}]
    lassign [run -params $path -folder $scratch/$name] status output
    puts $output
    check "${name}_sndr" [expr {$status == 0 && [within [figure $output sndr_db] [expr {$expected - 1.5}] [expr {$expected + 1.5}]]}] \
        "expected [format %.2f $expected]: $output"
}

# SEEDS
set noisy [file join $scratch noise1.txt]
set streams {}
foreach {seed folder} {1 first 1 second 2 third} {
    lassign [run -params $noisy -folder $scratch/$folder -seed $seed -settle 0 -points 4096] status output
    lappend streams [expr {$status == 0 ? [read_bits $scratch/$folder/bits.txt] : "failed $seed"}]
}
check same_seed_same_stream [expr {[lindex $streams 0] eq [lindex $streams 1]}]
check other_seed_other_stream [expr {[lindex $streams 0] ne [lindex $streams 2]}]

# BAD PARAMETER FILES MUST FAIL, NAMING THE PARAMETER

foreach {name path word} [list \
    no_int2 [file join $cases no_int2.txt] int2_gain \
    garbled [file join $cases garbled.txt] int1_share \
    missing_one [variant missing_one ideal.txt {^comp_offset_mv = 0\n} ""] comp_offset_mv \
    repeated [variant repeated ideal.txt {^int2_share = 0$} "int2_share = 0\nint2_share = 0.01"] int2_share \
    unknown [variant unknown ideal.txt {^vref = 0.5$} "vref = 0.5\nint3_gain = 0.5"] int3_gain \
    not_a_number [variant not_a_number ideal.txt {^int1_a_db_p450 = 160$} "int1_a_db_p450 = nan"] int1_a_db_p450 \
    infinite [variant infinite ideal.txt {^int2_a_db_m100 = 160$} "int2_a_db_m100 = 1e999"] int2_a_db_m100 \
    trailing [variant trailing ideal.txt {^noise2_uv = 0$} "noise2_uv = 40 uV"] noise2_uv \
    no_value [variant no_value ideal.txt {^int1_share = 0$} "int1_share ="] int1_share \
    no_equals [variant no_equals ideal.txt {^int1_share = 0$} "int1_share 0"] "int1_share 0" \
    low_ota_gain [variant low_ota_gain ideal.txt {^int1_a_db_0 = 160$} "int1_a_db_0 = 3"] int1_a_db_0 \
    too_low_to_hold [variant too_low_to_hold leaky.txt {^int2_a_db_p750 = 14$} "int2_a_db_p750 = 6"] int2_a_db_p750] {
    lassign [run -params $path -folder $scratch/bad -mode density] status output
    check "fails_on_$name" [expr {$status != 0 && [string first $word $output] >= 0}] $output
}

# BAD RUNNER ARGUMENTS MUST FAIL

foreach {name arguments} [list \
    missing_file [list -params $scratch/none.txt -folder $scratch/bad] \
    no_folder [list -params $ideal] \
    bad_mode [list -params $ideal -folder $scratch/bad -mode spectrum] \
    bad_count [list -params $ideal -folder $scratch/bad -mode density -count 2x] \
    bad_dc [list -params $ideal -folder $scratch/bad -mode density -dc 0.1V] \
    bad_option [list -params $ideal -folder $scratch/bad -cycles 10]] {
    lassign [run {*}$arguments] status output
    check "fails_on_$name" [expr {$status != 0}] $output
}

file delete -force $scratch
finish model
