# Mauve datasheet table

# Usage: tclsh scripts/datasheet_table.tcl VALUES_CSV RUN_NAME ?DATASHEET?
# Rewrites the table of the datasheet (doc/datasheet.rst) between its two marker
# comments from the values.csv of a sign-off run.

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]
source [file join [file dirname [file normalize [info script]]] datasheet_markers.tcl]

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: tclsh scripts/datasheet_table.tcl VALUES_CSV RUN_NAME ?DATASHEET?"
}
lassign $argv values_path run_name path
if {$path eq ""} {
    set path doc/datasheet.rst
}

# Rows in datasheet order: row, figure, conditions, unit, view, digits
set rows {
    gain_high               "Conversion gain, high range"       "-26 dBm per tone, RANGE 1"           dB   extracted 2
    function_range          "Range step, high minus low"        "-26 dBm per tone"                    dB   extracted 2
    iip3_low                "Input IP3, low range"              "865 and 875 MHz, -26 dBm per tone"   dBm  extracted 1
    im3_reduction           "IM3 reduction, AUX_EN 1 against 0" "worse sideband and range"            dB   extracted 2
    im3_reduction_mismatch  "IM3 reduction, mismatch"           "8 seeds at tt"                       dB   extracted 2
    im3_reduction_small_typ "IM3 reduction, small signal"       "-36 dBm per tone"                    dB   extracted 2
    im3_reduction_slow_hot  "IM3 reduction, ss at 85 C"         "1.7 V, resistors and capacitors high" dB  extracted 2
    im3_reduction_slow_high_supply "IM3 reduction, ss at 1.9 V" "-40 C, resistors and capacitors low" dB   extracted 2
    trim_reduction_typ      "Trimmed IM3 reduction"             "-26 dBm per tone, nominal board, tt" dB   extracted 2
    trim_reduction          "Trimmed IM3 reduction, both powers" "worse of -26 and -36 dBm, nominal board, tt" dB extracted 2
    trim_gain_high          "Conversion gain, high range, trimmed" "-26 and -36 dBm, nominal board, tt" dB extracted 2
    trim_gain_loss          "Gain loss, trimmed"                "worse range and tone power, tt"      dB   extracted 2
    gain_loss               "Gain loss from the auxiliary path" "worse range, tt"                     dB   extracted 2
    nf_ssb                  "SSB noise figure, estimate"        "high range, 85 C, .noise, LO frozen" dB   extracted 2
    power                   "Supply power"                      "tt, LO running"                      mW   extracted 2
    aux_share               "Auxiliary share of supply current" "AUX_EN 1 against 0"                  %    extracted 2
    input_passive           "Least input resistance"            "through the board match, 10 MHz to 10 GHz" ohm extracted 2
    input_passive_lossless  "Least input resistance, lossless board" "every board part at Q 1000"     ohm  extracted 2
    if_level                "VDD minus IF common mode"          "AUX_EN 1, low range"                 V    extracted 4
    if_level_aux_off        "VDD minus IF common mode"          "AUX_EN 0, high range"                V    extracted 4
    if_range_cm_step        "IF common mode, low minus high range" ""                                 V    extracted 6
    sum_headroom            "Least SUM above DEG at LO edges"   ""                                    V    extracted 3
    p1db_delta              "Input P1dB, path on against off"   "magnitude"                           dB   extracted 2
    model_agreement         "Model against transistors, IM3 reduction" "worse range against worse range, tt" dB model 2
    model_reduction_typ     "IM3 reduction of the model"        "870 MHz, tt"                         dB   model     2
}

# Read the run's values
set lines [split [string trim [read_text_file $values_path]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values_path does not start with the values header"
}
set values [dict create]
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        fail "$values_path: cannot read '$line'"
    }
    lassign $fields row where value unit
    if {![string is double -strict $value]} {
        fail "$values_path: '$value' of row $row is not a number"
    }
    dict lappend values $row $value
}

# Write one line per row: least, value at tt where one stands alone, largest
set table {}
lappend table "[string repeat = 44]  [string repeat = 44]  [string repeat = 9]  [string repeat = 9]  [string repeat = 9]  ====  =========  ======"
lappend table [format "%-44s  %-44s  %-9s  %-9s  %-9s  %-4s  %-9s  %s" Figure Conditions Min Typ Max Unit View Run]
lappend table [lindex $table 0]
foreach {row figure conditions unit view digits} $rows {
    if {![dict exists $values $row]} {
        fail "the run has no value of row $row"
    }
    set list [lsort -real [dict get $values $row]]
    set low [format %.${digits}f [lindex $list 0]]
    set high [format %.${digits}f [lindex $list end]]
    # Give a typical value only where one run stands alone at tt
    set typicals {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] name where value
        if {$name eq $row && [regexp {^tt( \S+=\S+)*$} $where]} {
            lappend typicals [format %.${digits}f $value]
        }
    }
    set typical ""
    if {[llength $typicals] == 1} {
        set typical [lindex $typicals 0]
    }
    # A row held at tt alone gives its typical only; one held at one other condition gives
    # its value as least and largest
    if {[llength $list] == 1 && $typical ne ""} {
        set low ""
        set high ""
    }
    lappend table [format "%-44s  %-44s  %-9s  %-9s  %-9s  %-4s  %-9s  %s" \
        $figure $conditions $low $typical $high $unit $view $run_name]
}
lappend table [lindex $table 0]

# Put the table between the markers
replace_between_markers $path ".. figures table: generated by scripts/datasheet_table.tcl, do not edit" \
    ".. end of the figures table" $table
puts "wrote [expr {[llength $rows] / 6}] rows into $path from $values_path"
