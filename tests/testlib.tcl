# Small test harness: case NAME BODY, expectations, and the closing count

set testlib_passed 0
set testlib_failed 0
set testlib_misses {}

# Known misses stay listed; a case named here prints MISS and does not fail the run
proc known_miss {name reason} {
    dict set ::testlib_misses $name $reason
}

proc case {name body} {
    set code [catch {uplevel 1 $body} message]
    if {[dict exists $::testlib_misses $name]} {
        if {$code} {
            puts "MISS $name: [dict get $::testlib_misses $name]"
        } else {
            puts "PASS $name (listed as a miss, now passing)"
            incr ::testlib_passed
        }
        return
    }
    if {$code} {
        puts "FAIL $name: $message"
        incr ::testlib_failed
    } else {
        puts "PASS $name"
        incr ::testlib_passed
    }
}

proc expect_equal {actual expected} {
    if {$actual ne $expected} {
        error "got '$actual', expected '$expected'"
    }
}

proc expect_near {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance} {
        error "got $actual, expected $expected within $tolerance"
    }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: $script"
    }
    if {[string first $pattern $message] < 0} {
        error "error '$message' does not say '$pattern'"
    }
}

proc finish {} {
    puts "$::testlib_passed passed, $::testlib_failed failed"
    exit [expr {$::testlib_failed > 0}]
}
