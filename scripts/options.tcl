# Options as -name value pairs over a dict of defaults; fail is the caller's
proc read_options {argv defaults usage} {
    if {[llength $argv] % 2} {fail $usage}
    foreach {key value} $argv {
        set key [string range $key 1 end]
        if {![dict exists $defaults $key]} {fail "unknown option -$key"}
        dict set defaults $key $value
    }
    return $defaults
}
