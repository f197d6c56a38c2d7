set passed 0
set failed 0

proc result {name problems details} {
    global passed failed
    if {[llength $problems]} {
        incr failed
        puts "FAIL $name: [join $problems {; }]"
    } else {
        incr passed
        puts "ok   $name: $details"
    }
}

proc summary {title} {
    global passed failed
    puts "$title: $passed passed, $failed failed"
    exit [expr {$failed ? 1 : 0}]
}
