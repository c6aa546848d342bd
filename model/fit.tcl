# Model bench fitting

namespace eval ::fit {
    variable pi [expr {acos(-1.0)}]
}

# Check one finite number and return it as a double
proc ::fit::number {value where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || !(abs(double($value)) < Inf)} {
        error "$where: '$value' is not a finite number"
    }
    expr {double($value)}
}

# Check one complex pair and return it as doubles
proc ::fit::complex {value where} {
    if {[catch {llength $value} size] || $size != 2} {
        error "$where: '$value' is not a complex pair {real imaginary}"
    }
    lmap part $value {number $part $where}
}

# Check that two lists hold the same number of entries
proc ::fit::same_length {first second what} {
    set count [llength $first]
    if {[llength $second] != $count} {
        error "$what: [llength $first] against [llength $second] entries"
    }
    return $count
}

# Complex arithmetic on {real imaginary} pairs
proc ::fit::cadd {a b} {
    lassign [complex $a cadd] ar ai
    lassign [complex $b cadd] br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc ::fit::csub {a b} {
    lassign [complex $a csub] ar ai
    lassign [complex $b csub] br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc ::fit::cmul {a b} {
    lassign [complex $a cmul] ar ai
    lassign [complex $b cmul] br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::fit::cdiv {a b} {
    lassign [complex $a cdiv] ar ai
    lassign [complex $b cdiv] br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "cdiv: division of {$a} by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
        [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc ::fit::cconj {a} {
    lassign [complex $a cconj] real imaginary
    list $real [expr {-$imaginary}]
}

proc ::fit::cscale {a k} {
    lassign [complex $a cscale] real imaginary
    set k [number $k cscale]
    list [expr {$k * $real}] [expr {$k * $imaginary}]
}

proc ::fit::cabs {a} {
    lassign [complex $a cabs] real imaginary
    expr {hypot($real, $imaginary)}
}

proc ::fit::cdeg {a} {
    variable pi
    lassign [complex $a cdeg] real imaginary
    if {$real == 0 && $imaginary == 0} {
        error "cdeg: zero has no angle"
    }
    expr {atan2($imaginary, $real) * 180.0 / $pi}
}

proc ::fit::cpolar {magnitude degrees} {
    variable pi
    set magnitude [number $magnitude "cpolar magnitude"]
    set degrees [number $degrees "cpolar angle"]
    if {$magnitude < 0} {
        error "cpolar: magnitude $magnitude is negative"
    }
    set angle [expr {$degrees * $pi / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

proc ::fit::two_tone {phasor_v1 phasor_v2 phasor_i1 phasor_im3} {
    foreach name {phasor_v1 phasor_v2 phasor_i1 phasor_im3} {
        set $name [complex [set $name] $name]
        if {[cabs [set $name]] == 0} {
            error "$name is zero"
        }
    }

    # Divide out the drive of each product
    set a1 [cdiv $phasor_i1 $phasor_v1]
    set drive [cmul [cmul $phasor_v1 $phasor_v1] [cconj $phasor_v2]]
    set a3 [cdiv [cscale $phasor_im3 [expr {4.0 / 3.0}]] $drive]
    dict create a1 $a1 a3 $a3 ratio [cdiv $a3 $a1]
}

proc ::fit::lstsq {rows targets} {
    set count [same_length $rows $targets "lstsq rows and targets"]
    set unknowns [llength [lindex $rows 0]]
    if {$unknowns == 0} {
        error "lstsq: no unknowns"
    }
    if {$count < $unknowns} {
        error "lstsq: $count rows for $unknowns unknowns"
    }

    # Check the design matrix
    set checked {}
    set row_number 0
    foreach row $rows {
        incr row_number
        if {[llength $row] != $unknowns} {
            error "lstsq: row $row_number has [llength $row] entries, row 1 has $unknowns"
        }
        lappend checked [lmap entry $row {number $entry "lstsq row $row_number"}]
    }
    set targets [lmap target $targets {number $target "lstsq target"}]

    # Form the normal equations
    for {set i 0} {$i < $unknowns} {incr i} {
        for {set j 0} {$j < $unknowns} {incr j} {
            set normal($i,$j) 0.0
        }
        set right($i) 0.0
    }
    foreach row $checked target $targets {
        for {set i 0} {$i < $unknowns} {incr i} {
            set entry [lindex $row $i]
            for {set j 0} {$j < $unknowns} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $entry * [lindex $row $j]}]
            }
            set right($i) [expr {$right($i) + $entry * $target}]
        }
    }
    set largest 0.0
    for {set i 0} {$i < $unknowns} {incr i} {
        set largest [expr {max($largest, abs($normal($i,$i)))}]
    }
    set limit [expr {1e-12 * $largest}]

    # Eliminate with partial pivoting
    for {set k 0} {$k < $unknowns} {incr k} {
        set pivot_row $k
        for {set i [expr {$k + 1}]} {$i < $unknowns} {incr i} {
            if {abs($normal($i,$k)) > abs($normal($pivot_row,$k))} {
                set pivot_row $i
            }
        }
        set pivot $normal($pivot_row,$k)
        if {$pivot == 0 || abs($pivot) < $limit} {
            error "lstsq: singular or badly conditioned system (pivot $pivot at column [expr {$k + 1}], limit $limit)"
        }
        if {$pivot_row != $k} {
            for {set j 0} {$j < $unknowns} {incr j} {
                set swap $normal($k,$j)
                set normal($k,$j) $normal($pivot_row,$j)
                set normal($pivot_row,$j) $swap
            }
            set swap $right($k)
            set right($k) $right($pivot_row)
            set right($pivot_row) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $unknowns} {incr i} {
            set factor [expr {$normal($i,$k) / $pivot}]
            for {set j $k} {$j < $unknowns} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($k,$j)}]
            }
            set right($i) [expr {$right($i) - $factor * $right($k)}]
        }
    }

    # Substitute back
    for {set i [expr {$unknowns - 1}]} {$i >= 0} {incr i -1} {
        set sum $right($i)
        for {set j [expr {$i + 1}]} {$j < $unknowns} {incr j} {
            set sum [expr {$sum - $normal($i,$j) * $solution($j)}]
        }
        set solution($i) [expr {$sum / $normal($i,$i)}]
    }
    set coefficients {}
    for {set i 0} {$i < $unknowns} {incr i} {
        lappend coefficients $solution($i)
    }
    return $coefficients
}

proc ::fit::device_surface {xs ys currents} {
    set count [same_length $xs $ys "device_surface x and y"]
    same_length $xs $currents "device_surface x and currents"
    if {$count < 12} {
        error "device_surface: $count samples, at least 12 needed"
    }
    set xs [lmap x $xs {number $x "device_surface x"}]
    set ys [lmap y $ys {number $y "device_surface y"}]
    set currents [lmap current $currents {number $current "device_surface current"}]

    # Check the spread of the grid
    set distinct_x [llength [lsort -real -unique $xs]]
    set distinct_y [llength [lsort -real -unique $ys]]
    if {$distinct_x < 7} {
        error "device_surface: $distinct_x distinct x values, at least 7 needed"
    }
    if {$distinct_y < 3} {
        error "device_surface: $distinct_y distinct y values, at least 3 needed"
    }

    # Cubic in the gate offset with the drain offset's linear and cross terms
    lassign [monomial_fit [list $xs $ys] $currents {{0 0} {1 0} {2 0} {3 0} {0 1} {1 1}}] c0 g1 g2 g3 gd gxd
    dict create i0 $c0 g1 $g1 g2 $g2 g3 $g3 gd $gd gxd $gxd
}

# Least-squares fit of a current to a sum of monomials in its offsets
# columns holds one list of values for each offset, and each term one exponent for
# each offset. Each offset is scaled to unit span before the fit, since a sweep of a
# few tens of millivolts otherwise leaves the cubic columns near the pivot limit.
# Returns the coefficients of the terms, in the offsets' own units.
proc ::fit::monomial_fit {columns currents terms} {
    set scales {}
    set count [llength $currents]
    foreach column $columns {
        same_length $column $currents "monomial_fit offsets and currents"
        set scale 0.0
        foreach value $column {
            set scale [expr {max($scale, abs($value))}]
        }
        if {$scale == 0} {
            error "monomial_fit: an offset is zero at every sample"
        }
        lappend scales $scale
    }
    foreach term $terms {
        if {[llength $term] != [llength $columns]} {
            error "monomial_fit: term {$term} does not give one exponent for each of [llength $columns] offsets"
        }
    }
    set rows {}
    for {set n 0} {$n < $count} {incr n} {
        set row {}
        foreach term $terms {
            set product 1.0
            foreach exponent $term column $columns scale $scales {
                set product [expr {$product * pow([lindex $column $n] / $scale, $exponent)}]
            }
            lappend row $product
        }
        lappend rows $row
    }
    set coefficients {}
    foreach term $terms coefficient [lstsq $rows $currents] {
        set unit 1.0
        foreach exponent $term scale $scales {
            set unit [expr {$unit * pow($scale, $exponent)}]
        }
        lappend coefficients [expr {$coefficient / $unit}]
    }
    return $coefficients
}

proc ::fit::secant {command x0 x1 tolerance max_iterations} {
    set x0 [number $x0 "secant x0"]
    set x1 [number $x1 "secant x1"]
    set tolerance [number $tolerance "secant tolerance"]
    if {$tolerance <= 0} {
        error "secant tolerance $tolerance is not positive"
    }
    if {![string is integer -strict $max_iterations] || $max_iterations < 1} {
        error "secant iteration limit '$max_iterations' is not a positive integer"
    }

    # Evaluate both starting points
    set f0 [number [{*}$command $x0] "secant f($x0)"]
    if {abs($f0) <= $tolerance} {
        return $x0
    }
    set f1 [number [{*}$command $x1] "secant f($x1)"]

    # Step until the residual is within the tolerance
    for {set iteration 0} {$iteration < $max_iterations} {incr iteration} {
        if {abs($f1) <= $tolerance} {
            return $x1
        }
        if {$f1 == $f0} {
            error "secant: flat step, f = $f1 at both x = $x0 and x = $x1"
        }
        set x2 [number [expr {$x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)}] "secant step from x = $x1"]
        set x0 $x1
        set f0 $f1
        set x1 $x2
        set f1 [number [{*}$command $x1] "secant f($x1)"]
    }
    if {abs($f1) <= $tolerance} {
        return $x1
    }
    error "secant: did not converge after $max_iterations iterations (last x = $x1, f = $f1)"
}

# Pick the first name of the lowest value times sign
proc ::fit::pick {names values sign} {
    set count [same_length $names $values "names and values"]
    if {$count == 0} {
        error "no names to choose from"
    }
    set best_name [lindex $names 0]
    set best [number [lindex $values 0] "value of $best_name"]
    foreach name [lrange $names 1 end] value [lrange $values 1 end] {
        set value [number $value "value of $name"]
        if {$sign * $value < $sign * $best} {
            set best_name $name
            set best $value
        }
    }
    list $best_name $best
}

proc ::fit::least {names values} {
    pick $names $values 1
}

proc ::fit::largest {names values} {
    pick $names $values -1
}

proc ::fit::cancellation_db {a e_degrees} {
    set a [number $a "cancellation ratio"]
    if {$a < 0} {
        error "cancellation ratio $a is negative"
    }
    set residual [cabs [csub {1.0 0.0} [cpolar $a $e_degrees]]]
    if {$residual == 0} {
        error "cancellation with a = $a and e = $e_degrees deg leaves no residual, so its depth is not finite"
    }
    expr {-20.0 * log10($residual)}
}

proc ::fit::reduction_db {im3_off im3_on} {
    foreach name {im3_off im3_on} {
        set value [set $name]
        if {[llength $value] == 1} {
            set size($name) [expr {abs([number $value $name])}]
        } else {
            set size($name) [cabs [complex $value $name]]
        }
        if {$size($name) == 0} {
            error "$name is zero, so the reduction has no finite value"
        }
    }
    expr {20.0 * log10($size(im3_off) / $size(im3_on))}
}

# Fit a full cubic in three offsets, returning c000 to c111 (cIJK multiplies x^I y^J z^K)
proc ::fit::cubic_surface {xs ys zs currents} {
    set count [same_length $xs $ys "cubic_surface x and y"]
    same_length $xs $zs "cubic_surface x and z"
    same_length $xs $currents "cubic_surface x and currents"
    if {$count < 40} {
        error "cubic_surface: $count samples, at least 40 needed"
    }
    set xs [lmap x $xs {number $x "cubic_surface x"}]
    set ys [lmap y $ys {number $y "cubic_surface y"}]
    set zs [lmap z $zs {number $z "cubic_surface z"}]
    set currents [lmap current $currents {number $current "cubic_surface current"}]
    foreach name {xs ys zs} {
        set distinct [llength [lsort -real -unique [set $name]]]
        if {$distinct < 4} {
            error "cubic_surface: $distinct distinct [string index $name 0] values, at least 4 needed"
        }
    }

    # List the terms of degree three and less
    set terms {}
    for {set i 0} {$i <= 3} {incr i} {
        for {set j 0} {$i + $j <= 3} {incr j} {
            for {set k 0} {$i + $j + $k <= 3} {incr k} {
                lappend terms [list $i $j $k]
            }
        }
    }

    set result [dict create]
    foreach term $terms coefficient [monomial_fit [list $xs $ys $zs] $currents $terms] {
        lassign $term i j k
        dict set result c$i$j$k $coefficient
    }
    return $result
}

# Solve two real equations in two unknowns by Newton's method with a difference Jacobian
# command is called as {*}$command x1 x2 and returns {f1 f2}. steps holds the two
# difference steps. Returns {x1 x2} once both abs(f) are at most tolerance.
proc ::fit::newton2 {command start steps tolerance max_iterations} {
    lassign $start x1 x2
    lassign $steps h1 h2
    if {$h1 == 0 || $h2 == 0} {
        error "newton2: a difference step is zero"
    }
    for {set iteration 0} {$iteration < $max_iterations} {incr iteration} {
        set f [lmap value [{*}$command $x1 $x2] {number $value "newton2 residual"}]
        lassign $f f1 f2
        if {abs($f1) <= $tolerance && abs($f2) <= $tolerance} {
            return [list $x1 $x2]
        }
        lassign [lmap value [{*}$command [expr {$x1 + $h1}] $x2] {number $value "newton2 residual"}] a1 a2
        lassign [lmap value [{*}$command $x1 [expr {$x2 + $h2}]] {number $value "newton2 residual"}] b1 b2

        # Solve J d = -f
        set j11 [expr {($a1 - $f1) / $h1}]
        set j21 [expr {($a2 - $f2) / $h1}]
        set j12 [expr {($b1 - $f1) / $h2}]
        set j22 [expr {($b2 - $f2) / $h2}]
        set determinant [expr {$j11 * $j22 - $j12 * $j21}]
        set size [expr {max(abs($j11 * $j22), abs($j12 * $j21))}]
        if {$size == 0 || abs($determinant) < 1e-9 * $size} {
            error "newton2: singular Jacobian at ($x1, $x2)"
        }
        set x1 [expr {$x1 - ($j22 * $f1 - $j12 * $f2) / $determinant}]
        set x2 [expr {$x2 - ($j11 * $f2 - $j21 * $f1) / $determinant}]
    }
    error "newton2: did not converge after $max_iterations iterations (last x = $x1 $x2, f = $f1 $f2)"
}

# Input IP3 from a power sweep, taken in its 3:1 region
# The IM3 slope between neighbouring points must lie within 3 +- tolerance dB/dB, and the
# IIP3 is P + (fundamental - IM3) / 2 averaged over the points of the lowest such run of
# at least three points. Powers must rise.
proc ::fit::iip3_from_sweep {powers fundamentals im3s {tolerance 0.3}} {
    set count [same_length $powers $fundamentals "iip3_from_sweep powers and fundamentals"]
    same_length $powers $im3s "iip3_from_sweep powers and IM3"
    if {$count < 3} {
        error "iip3_from_sweep: $count points, at least 3 needed"
    }
    set powers [lmap value $powers {number $value "iip3_from_sweep power"}]
    set fundamentals [lmap value $fundamentals {number $value "iip3_from_sweep fundamental"}]
    set im3s [lmap value $im3s {number $value "iip3_from_sweep IM3"}]
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $powers $k] <= [lindex $powers [expr {$k - 1}]]} {
            error "iip3_from_sweep: powers do not rise at point $k"
        }
    }

    # Find the lowest run of points that keeps the 3:1 slope
    set start 0
    for {set k 1} {$k < $count} {incr k} {
        set slope [expr {([lindex $im3s $k] - [lindex $im3s [expr {$k - 1}]]) / ([lindex $powers $k] - [lindex $powers [expr {$k - 1}]])}]
        if {abs($slope - 3.0) > $tolerance} {
            if {$k - $start >= 3} {
                break
            }
            set start $k
            continue
        }
        set stop $k
    }
    if {![info exists stop] || $stop - $start < 2} {
        error "iip3_from_sweep: no three neighbouring points keep a 3:1 slope"
    }

    set sum 0.0
    for {set k $start} {$k <= $stop} {incr k} {
        set sum [expr {$sum + [lindex $powers $k] + ([lindex $fundamentals $k] - [lindex $im3s $k]) / 2.0}]
    }
    list [expr {$sum / ($stop - $start + 1)}] [lindex $powers $start] [lindex $powers $stop]
}

# Find a root of a one-argument command by bracketing, then by regula falsi
# The ladder steps out from x0 by factor, up and down in turn, within lower and upper,
# until f changes sign between neighbouring points. Returns the x where abs(f) <= tolerance.
proc ::fit::bracket {command x0 factor lower upper tolerance max_iterations} {
    if {$factor <= 1.0 || $lower <= 0 || $upper <= $lower || $x0 < $lower || $x0 > $upper} {
        error "bracket: bad ladder (x0 $x0, factor $factor, lower $lower, upper $upper)"
    }
    set f0 [number [{*}$command $x0] "bracket value"]
    if {abs($f0) <= $tolerance} {
        return $x0
    }

    # Step out until the sign changes
    set points [list $x0 $f0]
    set up $x0
    set f_up $f0
    set down $x0
    set f_down $f0
    set found 0
    for {set step 0} {$step < $max_iterations && !$found} {incr step} {
        foreach side {up down} {
            set x [expr {$side eq "up" ? $up * $factor : $down / $factor}]
            if {$x < $lower || $x > $upper} {
                continue
            }
            set f [number [{*}$command $x] "bracket value"]
            if {abs($f) <= $tolerance} {
                return $x
            }
            set previous [set $side]
            set f_previous [set f_$side]
            set $side $x
            set f_$side $f
            if {($f < 0) != ($f_previous < 0)} {
                set a $previous
                set f_a $f_previous
                set b $x
                set f_b $f
                set found 1
                break
            }
        }
    }
    if {!$found} {
        error "bracket: no change of sign between $down and $up (f $f_down and $f_up)"
    }

    # Close the bracket by regula falsi, halving a stale end's value (Illinois)
    set stale ""
    for {set iteration 0} {$iteration < $max_iterations} {incr iteration} {
        set x [expr {$b - $f_b * ($b - $a) / ($f_b - $f_a)}]
        set f [number [{*}$command $x] "bracket value"]
        if {abs($f) <= $tolerance} {
            return $x
        }
        if {($f < 0) == ($f_b < 0)} {
            set b $x
            set f_b $f
            if {$stale eq "a"} {
                set f_a [expr {$f_a / 2.0}]
            }
            set stale a
        } else {
            set a $x
            set f_a $f
            if {$stale eq "b"} {
                set f_b [expr {$f_b / 2.0}]
            }
            set stale b
        }
    }
    error "bracket: did not converge after $max_iterations iterations (last x = $x, f = $f)"
}
