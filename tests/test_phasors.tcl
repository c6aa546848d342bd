# Phasors measured in ngspice by the model bench

source model/fit.tcl

# Write a driver that runs one deck through the model bench's own procs
# The deck's source lines and the probe's lines are the case's own. The driver prints
# 'phasor TAG_NAME real imaginary' lines as the bench reads them.
proc phasor_driver {dir sources probes reads} {
    set driver [file join $dir driver.tcl]
    set channel [open $driver w]
    puts $channel [string map [list %ROOT% [pwd] %DIR% $dir %SOURCES% $sources %PROBES% $probes %READS% $reads] {
cd %ROOT%
source benches/measure.tcl
source model/fit.tcl
source model/decks.tcl
set window_start 40e-9
set window_length 200e-9
set lo_frequency 1230e6
set context [dict create dir %DIR%]
set text "Phasor test\n%SOURCES%\n.options reltol=1e-6 abstol=1e-15 vntol=1e-9\n.control\nset num_threads=1\n"
append text "tran 5p 240n 0 5p\nlinearize\n"
%PROBES%
append text ".endc\n.end\n"
set log [run_deck $context phasors $text]
%READS%
}]
    close $channel
    return $driver
}

proc expect_near {name found expected relative} {
    if {!(abs($found - $expected) <= $relative * abs($expected))} {
        error "$name = $found, expected $expected within [format %g [expr {100.0 * $relative}]] %"
    }
}

proc expect_phase {name found expected tolerance} {
    set miss [expr {fmod($found - $expected + 540.0, 360.0) - 180.0}]
    if {abs($miss) > $tolerance} {
        error "$name phase $found deg, expected $expected deg within $tolerance deg"
    }
}

case "phasors: cosine and sine of known amplitude and phase" {
    set dir [scratch_dir]
    set driver [phasor_driver $dir {Va a 0 sin(0 0.25 870e6 0 0 130)
Vb b 0 sin(0 0.3 870e6)} {append text [phasor_lines v(a) a {f 870e6}]
append text [phasor_lines v(b) b {f 870e6}]} {foreach tag {a b} {
    set phasor [dict get [echoed_phasors $log $tag f] f]
    puts [format "%s %.6f %.4f" $tag [fit::cabs $phasor] [fit::cdeg $phasor]]
}}]
    set result [run_script $driver]
    expect {[dict get $result status] == 0} "driver failed\n[dict get $result output]"
    set output [dict get $result output]
    # A sine of phase 130 deg is a cosine of 40 deg; a plain sine lags by 90 deg.
    regexp -line {^a (\S+) (\S+)$} $output -> amplitude phase
    expect_near "a amplitude" $amplitude 0.25 1e-3
    expect_phase a $phase 40.0 0.2
    regexp -line {^b (\S+) (\S+)$} $output -> amplitude phase
    expect_near "b amplitude" $amplitude 0.3 1e-3
    expect_phase b $phase -90.0 0.2
}

case "phasors: two tones through a delayed cubic give a known a3/a1" {
    set dir [scratch_dir]
    # i = 0.02 v - 0.2 v^3 of the input delayed by 300 ps through a matched ideal line. The
    # cubic term moves a1 by 1.5%, and the product stays well above the solver's tolerance.
    set driver [phasor_driver $dir {V1 s1 0 sin(0 0.03 865e6 0 0 120)
V2 in s1 sin(0 0.024 875e6 0 0 40)
T1 in 0 out 0 z0=50 td=300p
Rend out 0 50
Bcubic cube 0 v = 0.02*v(out) - 0.2*v(out)*v(out)*v(out)
Rcube cube 0 1k} {append text [phasor_lines v(in) v {v1 865e6 v2 875e6}]
append text [phasor_lines v(cube) i {i1 865e6 i3 855e6}]} {set v [echoed_phasors $log v {v1 v2}]
set i [echoed_phasors $log i {i1 i3}]
set fit [fit::two_tone [dict get $v v1] [dict get $v v2] [dict get $i i1] [dict get $i i3]]
foreach name {a1 a3} {
    puts [format "%s %.6g %.4f" $name [fit::cabs [dict get $fit $name]] [fit::cdeg [dict get $fit $name]]]
}}]
    set result [run_script $driver]
    expect {[dict get $result status] == 0} "driver failed\n[dict get $result output]"
    set output [dict get $result output]
    # Each product lags by its own frequency times the delay, and a3 < 0 adds 180 deg.
    regexp -line {^a1 (\S+) (\S+)$} $output -> magnitude phase
    expect_near "|a1|" $magnitude 0.02 0.02
    expect_phase a1 $phase [expr {-360.0 * 865e6 * 300e-12}] 0.5
    regexp -line {^a3 (\S+) (\S+)$} $output -> magnitude phase
    expect_near "|a3|" $magnitude 0.2 0.01
    expect_phase a3 $phase [expr {180.0 - 360.0 * 855e6 * 300e-12}] 1.5
}

case "phasors: a tag the run never printed fails" {
    set dir [scratch_dir]
    set driver [phasor_driver $dir {Va a 0 sin(0 0.25 870e6)} {append text [phasor_lines v(a) a {f 870e6}]} {
echoed_phasors $log b f
puts "read a phasor that was never printed"}]
    set result [run_script $driver]
    expect {[dict get $result status] != 0} "driver passed\n[dict get $result output]"
    expect {[string match "*printed no phasor b_f*" [dict get $result output]]} [dict get $result output]
}

case "phasors: a garbled phasor fails" {
    set dir [scratch_dir]
    set driver [phasor_driver $dir {Va a 0 sin(0 0.25 870e6)} {append text [phasor_lines v(a) a {f 870e6}]} {
regsub -line {^phasor a_f \S+} $log {phasor a_f 1.2.3} log
echoed_phasors $log a f
puts "read a garbled phasor"}]
    set result [run_script $driver]
    expect {[dict get $result status] != 0} "driver passed\n[dict get $result output]"
    expect {[string match "*not a finite number*" [dict get $result output]]} [dict get $result output]
}
