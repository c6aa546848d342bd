# Mauve model bench decks

# Start one deck in the run folder, one ngspice thread each
proc start_deck {context name text} {
    set dir [dict get $context dir]
    set channel [open [file join $dir $name.sp] w]
    puts $channel $text
    close $channel
    puts "running $name"
    flush stdout
    open "|sh -c {cd '$dir' && exec ngspice -b $name.sp > $name.log 2>&1}" r
}

# Wait for a deck, check its log and return it
proc finish_deck {context name pipe} {
    set dir [dict get $context dir]
    read $pipe
    set code [catch {close $pipe} message]
    set log ""
    if {[file readable [file join $dir $name.log]]} {
        set channel [open [file join $dir $name.log] r]
        set log [read $channel]
        close $channel
    }
    if {$code != 0} {
        fail "ngspice failed on $name: $message\n[string range $log end-2000 end]"
    }
    foreach pattern {error aborted {too small} singular} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $log line]} {
            fail "ngspice reported on $name: $line"
        }
    }
    return $log
}

proc run_deck {context name text} {
    finish_deck $context $name [start_deck $context $name $text]
}

# Run several decks side by side, at most parallel_decks at once, and return their logs
# decks is a list of name and text pairs.
proc run_decks {context decks} {
    global parallel_decks
    set logs [dict create]
    set running {}
    foreach {name text} $decks {
        if {[llength $running] >= 2 * $parallel_decks} {
            set running [lassign $running first pipe]
            dict set logs $first [finish_deck $context $first $pipe]
        }
        lappend running $name [start_deck $context $name $text]
    }
    foreach {name pipe} $running {
        dict set logs $name [finish_deck $context $name $pipe]
    }
    return $logs
}

# Read the values a deck echoed as 'tag name value'
proc echoed {log tag} {
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line "^$tag (\\S+) (\\S+)\$" $log] {
        if {![is_number $value] || ![finite $value]} {
            fail "$tag $name: '$value' is not a finite number"
        }
        dict set values $name $value
    }
    return $values
}

# Control lines that echo the phasors of a vector over the coherent window
# Each phasor is (2/N) sum v exp(-j 2 pi f t) over the window, on the linearized grid,
# echoed as 'phasor TAG_NAME real imaginary'.
proc phasor_lines {vector tag frequencies} {
    global window_start window_length
    set text "let gate = (time ge $window_start) * (time lt [expr {$window_start + $window_length - 1e-13}])\n"
    append text "let phasor_scale = 2/mean(gate)\nlet phasor_omega = 2*pi*time\n"
    foreach {name frequency} $frequencies {
        append text "let phasor_re = phasor_scale*mean($vector*gate*cos(phasor_omega*$frequency))\n"
        append text "let phasor_im = -phasor_scale*mean($vector*gate*sin(phasor_omega*$frequency))\n"
        append text "echo \"phasor ${tag}_$name \$&phasor_re \$&phasor_im\"\n"
    }
    return $text
}

# Read the phasors echoed under one tag
proc echoed_phasors {log tag names} {
    set phasors [dict create]
    foreach name $names {
        if {![regexp -line "^phasor ${tag}_$name (\\S+) (\\S+)\$" $log -> real imaginary]} {
            fail "the run printed no phasor ${tag}_$name"
        }
        foreach value [list $real $imaginary] {
            if {![is_number $value] || ![finite $value]} {
                fail "phasor ${tag}_$name: '$value' is not a finite number"
            }
        }
        dict set phasors $name [list $real $imaginary]
    }
    return $phasors
}

# IF frequencies of the tones and products of a two-tone pair about centre
proc if_frequencies {centre} {
    global lo_frequency
    set f1 [expr {$centre - 5e6}]
    set f2 [expr {$centre + 5e6}]
    set result {}
    foreach {name frequency} [list f1 $f1 f2 $f2 low [expr {2 * $f1 - $f2}] high [expr {2 * $f2 - $f1}]] {
        lappend result $name [expr {abs($lo_frequency - $frequency)}]
    }
    return $result
}

# Common lines of every transistor deck
proc transistor_preamble {context title} {
    set text "$title\n"
    append text ".include [dict get $context header]\n"
    append text ".include [dict get $context netlist]\n"
    foreach path {ip/mauve_lo_buffer.sp ip/mauve_bias.sp ip/mauve.sp benches/application.sp} {
        append text ".include [file join [dict get $context root] $path]\n"
    }
    append text ".csparam vddc={vdd}\n"
    return $text
}

# Source, board and LO lines shared by the transistor and model mixers
# tones is a list of frequency and EMF pairs, per side.
proc mixer_sources {tones} {
    set text "Vdd vdd 0 {vdd}\nVrange range 0 {vdd}\n"
    set node_p 0
    set node_n 0
    set index 0
    foreach {frequency emf} $tones {
        incr index
        set next_p [expr {$index == [llength $tones] / 2 ? "src_p" : "sp$index"}]
        set next_n [expr {$index == [llength $tones] / 2 ? "src_n" : "sn$index"}]
        set ac [expr {$index == 1 ? "ac 0.5 " : ""}]
        append text "V${index}p $next_p $node_p dc 0 ${ac}sin(0 $emf $frequency)\n"
        set ac [expr {$index == 1 ? "ac -0.5 " : ""}]
        append text "V${index}n $next_n $node_n dc 0 ${ac}sin(0 [expr {-$emf}] $frequency)\n"
        set node_p $next_p
        set node_n $next_n
    }
    if {[llength $tones] == 0} {
        append text "V0p src_p 0 0\nV0n src_n 0 0\n"
    }
    append text "Rsp src_p in_p 25\nRsn src_n in_n 25\n"
    append text "Xmp in_p rf_p 0 board_match\nXmn in_n rf_n 0 board_match\n"
    append text "Xcoil deg_p deg_n 0 board_coil\nXifl if_p if_n 0 board_ifload\n"
    return $text
}

# Trim pins at the nominal code, which application.sp sets
proc trim_sources {} {
    return "Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim\n"
}

# Reference, enable and trim pins of the transistor mixer
proc bias_sources {} {
    return "Iref vdd iref 50u\nVaux aux_en 0 {vdd}\n[trim_sources]"
}

proc lo_sources {} {
    set text "Vlop lsp 0 pulse(0 {vdd} 0 {lo_ramp} {lo_ramp} {lo_width} {lo_period})\n"
    append text "Vlon lsn 0 pulse({vdd} 0 0 {lo_ramp} {lo_ramp} {lo_width} {lo_period})\n"
    append text "Rlop lsp lo_p 50\nRlon lsn lo_n 50\n"
    return $text
}

# Map a core net to its name in the transistor mixer
proc mixer_node {net} {
    set net [string tolower $net]
    set ports {rf_p rf_p rf_n rf_n deg_p deg_p deg_n deg_n loq_p xdut.loq_p loq_n xdut.loq_n
        if_p if_p if_n if_n range range trim_phase0 tp0 trim_phase1 tp1 trim_phase2 tp2
        vgm xdut.vgm vtm xdut.vtm vta xdut.vta vdd vdd vss 0}
    if {[dict exists $ports $net]} {
        return [dict get $ports $net]
    }
    return xdut.xcore.$net
}

# Read the core's subcircuit from the netlist
proc core_lines {context} {
    set channel [open [dict get $context netlist] r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [string tolower [lindex $fields 1]] eq "mauve_core"} {
            set inside 1
            set ports [lrange $fields 2 end]
            continue
        }
        if {$inside && [string tolower [lindex $fields 0]] eq ".ends"} {
            return [list $ports $lines]
        }
        if {$inside && [llength $fields] > 0 && [string index [lindex $fields 0] 0] ne "*"} {
            lappend lines $fields
        }
    }
    fail "no complete subcircuit mauve_core in [dict get $context netlist]"
}

# Average every core net over whole LO periods, LO running, no tones
proc transistor_op {context} {
    lassign [core_lines $context] ports lines
    set nets {}
    foreach fields $lines {
        if {[string match -nocase {[CR]*} [lindex $fields 0]]} {
            lappend nets {*}[string tolower [lrange $fields 1 2]]
            continue
        }
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0 || [string match -nocase sky130_* $field]} {
                break
            }
            lappend nets [string tolower $field]
        }
    }
    set nets [lsort -unique [concat $nets [string tolower $ports]]]

    set text [transistor_preamble $context "Mauve operating point"]
    append text [mixer_sources {}] [bias_sources] [lo_sources]
    append text "Xdut rf_p rf_n lo_p lo_n if_p if_n deg_p deg_n iref range aux_en tl0 tl1 tl2 tl3 tp0 tp1 tp2 vdd 0 mauve\n"
    append text ".options reltol=1e-4 method=gear\n.control\nset num_threads=1\ntran 5p 40n 0 5p\n"
    set stop [expr {20e-9 + 24.0 / 1230e6}]
    set index 0
    foreach net $nets {
        if {$net eq "vss"} {
            continue
        }
        append text "meas tran op$index avg v([mixer_node $net]) from=20n to=$stop\n"
        append text "echo \"opv $net \$&op$index\"\n"
        incr index
    }
    append text ".endc\n.end\n"
    set values [echoed [run_deck $context op $text] opv]
    dict set values vss 0.0
    foreach net $nets {
        if {![dict exists $values $net]} {
            fail "operating point: no average for net $net"
        }
    }
    return $values
}

# List the core's transistors with their role and operating point
proc core_devices {context op} {
    lassign [core_lines $context] ports lines
    set roles {xgm_g_p main xgm_g_n main vtm main_tail ga_p aux ga_n aux vta aux_tail
        loq_p switch loq_n switch xq_range_b range_switch range range_inverter
        xq_ctl if_sink xq_cms if_amp xq_ref if_amp xq_d1 if_amp
        xph_ph0 phase_switch xph_ph1 phase_switch xph_ph2 phase_switch
        trim_phase0 trim_inverter trim_phase1 trim_inverter trim_phase2 trim_inverter
        xph_phb0 trim_inverter xph_phb1 trim_inverter xph_phb2 trim_inverter}
    set devices {}
    foreach fields $lines {
        set model ""
        foreach field $fields {
            if {[string match -nocase sky130_fd_pr__*fet* $field]} {
                set model [string tolower $field]
            }
        }
        if {$model eq ""} {
            continue
        }
        lassign [lrange $fields 1 4] drain gate source body
        set gate [string tolower $gate]
        if {![dict exists $roles $gate]} {
            fail "transistor [lindex $fields 0] has a gate on $gate, which no model element stands for"
        }
        set role [dict get $roles $gate]
        set drain [string tolower $drain]
        set source [string tolower $source]

        # Put the drain on the higher terminal, since extraction orders them freely
        if {[dict get $op $source] > [dict get $op $drain]} {
            lassign [list $drain $source] source drain
        }
        set parameters [lrange $fields [expr {[lsearch $fields [lsearch -inline -nocase $fields $model]] + 1}] end]
        lappend devices [dict create name [lindex $fields 0] role $role model $model \
            drain $drain gate $gate source $source body [string tolower $body] parameters $parameters]
    }
    return $devices
}

# Read a DC sweep written by wrdata, whose scale repeats in a nested sweep
proc read_sweep {path count} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set columns [lrepeat $count {}]
    set rows [read_number_table $path $text [expr {2 * $count}] "[expr {2 * $count}] numbers"]
    foreach row $rows {
        set fields [lindex $row 1]
        for {set k 0} {$k < $count} {incr k} {
            lset columns $k [concat [lindex $columns $k] [list [lindex $fields [expr {2 * $k + 1}]]]]
        }
    }
    return $columns
}

# Roles of the transistors that only hold static levels, which the model leaves out
set static_roles {range_inverter if_amp trim_inverter}

# The operating-point quantities that characterise echoes for each device: the charge
# derivatives that the model's charge matrix takes, and the small-signal conductances
set device_charges {cgg cgs cgd cdg cdd cds csg csd css cgso cgdo cgbo capbd capbs}
set device_conductances {gds id gm gmbs}

# Sweep each device about its operating point and read its capacitances
proc characterise {context devices op} {
    set vdd [dict get $context vdd]
    set text "Mauve device characterisation\n.include [dict get $context header]\n"
    append text "Vx xs 0 0\nVy ys 0 0\nVz zs 0 0\n"
    set index 0
    set swept {}
    foreach device $devices {
        set role [dict get $device role]
        if {$role in $::static_roles} {
            continue
        }
        set vs [dict get $op [dict get $device source]]
        set vg [dict get $op [dict get $device gate]]
        set vd [dict get $op [dict get $device drain]]

        # Switches conduct with the gate at VDD, range switches with no V_DS
        if {$role eq "switch"} {
            set vg $vdd
        } elseif {$role in {range_switch phase_switch}} {
            set vg $vdd
            set vd $vs
        }
        dict set device vgs0 [expr {$vg - $vs}]
        dict set device vds0 [expr {$vd - $vs}]
        dict set device vs0 $vs
        append text "X$index d$index g$index s$index zs [dict get $device model] [dict get $device parameters]\n"
        append text "Vs$index s$index 0 $vs\n"
        append text "Vg$index g$index xs $vg\n"
        append text "Vd$index d$index ys $vd\n"
        dict set device index $index
        lappend swept $device
        incr index
    }
    append text ".options reltol=1e-6 abstol=1e-14\n.control\nset num_threads=1\nop\n"
    foreach device $swept {
        set name "@m.x[dict get $device index].m[dict get $device model]"
        foreach quantity [concat $::device_charges $::device_conductances] {
            append text "echo \"cap [dict get $device index]_$quantity \$&$name\[$quantity\]\"\n"
        }
    }
    set body_steps {-0.08 -0.04 0 0.04 0.08}
    foreach z $body_steps step {0 1 2 3 4} {
        append text "alter vz dc = $z\ndc vx -0.04 0.04 0.005 vy -0.06 0.06 0.03\n"
        set currents {}
        foreach device $swept {
            set index [dict get $device index]
            append text "let current$index = -i(vd$index)\n"
            lappend currents current$index
        }
        append text "wrdata sweep$step.txt $currents\n"
    }
    append text ".endc\n.end\n"
    set log [run_deck $context devices $text]
    set caps [echoed $log cap]
    set sweeps {}
    foreach step {0 1 2 3 4} {
        lappend sweeps [read_sweep [file join [dict get $context dir] sweep$step.txt] [llength $swept]]
    }
    set columns [lindex $sweeps 2]

    # Rebuild the nested sweep's grid, vx inner
    # The grid spans about the largest swing of each offset at -26 dBm per tone.
    if {[llength [lindex $columns 0]] != 85} {
        fail "device sweep: expected 85 points, read [llength [lindex $columns 0]]"
    }
    set xs {}
    set ys {}
    for {set k 0} {$k < 85} {incr k} {
        lappend xs [expr {-0.04 + 0.005 * ($k % 17)}]
        lappend ys [expr {-0.06 + 0.03 * ($k / 17)}]
    }

    set result {}
    foreach device $swept currents $columns {
        set index [dict get $device index]
        foreach quantity [concat $::device_charges $::device_conductances] {
            if {![dict exists $caps ${index}_$quantity]} {
                fail "device [dict get $device name]: no $quantity at the operating point"
            }
            set $quantity [dict get $caps ${index}_$quantity]
        }
        dict set device cgs_f [expr {max(0.0, -$cgs) + $cgso}]
        dict set device cgd_f [expr {max(0.0, -$cgd) + $cgdo}]
        dict set device cdb_f $capbd
        dict set device csb_f $capbs
        foreach quantity $::device_charges {
            dict set device charge_$quantity [set $quantity]
        }
        dict set device gds_op $gds
        dict set device id_op $id
        # The transconductors and their tails take a full cubic, the switches a surface
        # in v_gs and v_ds only
        if {[dict get $device role] in {main aux main_tail aux_tail}} {
            set all_x {}
            set all_y {}
            set all_z {}
            set all_currents {}
            foreach z $body_steps sweep $sweeps {
                lappend all_x {*}$xs
                lappend all_y {*}$ys
                lappend all_z {*}[lrepeat 85 $z]
                lappend all_currents {*}[lindex $sweep [dict get $device index]]
            }
            dict set device cubic [fit::cubic_surface $all_x $all_y $all_z $all_currents]
        } else {
            dict set device surface [fit::device_surface $xs $ys $currents]
        }
        if {[dict get $device role] eq "switch"} {
            dict set device square [switch_law $xs $ys $currents]
        }
        lappend result $device
    }
    foreach device $devices {
        if {[dict get $device role] in $::static_roles} {
            lappend result $device
        }
    }
    return $result
}

# Fit i = k (vgs - vt)^2 to a switch's sweep at its own V_DS
proc switch_law {xs ys currents} {
    set rows {}
    set targets {}
    foreach x $xs y $ys current $currents {
        if {abs($y) < 1e-9} {
            if {$current <= 0} {
                fail "switch sweep: current $current at x $x is not positive"
            }
            lappend rows [list 1.0 $x]
            lappend targets [expr {sqrt($current)}]
        }
    }
    lassign [fit::lstsq $rows $targets] intercept slope
    if {$slope <= 0} {
        fail "switch sweep: sqrt(i) falls with v_gs"
    }
    set k [expr {$slope * $slope}]
    set overdrive [expr {$intercept / $slope}]
    return [dict create k $k overdrive $overdrive]
}

proc device_summary {device} {
    if {[dict get $device role] in $::static_roles} {
        return "static, left out of the model"
    }
    if {[dict exists $device cubic]} {
        set cubic [dict get $device cubic]
        return [format "i0 %.4g A, gm %.4g S, gds %.4g S, gmb %.4g S, x2 %.4g A/V2, x3 %.4g A/V3" \
            [dict get $cubic c000] [dict get $cubic c100] [dict get $cubic c010] [dict get $cubic c001] \
            [dict get $cubic c200] [dict get $cubic c300]]
    }
    set surface [dict get $device surface]
    format "i0 %.4g A, gm %.4g S, gds %.4g S" [dict get $surface i0] [dict get $surface g1] [dict get $surface gd]
}

# Two tones at the pins: 865 and 875 MHz unless a centre is given, -26 dBm each
proc tone_list {centre {power_dbm -26.0}} {
    set emf [expr {sqrt(8.0 * 50.0 * pow(10.0, ($power_dbm - 30.0) / 10.0)) / 2.0}]
    list [expr {$centre - 5e6}] $emf [expr {$centre + 5e6}] $emf
}

# Both transconductor paths with the quad off and SUM held at its mean level
# The deck runs the lattice's .ac and two transients, AUX_EN low then high.
proc path_deck {title prefix preamble core_lines op tones aux_control} {
    array set control $aux_control
    set text "$title\n$preamble"
    append text [mixer_sources $tones]
    append text $core_lines
    append text "Vloqp loq_p 0 0\nVloqn loq_n 0 0\n"
    append text [format "Vsp xcore.sum_p 0 %.6f\nVsn xcore.sum_n 0 %.6f\n" [dict get $op sum_p] [dict get $op sum_n]]
    append text ".options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear\n"
    append text ".control\n$control(pre)set num_threads=1\n"
    append text "ac lin 1 870e6 870e6\n"
    append text "let lattice = (v(xcore.ga_p)-v(xcore.ga_n))/(v(rf_p)-v(rf_n))\n"
    append text "let lattice_gain = mag(lattice)\nlet lattice_lag = -cph(lattice)*180/pi\n"
    append text "echo \"path lattice_gain \$&lattice_gain\"\necho \"path lattice_lag_deg \$&lattice_lag\"\n"
    foreach state $control(states) {
        append text $control($state)
        append text "tran 5p 240n 0 5p\nlinearize v(rf_p) v(rf_n) i(vsp) i(vsn)\n"
        append text "let vin = v(rf_p)-v(rf_n)\nlet isum = i(vsp)-i(vsn)\n"
        lassign $tones f1 emf1 f2 emf2
        append text [phasor_lines vin ${prefix}_${state}_v [list v1 $f1 v2 $f2]]
        append text [phasor_lines isum ${prefix}_${state}_i [list i1 $f1 i3 [expr {2 * $f1 - $f2}]]]
    }
    append text ".endc\n.end\n"
    return $text
}

# Read the phasors of one path run
proc path_phasors {log prefix state} {
    dict merge [echoed_phasors $log ${prefix}_${state}_v {v1 v2}] [echoed_phasors $log ${prefix}_${state}_i {i1 i3}]
}

# Turn both runs into the main path, the auxiliary path and the lattice
# The auxiliary path's run may come from an earlier deck, whose log is given as off_log.
proc path_results {log prefix {off_log ""}} {
    set echoes [echoed $log path]
    foreach name {lattice_gain lattice_lag_deg} {
        if {![dict exists $echoes $name]} {
            fail "path run printed no $name"
        }
    }
    set off [path_phasors [expr {$off_log eq "" ? $log : $off_log}] $prefix off]
    set on [path_phasors $log $prefix on]
    set main [fit::two_tone [dict get $off v1] [dict get $off v2] [dict get $off i1] [dict get $off i3]]
    set aux [fit::two_tone [dict get $on v1] [dict get $on v2] \
        [fit::csub [dict get $on i1] [dict get $off i1]] [fit::csub [dict get $on i3] [dict get $off i3]]]
    dict create main $main aux $aux lattice_gain [dict get $echoes lattice_gain] \
        lattice_lag_deg [dict get $echoes lattice_lag_deg] off $off on $on
}

proc transistor_paths {context op} {
    set preamble ".include [dict get $context header]\n.include [dict get $context netlist]\n"
    append preamble ".include [file join [dict get $context root] ip mauve_bias.sp]\n"
    append preamble ".include [file join [dict get $context root] benches application.sp]\n"
    set lines "Xcore rf_p rf_n deg_p deg_n loq_p loq_n if_p if_n range tp0 tp1 tp2 vgm vtm vta vdd 0 mauve_core\n"
    append lines "Xbias iref aux_en tl0 tl1 tl2 tl3 vtm vta vgm vdd 0 mauve_bias\n[bias_sources]"
    set control(pre) ""
    set control(states) {off on}
    set control(off) "alter vaux dc = 0\n"
    set control(on) "alter vaux dc = [dict get $context vdd]\n"
    set tones [tone_list 870e6]
    set text [path_deck "Mauve transistor paths" tr_path $preamble $lines $op $tones [array get control]]
    set log [run_deck $context tr_path $text]
    path_results $log tr_path
}

proc print_path {label paths} {
    foreach path {main aux} {
        set result [dict get $paths $path]
        puts [format "%s, %s path: |a1| %.4g S at %.1f deg, |a3/a1| %.4g 1/V2 at %.1f deg" $label $path \
            [fit::cabs [dict get $result a1]] [fit::cdeg [dict get $result a1]] \
            [fit::cabs [dict get $result ratio]] [fit::cdeg [dict get $result ratio]]]
    }
    puts [format "%s, lattice: gain %.4f, lag %.2f deg" $label [dict get $paths lattice_gain] [dict get $paths lattice_lag_deg]]
}

proc cabs_a3 {paths path} {
    fit::cabs [dict get $paths $path a3]
}

# Write the model of the core: every passive of the netlist as it is, every transistor
# as a model element fitted at its own operating point
proc model_core {context devices scale aux_on name} {
    lassign [core_lines $context] ports lines
    set vdd [dict get $context vdd]
    set temperature $::env(SIGNOFF_TEMP)
    set phi [expr {2.0 * 1.3 * 8.617e-5 * ($temperature + 273.15)}]
    set text ".subckt $name [join $ports]\n"
    set models ""
    set held [dict create]

    # Keep the passives
    foreach fields $lines {
        set is_mos 0
        foreach field $fields {
            if {[string match -nocase sky130_fd_pr__*fet* $field]} {
                set is_mos 1
            }
        }
        if {!$is_mos} {
            append text "[join $fields]\n"
        }
    }

    # Replace the transconductors and tails
    foreach device $devices {
        set role [dict get $device role]
        set id [string tolower [dict get $device name]]
        if {$role in {main aux main_tail aux_tail}} {
            set on [expr {$role in {main main_tail} || $aux_on}]
            set fitted [expr {$role in {main aux}}]
            append text "N$id [dict get $device drain] [dict get $device gate] [dict get $device source] vss gm_$id\n"
            set line [format ".model gm_%s mauve_gm vgs0=%.6f vds0=%.6f vbs0=%.6f" $id \
                [dict get $device vgs0] [dict get $device vds0] [expr {-[dict get $device vs0]}]]
            # Scale the fitted paths' nonlinearity, second order by s and third by s^2,
            # and advance the offsets that drive it
            dict for {term value} [dict get $device cubic] {
                set order [expr {[string index $term 1] + [string index $term 2] + [string index $term 3]}]
                set value [expr {$on * $value}]
                if {$fitted && $order >= 2} {
                    set value [expr {$value * pow([dict get $scale $role], $order - 1)}]
                }
                append line [format " %s=%.6e" $term $value]
            }
            if {$fitted} {
                append line [format " advance=%.6e" [expr {1e-12 * [dict get $scale ${role}_advance]}]]
            }
            foreach term {cgg cgd cgs cdg cdd cds csg csd css cgso cgdo cgbo} {
                append line [format " %s=%.4e" $term [dict get $device charge_$term]]
            }
            append line [format " cjd=%.4e cjs=%.4e" [dict get $device charge_capbd] [dict get $device charge_capbs]]
            append models "$line\n"
        } elseif {$role eq "if_sink"} {
            # The IF common-mode loop crosses over near 10 MHz, so at the tones and the IF
            # each sink is its operating current with its output conductance and capacitances.
            set drain [dict get $device drain]
            set source [dict get $device source]
            set gds [dict get $device gds_op]
            append text [format "I%s %s %s dc %.6e\n" $id $drain $source \
                [expr {[dict get $device id_op] - $gds * [dict get $device vds0]}]]
            append text [format "R%s %s %s %.6e\n" $id $drain $source [expr {1.0 / $gds}]]
            append text [format "Cd%s %s vss %.4e\n" $id $drain \
                [expr {[dict get $device cdb_f] + [dict get $device cgd_f]}]]
            append text [format "Cs%s %s vss %.4e\n" $id $source \
                [expr {[dict get $device csb_f] + [dict get $device cgs_f]}]]
        } elseif {$role in $::static_roles} {
            # Hold the inverter's and the error amplifier's nets, which only wire and
            # compensation capacitance still touch
            foreach net [list [dict get $device drain] [dict get $device source]] {
                if {$net ni {vdd vss range}} {
                    dict set held $net 1
                }
            }
        } elseif {$role in {range_switch phase_switch}} {
            # A range switch conducts with RANGE low, a phase segment's with its trim pin high
            if {$role eq "range_switch"} {
                set control range
                set high 0
            } else {
                set control trim_phase[string index [dict get $device gate] end]
                set high 1
            }
            append text "N$id [dict get $device drain] [dict get $device source] $control vss range_$id\n"
            append models [format ".model range_%s mauve_range_switch gon=%.6e vth=%.4f active_high=%d cdb=%.4e csb=%.4e\n" \
                $id [dict get $device gds_op] [expr {$vdd / 2.0}] $high \
                [expr {[dict get $device cdb_f] + [dict get $device cgd_f]}] \
                [expr {[dict get $device csb_f] + [dict get $device cgs_f]}]]
        }
    }

    foreach net [dict keys $held] {
        append text "Rhold_$net $net vss 1e6\n"
    }

    # Pair the switches by their common source
    foreach sum {sum_p sum_n} {
        set pair [dict create]
        foreach device $devices {
            if {[dict get $device role] eq "switch" && [dict get $device source] eq $sum} {
                dict set pair [dict get $device gate] $device
            }
        }
        if {[lsort [dict keys $pair]] ne {loq_n loq_p}} {
            fail "the switches at $sum are not one pair on LOQ_P and LOQ_N"
        }
        set a [dict get $pair loq_p]
        set b [dict get $pair loq_n]
        set square [dict get $a square]
        set i0 [dict get $a surface i0]
        set overdrive [dict get $square overdrive]
        set lambda [expr {[dict get $a surface gd] / $i0}]
        append text "Nq$sum [dict get $a drain] [dict get $b drain] $sum loq_p loq_n vss quad_$sum\n"
        append models [format ".model quad_%s mauve_quad_pair k=%.6e vt=%.6f phi=%.5f vs=%.5f vk=%.5f lambda=%.5f cgs=%.4e cgd=%.4e cdb=%.4e csb=%.4e\n" \
            $sum [dict get $square k] [expr {[dict get $a vgs0] - $overdrive}] $phi \
            [expr {$overdrive / sqrt(2.0)}] [expr {[dict get $scale quad] * $overdrive}] $lambda \
            [dict get $a cgs_f] [dict get $a cgd_f] [dict get $a cdb_f] \
            [expr {[dict get $a csb_f] + [dict get $b csb_f]}]]
    }
    append text ".ends $name\n"
    return "$models$text"
}

proc model_preamble {context} {
    set text ".include [dict get $context header]\n"
    append text ".include [file join [dict get $context root] benches application.sp]\n"
    return $text
}

proc model_paths {context op devices scale {states {off on}}} {
    set tones [tone_list 870e6]
    set preamble [model_preamble $context]
    foreach state $states {
        set core [model_core $context $devices $scale [expr {$state eq "on"}] mauve_core_model]
        set lines "$core\nXcore rf_p rf_n deg_p deg_n loq_p loq_n if_p if_n range tp0 tp1 tp2 vgm vtm vta vdd 0 mauve_core_model\n[trim_sources]"
        append lines [format "Vgm vgm 0 %.6f\nVtm vtm 0 %.6f\nVta vta 0 %.6f\n" [dict get $op vgm] [dict get $op vtm] [dict get $op vta]]
        set control(pre) "pre_osdi [dict get $context osdi]\n"
        set control(states) $state
        set control($state) ""
        set text [path_deck "Mauve model path, auxiliary path $state" model_path $preamble $lines $op $tones [array get control]]
        set log [run_deck $context model_path_$state $text]
        set ::model_path_log($state) $log
    }
    if {[info exists ::model_path_log(off)] && [info exists ::model_path_log(on)]} {
        return [path_results $::model_path_log(on) model_path $::model_path_log(off)]
    }
    fail "model paths: no run of both AUX_EN states yet"
}

# Complex error of the model's cubic term of one path against the transistors'
# The path's nonlinearity scale and the advance of its nonlinear terms (ps) are the
# unknowns: the first sets the IM3's magnitude and the second its phase.
# Fitting the auxiliary path reruns only the path-on deck, since the path-off run does
# not depend on it.
proc path_residual {context op devices scale path target nonlinearity advance} {
    dict set scale $path $nonlinearity
    dict set scale ${path}_advance $advance
    set states [expr {$path eq "main" ? "off" : "on"}]
    set paths [model_paths $context $op $devices $scale $states]
    set ratio [fit::cdiv [dict get $paths $path a3] $target]
    puts [format "fit step: %s nonlinearity %.4f, advance %.2f ps, a3 %+.2f dB %+.2f deg against the transistors" \
        $path $nonlinearity $advance [expr {20.0 * log10([fit::cabs $ratio])}] [fit::cdeg $ratio]]
    list [expr {[lindex $ratio 0] - 1.0}] [lindex $ratio 1]
}

# Difference in dB between the model's auxiliary cubic term and the transistors'
proc aux_error {context op devices scale target value} {
    set residual [path_residual $context $op $devices $scale aux $target $value 0.0]
    expr {20.0 * log10(hypot(1.0 + [lindex $residual 0], [lindex $residual 1]))}
}

proc check_paths {transistor model} {
    foreach path {main aux} {
        set ratio_t [dict get $transistor $path ratio]
        set ratio_m [dict get $model $path ratio]
        set a1_t [dict get $transistor $path a1]
        set a1_m [dict get $model $path a1]
        puts [format "check %s path at 870 MHz: a1 %+.2f dB %+.1f deg, a3/a1 %+.2f dB %+.1f deg (model against transistors)" $path \
            [expr {20.0 * log10([fit::cabs $a1_m] / [fit::cabs $a1_t])}] [fit::cdeg [fit::cdiv $a1_m $a1_t]] \
            [expr {20.0 * log10([fit::cabs $ratio_m] / [fit::cabs $ratio_t])}] [fit::cdeg [fit::cdiv $ratio_m $ratio_t]]]
    }
    puts [format "check lattice: gain %.4f against %.4f, lag %.2f against %.2f deg" \
        [dict get $model lattice_gain] [dict get $transistor lattice_gain] \
        [dict get $model lattice_lag_deg] [dict get $transistor lattice_lag_deg]]
}

# Level in dBV of a phasor
proc dbv {phasor} {
    expr {20.0 * log10([fit::cabs $phasor])}
}

# Two-tone currents at SUM, RF quiet, in both ranges
proc quad_lines {injection} {
    set text ""
    foreach {name frequency} {1 865e6 2 875e6} {
        append text [format "Iq%sp 0 %%SUM_P%% sin(0 %.6e %s)\n" $name $injection $frequency]
        append text [format "Iq%sn 0 %%SUM_N%% sin(0 %.6e %s)\n" $name [expr {-$injection}] $frequency]
    }
    return $text
}

proc range_runs {prefix centre {ranges {high low}}} {
    set text ""
    foreach range $ranges {
        append text "alter vrange dc = [expr {$range eq "high" ? "\$&vddc" : 0}]\n"
        append text "tran 5p 240n 0 5p\nlinearize v(if_p) v(if_n)\nlet vif = v(if_p)-v(if_n)\n"
        append text [phasor_lines vif ${prefix}_$range [if_frequencies $centre]]
    }
    return $text
}

# Read the IF phasors of each range
proc range_phasors {log prefix {ranges {high low}}} {
    set result [dict create]
    foreach range $ranges {
        dict set result $range [echoed_phasors $log ${prefix}_$range {f1 f2 low high}]
    }
    return $result
}

proc path_injection {paths} {
    expr {[fit::cabs [dict get $paths on i1]] / 2.0}
}

# Start the transistor quad decks and return their pipes
# They need only the transistor paths, so the bench runs them beside the path fits.
proc transistor_quad_start {context op injection} {
    set text [transistor_preamble $context "Mauve transistor quad with currents at SUM"]
    append text [mixer_sources {}] [bias_sources] [lo_sources]
    append text "Xdut rf_p rf_n lo_p lo_n if_p if_n deg_p deg_n iref range aux_en tl0 tl1 tl2 tl3 tp0 tp1 tp2 vdd 0 mauve\n"
    append text [string map {%SUM_P% xdut.xcore.sum_p %SUM_N% xdut.xcore.sum_n} [quad_lines $injection]]
    append text ".options reltol=1e-5 abstol=1e-12 vntol=1e-7 method=gear\n.control\nset num_threads=1\n"
    set pipes {}
    foreach range {high low} {
        lappend pipes tr_quad_$range [start_deck $context tr_quad_$range "$text[range_runs tr_quad 870e6 $range].endc\n.end\n"]
    }
    return $pipes
}

proc transistor_quad_finish {context pipes} {
    set result [dict create]
    foreach {name pipe} $pipes {
        set range [string range $name [string length tr_quad_] end]
        set log [finish_deck $context $name $pipe]
        dict set result $range [dict get [range_phasors $log tr_quad $range] $range]
    }
    return $result
}

# IM3 of the quad per unit cube of its IF fundamental, 1/V2
proc quad_im3 {quad range} {
    set phasors [dict get $quad $range]
    set f1 [fit::cabs [dict get $phasors f1]]
    set f2 [fit::cabs [dict get $phasors f2]]
    expr {[fit::cabs [dict get $phasors low]] / ($f1 * $f1 * $f2)}
}

proc print_quad {label quad} {
    foreach range {high low} {
        set phasors [dict get $quad $range]
        puts [format "%s, quad %s range: tones %.2f and %.2f dBV, IM3 %.2f and %.2f dBV" $label $range \
            [dbv [dict get $phasors f1]] [dbv [dict get $phasors f2]] \
            [dbv [dict get $phasors low]] [dbv [dict get $phasors high]]]
    }
}

# Lines of the model mixer around a model core
proc model_mixer {context op core} {
    set text [model_preamble $context]
    append text $core
    append text "Xcore rf_p rf_n deg_p deg_n loq_p loq_n if_p if_n range tp0 tp1 tp2 vgm vtm vta vdd 0 mauve_core_model\n[trim_sources]"
    append text [format "Vgm vgm 0 %.6f\nVtm vtm 0 %.6f\nVta vta 0 %.6f\n" [dict get $op vgm] [dict get $op vtm] [dict get $op vta]]
    append text "Vloqp loq_p 0 pulse(0 {vdd} 0 30p 30p {0.5/1230e6-30p} {lo_period})\n"
    append text "Vloqn loq_n 0 pulse({vdd} 0 0 30p 30p {0.5/1230e6-30p} {lo_period})\n"
    append text ".csparam vddc={vdd}\n"
    return $text
}

proc model_quad {context op devices scale injection {ranges {high low}}} {
    set core [model_core $context $devices $scale 1 mauve_core_model]
    set text "Mauve model quad with currents at SUM\n[model_mixer $context $op $core]"
    append text [mixer_sources {}]
    append text [string map {%SUM_P% xcore.sum_p %SUM_N% xcore.sum_n} [quad_lines $injection]]
    append text ".options reltol=1e-5 abstol=1e-12 vntol=1e-7 method=gear\n.control\n"
    append text "pre_osdi [dict get $context osdi]\nset num_threads=1\n"
    append text [range_runs model_quad 870e6 $ranges] ".endc\n.end\n"
    range_phasors [run_deck $context model_quad $text] model_quad $ranges
}

# Difference in dB between the model's quad IM3 and the target
# The fit reads the high range alone, so each step runs only that range.
proc quad_error {context op devices scale injection target value} {
    dict set scale quad $value
    set quad [model_quad $context $op $devices $scale $injection high]
    set error [expr {20.0 * log10([quad_im3 $quad high] / $target)}]
    puts [format "fit step: switch edge %.4f of the overdrive, high-range IM3 %.4g against %.4g 1/V2, %.3f dB" $value [quad_im3 $quad high] $target $error]
    return $error
}

proc check_quad {transistor model} {
    foreach range {high low} {
        puts [format "check quad %s range: IM3 per cubed tone %+.2f dB (model against transistors)" $range \
            [expr {20.0 * log10([quad_im3 $model $range] / [quad_im3 $transistor $range])}]]
    }
}

# Two-tone test of the model, both AUX_EN states and the given ranges
proc model_twotone {context op devices scale centre ranges {power_dbm -26.0}} {
    set decks [model_twotone_decks $context $op $devices $scale $centre $ranges $power_dbm model_tone]
    model_twotone_results [run_decks $context $decks] $ranges model_tone
}

# Decks of one model two-tone test, AUX_EN low and high, named prefix_off and prefix_on
proc model_twotone_decks {context op devices scale centre ranges power_dbm prefix} {
    set tones [tone_list $centre $power_dbm]
    set decks {}
    foreach state {off on} {
        set core [model_core $context $devices $scale [expr {$state eq "on"}] mauve_core_model]
        set text "Mauve model two-tone, auxiliary path $state\n[model_mixer $context $op $core]"
        append text [mixer_sources $tones]
        append text ".options reltol=1e-5 abstol=1e-12 vntol=1e-7 method=gear\n.control\n"
        append text "pre_osdi [dict get $context osdi]\nset num_threads=1\n"
        append text [range_runs ${prefix}_$state $centre $ranges] ".endc\n.end\n"
        lappend decks ${prefix}_$state $text
    }
    return $decks
}

proc model_twotone_results {logs ranges prefix} {
    set result [dict create]
    foreach state {off on} {
        set phasors [range_phasors [dict get $logs ${prefix}_$state] ${prefix}_$state $ranges]
        foreach range $ranges {
            dict set result $range $state [dict get $phasors $range]
        }
    }
    return $result
}

# The model's two-tone test at each centre frequency, every deck side by side
proc model_band {context op devices scale centres} {
    set decks {}
    foreach centre $centres {
        lappend decks {*}[model_twotone_decks $context $op $devices $scale [expr {$centre * 1e6}] {high low} -26.0 band_$centre]
    }
    set logs [run_decks $context $decks]
    set result [dict create]
    foreach centre $centres {
        dict set result $centre [model_twotone_results $logs {high low} band_$centre]
    }
    return $result
}

# Two-tone test of the transistors at 870 MHz, the same four runs
proc transistor_twotone {context {power_dbm -26.0}} {
    transistor_twotone_finish $context [transistor_twotone_start $context $power_dbm]
}

# Start the transistor two-tone decks and return their pipes
# They need nothing from the fits, so the bench starts them first and collects them last.
proc transistor_twotone_start {context {power_dbm -26.0}} {
    set tones [tone_list 870e6 $power_dbm]
    set text [transistor_preamble $context "Mauve transistor two-tone"]
    append text [mixer_sources $tones] [bias_sources] [lo_sources]
    append text "Xdut rf_p rf_n lo_p lo_n if_p if_n deg_p deg_n iref range aux_en tl0 tl1 tl2 tl3 tp0 tp1 tp2 vdd 0 mauve\n"
    append text ".options reltol=1e-5 abstol=1e-12 vntol=1e-7 method=gear\n.control\nset num_threads=1\n"
    set pipes {}
    foreach {name deck} [list tr_tone_off "${text}alter vaux dc = 0\n[range_runs tr_tone_off 870e6].endc\n.end\n" \
        tr_tone_on "$text[range_runs tr_tone_on 870e6].endc\n.end\n"] {
        lappend pipes $name [start_deck $context $name $deck]
    }
    return $pipes
}

proc transistor_twotone_finish {context pipes} {
    set result [dict create]
    foreach {name pipe} $pipes {
        set log [finish_deck $context $name $pipe]
        set state [string range $name [string length tr_tone_] end]
        set phasors [range_phasors $log $name]
        foreach range {high low} {
            dict set result $range $state [dict get $phasors $range]
        }
    }
    return $result
}

# Reduction of each range, the smaller over both products
proc range_reductions {tones} {
    set result [dict create]
    foreach range [dict keys $tones] {
        set off [dict get $tones $range off]
        set on [dict get $tones $range on]
        set names {}
        set values {}
        foreach product {low high} {
            lappend names $product
            lappend values [fit::reduction_db [dict get $off $product] [dict get $on $product]]
        }
        dict set result $range [lindex [fit::least $names $values] 1]
    }
    return $result
}

# Auxiliary IM3 against the main path's, (on - off) / -off, at the lower product
proc cancellation {tones range} {
    set off [dict get $tones $range off low]
    set on [dict get $tones $range on low]
    set ratio [fit::cdiv [fit::csub $on $off] [fit::cscale $off -1.0]]
    list [fit::cabs $ratio] [fit::cdeg $ratio]
}

# Level of the fundamental and of the larger IM3 product of one case, dBV
proc case_levels {tones range state} {
    set phasors [dict get $tones $range $state]
    set im3 [expr {max([dbv [dict get $phasors low]], [dbv [dict get $phasors high]])}]
    list [dbv [dict get $phasors f1]] $im3
}

proc worst_reduction {tones} {
    set reductions [range_reductions $tones]
    fit::least [dict keys $reductions] [dict values $reductions]
}

proc print_twotone {label tones} {
    set reductions [range_reductions $tones]
    foreach range [dict keys $tones] {
        set line [format "%s, %s range:" $label $range]
        foreach state {off on} {
            set phasors [dict get $tones $range $state]
            append line [format " path %s tones %.2f dBV IM3 %.2f/%.2f dBV," $state \
                [dbv [dict get $phasors f1]] [dbv [dict get $phasors low]] [dbv [dict get $phasors high]]]
        }
        append line [format " reduction %.2f dB" [dict get $reductions $range]]
        puts $line
    }
    if {[dict exists $tones high] && [dict exists $tones low]} {
        set step [expr {[dbv [dict get $tones high off low]] - [dbv [dict get $tones low off low]]}]
        puts [format "%s, path-off IM3 step from the low to the high range: %.2f dB" $label $step]
    }
}
