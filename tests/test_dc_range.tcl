set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts dc_range.tcl]
set cases [file join $here cases dc_range]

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

# KNOWN ANSWERS
# 0.4 V against 0.5 V gives u = 0.8 and 230.4 ideal ones of 256.
lassign [run -log $cases/high.log] status output
check high_status [expr {$status == 0}] $output
check high_ones [expr {[figure $output ones] eq "233"}] $output
check high_ideal [expr {[figure $output ideal_density] eq "0.900000" && [figure $output ideal_ones] eq "230.4"}] $output
check high_error [expr {[figure $output count_error] eq "+2.6"}] $output

# a record below the ideal count gives a negative error
lassign [run -log $cases/low.log] status output
check low_error [expr {$status == 0 && [figure $output count_error] eq "-4.4"}] $output

# half the input moves the ideal density to 0.7, so a swapped u or a lost factor shows
lassign [run -log $cases/high.log -input 0.2] status output
check half_input [expr {$status == 0 && [figure $output ideal_ones] eq "179.2" && [figure $output count_error] eq "+53.8"}] $output
lassign [run -log $cases/high.log -input 0.4 -reference 1.0] status output
check larger_reference [expr {$status == 0 && [figure $output ideal_density] eq "0.700000"}] $output

# BAD INPUT MUST FAIL
foreach {name arguments} [list \
    failed_record [list -log $cases/failed.log] \
    no_line [list -log $cases/no_line.log] \
    garbled_count [list -log $cases/garbled.log] \
    density_mismatch [list -log $cases/mismatch.log] \
    two_records [list -log $cases/twice.log] \
    no_density [list -log $cases/no_density.log] \
    missing_log [list -log $cases/none.log] \
    bad_input [list -log $cases/high.log -input four] \
    zero_reference [list -log $cases/high.log -reference 0] \
    bad_option [list -log $cases/high.log -seed 3]] {
    lassign [run {*}$arguments] status output
    check "fails_on_$name" [expr {$status != 0}] $output
}

finish dc_range
