#!/usr/bin/env tclsh
# The sized cell's bench figures at tt, from the last primitive sign-off, against the sizing script

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
source [file join $root tests testlib.tcl]

set values_csv [file join $root build signoff primitives spec values.csv]
if {[info exists env(PANTILE_VALUES)] && $env(PANTILE_VALUES) ne ""} {
    set values_csv $env(PANTILE_VALUES)
}

# row -> corner -> value, from signoff's values.csv
proc read_values {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$number: expected 5 fields in '$line'"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "$path:$number: value '$value' is not a number"
        }
        if {[dict exists $values $row $where]} {
            error "$path:$number: $row at $where appears twice"
        }
        dict set values $row $where $value
    }
    return $values
}

proc value_of {values row corner} {
    if {![dict exists $values $row $corner]} {
        error "no figure $row at $corner"
    }
    return [dict get $values $row $corner]
}

# Difference within an absolute tolerance, or a ratio within a factor
proc agree_within {estimate measured tolerance} {
    set difference [expr {abs($estimate - $measured)}]
    if {$difference > $tolerance} {
        error "estimate $estimate and bench $measured differ by [format %.3g $difference], over $tolerance"
    }
    return $difference
}

proc agree_factor {estimate measured factor} {
    if {$estimate <= 0 || $measured <= 0} {
        error "cannot take the ratio of $estimate and $measured"
    }
    set ratio [expr {max($estimate / $measured, $measured / $estimate)}]
    if {$ratio > $factor} {
        error "estimate $estimate and bench $measured are a factor [format %.3f $ratio] apart, over $factor"
    }
    return $ratio
}

# the comparisons themselves
case within_just_past {
    expect_error {agree_within 10.0 30.001 20.0} "over 20.0"
    expect_error {agree_within 30.001 10.0 20.0} "over 20.0"
    expect_near [agree_within 10.0 29.999 20.0] 19.999 1e-9
}
case factor_just_past_both_orders {
    expect_error {agree_factor 1.0 1.601 1.6} "over 1.6"
    expect_error {agree_factor 1.601 1.0 1.6} "over 1.6"
    expect_near [agree_factor 1.0 1.599 1.6] 1.599 1e-9
}
case factor_sign_swapped {
    expect_error {agree_factor -24.6 36.6 1.6} "cannot take the ratio"
}
case values_good {
    set values [read_values [file join $root tests cases values_good.csv]]
    expect_equal [value_of $values cell_rout ss_hot] 18.2872
}
case values_missing_file {
    expect_error [list read_values [file join $root tests cases values_absent.csv]] "no such file"
}
case values_garbled {
    expect_error [list read_values [file join $root tests cases values_garbled.csv]] "is not a number"
}
case values_truncated {
    expect_error [list read_values [file join $root tests cases values_truncated.csv]] "expected 5 fields"
}
case values_missing_row {
    set values [read_values [file join $root tests cases values_good.csv]]
    expect_error {value_of $values cell_margin_cascode tt} "no figure cell_margin_cascode at tt"
}

# sizing at tt against the bench
set devices [sizing::load_devices]
source [file join $root sizing sizes.tcl]
set sized [dict create source_w [dict get $sizes source w] source_l [dict get $sizes source l] \
    cascode_w [dict get $sizes cascode w] cascode_l [dict get $sizes cascode l] \
    switch_w [dict get $sizes switch w] switch_l [dict get $sizes switch l] \
    bias_w [dict get $sizes bias w] bias_l [dict get $sizes bias l]]
set point [sizing::stack $devices tt $sized]
set margins [sizing::margins_of $point]

if {[catch {read_values $values_csv} values]} {
    puts "FAIL bench_values: $values"
    incr testlib_failed
    finish
}

# The Early table of the sizing script reads r_o at a few fixed drain voltages, so its
# output resistance is held to a factor of 1.6 and not to 10 %
case source_margin_tt {
    agree_within [expr {1e3 * [dict get $margins source]}] [value_of $values cell_margin_source tt] 20.0
}
case cascode_margin_tt {
    agree_within [expr {1e3 * [dict get $margins cascode]}] [value_of $values cell_margin_cascode tt] 50.0
}
case rout_tt {
    agree_factor [expr {[dict get $point rout_unit] / 1e6}] [value_of $values cell_rout tt] 1.6
}
puts [format "tt: source margin %.1f against %.1f mV, cascode margin %.1f against %.1f mV, r_out %.1f against %.1f MOhm" \
    [expr {1e3 * [dict get $margins source]}] [value_of $values cell_margin_source tt] \
    [expr {1e3 * [dict get $margins cascode]}] [value_of $values cell_margin_cascode tt] \
    [expr {[dict get $point rout_unit] / 1e6}] [value_of $values cell_rout tt]]

finish
