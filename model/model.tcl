# Mauve model bench

set root [pwd]
source [file join $root benches measure.tcl]
source [file join $root model fit.tcl]
source [file join $root model decks.tcl]

set lo_frequency 1230e6
set window_start 40e-9
set window_length 200e-9
set fit_tolerance 0.01
set fit_tolerance_db 0.05
set quad_tolerance_db 0.1
set fit_iterations 8
set parallel_decks 5

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
if {![is_number $vdd] || ![finite $vdd]} {
    fail "SIGNOFF_VDD '$vdd' is not a number"
}
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $dir
set deck_context [dict create root $root dir $dir header $env(SIGNOFF_HEADER) \
    netlist $env(SIGNOFF_NETLIST) vdd $vdd]

# Options for the record targets, which reuse this bench outside sign-off
set options [dict create transistor_twotone [expr {$corner eq "tt"}] band 1 power_sweep 0 records ""]
foreach {option value} $argv {
    switch -- $option {
        -transistor_twotone { dict set options transistor_twotone $value }
        -band { dict set options band $value }
        -power_sweep { dict set options power_sweep $value }
        -records { dict set options records $value }
        default { fail "unknown option $option" }
    }
}
set records [dict get $options records]
if {$records ne ""} {
    file mkdir $records
}
set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 0}]

# Append one line to a record fragment of this run
proc record {name line} {
    global records corner sample
    if {$records eq ""} {
        return
    }
    set channel [open [file join $records ${name}_${corner}_$sample.txt] a]
    puts $channel $line
    close $channel
}

# Compile the model into the run folder
set osdi [file join $dir mauve.osdi]
if {[catch {exec openvaf [file join $root model mauve.va] -o $osdi 2>@1} message]} {
    fail "openvaf failed: $message"
}
if {![file exists $osdi]} {
    fail "openvaf wrote no $osdi"
}
dict set deck_context osdi $osdi
puts "model compiled: $osdi"

# Take the operating point of the mixer with the LO running
set op [transistor_op $deck_context]
puts [format "operating point: SUM %.3f V, DEG %.3f V, IF %.3f V, VGM %.3f V" \
    [dict get $op sum_p] [dict get $op deg_p] [dict get $op if_p] [dict get $op vgm]]

# Start the transistor two-tone of the agreement row, which needs nothing from the fits
if {[dict get $options transistor_twotone]} {
    set transistor_pipes [transistor_twotone_start $deck_context]
}

# Characterise each device of the core at its own operating point
set devices [core_devices $deck_context $op]
set devices [characterise $deck_context $devices $op]
foreach device $devices {
    puts "device [dict get $device name]: [dict get $device role], [device_summary $device]"
}

# Run both transconductor paths and the lattice on the transistors
set transistor_paths [transistor_paths $deck_context $op]
print_path transistors $transistor_paths

# Start the quad with two-tone currents at SUM on the transistors, beside the path fits
set injection [path_injection $transistor_paths]
set quad_pipes [transistor_quad_start $deck_context $op $injection]

# Fit each path's cubic term to its transistor run, as a complex number
set scale [dict create main 1.0 main_advance 0.0 aux 1.0 aux_advance 0.0 quad 1.0]
set model_paths [model_paths $deck_context $op $devices $scale]
print_path "model before the fit" $model_paths
check_paths $transistor_paths $model_paths
set command [list ::path_residual $deck_context $op $devices $scale main [dict get $transistor_paths main a3]]
if {[catch {fit::newton2 $command {1.0 0.0} {0.05 2.0} $fit_tolerance $fit_iterations} value]} {
    fail "fit of the main path's cubic term: $value"
}
lassign $value nonlinearity advance
dict set scale main $nonlinearity
dict set scale main_advance $advance
puts [format "fit: main path nonlinearity scaled by %.4f, advanced by %.2f ps" $nonlinearity $advance]

# Fit the auxiliary path's magnitude alone
# Its phase is within a few degrees before the fit.
set command [list ::aux_error $deck_context $op $devices $scale [dict get $transistor_paths aux a3]]
if {[catch {fit::secant $command 1.0 1.05 $fit_tolerance_db $fit_iterations} value]} {
    fail "fit of the auxiliary path's cubic term: $value"
}
dict set scale aux $value
puts [format "fit: auxiliary path nonlinearity scaled by %.4f" $value]
set model_paths [model_paths $deck_context $op $devices $scale]
print_path "model after the fit" $model_paths
check_paths $transistor_paths $model_paths

# Collect the quad's transistor runs
set transistor_quad [transistor_quad_finish $deck_context $quad_pipes]
print_quad transistors $transistor_quad

# Fit the switches' edge of saturation to the high range's injected IM3
set model_quad [model_quad $deck_context $op $devices $scale $injection]
print_quad "model before the fit" $model_quad
set target [quad_im3 $transistor_quad high]
set command [list ::quad_error $deck_context $op $devices $scale $injection $target]
# The IM3 need not fall steadily with the edge, so the root is bracketed first, and it
# scatters by about 0.05 dB between neighbouring edges, so the tolerance is 0.1 dB.
if {[catch {fit::bracket $command 1.0 1.1 0.5 3.0 $quad_tolerance_db 12} value]} {
    fail "fit of the switches' edge of saturation: $value"
}
dict set scale quad $value
puts [format "fit: switches' edge of saturation at %.4f of the overdrive" $value]
set model_quad [model_quad $deck_context $op $devices $scale $injection]
print_quad "model after the fit" $model_quad
check_quad $transistor_quad $model_quad

# Run the band's decks side by side; its 870 MHz centre is the model's two-tone test, so
# that test is not run again
set centres {}
for {set centre 840} {$centre <= 900} {incr centre 15} {
    lappend centres $centre
}
if {[dict get $options band]} {
    set sweep [model_band $deck_context $op $devices $scale $centres]
    set model_tones [dict get $sweep 870]
} else {
    set model_tones [model_twotone $deck_context $op $devices $scale 870e6 {high low}]
}

# Compare both two-tone tests
print_twotone model $model_tones
foreach range {high low} {
    lassign [cancellation $model_tones $range] a e
    set depth [fit::cancellation_db $a $e]
    puts [format "model cancellation, %s range: a %.3f, e %+.1f deg, depth %.2f dB" $range $a $e $depth]
    record depth [format "%s %s %.4f %.2f %.2f" $sample $range $a $e $depth]
}
if {[dict get $options transistor_twotone]} {
    set transistor_tones [transistor_twotone_finish $deck_context $transistor_pipes]
    print_twotone transistors $transistor_tones
    set worst_transistor [worst_reduction $transistor_tones]
    set worst_model [worst_reduction $model_tones]
    puts [format "worse range: transistors %s %.2f dB, model %s %.2f dB" \
        {*}$worst_transistor {*}$worst_model]
    puts [format "agreement_db = %.4f" \
        [expr {abs([lindex $worst_model 1] - [lindex $worst_transistor 1])}]]
} else {
    puts "transistor two-tone not run at $corner: the agreement row holds at tt only"
}
puts [format "im3_reduction_db = %.4f" [lindex [worst_reduction $model_tones] 1]]

# Sweep the band on the model
if {[dict get $options band]} {
    set band_reductions {}
    foreach centre $centres {
        set tones [dict get $sweep $centre]
        lassign [worst_reduction $tones] range reduction
        set reductions [range_reductions $tones]
        puts [format "band %d MHz: reduction %.2f dB (%s range)" $centre $reduction $range]
        record band [format "%s %d %.2f %.2f" $corner $centre [dict get $reductions high] [dict get $reductions low]]
        lappend band_reductions $reduction
    }
    lassign [fit::least $centres $band_reductions] centre reduction
    puts [format "least band reduction at %s MHz" $centre]
    puts [format "im3_reduction_band_db = %.4f" $reduction]
}

# Sweep the tone power on the model and check two powers against the transistors
if {[dict get $options power_sweep]} {
    set levels [dict create]
    # The grid holds -36 and -26 dBm, where the transistors are checked
    foreach power {-40 -36 -31 -26 -21 -16 -10} {
        set tones [model_twotone $deck_context $op $devices $scale 870e6 {high low} $power]
        foreach range {high low} {
            foreach state {off on} {
                lassign [case_levels $tones $range $state] fundamental im3
                dict set levels $range $state $power [list $fundamental $im3]
                puts [format "power %d dBm, %s range, path %s: tone %.2f dBV, IM3 %.2f dBV" $power $range $state $fundamental $im3]
                record im3_power [format "%s %s %d %.3f %.3f" $range $state $power $fundamental $im3]
            }
        }
    }
    foreach range {high low} {
        foreach state {off on} {
            set powers {}
            set fundamentals {}
            set im3s {}
            foreach power [lsort -integer [dict keys [dict get $levels $range $state]]] {
                lassign [dict get $levels $range $state $power] fundamental im3
                lappend powers $power
                lappend fundamentals $fundamental
                lappend im3s $im3
            }
            if {[catch {fit::iip3_from_sweep $powers $fundamentals $im3s} result]} {
                puts "model IIP3, $range range, path $state: $result"
            } else {
                lassign $result iip3 from to
                puts [format "model IIP3, %s range, path %s: %.2f dBm from the 3:1 region %g to %g dBm" $range $state $iip3 $from $to]
            }
        }
    }
    set checked [transistor_twotone $deck_context -36.0]
    print_twotone "transistors at -36 dBm" $checked
    foreach power {-26 -36} {
        if {$power == -26 && ![info exists transistor_tones]} {
            continue
        }
        set reference [expr {$power == -26 ? $transistor_tones : $checked}]
        foreach range {high low} {
            foreach state {off on} {
                lassign [case_levels $reference $range $state] fundamental im3
                lassign [dict get $levels $range $state $power] model_fundamental model_im3
                puts [format "check at %d dBm, %s range, path %s: tone %+.2f dB, IM3 %+.2f dB (model against transistors)" \
                    $power $range $state [expr {$model_fundamental - $fundamental}] [expr {$model_im3 - $im3}]]
            }
        }
    }
}
