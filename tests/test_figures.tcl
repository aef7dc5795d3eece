#!/usr/bin/env tclsh
# The sized cell's bench figures at tt, from the last primitive sign-off, against the sizing script

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
source [file join $root tests testlib.tcl]

set values_csv [file join $root build signoff primitives spec values.csv]
if {[info exists env(PANTILE_VALUES)] && $env(PANTILE_VALUES) ne ""} {
    set values_csv $env(PANTILE_VALUES)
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
    set values [sizing::read_values [file join $root tests cases values_good.csv]]
    expect_equal [value_of $values cell_rout ss_hot] 18.2872
}
case values_missing_file {
    expect_error [list sizing::read_values [file join $root tests cases values_absent.csv]] "no such file"
}
case values_garbled {
    expect_error [list sizing::read_values [file join $root tests cases values_garbled.csv]] "is not a number"
}
case values_truncated {
    expect_error [list sizing::read_values [file join $root tests cases values_truncated.csv]] "expected 5 fields"
}
case values_repeated_row_left_out {
    set values [sizing::read_values [file join $root tests cases values_repeated.csv] {cell_*}]
    expect_equal [value_of $values cell_rout tt] 36.6271
}
case values_repeated_row_kept {
    expect_error [list sizing::read_values [file join $root tests cases values_repeated.csv]] \
        "core_unit_current at tt appears twice"
}
case values_missing_row {
    set values [sizing::read_values [file join $root tests cases values_good.csv]]
    expect_error {value_of $values cell_margin_cascode tt} "no figure cell_margin_cascode at tt"
}

# The committed slice table, which the switch choice reads, against a fresh sign-off: each
# figure within 2 % or within 1 in its unit, whichever is looser
proc table_disagreements {committed fresh} {
    set found {}
    dict for {row by_corner} $committed {
        dict for {corner value} $by_corner {
            if {![dict exists $fresh $row $corner]} {
                lappend found "$row at $corner is not in the fresh run"
                continue
            }
            set now [dict get $fresh $row $corner]
            if {abs($now - $value) > max(1.0, 0.02 * abs($value))} {
                lappend found "$row at $corner is $now, committed $value"
            }
        }
    }
    return $found
}
case table_just_past_both_orders {
    expect_equal [llength [table_disagreements {slice_lvt_rout {tt 100.0}} {slice_lvt_rout {tt 102.1}}]] 1
    expect_equal [llength [table_disagreements {slice_lvt_rout {tt 102.1}} {slice_lvt_rout {tt 100.0}}]] 1
    expect_equal [table_disagreements {slice_lvt_rout {tt 100.0}} {slice_lvt_rout {tt 101.9}}] {}
    expect_equal [llength [table_disagreements {slice_lvt_off_leak {tt 0.1}} {slice_lvt_off_leak {tt 1.2}}]] 1
}
case table_row_missing {
    expect_equal [table_disagreements {slice_lvt_rout {tt 100.0}} {slice_nvt_rout {tt 100.0}}] \
        {{slice_lvt_rout at tt is not in the fresh run}}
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

if {[catch {sizing::read_values $values_csv {cell_* slice_*}} values]} {
    puts "FAIL bench_values: $values"
    incr testlib_failed
    finish
}

case slice_table_current {
    set committed [sizing::read_values [file join $root sizing slice.csv]]
    set found [table_disagreements $committed $values]
    if {[llength $found]} {
        error "sizing/slice.csv is stale (make slice-figures, then make sizing): [join $found {; }]"
    }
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
