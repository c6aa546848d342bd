# Model fitting procs

source model/fit.tcl

variable pi [expr {acos(-1.0)}]

# Assert that a body fails with a matching message
proc expect_error {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error, returned '$message'"
    }
    if {![regexp -nocase -- $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Assert a real value within a relative tolerance
proc expect_near {name found expected relative} {
    if {!(abs($found - $expected) <= $relative * abs($expected))} {
        error "$name = $found, expected $expected within [format %g [expr {100.0 * $relative}]] %"
    }
}

# Assert a complex value within a share of its magnitude
proc expect_complex {name found expected relative} {
    set miss [fit::cabs [fit::csub $found $expected]]
    if {!($miss <= $relative * [fit::cabs $expected])} {
        error "$name = {$found}, expected {$expected} within [format %g [expr {100.0 * $relative}]] %"
    }
}

# Two-tone fit
# Phasors of i = a1 v + a3 v^3 for tones v1 and v2: the product at 2 f1 - f2 is (3/4) a3 v1^2 conj(v2)
proc analytic_phasors {a1 a3 v1 v2} {
    set i1 [fit::cmul $a1 $v1]
    set i3 [fit::cscale [fit::cmul $a3 [fit::cmul [fit::cmul $v1 $v1] [fit::cconj $v2]]] 0.75]
    list $v1 $v2 $i1 $i3
}

case "fit: two tones, a1 and a3 of opposite signs" {
    set fit [fit::two_tone {*}[analytic_phasors {0.02 0} {-0.2 0} [fit::cpolar 0.01 30] [fit::cpolar 0.008 -50]]]
    expect_complex a1 [dict get $fit a1] {0.02 0.0} 1e-9
    expect_complex a3 [dict get $fit a3] {-0.2 0.0} 1e-9
    expect_complex ratio [dict get $fit ratio] {-10.0 0.0} 1e-9
}

case "fit: two tones, complex a1 and a3" {
    set a1 [fit::cpolar 0.02 -45]
    set a3 [fit::cpolar 0.2 120]
    set fit [fit::two_tone {*}[analytic_phasors $a1 $a3 [fit::cpolar 0.01 30] [fit::cpolar 0.008 -50]]]
    expect_complex a3 [dict get $fit a3] $a3 1e-9
    expect_complex ratio [dict get $fit ratio] [fit::cdiv $a3 $a1] 1e-9
}
case "fit: two tones with a zero phasor fail" {
    expect_error {fit::two_tone {0.1 0} {0 0} {0.002 0} {1e-5 0}} {phasor_v2 is zero}
}

# Complex helpers
case "fit: complex helpers" {
    expect_complex product [fit::cmul {1 2} {3 -1}] {5.0 5.0} 1e-12
    expect_complex quotient [fit::cdiv {5 5} {3 -1}] {1.0 2.0} 1e-12
    expect_complex conjugate [fit::cconj {1 2}] {1.0 -2.0} 1e-12
    expect_complex polar [fit::cpolar 2 -90] {0.0 -2.0} 1e-12
    expect {[fit::cdeg {-1 -1e-12}] < -179.9} "angle of {-1 -1e-12} is [fit::cdeg {-1 -1e-12}]"
    expect_error {fit::cdiv {1 0} {0 0}} {by zero}
    expect_error {fit::cadd {1 2 3} {0 0}} {not a complex pair}
}

# Device surface
variable surface {i0 1.5e-3 g1 1.2e-2 g2 4e-2 g3 -0.3 gd 2e-4 gxd 5e-3}

# Sample the surface on a 7 by 3 grid
proc surface_grid {} {
    variable surface
    dict with surface {}
    set xs {}
    set ys {}
    set currents {}
    foreach x {-0.15 -0.1 -0.05 0.0 0.05 0.1 0.15} {
        foreach y {-0.2 0.0 0.2} {
            lappend xs $x
            lappend ys $y
            lappend currents [expr {$i0 + $g1 * $x + $g2 * $x ** 2 + $g3 * $x ** 3 + $gd * $y + $gxd * $x * $y}]
        }
    }
    list $xs $ys $currents
}

proc expect_surface {fit} {
    variable surface
    dict for {name value} $surface {
        expect_near $name [dict get $fit $name] $value 1e-9
    }
}

case "fit: device surface from a grid" {
    expect_surface [fit::device_surface {*}[surface_grid]]
}

case "fit: device surface from the grid reversed" {
    expect_surface [fit::device_surface {*}[lmap column [surface_grid] {lreverse $column}]]
}

case "fit: device surface with six x values fails" {
    lassign [surface_grid] xs ys currents
    expect_error {fit::device_surface [lrange $xs 3 end] [lrange $ys 3 end] [lrange $currents 3 end]} \
        {6 distinct x values, at least 7}
}

# Least squares
case "fit: least squares line" {
    lassign [fit::lstsq {{1 0} {1 1} {1 2} {1 3}} {1.0 3.1 4.9 7.0}] intercept slope
    expect_near intercept $intercept 1.03 1e-12
    expect_near slope $slope 1.98 1e-12
}

case "fit: least squares refuses a singular system" {
    expect_error {fit::lstsq {{1 2} {2 4} {3 6}} {1 2 3}} {singular}
}

case "fit: least squares refuses too few rows" {
    expect_error {fit::lstsq {{1 2 3} {4 5 6}} {1 2}} {2 rows for 3 unknowns}
}

case "fit: least squares refuses a short row and a NaN" {
    expect_error {fit::lstsq {{1 2} {3} {5 6}} {1 2 3}} {row 2 has 1 entries}
    expect_error {fit::lstsq {{1 2} {3 NaN} {5 6}} {1 2 3}} {'NaN' is not a finite number}
}

# Secant
case "fit: secant finds the cube root of 2" {
    set root [fit::secant {apply {{x} {expr {$x ** 3 - 2.0}}}} 1.0 2.0 1e-12 50]
    expect_near root $root [expr {pow(2.0, 1.0 / 3.0)}] 1e-10
}

case "fit: secant on x^2 + 1 does not converge" {
    expect_error {fit::secant {apply {{x} {expr {$x * $x + 1.0}}}} 1.0 2.0 1e-9 50} \
        {did not converge after 50 iterations \(last x = \S+, f = \S+\)}
}

case "fit: secant on a flat step fails" {
    expect_error {fit::secant {apply {{x} {expr {$x * $x + 1.0}}}} -1.0 1.0 1e-9 50} {flat step}
}

# Least and largest
case "fit: least and largest in both orders" {
    expect {[fit::least {a b c} {3 1 2}] == {b 1.0}} "least [fit::least {a b c} {3 1 2}]"
    expect {[fit::largest {a b c} {3 1 2}] == {a 3.0}} "largest [fit::largest {a b c} {3 1 2}]"
    expect {[fit::least {c b a} {2 1 3}] == {b 1.0}} "least [fit::least {c b a} {2 1 3}]"
    expect {[fit::largest {c b a} {2 1 3}] == {a 3.0}} "largest [fit::largest {c b a} {2 1 3}]"
}

case "fit: ties go to the first name" {
    expect {[lindex [fit::least {p q r} {4 2 2}] 0] eq "q"} "least [fit::least {p q r} {4 2 2}]"
    expect {[lindex [fit::largest {p q r} {4 4 2}] 0] eq "p"} "largest [fit::largest {p q r} {4 4 2}]"
}

case "fit: least refuses bad lists" {
    expect_error {fit::least {a b} {1}} {2 against 1}
    expect_error {fit::largest {} {}} {no names}
    expect_error {fit::least {a b} {1 x}} {'x' is not a finite number}
}

# Cancellation and reduction
case "fit: cancellation depth" {
    expect_near "a 0.9, e 0" [fit::cancellation_db 0.9 0] 20.0 1e-9
    expect_near "a 1, e 10 deg" [fit::cancellation_db 1 10] \
        [expr {-20.0 * log10(2.0 * sin(5.0 * acos(-1.0) / 180.0))}] 1e-9
    expect_near "a 1, e 10 deg" [fit::cancellation_db 1 10] 15.17 1e-3
    expect_near "a 1.2, e -20 deg" [fit::cancellation_db 1.2 -20] [fit::cancellation_db 1.2 20] 1e-12
    expect_error {fit::cancellation_db 1 0} {no residual}
    expect_error {fit::cancellation_db -0.5 0} {negative}
}

case "fit: IM3 reduction" {
    expect_near real [fit::reduction_db 1e-3 1e-4] 20.0 1e-9
    expect_near complex [fit::reduction_db {3e-3 -4e-3} {0 5e-4}] 20.0 1e-9
    expect_error {fit::reduction_db {0 0} 1e-4} {im3_off is zero}
}

# Sample a known full cubic on a 7 x 5 x 5 grid
proc cubic_grid {coefficients {reverse 0}} {
    set xs {}
    set ys {}
    set zs {}
    set currents {}
    foreach x {-0.06 -0.04 -0.02 0 0.02 0.04 0.06} {
        foreach y {-0.1 -0.05 0 0.05 0.1} {
            foreach z {-0.1 -0.05 0 0.05 0.1} {
                set current 0.0
                dict for {term value} $coefficients {
                    lassign [split [string range $term 1 end] ""] i j k
                    set current [expr {$current + $value * pow($x, $i) * pow($y, $j) * pow($z, $k)}]
                }
                lappend xs $x
                lappend ys $y
                lappend zs $z
                lappend currents $current
            }
        }
    }
    if {$reverse} {
        return [list [lreverse $xs] [lreverse $ys] [lreverse $zs] [lreverse $currents]]
    }
    list $xs $ys $zs $currents
}

variable known_cubic {c000 2e-3 c100 25e-3 c010 1.9e-3 c001 3e-3 c200 0.1 c020 -0.01 c002 0.02
    c110 0.016 c101 -0.04 c011 0.005 c300 0.05 c030 0.002 c003 -0.03 c210 0.3 c201 -0.2
    c120 0.01 c021 0.004 c102 0.06 c012 -0.003 c111 0.07}

case "fit: full cubic surface from a grid" {
    variable known_cubic
    foreach reverse {0 1} {
        set fitted [fit::cubic_surface {*}[cubic_grid $known_cubic $reverse]]
        dict for {term value} $known_cubic {
            expect_near "$term (reverse $reverse)" [dict get $fitted $term] $value 1e-6
        }
    }
}

case "fit: full cubic surface with three y values fails" {
    variable known_cubic
    lassign [cubic_grid $known_cubic] xs ys zs currents
    set ys [lmap y $ys {expr {abs($y) > 0.06 ? 0.0 : $y}}]
    expect_error {fit::cubic_surface $xs $ys $zs $currents} {distinct y}
}

case "fit: full cubic surface with a garbled current fails" {
    variable known_cubic
    lassign [cubic_grid $known_cubic] xs ys zs currents
    lset currents 10 1.2.3
    expect_error {fit::cubic_surface $xs $ys $zs $currents} {not a|number}
}

# i = 3e-3 - 2e-2 x^2 y + 5e-4 y on a grid whose x spans 50 mV and y 1 V, so a
# missing unit conversion or a swapped exponent moves a coefficient many-fold
proc monomial_grid {} {
    set xs {}
    set ys {}
    set currents {}
    foreach x {-0.05 -0.03 -0.01 0.01 0.02 0.05} {
        foreach y {-1.0 -0.4 0.3 1.0} {
            lappend xs $x
            lappend ys $y
            lappend currents [expr {3e-3 - 2e-2 * $x * $x * $y + 5e-4 * $y}]
        }
    }
    list $xs $ys $currents
}

case "fit: monomial fit of a known sum in unequally spanned offsets" {
    lassign [monomial_grid] xs ys currents
    foreach terms {{{0 0} {2 1} {0 1}} {{0 1} {2 1} {0 0}}} expected {{3e-3 -2e-2 5e-4} {5e-4 -2e-2 3e-3}} {
        foreach found [fit::monomial_fit [list $xs $ys] $currents $terms] value $expected term $terms {
            expect_near "term {$term}" $found $value 1e-9
        }
    }
}

case "fit: monomial fit with a term of the wrong length fails" {
    lassign [monomial_grid] xs ys currents
    expect_error {fit::monomial_fit [list $xs $ys] $currents {{0 0} {2}}} {one exponent}
}

case "fit: monomial fit with an offset zero everywhere fails" {
    lassign [monomial_grid] xs ys currents
    expect_error {fit::monomial_fit [list $xs [lrepeat [llength $ys] 0.0]] $currents {{0 0} {1 1}}} {zero at every}
}

case "fit: monomial fit with a short offset column fails" {
    lassign [monomial_grid] xs ys currents
    expect_error {fit::monomial_fit [list [lrange $xs 1 end] $ys] $currents {{0 0} {1 0}}} {against}
}

# Two linear equations, 0.5 u - 0.1 v = 0 and 0.05 u + 0.2 v = 0.1
proc linear_pair {u v} {
    list [expr {0.5 * $u - 0.1 * $v}] [expr {0.2 * $v + 0.05 * $u - 0.1}]
}

# A target with no solution
proc no_root_pair {u v} {
    list [expr {$u * $u + 1.0}] [expr {$v - 2.0}]
}

case "fit: Newton on two equations finds a known root" {
    lassign [fit::newton2 [namespace current]::linear_pair {1.0 1.0} {0.05 0.05} 1e-9 8] u v
    # u = 0.2 v, so 0.21 v = 0.1
    expect_near u $u [expr {0.02 / 0.21}] 1e-6
    expect_near v $v [expr {0.1 / 0.21}] 1e-6
}

case "fit: Newton on two equations without a root fails" {
    expect_error {fit::newton2 [namespace current]::no_root_pair {1.0 0.0} {0.05 0.05} 1e-6 8} {did not converge|singular}
}

case "fit: Newton with a zero step fails" {
    expect_error {fit::newton2 [namespace current]::linear_pair {1.0 1.0} {0.0 0.05} 1e-6 8} {step is zero}
}

# A sweep with gain G and IIP3 P3: fundamental P + G, IM3 3 P + G - 2 P3, with compression above
proc sweep_with_iip3 {gain iip3 {compress_from 100}} {
    set powers {}
    set fundamentals {}
    set im3s {}
    for {set power -40.0} {$power <= -10.0} {set power [expr {$power + 2.5}]} {
        set extra [expr {$power > $compress_from ? 2.0 * ($power - $compress_from) : 0.0}]
        lappend powers $power
        lappend fundamentals [expr {$power + $gain - 0.2 * $extra}]
        lappend im3s [expr {3.0 * $power + $gain - 2.0 * $iip3 - $extra}]
    }
    list $powers $fundamentals $im3s
}

case "fit: IIP3 from a clean 3:1 sweep" {
    lassign [fit::iip3_from_sweep {*}[sweep_with_iip3 -36.0 12.0]] iip3 from to
    expect_near iip3 $iip3 12.0 1e-9
    expect_near from $from -40.0 1e-9
}

case "fit: IIP3 from a sweep that compresses at the top" {
    lassign [fit::iip3_from_sweep {*}[sweep_with_iip3 -36.0 5.0 -22.0]] iip3 from to
    expect_near iip3 $iip3 5.0 1e-9
    if {$to > -22.0} {
        error "the 3:1 region runs to $to dBm, past the compression at -22 dBm"
    }
}

case "fit: IIP3 with a floor at the bottom of the sweep" {
    lassign [sweep_with_iip3 -36.0 12.0] powers fundamentals im3s
    lset im3s 0 -150.0
    lset im3s 1 -150.0
    lassign [fit::iip3_from_sweep $powers $fundamentals $im3s] iip3 from to
    expect_near iip3 $iip3 12.0 1e-9
    expect_near from $from -35.0 1e-9
}

case "fit: IIP3 without a 3:1 region fails" {
    lassign [sweep_with_iip3 -36.0 12.0] powers fundamentals im3s
    set im3s [lmap value $powers {expr {2.0 * $value - 60.0}}]
    expect_error {fit::iip3_from_sweep $powers $fundamentals $im3s} {3:1}
}

case "fit: IIP3 with falling powers fails" {
    lassign [sweep_with_iip3 -36.0 12.0] powers fundamentals im3s
    expect_error {fit::iip3_from_sweep [lreverse $powers] $fundamentals $im3s} {do not rise}
}

# Functions for the bracketing search
proc cube_minus_two {x} {
    expr {$x * $x * $x - 2.0}
}

proc falling_log {x} {
    expr {-20.0 * log10($x / 1.6)}
}

proc no_sign_change {x} {
    expr {$x * $x + 1.0}
}

case "fit: bracket finds a root above the start" {
    set root [fit::bracket [namespace current]::cube_minus_two 1.0 1.1 0.1 10.0 1e-9 30]
    expect_near root $root [expr {pow(2.0, 1.0 / 3.0)}] 1e-6
}

case "fit: bracket finds a falling root from either side" {
    foreach start {1.0 3.0} {
        set root [fit::bracket [namespace current]::falling_log $start 1.1 0.1 10.0 1e-6 30]
        expect_near "root from $start" $root 1.6 1e-5
    }
}

case "fit: bracket without a change of sign fails" {
    expect_error {fit::bracket [namespace current]::no_sign_change 1.0 1.1 0.5 2.0 1e-6 30} {no change of sign}
}

case "fit: bracket with a start outside its limits fails" {
    expect_error {fit::bracket [namespace current]::cube_minus_two 20.0 1.1 0.1 10.0 1e-6 30} {bad ladder}
}
