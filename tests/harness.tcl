# Test harness shared by the test files

set passed 0
set failed 0
set misses {}
if {![info exists listed]} {
    set listed {}
}

# Run one test, counting a failure of a listed case as a miss
proc check {name script} {
    global passed failed misses listed
    if {[catch {uplevel 1 $script} message]} {
        if {$name in $listed} {
            puts "MISS $name: $message"
            lappend misses $name
        } else {
            puts "FAIL $name: $message"
            incr failed
        }
    } else {
        puts "PASS $name"
        incr passed
    }
}

proc expect_near {what value wanted tolerance} {
    if {![string is double -strict $value] || abs($value - $wanted) > $tolerance} {
        error "$what is $value, wanted $wanted within $tolerance"
    }
}

proc expect_error {what script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what gave no error"
    }
    if {![string match -nocase $pattern $message]} {
        error "$what failed for another reason: $message"
    }
}
