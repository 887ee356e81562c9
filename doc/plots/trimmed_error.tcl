set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib model.tcl]
cd $root

proc fail {message} {
    puts stderr "trimmed_error: $message"
    exit 1
}

proc read_text {file} {
    if {![file exists $file]} {
        fail "no $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {typical slow fast}} {
    fail "usage: tclsh doc/plots/trimmed_error.tcl typical|slow|fast"
}
set corner [lindex $argv 0]
set work [file join build plots $corner]
file delete -force $work
file mkdir $work

# COMMIT
if {[catch {exec git rev-parse --short=7 HEAD} commit]} {
    fail "not a git clone, so the run cannot name its commit"
}
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}

# MODEL BENCH
# Its own run folder keeps other runs of the model bench in this checkout from overwriting it.
set command [list signoff sim signoff/artsig.toml model --corner $corner --samples 0 -j 1 \
    --out [file join $work signoff]]
set status [catch {exec {*}$command 2>@1} printed]
set channel [open [file join $work signoff.txt] w]
puts $channel $printed
close $channel
if {$status} {
    fail "'[join $command]' failed:\n$printed"
}
set bench [file join $work signoff spec model $corner]

# TRIM WORDS
# The bench derives them at 3.3 V and 27 C on the corner's process, as the tester does, and
# they are then held at the corner's own supply and temperature.
if {![regexp -line {^trim words: offset (-?\d+), gain (\d+) } [read_text [file join $bench command.log]] \
        -> offset_word gain_word]} {
    fail "no trim words in [file join $bench command.log]"
}

# NETLISTS
set extracted [regexp -all -inline -line {^\* (\S+), extracted by the project$} [read_text [file join $bench cells.spice]]]
set extracted [join [lmap {line cell} $extracted {set cell}] ", "]
if {![regexp -line {Schematic of (.+); runs in } $printed -> schematics]} {
    set schematics none
}
if {$extracted eq ""} {
    set extracted none
}

# TRIMMED CONVERSIONS
# Every 1 mV over the input range, back to back, each with its own draw of the model's noise
set inputs {}
for {set step 0} {$step <= 1300} {incr step} {
    lappend inputs [format %.3f [expr {0.2 + 0.001 * $step}]]
}
if {[catch {
    set parameters [model::read_params [file join $bench parameters.txt]]
    model::convert $parameters $inputs -offset $offset_word -gain $gain_word -dir [file join $work conversions]
} conversions]} {
    fail $conversions
}

# TABLE
set rows {}
set worst 0.0
set worst_vin [lindex $inputs 0]
foreach conversion $conversions {
    set vin [dict get $conversion vin]
    set code [dict get $conversion result]
    set error_mv [measure::error_mv $code $vin]
    if {abs($error_mv) > abs($worst)} {
        set worst $error_mv
        set worst_vin $vin
    }
    lappend rows [format "%.3f %6d %11.3f %8.4f" $vin $code [measure::ideal_code $vin] $error_mv]
}
set summary [format "%s: trim words offset %d, gain %d; worst trimmed error %+.3f mV at %.3f V, noise seed %d" \
    $corner $offset_word $gain_word $worst $worst_vin [dict get $parameters seed]]
set header [list \
    "# [join [lrange $command 0 7]] on commit $commit" \
    "# extracted: $extracted; schematics: $schematics" \
    "# $summary" \
    "# vin_v code ideal_code error_mv"]
set channel [open [file join $work trimmed_error.txt] w]
puts $channel [join [concat $header $rows] \n]
close $channel
puts $summary
