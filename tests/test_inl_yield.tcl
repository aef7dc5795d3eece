#!/usr/bin/env tclsh
# Tests of the INL and DNL yield study: tclsh tests/test_inl_yield.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies inl_yield.tcl]
source [file join $root tests testlib.tcl]

set script [file join $root studies inl_yield.tcl]
set limit 0.0078
set inside 0.00779
set past 0.00781

proc offsets {deviations} {
    set weights {}
    foreach deviation $deviations {
        lappend weights [expr {1.0 + $deviation}]
    }
    return $weights
}

proc expect_linearity {weights inl dnl} {
    lassign [inl_yield::linearity $weights] got_inl got_dnl
    expect_near $got_inl $inl 1e-9
    expect_near $got_dnl $dnl 1e-9
}

# exit code, standard output and standard error of one run of the study
proc run_study {args} {
    lassign [chan pipe] output_in output_out
    lassign [chan pipe] errors_in errors_out
    set code [catch {exec tclsh $::script {*}$args >@ $output_out 2>@ $errors_out} message options]
    close $output_out
    close $errors_out
    set output [read $output_in]
    set errors [read $errors_in]
    close $output_in
    close $errors_in
    set status 0
    if {$code} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {error $message}
    }
    return [list $status $output $errors]
}

proc figures_of {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Hand calculations
# 1.01 0.99 1 1 1 1 1: sum 7.00, LSB 1.00; S_k - k of codes 1..6 is +0.01 0 0 0 0 0,
# so INL 0.01 at code 1; units deviate +0.01 and -0.01, so DNL 0.01
case hand_even {
    expect_linearity {1.01 0.99 1 1 1 1 1} 0.01 0.01
}
# reversed: S_k - k is 0 0 0 0 0 -0.01, INL 0.01 at code 6, DNL 0.01
case hand_even_reversed {
    expect_linearity {1 1 1 1 1 0.99 1.01} 0.01 0.01
}
# 1.14 1 1 1 1 1 1: sum 7.14, LSB 1.02; unit 1 is 0.12 over, the rest 0.02 under, DNL 0.12 / 1.02;
# S_k - 1.02 k is 0.12 - 0.02 (k - 1), largest at code 1, INL 0.12 / 1.02 = 0.117647
case hand_lsb_above_one {
    expect_linearity {1.14 1 1 1 1 1 1} [expr {0.12 / 1.02}] [expr {0.12 / 1.02}]
}
# 1.01 1.01 1.01 0.99 0.99 0.99 1.00: LSB 1.00; S_k - k is .01 .02 .03 .02 .01 0, INL 0.03 at code 3, DNL 0.01
case hand_inl_at_middle_code {
    expect_linearity {1.01 1.01 1.01 0.99 0.99 0.99 1.00} 0.03 0.01
}

# Against the bench's script under ngspice, which prints six significant digits
case bench_script_agrees {
    set deck [file join $root tests cases inl_yield_bench.sp]
    set build [file join $root build tests inl_yield]
    file mkdir $build
    set here [pwd]
    cd $build
    set code [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$code} {error "ngspice: $output"}
    set inl {}
    set dnl {}
    foreach line [split $output \n] {
        if {[regexp {^inl_lsb = (\S+)$} $line -> value]} {lappend inl $value}
        if {[regexp {^dnl_lsb = (\S+)$} $line -> value]} {lappend dnl $value}
    }
    set samples {}
    set handle [open $deck]
    foreach line [split [read $handle] \n] {
        if {[regexp {^compose weights values (.*)$} $line -> weights]} {lappend samples $weights}
    }
    close $handle
    expect_equal [llength $inl] [llength $samples]
    expect_equal [llength $dnl] [llength $samples]
    foreach weights $samples bench_inl $inl bench_dnl $dnl {
        lassign [inl_yield::linearity $weights] ours_inl ours_dnl
        expect_near $ours_inl $bench_inl [expr {1e-5 * $bench_inl}]
        expect_near $ours_dnl $bench_dnl [expr {1e-5 * $bench_dnl}]
    }
}

# Just inside and just past the limit
# INL alone past it: worst code 2 or 5, DNL half the INL
foreach {name code shape} {
    inl_code_2 2 {0.5 0.5 -0.5 -0.5 0 0 0}
    inl_code_5 5 {0 0 0 0.5 0.5 -0.5 -0.5}
} {
    foreach {side size inl_ok} [list inside $inside 1 past $past 0] {
        case ${name}_$side {
            set deviations {}
            foreach part $shape {lappend deviations [expr {$part * $size}]}
            lassign [inl_yield::judge [offsets $deviations] $limit] inl dnl got_inl_ok got_dnl_ok
            expect_near $inl $size 1e-9
            expect_near $dnl [expr {$size / 2}] 1e-9
            expect_equal [list $got_inl_ok $got_dnl_ok] [list $inl_ok 1]
        }
    }
}
# DNL alone past it: a middle unit above or below the mean, INL half the DNL
foreach {name shape} {
    dnl_unit_4_high {0 0 -0.5 1 -0.5 0 0}
    dnl_unit_4_low {0 0 0.5 -1 0.5 0 0}
} {
    foreach {side size dnl_ok} [list inside $inside 1 past $past 0] {
        case ${name}_$side {
            set deviations {}
            foreach part $shape {lappend deviations [expr {$part * $size}]}
            lassign [inl_yield::judge [offsets $deviations] $limit] inl dnl got_inl_ok got_dnl_ok
            expect_near $inl [expr {$size / 2}] 1e-9
            expect_near $dnl $size 1e-9
            expect_equal [list $got_inl_ok $got_dnl_ok] [list 1 $dnl_ok]
        }
    }
}
# worst unit first or last: its deviation is also the INL at code 1 or 6, so both rows move together
foreach {name shape} {
    worst_unit_first {1 -0.2 -0.2 -0.2 -0.2 -0.2 0}
    worst_unit_last {0 0.2 0.2 0.2 0.2 0.2 -1}
    worst_unit_first_low {-1 0.2 0.2 0.2 0.2 0.2 0}
    worst_unit_last_low {0 -0.2 -0.2 -0.2 -0.2 -0.2 1}
} {
    foreach {side size ok} [list inside $inside 1 past $past 0] {
        case ${name}_$side {
            set deviations {}
            foreach part $shape {lappend deviations [expr {$part * $size}]}
            lassign [inl_yield::judge [offsets $deviations] $limit] inl dnl got_inl_ok got_dnl_ok
            expect_near $inl $size 1e-9
            expect_near $dnl $size 1e-9
            expect_equal [list $got_inl_ok $got_dnl_ok] [list $ok $ok]
        }
    }
}

# Yield at the ends and in between
case yield_tiny_sigma {
    set figures [inl_yield::study 1e-6 $limit 40 2000 1]
    expect_equal [dict get $figures sample_yield] 1.0
    expect_equal [dict get $figures worst_of_samples_yield] 1.0
    expect_equal [dict get $figures worst_of_samples_yield_simulated] 1.0
}
case yield_large_sigma {
    set figures [inl_yield::study 0.05 $limit 40 2000 1]
    if {[dict get $figures sample_yield] > 0.001} {
        error "sample yield [dict get $figures sample_yield] at sigma 5 %"
    }
    if {[dict get $figures worst_of_samples_yield_simulated] != 0.0} {
        error "worst-of-samples yield [dict get $figures worst_of_samples_yield_simulated] at sigma 5 %"
    }
}
case yield_monotone_same_draws {
    set previous {}
    foreach sigma {0.0015 0.0019 0.0020 0.0021 0.0023 0.0030} {
        set figures [inl_yield::study $sigma $limit 40 4000 1]
        set current [dict filter $figures key sample_yield*]
        if {$previous ne {}} {
            dict for {name value} $current {
                if {$value > [dict get $previous $name]} {
                    error "$name rose from [dict get $previous $name] to $value at sigma $sigma"
                }
            }
        }
        set previous $current
    }
}
case yield_monotone_bisection_draws {
    set kept [inl_yield::draw_scales 4000 1]
    set previous 1.0
    for {set step 1} {$step <= 60} {incr step} {
        set sigma [expr {$step * 5e-5}]
        set current [inl_yield::yield_of $kept $sigma $limit]
        if {$current > $previous} {
            error "yield rose from $previous to $current at sigma $sigma"
        }
        set previous $current
    }
}
case sets_leave_spare_draws_out {
    set figures [inl_yield::study 1e-6 $limit 40 100 1]
    expect_equal [dict get $figures sets] 2
}

# The bisection's short form of the linearity against the weights themselves
case scales_match_linearity {
    expr {srand(3)}
    for {set draw 0} {$draw < 500} {incr draw} {
        set deviations [inl_yield::normals 7]
        foreach sigma {0.002 0.02} {
            lassign [inl_yield::linearity [inl_yield::weights $deviations $sigma]] inl dnl
            lassign [inl_yield::linearity_at [inl_yield::scales $deviations] $sigma] short_inl short_dnl
            expect_near $short_inl $inl [expr {1e-12 * $inl}]
            expect_near $short_dnl $dnl [expr {1e-12 * $dnl}]
        }
    }
}
case bisection_yield_matches_study {
    set kept [inl_yield::draw_scales 4000 1]
    foreach sigma {0.0019 0.0021 0.0025} {
        expect_equal [inl_yield::yield_of $kept $sigma $limit] \
            [dict get [inl_yield::study $sigma $limit 40 4000 1] sample_yield]
    }
}
case sigma_for_yield_brackets_target {
    set found [inl_yield::sigma_for_yield 0.99 $limit 20000 1]
    set at [dict get [inl_yield::study $found $limit 40 20000 1] sample_yield]
    set above [dict get [inl_yield::study [expr {$found * 1.00001}] $limit 40 20000 1] sample_yield]
    if {!($at >= 0.99 && $above < 0.99)} {
        error "sample yield $at at sigma $found and $above just above it"
    }
}

# Command line
set default_run [run_study --sigma 0.00209]
case default_run_figures {
    lassign $::default_run status output errors
    expect_equal $status 0
    expect_equal $errors ""
    set figures [figures_of $output]
    foreach name {sample_yield_inl sample_yield_dnl sample_yield worst_of_samples_yield
            worst_of_samples_yield_simulated median_worst_inl_lsb median_worst_dnl_lsb p90_worst_inl_lsb} {
        if {![dict exists $figures $name]} {error "no $name in: $output"}
    }
    expect_equal [dict get $figures sets] 5000
}
case worst_of_samples_is_power_of_sample {
    set figures [figures_of [lindex $::default_run 1]]
    expect_equal [dict get $figures worst_of_samples_yield] \
        [format %.6f [expr {pow([dict get $figures sample_yield], 40)}]]
}
case worst_of_samples_simulated_agrees {
    # 5000 sets near a yield of 0.65 give a standard error of 0.007
    set figures [figures_of [lindex $::default_run 1]]
    expect_near [dict get $figures worst_of_samples_yield_simulated] \
        [dict get $figures worst_of_samples_yield] 0.03
}
case reruns_identical {
    set first [run_study --sigma 0.0025 --draws 4000]
    set second [run_study --sigma 0.0025 --draws 4000]
    expect_equal [lindex $first 0] 0
    expect_equal $second $first
    set other_seed [run_study --sigma 0.0025 --draws 4000 --seed 2]
    if {[lindex $other_seed 1] eq [lindex $first 1]} {
        error "seed 2 gives the same figures as seed 1"
    }
}
case target_yield_run {
    lassign [run_study --target-yield 0.99 --draws 20000] status output errors
    expect_equal $status 0
    expect_equal [dict get [figures_of $output] sigma_for_yield] \
        [format %.7f [inl_yield::sigma_for_yield 0.99 $limit 20000 1]]
}

# Garbled input
foreach {name arguments message} {
    sigma_not_a_number {--sigma abc} "needs a number"
    sigma_percent_sign {--sigma 0.2%} "needs a number"
    sigma_nan {--sigma NaN} "needs a number"
    sigma_zero {--sigma 0} "above 0"
    sigma_negative {--sigma -0.002} "above 0"
    sigma_in_percent {--sigma 0.209} "too large"
    samples_zero {--sigma 0.002 --samples 0} "at least 1"
    samples_not_whole {--sigma 0.002 --samples 4.5} "whole number"
    draws_below_samples {--sigma 0.002 --draws 10} "at least --samples"
    seed_garbled {--sigma 0.002 --seed x} "whole number"
    limit_zero {--sigma 0.002 --limit 0} "above 0"
    yield_zero {--target-yield 0} "between 0 and 1"
    yield_one {--target-yield 1} "between 0 and 1"
    yield_above_one {--target-yield 1.5} "between 0 and 1"
    yield_garbled {--target-yield 99%} "needs a number"
    unknown_option {--sigmas 0.002} "unknown option"
    missing_value {--sigma} "has no value"
    missing_last_value {--sigma 0.002 --draws} "has no value"
    no_sigma_or_yield {--draws 100} "one of --sigma and --target-yield"
    sigma_and_yield {--sigma 0.002 --target-yield 0.99} "one of --sigma and --target-yield"
    no_arguments {} "one of --sigma and --target-yield"
} {
    case garbled_$name {
        lassign [run_study {*}$arguments] status output errors
        expect_equal $status 1
        expect_equal $output ""
        if {[string first $message $errors] < 0} {
            error "standard error '$errors' does not say '$message'"
        }
    }
}

finish
