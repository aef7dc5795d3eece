#!/usr/bin/env tclsh
# Yield of the sub-DAC's INL and DNL stretch rows against the relative sigma of one unit:
# tclsh studies/inl_yield.tcl --sigma S | --target-yield Y

namespace eval inl_yield {
    variable units 7
    variable limit 0.0078
    variable samples 40
    variable draws 200000
    variable seed 1
    variable highest_sigma 0.05
    variable bisections 48
    variable usage "usage: tclsh studies/inl_yield.tcl --sigma S | --target-yield Y \[--limit L\] \[--samples N\] \[--draws N\] \[--seed N\]"
}

# INL against the end-point line and DNL, in LSB of the mean unit
proc inl_yield::linearity {weights} {
    set lsb [expr {[tcl::mathop::+ {*}$weights] / double([llength $weights])}]
    set sum 0.0
    set code 0
    set inl 0.0
    set dnl 0.0
    foreach weight $weights {
        incr code
        set sum [expr {$sum + $weight}]
        set inl [expr {max($inl, abs($sum - $code * $lsb) / $lsb)}]
        set dnl [expr {max($dnl, abs($weight - $lsb) / $lsb)}]
    }
    return [list $inl $dnl]
}

# Box-Muller, both halves of each pair; an odd count drops the last half
proc inl_yield::normals {count} {
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {6.283185307179586 * rand()}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

proc inl_yield::weights {deviations sigma} {
    set weights {}
    foreach deviation $deviations {
        lappend weights [expr {1.0 + $sigma * $deviation}]
    }
    return $weights
}

# With w = 1 + sigma z, INL is sigma * inl_scale / (1 + sigma * mean) and DNL likewise with
# dnl_scale, so one pass over z serves every sigma of the bisection.
proc inl_yield::scales {deviations} {
    set mean [expr {[tcl::mathop::+ {*}$deviations] / double([llength $deviations])}]
    set sum 0.0
    set code 0
    set inl_scale 0.0
    set dnl_scale 0.0
    foreach deviation $deviations {
        incr code
        set sum [expr {$sum + $deviation}]
        set inl_scale [expr {max($inl_scale, abs($sum - $code * $mean))}]
        set dnl_scale [expr {max($dnl_scale, abs($deviation - $mean))}]
    }
    return [list $inl_scale $dnl_scale $mean]
}

proc inl_yield::linearity_at {scales sigma} {
    lassign $scales inl_scale dnl_scale mean
    set lsb [expr {1.0 + $sigma * $mean}]
    return [list [expr {$sigma * $inl_scale / $lsb}] [expr {$sigma * $dnl_scale / $lsb}]]
}

proc inl_yield::judge {weights limit} {
    lassign [linearity $weights] inl dnl
    return [list $inl $dnl [expr {$inl <= $limit}] [expr {$dnl <= $limit}]]
}

proc inl_yield::quantile {values fraction} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {int($fraction * ([llength $sorted] - 1))}]]
}

# Sample yields and the worst of each set
proc inl_yield::study {sigma limit samples draws seed} {
    variable units
    expr {srand($seed)}
    set inl_passed 0
    set dnl_passed 0
    set both_passed 0
    set sets [expr {$draws / $samples}]
    set sets_passed 0
    set worst_inl {}
    set worst_dnl {}
    set set_inl 0.0
    set set_dnl 0.0
    set set_failed 0
    set in_set 0

    for {set draw 0} {$draw < $draws} {incr draw} {
        lassign [judge [weights [normals $units] $sigma] $limit] inl dnl inl_ok dnl_ok
        incr inl_passed $inl_ok
        incr dnl_passed $dnl_ok
        incr both_passed [expr {$inl_ok && $dnl_ok}]

        # draws past the last whole set count in the sample yields only
        if {$draw >= $sets * $samples} continue
        set set_inl [expr {max($set_inl, $inl)}]
        set set_dnl [expr {max($set_dnl, $dnl)}]
        if {!($inl_ok && $dnl_ok)} {set set_failed 1}
        if {[incr in_set] == $samples} {
            lappend worst_inl $set_inl
            lappend worst_dnl $set_dnl
            if {!$set_failed} {incr sets_passed}
            set set_inl 0.0
            set set_dnl 0.0
            set set_failed 0
            set in_set 0
        }
    }

    set sample_yield [expr {double($both_passed) / $draws}]
    return [dict create \
        sample_yield_inl [expr {double($inl_passed) / $draws}] \
        sample_yield_dnl [expr {double($dnl_passed) / $draws}] \
        sample_yield $sample_yield \
        worst_of_samples_yield [expr {pow($sample_yield, $samples)}] \
        worst_of_samples_yield_simulated [expr {double($sets_passed) / $sets}] \
        median_worst_inl_lsb [quantile $worst_inl 0.5] \
        median_worst_dnl_lsb [quantile $worst_dnl 0.5] \
        p90_worst_inl_lsb [quantile $worst_inl 0.9] \
        sets $sets]
}

# Each draw keeps the larger of its two scales and its mean
proc inl_yield::draw_scales {draws seed} {
    variable units
    expr {srand($seed)}
    set kept {}
    for {set draw 0} {$draw < $draws} {incr draw} {
        lassign [scales [normals $units]] inl_scale dnl_scale mean
        lappend kept [expr {max($inl_scale, $dnl_scale)}] $mean
    }
    return $kept
}

proc inl_yield::yield_of {kept sigma limit} {
    set passed 0
    foreach {scale mean} $kept {
        if {$sigma * $scale <= $limit * (1.0 + $sigma * $mean)} {incr passed}
    }
    return [expr {2.0 * $passed / [llength $kept]}]
}

# Largest sigma whose sample yield holds the target, over the same draws at every step
proc inl_yield::sigma_for_yield {target limit draws seed} {
    variable highest_sigma
    variable bisections
    set kept [draw_scales $draws $seed]
    if {[yield_of $kept $highest_sigma $limit] >= $target} {
        error "inl_yield: a sample yield of $target still holds at sigma = $highest_sigma"
    }
    set low 0.0
    set high $highest_sigma
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[yield_of $kept $middle $limit] >= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Options
proc inl_yield::decimal {option value} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "inl_yield: $option needs a number, not '$value'"
    }
    return [expr {double($value)}]
}

proc inl_yield::count {option value} {
    if {![regexp {^[0-9]{1,9}$} $value]} {
        error "inl_yield: $option needs a whole number, not '$value'"
    }
    return [scan $value %d]
}

proc inl_yield::parse {arguments} {
    variable usage
    set options [dict create limit $inl_yield::limit samples $inl_yield::samples draws $inl_yield::draws \
        seed $inl_yield::seed]
    for {set index 0} {$index < [llength $arguments]} {incr index 2} {
        set option [lindex $arguments $index]
        if {$option ni {--sigma --target-yield --limit --samples --draws --seed}} {
            error "inl_yield: unknown option '$option'\n$usage"
        }
        if {$index + 1 == [llength $arguments]} {
            error "inl_yield: $option has no value\n$usage"
        }
        set value [lindex $arguments [expr {$index + 1}]]
        switch -- $option {
            --sigma {dict set options sigma [decimal $option $value]}
            --target-yield {dict set options target [decimal $option $value]}
            --limit {dict set options limit [decimal $option $value]}
            --samples {dict set options samples [count $option $value]}
            --draws {dict set options draws [count $option $value]}
            --seed {dict set options seed [count $option $value]}
        }
    }

    if {[dict exists $options sigma] == [dict exists $options target]} {
        error "inl_yield: give one of --sigma and --target-yield\n$usage"
    }
    dict with options {}
    if {[info exists sigma] && $sigma <= 0.0} {
        error "inl_yield: --sigma must be above 0, not $sigma"
    }
    if {[info exists sigma] && $sigma > 0.1} {
        error "inl_yield: --sigma is the relative sigma, 0.00209 for 0.209 %; $sigma is too large"
    }
    if {[info exists target] && !($target > 0.0 && $target < 1.0)} {
        error "inl_yield: --target-yield must lie between 0 and 1, not $target"
    }
    if {$limit <= 0.0} {
        error "inl_yield: --limit must be above 0, not $limit"
    }
    if {$samples < 1} {
        error "inl_yield: --samples must be at least 1"
    }
    if {$draws < $samples} {
        error "inl_yield: --draws must be at least --samples ($samples), not $draws"
    }
    return $options
}

proc inl_yield::main {arguments} {
    set options [parse $arguments]
    dict with options {}
    if {[info exists target]} {
        set found [sigma_for_yield $target $limit $draws $seed]
        puts [format "sigma_for_yield = %.7f" $found]
        puts [format "sigma_for_yield_pct = %.5f" [expr {100 * $found}]]
        return
    }

    set figures [study $sigma $limit $samples $draws $seed]
    puts "sets = [dict get $figures sets]"
    foreach name {sample_yield_inl sample_yield_dnl sample_yield worst_of_samples_yield
            worst_of_samples_yield_simulated} {
        puts [format "%s = %.6f" $name [dict get $figures $name]]
    }
    foreach name {median_worst_inl_lsb median_worst_dnl_lsb p90_worst_inl_lsb} {
        puts [format "%s = %.5f" $name [dict get $figures $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {inl_yield::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
