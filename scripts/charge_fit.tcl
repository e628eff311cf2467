package require Tcl 8.6
package provide charge_fit 1.0

namespace eval charge_fit {
    namespace export least_squares stage
}

# Least-squares solution of rows * coefficients = targets, by the normal equations and
# Gaussian elimination with partial pivoting. A rank-deficient system fails.
proc charge_fit::least_squares {rows targets} {
    set count [llength $rows]
    if {$count == 0 || $count != [llength $targets]} {
        error "rows and targets differ in length or are empty"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "$count equations for $width unknowns"
    }
    foreach row $rows target $targets {
        if {[llength $row] != $width} {
            error "rows differ in length"
        }
        foreach value [list {*}$row $target] {
            if {![string is double -strict $value]} {
                error "not a number: \"$value\""
            }
        }
    }

    # normal equations, augmented
    set matrix {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j <= $width} {incr j} {
            set sum 0.0
            foreach row $rows target $targets {
                set right [expr {$j < $width ? [lindex $row $j] : $target}]
                set sum [expr {$sum + [lindex $row $i] * $right}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }

    set scale 0.0
    foreach line $matrix {
        foreach value [lrange $line 0 end-1] {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $width} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $width} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "the data do not determine unknown $column"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set head [lindex $matrix $column]
        for {set i 0} {$i < $width} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $head $column]}]
            if {$factor == 0} {
                continue
            }
            set line [lindex $matrix $i]
            for {set j $column} {$j <= $width} {incr j} {
                lset line $j [expr {[lindex $line $j] - $factor * [lindex $head $j]}]
            }
            lset matrix $i $line
        }
    }

    set solution {}
    for {set i 0} {$i < $width} {incr i} {
        lappend solution [expr {[lindex $matrix $i $width] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Charge gains of one integrator from its held outputs. outputs holds A[0..n], inputs holds
# x[k] of cycles 0..n-1, and highs and lows hold 1 in the cycles with that decision, else 0:
#   A[k+1] - A[k] = -(1 - a) A[k] + input_gain x[k] - high_v highs[k] + low_v lows[k] + offset
# Returns a dict of the fitted terms and the rms residual, in volts but for a and input_gain.
proc charge_fit::stage {outputs inputs highs lows} {
    set cycles [llength $inputs]
    if {$cycles < 1 || [llength $outputs] != $cycles + 1
        || [llength $highs] != $cycles || [llength $lows] != $cycles} {
        error "expected n + 1 outputs and n inputs and decisions"
    }

    set rows {}
    set targets {}
    for {set k 0} {$k < $cycles} {incr k} {
        set output [lindex $outputs $k]
        set next [lindex $outputs $k+1]
        foreach value [list $output $next] {
            if {![string is double -strict $value]} {
                error "not a number: \"$value\""
            }
        }
        lappend rows [list $output [lindex $inputs $k] [lindex $highs $k] [lindex $lows $k] 1.0]
        lappend targets [expr {$next - $output}]
    }
    lassign [least_squares $rows $targets] leak_term input_gain high low offset

    set sum 0.0
    foreach row $rows target $targets {
        lassign $row output input high_decision low_decision
        set model [expr {$leak_term * $output + $input_gain * $input + $high * $high_decision
            + $low * $low_decision + $offset}]
        set sum [expr {$sum + ($target - $model) ** 2}]
    }

    return [dict create leak [expr {1.0 + $leak_term}] input_gain $input_gain \
        high_v [expr {-$high}] low_v $low offset_v $offset \
        residual_v [expr {sqrt($sum / $cycles)}]]
}
