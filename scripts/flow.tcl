#!/usr/bin/env tclsh
# Mauve make targets

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config signoff/mauve.toml
set core_config signoff/mauve_core.toml

proc say {text} {
    puts $text
    flush stdout
}

# Exit status of a failed child, 1 where it did not run
proc child_status {result options} {
    set errorcode [dict get $options -errorcode]
    if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
        return [lindex $errorcode 2]
    }
    say "error: $result"
    return 1
}

# Run a command with its output shown, and return its exit status
proc run {args} {
    say "+ [join $args]"
    set status 0
    if {[catch {exec {*}$args >@ stdout 2>@ stderr} result options]} {
        set status [child_status $result $options]
    }
    return $status
}

# Run a command and keep its output too
proc capture {args} {
    say "+ [join $args]"
    set status 0
    set channel [open |[list {*}$args 2>@1] r]
    set text ""
    while {[gets $channel line] >= 0} {
        say $line
        append text $line\n
    }
    if {[catch {close $channel} result options]} {
        set status [child_status $result $options]
    }
    return [list $status $text]
}

proc require_tools {} {
    foreach tool {ngspice tclsh signoff patch magic netgen openvaf gnuplot} {
        if {[auto_execok $tool] eq ""} {
            say "error: $tool is not installed"
            exit 1
        }
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
        say "error: PDK_ROOT does not hold sky130A"
        exit 1
    }
}

# Check the tools and the configuration
proc validate {} {
    require_tools
    foreach file [list signoff/mauve.limits.toml signoff/mauve_core.limits.toml $::config $::core_config] {
        if {[run signoff validate $file]} { exit 1 }
    }
}

# Check the tools and configurations, then draw and extract the core and compile the model
proc build {} {
    validate
    layout
    extract
    model
}

# Compile the Verilog-A model, which the model bench also compiles into its own run folder
proc model {} {
    file mkdir build/model
    if {[run openvaf model/mauve.va -o build/model/mauve.osdi]} {
        say "error: openvaf failed on model/mauve.va"
        exit 1
    }
    if {![file exists build/model/mauve.osdi]} {
        say "error: openvaf wrote no build/model/mauve.osdi"
        exit 1
    }
}

# Print a table of the figures that one bench printed
proc table {bench corner text} {
    set prefix "$bench $corner: "
    foreach line [split $text \n] {
        if {[string first $prefix $line] == 0} {
            say ""
            say [format "%-22s %12s" figure "$corner, extracted"]
            foreach pair [split [string range $line [string length $prefix] end] ,] {
                lassign [split [string trim $pair] =] name value
                say [format "%-22s %12s" $name $value]
            }
            return 1
        }
    }
    return 0
}

# Read the named figures from the figures part of a signoff sim line, in order
# Exits on a figure that the line does not hold.
proc sim_figures {figures names line} {
    set values {}
    foreach name $names {
        if {![regexp "(?:^|, )$name=(\[-0-9.e+\]+)" $figures -> value]} {
            say "error: no $name in: $line"
            exit 1
        }
        lappend values $value
    }
    return $values
}

# Set up a sweep's folder, corners and jobs, which CORNERS and JOBS may override
# Returns the corners and the jobs.
proc sweep_setup {folder} {
    set corners {tt ss_cold ff_hot cross_ss cross_ff}
    if {[info exists ::env(CORNERS)]} {
        set corners $::env(CORNERS)
    }
    set jobs 6
    if {[info exists ::env(JOBS)]} {
        set jobs $::env(JOBS)
    }
    require_tools
    file delete -force $folder
    file mkdir $folder
    return [list $corners $jobs]
}

# Write the configuration without its rows that set parameters of their own (tones,
# board parts), so that a run holds the nominal conditions alone, and return its path
proc config_without_parameter_rows {path} {
    set channel [open $::config r]
    set text [read $channel]
    close $channel
    set blocks [split [string map [list "\n\[\[" \x01] $text] \x01]
    set kept [list [lindex $blocks 0]]
    foreach block [lrange $blocks 1 end] {
        if {[string match "spec\]\]*" $block] && [regexp -line {^at\s*=} $block]} {
            continue
        }
        lappend kept $block
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# written by scripts/flow.tcl from $::config, without its rows that set their own parameters"
    puts -nonewline $channel [join $kept "\n\[\["]
    close $channel
    if {[run signoff validate $path]} {
        say "error: signoff does not accept $path"
        exit 1
    }
    return $path
}

# Draw and extract the core first, because the two-tone run simulates its extraction
proc main {} {
    require_tools
    layout
    extract
    set nominal [config_without_parameter_rows build/main/nominal.toml]
    lassign [capture signoff sim $nominal twotone --corner tt --samples 0] status text
    if {$status || ![table twotone tt $text]} {
        say "error: the two-tone run printed no figures"
        exit 1
    }
}

proc minutes {seconds} {
    return [format "%.1f min" [expr {$seconds / 60.0}]]
}

# Measurement tests and the whole sign-off, timed by phase
# Take a check's time from its summary line in a sign-off run's output
proc check_seconds {text check} {
    foreach line [split $text \n] {
        if {[regexp "^\\S+\\s+$check\\s.*, (\[0-9.\]+) s\$" $line -> seconds]} {
            return $seconds
        }
    }
    return ""
}

proc phase {name seconds} {
    if {$seconds eq ""} {
        say [format "  %-30s %s" $name "not reported by signoff"]
    } else {
        say [format "  %-30s %s" $name [minutes $seconds]]
    }
}

# Measurement tests and both sign-off runs, timed by phase
proc test {} {
    set start [clock seconds]
    validate
    set validated [clock seconds]
    layout
    extract
    model
    set built [clock seconds]

    if {[run tclsh tests/run.tcl]} {
        say "error: measurement tests failed"
        exit 1
    }
    set tested [clock seconds]

    say "+ cat signoff/pending"
    say [string trimright [read [set channel [open signoff/pending]]]][close $channel]
    lassign [capture signoff run $::core_config] core_status core_text
    set core_signed [clock seconds]
    lassign [capture signoff run $::config] status text
    set signed [clock seconds]

    say ""
    say "CI time by phase"
    phase "build (validate)" [expr {$validated - $start}]
    phase "layout, extraction, model" [expr {$built - $validated}]
    phase tests [expr {$tested - $built}]
    phase "core: drc" [check_seconds $core_text drc]
    phase "core: lvs" [check_seconds $core_text lvs]
    phase "core: pex" [check_seconds $core_text pex]
    phase "core: rows" [check_seconds $core_text spec]
    phase "core: faults" [check_seconds $core_text faults]
    phase "core sign-off in all" [expr {$core_signed - $tested}]
    phase "mixer: rows" [check_seconds $text spec]
    phase "mixer: faults" [check_seconds $text faults]
    phase "mixer sign-off in all" [expr {$signed - $core_signed}]
    phase total [expr {$signed - $start}]
    if {$core_status} { exit $core_status }
    if {$status} { exit $status }
}

# Draw the core in batch Magic and check what it wrote
proc layout {} {
    if {[auto_execok magic] eq ""} {
        say "error: magic is not installed"
        exit 1
    }
    if {![info exists ::env(PDK_ROOT)]} {
        say "error: PDK_ROOT is not set"
        exit 1
    }
    set rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    set built {build/layout/mauve_core.gds build/layout/mauve_core.mag}
    file delete {*}$built
    if {[run magic -dnull -noconsole -rcfile $rcfile layout/mauve_core.tcl]} {
        say "error: magic failed on layout/mauve_core.tcl"
        exit 1
    }
    foreach path $built {
        if {![file exists $path] || [file size $path] == 0} {
            say "error: $path was not written"
            exit 1
        }
        say "wrote $path"
    }
}

# Render the built layout for the documentation
proc layout_png {} {
    if {![info exists ::env(PYTHON_EXE)]} {
        say "error: PYTHON_EXE is not set"
        exit 1
    }
    if {[run $::env(PYTHON_EXE) scripts/layout_png.py build/layout/mauve_core.gds doc/mauve_core_layout.png]} {
        exit 1
    }
}

# Extract the drawn core and merge its transistor fingers
proc extract {} {
    set extracted build/extracted/mauve_core.spice
    set merged build/extracted/mauve_core_merged.spice
    file delete $extracted $merged

    # Extract through a configuration without the merged netlist, which does not exist yet
    set config build/extract/mauve_core.toml
    file mkdir [file dirname $config]
    set channel [open $::core_config r]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {[string match {\[\[bench\]\]*} $line] || [string match {\[\[fault\]\]*} $line]} break
        if {![string match {extracted =*} $line]} {
            lappend kept $line
        }
    }
    set channel [open $config w]
    puts $channel "# written by scripts/flow.tcl from $::core_config, without its merged netlist, benches and faults"
    puts $channel [join $kept \n]
    close $channel
    if {[run signoff extract $config mauve_core]} {
        say "error: signoff extract failed on the core"
        exit 1
    }
    if {[run tclsh scripts/merge_fingers.tcl $extracted $merged]} {
        say "error: the fingers of $extracted could not be merged"
        exit 1
    }
    foreach path [list $extracted $merged] {
        if {![file exists $path] || [file size $path] == 0} {
            say "error: $path was not written"
            exit 1
        }
    }
}

switch -- [lindex $argv 0] {
    layout { layout }
    extract { extract }
    layout-png { layout_png }
    model { model }
    records { build; source [file join $root scripts records.tcl] }
    records-gather { set gather_only 1; source [file join $root scripts records.tcl] }
    plots { if {[run tclsh scripts/plots.tcl]} { exit 1 } }
    build { build }
    main { main }
    test { test }
    convergence { build; source [file join $root scripts convergence.tcl] }
    crossings { build; source [file join $root scripts crossings.tcl] }
    board-sweep { build; source [file join $root scripts board_sweep.tcl] }
    trim-sweep { build; source [file join $root scripts trim_sweep.tcl] }
    trim-corners { build; source [file join $root scripts trim_corners.tcl] }
    trim-map { source [file join $root scripts trim_map.tcl] }
    trim-power { build; source [file join $root scripts trim_power.tcl] }
    trim-map-gather { set gather_only 1; source [file join $root scripts trim_map.tcl] }
    default {
        say "usage: flow.tcl build|main|test|convergence|crossings|board-sweep|trim-sweep|trim-corners|trim-map|trim-power|trim-map-gather|layout|extract|layout-png|model|records|records-gather|plots"
        exit 2
    }
}
