source [file join [file dirname [info script]] options.tcl]

proc fail {message} {
    puts stderr "ctrl_flow: $message"
    exit 1
}

set platform ihp-sg13g2
set design emmsd_ctrl
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# The derate is set last, so that the SDC written by the flow cannot override it.
set sta_script {
read_liberty $::env(CTRL_LIBERTY)
read_db $::env(CTRL_RESULTS)/6_final.odb
read_sdc $::env(CTRL_RESULTS)/6_final.sdc
read_spef $::env(CTRL_RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -digits 3 -fields {slew cap}
report_checks -path_delay min -digits 3 -fields {slew cap}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_design_area
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![string match sg13g2_fill_* [[$instance getMaster] getName]]} {incr cells}
}
puts "Cells $cells, fill left out"
}

# PARSERS

proc read_text {path} {
    if {![file readable $path]} {fail "cannot read $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Worst slack of one kind (max for setup, min for hold) in a corner's timing log.
proc slack_in {log kind} {
    set lines [regexp -all -inline -line "^worst slack $kind .*\$" [read_text $log]]
    if {[llength $lines] != 1} {fail "$log holds [llength $lines] lines of worst $kind slack, not one"}
    # a plain decimal only, so that an unconstrained INF or a NaN fails
    if {![regexp "^worst slack $kind (-?\[0-9\]+(\\.\[0-9\]+)?)\$" [lindex $lines 0] -> value]} {
        fail "$log: garbled line '[lindex $lines 0]'"
    }
    return $value
}

# Detailed-route violations: the router's last count in its log, which must agree
# with the entries of its DRC report.
proc route_violations {log report} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} [read_text $log]]
    if {[llength $counts] == 0} {fail "$log holds no count of violations"}
    set count [lindex $counts end]
    set entries [regexp -all -line {^\s*violation type:} [read_text $report]]
    if {$entries != $count} {fail "$log counts $count violations, $report lists $entries"}
    return $count
}

proc figures {folder} {
    global platform design corners
    set setup {}
    set hold {}
    foreach {corner liberty} $corners {
        set log [file join $folder sta_$corner.log]
        lappend setup [slack_in $log max]
        lappend hold [slack_in $log min]
    }
    set logs [file join $folder logs $platform $design base]
    set reports [file join $folder reports $platform $design base]
    set violations [route_violations [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
    puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
    puts "route_violations = $violations"
}

# FLOW

proc run_flow {folder} {
    global env platform design corners sta_script
    if {![info exists env(FLOW_HOME)]} {fail "FLOW_HOME is not set"}
    set config [file normalize flow/$design/config.mk]
    foreach name {logs objects reports results flow.log sta.tcl sta_slow.log sta_fast.log} {
        file delete -force [file join $folder $name]
    }

    # The flow runs from the run folder, so that nothing lands under FLOW_HOME.
    set status [catch {exec make -C $folder -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config \
        WORK_HOME=$folder NUM_CORES=2 finish > [file join $folder flow.log] 2>@1} output]
    if {$status} {
        puts [exec tail -n 40 [file join $folder flow.log]]
        fail "the flow stopped (flow.log)"
    }

    set results [file join $folder results $platform $design base]
    set channel [open [file join $folder sta.tcl] w]
    puts $channel $sta_script
    close $channel
    foreach {corner liberty} $corners {
        set env(CTRL_LIBERTY) [file join $env(FLOW_HOME) platforms $platform lib $liberty]
        set env(CTRL_RESULTS) $results
        set log [file join $folder sta_$corner.log]
        set status [catch {exec openroad -exit -no_init -threads 1 [file join $folder sta.tcl] > $log 2>@1} output]
        if {$status || [regexp -line {^\[ERROR} [read_text $log]]} {
            puts [read_text $log]
            fail "timing at the $corner corner failed ($log)"
        }
        set text [read_text $log]
        puts "$corner corner: [lindex [regexp -inline -line {^Design area .*$} $text] 0] [lindex [regexp -inline -line {^Cells .*$} $text] 0]"
    }
}

proc main {argv} {
    global env
    set options [read_options $argv {folder "" run 1} "usage: ctrl_flow.tcl ?-folder DIR? ?-run 0?"]
    dict with options {}
    if {$folder eq ""} {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/ctrl_flow"}]
    }
    set folder [file normalize $folder]
    if {$run} {
        file mkdir $folder
        run_flow $folder
    }
    figures $folder
}

main $argv
