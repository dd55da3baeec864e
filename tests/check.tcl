# CHECKS
# A case named in expected_misses is a known miss: printed, never a failure.

set passed 0
set failed 0
set missed 0
set expected_misses {}

proc check {name condition {detail ""}} {
    global passed failed missed expected_misses
    if {$condition} {
        incr passed
        puts "ok    $name"
    } elseif {$name in $expected_misses} {
        incr missed
        puts "miss  $name (listed) $detail"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

proc finish {suite} {
    global passed failed
    puts "$suite: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
