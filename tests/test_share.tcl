# Block-run share post script

variable script benches/share.tcl
variable pi [expr {acos(-1.0)}]

# Write one case in the wrdata layout of share.sp: time, main, time, aux, time, pin
# The auxiliary IM3 is minus the share times the main IM3 at both products, so the
# script must read the share back. Tones sit at 865 and 875 MHz in every column.
proc write_case {path a e_deg {aux_fund 0.03}} {
    variable pi
    set e [expr {$e_deg * $pi / 180.0}]
    set channel [open $path w]
    for {set index 0} {$index <= 50000} {incr index} {
        set time [expr {$index * 5e-12}]
        set fund [expr {cos(2 * $pi * 865e6 * $time + 0.3) + cos(2 * $pi * 875e6 * $time - 0.2)}]
        set im3 [expr {cos(2 * $pi * 855e6 * $time + 1.1) + cos(2 * $pi * 885e6 * $time - 0.7)}]
        set im3_aux [expr {cos(2 * $pi * 855e6 * $time + 1.1 + $e + $pi) + cos(2 * $pi * 885e6 * $time - 0.7 + $e + $pi)}]
        set main [expr {600e-6 * $fund + 1e-6 * $im3}]
        set aux [expr {$aux_fund * 600e-6 * $fund + $a * 1e-6 * $im3_aux}]
        set pin [expr {0.03 * $fund}]
        puts $channel [format "%.8e %.8e %.8e %.8e %.8e %.8e" $time $main $time $aux $time $pin]
    }
    close $channel
}

# Write the four drift and tone-power cases
proc write_cases {dir shares} {
    foreach {case a e} $shares {
        write_case [file join $dir share_$case.txt] $a $e
    }
}

# Known answers
case "share: a 0.8 at +10 deg, drift and tone power known" {
    set dir [scratch_dir]
    # Room 0.8 at +10 deg, corner 0.88 at +10 deg: a perfect room trim leaves 0.1.
    write_cases $dir {corner_26 0.88 10.0 corner_36 1.1 10.0 room_26 0.8 10.0 room_36 1.0 10.0}
    set result [run_script $script -dir $dir]
    expect_figures $result {
        share_a_room_26_855 0.8 share_e_room_26_855 10.0 share_a_room_26_885 0.8 share_e_room_26_885 10.0
        share_a_corner_36_885 1.1 aux_fund_ratio_room_26 0.03 pin_mv_room_26 30.0
        drift_residual 0.1 power_ratio 1.25
    } 0.003
}

case "share: a lagging share reads a negative phase" {
    set dir [scratch_dir]
    write_cases $dir {corner_26 1.2 -20.0 corner_36 1.2 -20.0 room_26 1.2 -20.0 room_36 1.2 -20.0}
    expect_figures [run_script $script -dir $dir] {
        share_a_corner_26_855 1.2 share_e_corner_26_855 -20.0 drift_residual 0.0 power_ratio 1.0
    } 0.003
}

case "share: the larger tone-power ratio is kept, either way" {
    set dir [scratch_dir]
    # -36 dBm below -26 dBm by 1/1.3 reads 1.3, as -36 dBm above by 1.3 would.
    write_cases $dir {corner_26 1.3 0.0 corner_36 1.0 0.0 room_26 1.3 0.0 room_36 1.0 0.0}
    expect_figures [run_script $script -dir $dir] {power_ratio 1.3} 0.003
}

case "share: map multipliers against the nominal code" {
    set dir [scratch_dir]
    write_case [file join $dir map_8_4.txt] 0.7 5.0
    write_case [file join $dir map_0_4.txt] 0.35 2.0
    write_case [file join $dir map_8_6.txt] 0.7 -9.0
    set result [run_script $script -dir $dir -map 1]
    expect_figures $result {map_a_8_4 1.0 map_e_8_4 0.0 map_a_0_4 0.5 map_e_0_4 -3.0 map_a_8_6 1.0 map_e_8_6 -14.0} 0.003
}

# Missing and garbled inputs
case "share: a missing case fails" {
    set dir [scratch_dir]
    write_cases $dir {corner_26 1.0 0.0 corner_36 1.0 0.0 room_26 1.0 0.0}
    expect_failure [run_script $script -dir $dir] {cannot read .*share_room_36.txt}
}

case "share: a garbled line fails" {
    set dir [scratch_dir]
    write_cases $dir {corner_26 1.0 0.0 corner_36 1.0 0.0 room_26 1.0 0.0 room_36 1.0 0.0}
    set channel [open [file join $dir share_room_26.txt] a]
    puts $channel "1e-9 2e-6 1e-9 x 1e-9 0.0"
    close $channel
    expect_failure [run_script $script -dir $dir] {not a finite number}
}

case "share: a map without the nominal code fails" {
    set dir [scratch_dir]
    write_case [file join $dir map_0_3.txt] 0.35 2.0
    expect_failure [run_script $script -dir $dir -map 1] {no run of the nominal code}
}
