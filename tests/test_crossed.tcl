set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts crossed.tcl]
set cases [file join $here cases crossed]
set rows {ota1_gain ota_phase_margin cmfb_phase_margin bias_startup}

proc run {folder names} {
    global script rows
    set status [catch {exec tclsh $script -folder $folder -cases $names -rows $rows 2>@1} output]
    return [list $status $output]
}

# The table line of one case, split into its cells
proc cells {output case} {
    foreach line [split $output "\n"] {
        if {[lindex $line 0] eq $case} {
            return [regexp -all -inline {\S+(?: MISS)?} [string range $line [string length $case] end]]
        }
    }
    return {}
}

source [file join $here check.tcl]

# KNOWN ANSWERS
# Each case misses a different row, so a swap of rows or cases shows.
lassign [run $cases/known {ss_bcs_low_hot ff_wcs_high_cold}] status output
check known_status [expr {$status == 0}] $output
check known_low_hot [expr {[cells $output ss_bcs_low_hot] eq {{48.12 MISS} 71.5 62.25 1}}] $output
check known_high_cold [expr {[cells $output ff_wcs_high_cold] eq {63.5 {58.75 MISS} 50.5 1.012}}] $output
check known_total [string match "*crossed: 6 of 8 checks hold, 2 missed, 0 failed*" $output] $output
check known_limit [string match "*ota_phase_margin: at least 60 deg*" $output] $output
check known_miss_line [string match "*miss ff_wcs_high_cold ota_phase_margin: row ota_phase_margin, missed*" $output] $output

# the same logs in the other order of cases
lassign [run $cases/known {ff_wcs_high_cold ss_bcs_low_hot}] status output
check order_low_hot [expr {[cells $output ss_bcs_low_hot] eq {{48.12 MISS} 71.5 62.25 1}}] $output

# BAD INPUT MUST FAIL
foreach {name folder cell column} {
    not_measured not_measured bias_startup 3
    garbled_figure garbled ota_phase_margin 1
    other_case other_case bias_startup 3
    missing_row no_row cmfb_phase_margin 2
    printed_twice twice ota1_gain 0
    temperature_sweep sweep ota1_gain 0
} {
    lassign [run $cases/$folder ss_bcs_low_hot] status output
    check "fails_on_$name" [expr {$status != 0 && [lindex [cells $output ss_bcs_low_hot] $column] eq "FAIL"}] $output
    check "names_$name" [string match "*fail ss_bcs_low_hot $cell:*" $output] $output
}

lassign [run $cases/known {ss_bcs_low_hot ss_bcs_low_cold}] status output
check fails_on_missing_case [expr {$status != 0 && [string match "*no run log*ss_bcs_low_cold*" $output]}] $output
lassign [run $cases/none ss_bcs_low_hot] status output
check fails_on_missing_folder [expr {$status != 0}] $output
lassign [run $cases/known {}] status output
check fails_on_no_case [expr {$status != 0}] $output
set status [catch {exec tclsh $script -folder $cases/known -cases ss_bcs_low_hot -corner tt 2>@1} output]
check fails_on_bad_option [expr {$status != 0}] $output

finish crossed
