proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc usage {} {
    fail "usage: model_bench.tcl ?-mode sndr|agree?"
}

set root [file dirname [file dirname [file normalize [info script]]]]
set options [dict create -mode sndr]
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {![dict exists $options $key]} usage
    dict set options $key $value
}
set mode [dict get $options -mode]
if {$mode ni {sndr agree}} usage
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {fail "$name is not set"}
}
set folder $env(SIGNOFF_DIR)
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set stdcells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# BLOCK SIMULATIONS
# Each deck runs as signoff runs a plain deck: the corner's header and the
# netlist of the listed cells ahead of it, and the deck's own copies of the
# cells left out. Any ngspice error voids the run.

# The project's own includes are written into the deck, because ngspice loses
# the loop variables of a .control block read through .include.
proc deck_lines {path} {
    global root
    set channel [open [file join $root $path] r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included]
                && [file pathtype $included] eq "relative"} {
            if {[string match build/netlist/* $included]} continue
            lappend result "* $line" {*}[deck_lines $included]
            continue
        }
        lappend result $line
    }
    return $result
}

proc simulate {bench {post {}}} {
    global root folder kit stdcells env
    set run [file join $folder $bench]
    file mkdir $run
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ng_nomodcheck"
    puts $channel "set norefvalue"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi [file join $kit libs.tech ngspice osdi $model.osdi]"
    }
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel

    set lines [deck_lines benches/$bench.sp]
    set deck [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        ".include $stdcells" {*}[lrange $lines 1 end]]
    set channel [open [file join $run run.sp] w]
    puts $channel [join $deck \n]
    close $channel

    set log [file join $run run.log]
    set status [catch {exec sh -c "cd '$run' && ngspice -b run.sp > run.log 2>&1"}]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status} {fail "$bench: ngspice stopped, see $log"}
    foreach line [split $output \n] {
        if {[regexp {^\s*Error\M} $line] || [regexp {simulation\(s\) aborted} $line]} {
            fail "$bench: $line (see $log)"
        }
    }
    if {$post ne ""} {
        if {[catch {exec sh -c "cd '$root' && export SIGNOFF_DIR='$run' && $post" 2>@1} text]} {
            fail "$bench: $post failed: $text"
        }
        append output \n $text
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures bench name} {
    if {![dict exists $figures $name]} {fail "$bench printed no $name"}
    return [dict get $figures $name]
}

set ota1 [simulate ota1_dc]
set ota2 [simulate ota2_dc]
set caps [simulate int_cap]
set noise [simulate int_noise]
set loop [simulate ota_loop]
set comparator [simulate comparator]
set fit1 [simulate int1_gain "python3 scripts/leaky_fit.py"]
set fit2 [simulate int2_gain "python3 scripts/leaky_fit.py --state o2p,o2n --file \$SIGNOFF_DIR/int2.txt"]

# PARAMETERS
# The model's leak follows from the OTA gain and the capacitances. The fitted
# pole is printed beside it, and is not a parameter.
#
# The noise is an estimate: ngspice has no periodic noise analysis. Each
# integrator's input-referred noise per cycle is the sampled noise across Cs
# from .noise, taken once more for the transfer, the OTA's band noise spread
# over the whole Nyquist band (OSR times its power), and the OTA's white floor
# over the noise bandwidth of the phase-2 loop, pi/2 times its crossover.

set oversampling 128
set levels {100 200 300 400 450 500 550 600 650 700 750}
set parameters [list vref [expr {0.85 - 0.35}]]
foreach index {1 2} ota [list $ota1 $ota2] fit [list $fit1 $fit2] {
    set prefix int$index
    lappend parameters ${prefix}_gain [figure $fit int${index}_gain gain]
    puts "${prefix}_fit_pole = [figure $fit int${index}_gain pole]"
    lappend parameters ${prefix}_share [figure $caps int_cap share$index]
    lappend parameters ${prefix}_a_db_0 [figure $ota ota${index}_dc gain_db]
    foreach level $levels {
        lappend parameters ${prefix}_a_db_p$level [figure $ota ota${index}_dc av_db_p$level]
        lappend parameters ${prefix}_a_db_m$level [figure $ota ota${index}_dc av_db_m$level]
    }
}
lappend parameters comp_offset_mv [figure $comparator comparator offset_mv]
foreach index {1 2} ota [list $ota1 $ota2] {
    set sample [figure $noise int_noise sample${index}_uv]
    set band [figure $ota ota${index}_dc noise_band_uv]
    set white [expr {[figure $ota ota${index}_dc noise_white_nv] * 1e-3}]
    set crossover [expr {[figure $loop ota_loop ugf${index}_mhz] * 1e6}]
    set total [expr {sqrt(2 * $sample**2 + $oversampling * $band**2
        + acos(0) * $crossover * $white**2)}]
    lappend parameters noise${index}_uv $total
}

set path [file join $folder parameters.txt]
set channel [open $path w]
puts $channel "# model parameters at $env(SIGNOFF_CORNER), written by scripts/model_bench.tcl"
foreach {name value} $parameters {
    puts $channel "$name = $value"
}
close $channel
foreach {name value} $parameters {
    puts "$name = $value"
}

# MODEL

proc model {arguments} {
    global root folder path
    if {[catch {exec tclsh [file join $root scripts model.tcl] -params $path {*}$arguments 2>@1} text]} {
        fail "the model failed: $text"
    }
    return $text
}

if {$mode eq "sndr"} {
    puts [model [list -folder [file join $folder model] -mode sndr]]
    exit 0
}

# AGREEMENT
# A fresh transistor record of use case 1 beside the model's count at the
# same corner. Both count 256 cycles after 32.

set record [simulate uc1 "tclsh scripts/count_ones.tcl"]
set transistors [figure $record uc1 ones_density]
set text [model [list -folder [file join $folder model] -mode density -dc 0.1 -settle 32 -count 256]]
if {![regexp -line {^ones_density = (\S+)$} $text -> density] || ![string is double -strict $density]} {
    fail "the model printed no ones_density:\n$text"
}
puts "transistor_density = $transistors"
puts "model_density = $density"
puts "density_delta = [expr {abs($density - $transistors)}]"
