# Noise bench on the schematic

# The sign-off run simulates the extracted core, whose devices are renumbered, so the
# per-resistor check of the noise bench only runs here.
case "noise bench: every core resistor of the schematic makes noise" {
    set out [scratch_dir]
    set code [catch {exec signoff sim signoff/mauve.toml noise --corner tt --schematic --samples 0 --out $out 2>@1} output]
    expect {$code == 0} "signoff sim failed\n$output"
    set logs [glob -nocomplain [file join $out spec noise * post.log]]
    expect {[llength $logs] == 1} "expected one post log, found [llength $logs]\n$output"
    set channel [open [lindex $logs 0] r]
    set log [read $channel]
    close $channel
    expect {[regexp -line {^every poly resistor of the core makes noise \((\d+) resistors\)$} $log -> count]} \
        "no per-resistor check line\n$log"
    expect {$count >= 20} "only $count core resistors were checked\n$log"
    expect {[regexp -line {^\s+[0-9.]+  main pair$} $log]} "no main pair share\n$log"
}
