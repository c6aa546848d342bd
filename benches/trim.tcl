# Mauve IP3 trim procedure and trimmed two-tone figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set trim_root [file dirname [file dirname [file normalize [info script]]]]
set nominal_code [nominal_code]
set level_codes 16
set phase_codes 8
set tone_powers {-26 -36}
set board_parameters {coil_l coil_q coil_pad}

# Read the trim map of one corner
# Each line is "level CODE CORNER A E_DEG" or "phase CODE CORNER A E_DEG": the multiplier of
# the auxiliary share for that code against the nominal code. Returns a dict of level and
# phase, each a dict of code and complex multiplier.
proc read_trim_map {path corner} {
    global level_codes phase_codes nominal_code
    set text [read_text_file $path "the trim map"]
    set map [dict create level {} phase {}]
    foreach row [read_field_table $path $text 5 {'level|phase CODE CORNER A E_DEG'}] {
        lassign $row line_number fields
        lassign $fields kind code map_corner a e
        if {$kind ni {level phase}} {
            fail "$path line $line_number: '$kind' is neither level nor phase"
        }
        if {![string is integer -strict $code]} {
            fail "$path line $line_number: code '$code' is not an integer"
        }
        foreach value [list $a $e] {
            if {![is_number $value] || ![finite $value]} {
                fail "$path line $line_number: '$value' is not a finite number"
            }
        }
        if {$a <= 0} {
            fail "$path line $line_number: multiplier $a is not positive"
        }
        if {$map_corner ne $corner} {
            continue
        }
        if {[dict exists $map $kind $code]} {
            fail "$path line $line_number: $kind code $code of $corner appears twice"
        }
        # The map is taken at RF, and the LO above the RF turns every IF phase the other way, so
        # the IF shares take its conjugate.
        set radians [expr {$e * acos(-1.0) / 180.0}]
        dict set map $kind $code [list [expr {$a * cos($radians)}] [expr {-$a * sin($radians)}]]
    }
    foreach {kind count} [list level $level_codes phase $phase_codes] {
        for {set code 0} {$code < $count} {incr code} {
            if {![dict exists $map $kind $code]} {
                fail "$path holds no $kind code $code for corner $corner"
            }
        }
    }

    # The nominal code is the reference of both trims
    lassign $nominal_code level phase
    foreach {kind code} [list level $level phase $phase] {
        lassign [dict get $map $kind $code] re im
        if {abs($re - 1.0) > 1e-3 || abs($im) > 1e-3} {
            fail "$path: the nominal $kind code $code of $corner reads $re + j$im, not 1"
        }
    }
    return $map
}

# Complex product
proc complex_multiply {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]
}

# Worst residual abs(1 - m s) over a list of shares for one multiplier
proc worst_residual {multiplier shares} {
    set worst 0.0
    foreach share $shares {
        lassign [complex_multiply $multiplier $share] re im
        set worst [expr {max($worst, hypot(1.0 - $re, $im))}]
    }
    return $worst
}

# Choose the code whose worst residual over every share is least
# The two trims act apart, so a code's multiplier is the product of its level's and its
# phase's. On a tie the lower level, then the lower phase, is kept. Returns level, phase
# and the predicted worst residual.
proc choose_code {map shares} {
    global level_codes phase_codes
    if {[llength $shares] == 0} {
        fail "no shares to trim"
    }
    set best {}
    for {set level 0} {$level < $level_codes} {incr level} {
        for {set phase 0} {$phase < $phase_codes} {incr phase} {
            set multiplier [complex_multiply [dict get $map level $level] [dict get $map phase $phase]]
            set residual [worst_residual $multiplier $shares]
            if {$best eq "" || $residual < [lindex $best 2]} {
                set best [list $level $phase $residual]
            }
        }
    }
    return $best
}

# Parse the lines "share RANGE BIN RE IM" that tones.tcl -captures prints
proc parse_shares {text source {expected 4}} {
    set shares {}
    foreach line [split $text \n] {
        if {[string match "share *" $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 5} {
                fail "$source: garbled share line '$line'"
            }
            lassign $fields - range bin re im
            foreach value [list $re $im] {
                if {![is_number $value] || ![finite $value]} {
                    fail "$source: '$value' in '$line' is not a finite number"
                }
            }
            lappend shares [list $range $bin $re $im]
        }
    }
    if {[llength $shares] != $expected} {
        fail "$source: expected $expected shares, read [llength $shares]"
    }
    return $shares
}

# Parse the figures "name = value" of a tones.tcl run
proc parse_figures {text source} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![is_number $value] || ![finite $value]} {
                fail "$source: $name is '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Deck text of the whole mixer around the extracted core, with a control block
proc mixer_deck {title header netlist parameters control} {
    global trim_root
    set text "$title\n.include $header\n.include $netlist\n"
    foreach path {ip/mauve_lo_buffer.sp ip/mauve_bias.sp ip/mauve.sp benches/application.sp} {
        append text ".include [file join $trim_root $path]\n"
    }
    append text {.csparam vddc={vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vrange range 0 {vdd}
Vaux aux_en 0 {vdd}
.param tone_dbm=-26
.param emf={sqrt(400*pwr(10, (tone_dbm-30)/10))/2}
V1p s1p 0 sin(0 {emf} 865e6)
V2p src_p s1p sin(0 {emf} 875e6)
V1n s1n 0 sin(0 {-emf} 865e6)
V2n src_n s1n sin(0 {-emf} 875e6)
Rsp src_p in_p 25
Rsn src_n in_n 25
Xmp in_p rf_p 0 board_match
Xmn in_n rf_n 0 board_match
Vlop lsp 0 pulse(0 {vdd} 0 {lo_ramp} {lo_ramp} {lo_width} {lo_period})
Vlon lsn 0 pulse({vdd} 0 0 {lo_ramp} {lo_ramp} {lo_width} {lo_period})
Rlop lsp lo_p 50
Rlon lsn lo_n 50
Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim
Xdut rf_p rf_n lo_p lo_n if_p if_n deg_p deg_n iref range aux_en tl0 tl1 tl2 tl3 tp0 tp1 tp2 vdd 0 mauve
Xcoil deg_p deg_n 0 board_coil
Xifl if_p if_n 0 board_ifload
.options reltol=1e-5 abstol=1e-12 vntol=1e-7 method=gear
}
    append text ".control\nset num_threads=1\nsave v(if_p) v(if_n)\n$control.endc\n"

    # Set the parameters last, because the last definition of a parameter holds
    foreach {name value} $parameters {
        append text ".param $name=$value\n"
    }
    append text ".end\n"
    return $text
}

# Control lines of the two-tone transients at one tone power into one folder
# The output grid is 1/163 of the LO period, as in the two-tone bench, so that no
# commutated tone folds onto an IM3 bin. A reset restores the deck's temperature, so the
# temperature follows it.
proc tone_runs {folder tones temperature floor} {
    set step 4.98777993915p
    set text "alterparam tone_dbm = $tones\nreset\n"
    if {$temperature ne ""} {
        append text "option temp=$temperature\n"
    }
    append text "echo \"$tones\" > $folder/tone_dbm.txt\n"
    set states {high_on {vrange 1 vaux 1} high_off {vrange 1 vaux 0} low_off {vrange 0 vaux 0} low_on {vrange 0 vaux 1}}
    foreach {case levels} $states {
        foreach {source level} $levels {
            append text "alter $source dc = [expr {$level ? {$&vddc} : 0}]\n"
        }
        append text "tran $step 240n 0 4p\nlinearize v(if_p) v(if_n)\nlet vif = v(if_p) - v(if_n)\n"
        append text "wrdata $folder/if_$case.txt vif\n"
    }
    if {$floor} {
        append text "alter @v2p\[sin\] = \[ 0 0 875e6 \]\nalter @v2n\[sin\] = \[ 0 0 875e6 \]\n"
        append text "tran $step 240n 0 4p\nlinearize v(if_p) v(if_n)\nlet vif = v(if_p) - v(if_n)\n"
        append text "wrdata $folder/if_floor.txt vif\n"
    }
    return $text
}

# Run decks side by side in the run folder and check that each ran cleanly
# Each item is a name, the deck's text and the outputs it must write. Every ngspice run
# keeps one thread, and the bench waits for all of them.
proc run_decks {dir decks} {
    set pending {}
    foreach {name text outputs} $decks {
        set deck [file join $dir $name.sp]
        set log [file join $dir $name.log]
        set rc [file join $dir $name.rc]
        file delete $rc
        set channel [open $deck w]
        puts -nonewline $channel $text
        close $channel
        puts "running $name"
        flush stdout
        exec sh -c {ngspice -b "$1" > "$2" 2>&1; echo $? > "$3"} sh $deck $log $rc &
        lappend pending $name
    }
    while {[llength $pending] > 0} {
        after 1000
        set pending [lmap name $pending {
            expr {[file exists [file join $dir $name.rc]] ? [continue] : $name}
        }]
    }
    foreach {name text outputs} $decks {
        set log [file join $dir $name.log]
        set channel [open [file join $dir $name.rc] r]
        set status [string trim [read $channel]]
        close $channel
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        foreach line $lines {
            if {[regexp -nocase {^\s*(error|fatal)} $line]} {
                fail "$name: ngspice reported '[string trim $line]' (see $log)"
            }
        }
        if {$status ne "0"} {
            fail "$name: ngspice exited with '$status' (see $log)"
        }
        foreach output $outputs {
            set path [file join $dir $output]
            if {![file exists $path] || [file size $path] == 0} {
                fail "$name: ngspice wrote no $output (see $log)"
            }
        }
    }
}

# Run the two-tone measurement on one folder of waveforms
proc measure {folder arguments} {
    global trim_root
    if {[catch {exec tclsh [file join $trim_root benches tones.tcl] -dir $folder {*}$arguments 2>@1} text]} {
        fail "tones.tcl failed on $folder: $text"
    }
    return $text
}

proc folder_name {kind tones} {
    return ${kind}_[expr {abs($tones)}]
}

proc main {} {
    global env trim_root tone_powers board_parameters nominal_code
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; run this bench through signoff"
        }
    }
    set dir [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }

    # Work in the run folder, where the decks write their waveforms
    cd $dir
    set map_path [file join $trim_root doc records trim_map.txt]
    set map [read_trim_map $map_path tt]

    # Take the board parts that the row sets
    set board {}
    foreach name $board_parameters {
        set key SIGNOFF_[string toupper $name]
        if {[info exists env($key)] && $env($key) ne ""} {
            lappend board $name $env($key)
        }
    }
    puts "corner $env(SIGNOFF_CORNER), board [expr {$board eq {} ? {nominal} : $board}]"

    # Capture at 27 C and 1.8 V with the nominal code, as a production test does
    lassign $nominal_code level phase
    set parameters [concat $board [list vdd 1.8 level_code $level phase_code $phase]]
    set decks {}
    foreach tones $tone_powers {
        set folder [folder_name capture $tones]
        file mkdir [file join $dir $folder]
        set outputs {}
        foreach case {high_on high_off low_on low_off} {
            lappend outputs $folder/if_$case.txt
        }
        lappend decks $folder [mixer_deck "Mauve trim capture at 27 C and 1.8 V, $tones dBm" \
            $header $netlist $parameters [tone_runs $folder $tones 27 0]] $outputs
    }
    run_decks $dir $decks

    # Read the complex share of each range and product at both tone powers
    set shares {}
    foreach tones $tone_powers {
        set folder [file join $dir [folder_name capture $tones]]
        foreach share [parse_shares [measure $folder {-captures 1}] $folder] {
            lassign $share range bin re im
            puts [format "capture %s range %s MHz at %d dBm: a %.3f e %.1f deg" $range $bin $tones \
                [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]]
            lappend shares [list $re $im]
        }
    }

    # Set the code that the map predicts best
    lassign [choose_code $map $shares] level phase residual
    puts [format "chosen code: level %d, phase %d, predicted worst residual %.3f (%.2f dB)" \
        $level $phase $residual [expr {-20.0 * log10($residual)}]]

    # Judge both tone powers at the corner's own temperature and supply with that code
    set parameters [concat $board [list level_code $level phase_code $phase]]
    set decks {}
    foreach tones $tone_powers {
        set folder [folder_name judge $tones]
        file mkdir [file join $dir $folder]
        set outputs {}
        foreach case {high_on high_off low_on low_off floor} {
            lappend outputs $folder/if_$case.txt
        }
        lappend decks $folder [mixer_deck "Mauve trimmed two-tone at the corner, $tones dBm" \
            $header $netlist $parameters [tone_runs $folder $tones "" 1]] $outputs
    }
    run_decks $dir $decks

    # Print the trimmed figures of each tone power and the worse reduction
    set worst Inf
    set least_gain Inf
    set most_loss -Inf
    foreach tones $tone_powers {
        set folder [file join $dir [folder_name judge $tones]]
        set text [measure $folder {}]
        foreach line [split $text \n] {
            if {[string match "cancellation *" $line]} {
                puts "trimmed at $tones dBm, $line"
            }
        }
        set figures [parse_figures $text $folder]
        foreach name {im3_reduction_db iip3_low_dbm gain_high_db gain_loss_db} {
            if {![dict exists $figures $name]} {
                fail "$folder: tones.tcl printed no $name"
            }
        }
        set label [expr {abs($tones)}]
        puts [format "im3_reduction_%d_db = %.4f" $label [dict get $figures im3_reduction_db]]
        puts [format "iip3_low_%d_dbm = %.4f" $label [dict get $figures iip3_low_dbm]]
        puts [format "gain_high_%d_db = %.4f" $label [dict get $figures gain_high_db]]
        set worst [expr {min($worst, [dict get $figures im3_reduction_db])}]
        set least_gain [expr {min($least_gain, [dict get $figures gain_high_db])}]
        set most_loss [expr {max($most_loss, [dict get $figures gain_loss_db])}]
    }
    puts [format "im3_reduction_db = %.4f" $worst]
    puts [format "gain_high_db = %.4f" $least_gain]
    puts [format "gain_loss_db = %.4f" $most_loss]
    puts "level_code = $level"
    puts "phase_code = $phase"
}

# Choose the code from a map and a file of shares, as a production test would
# The file holds the share lines of both tone powers' captures, eight in all.
proc choose_from_files {map_path shares_path} {
    set map [read_trim_map $map_path tt]
    set text [read_text_file $shares_path "the shares"]
    set shares {}
    foreach share [parse_shares $text $shares_path 8] {
        lappend shares [lrange $share 2 3]
    }
    lassign [choose_code $map $shares] level phase residual
    puts "level_code = $level"
    puts "phase_code = $phase"
    puts [format "predicted_residual = %.6f" $residual]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-choose"} {
        if {[llength $argv] != 3} {
            fail "usage: trim.tcl -choose MAP SHARES"
        }
        choose_from_files [lindex $argv 1] [lindex $argv 2]
    } elseif {[llength $argv] == 0} {
        main
    } else {
        fail "usage: trim.tcl, or trim.tcl -choose MAP SHARES"
    }
}
