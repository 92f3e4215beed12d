#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set run_dir build/logic
if {[info exists env(SIGNOFF_DIR)]} {set run_dir $env(SIGNOFF_DIR)}
file mkdir $run_dir

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Runs a tool into a log, and fails on a non-zero exit.
proc run {log args} {
    if {[catch {exec -ignorestderr {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed, see $log: [lindex [split $message \n] 0]"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {text name log} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {fail "no $name in $log"}
    return $value
}

# BENCHES
set rtl rtl/lna_seq.sv
set benches {
    bench {tb/wake_model.sv tb/lna_seq_tb.sv}
    reset {tb/lna_seq_reset_tb.sv}
}

foreach {name sources} $benches {
    set image $run_dir/$name.vvp
    file delete $image
    run $run_dir/$name.compile.log iverilog -g2012 -Wall -Wno-timescale -o $image $rtl {*}$sources
    set output($name) [run $run_dir/$name.log vvp -n $image]
}

# FIGURES
set checks [figure $output(bench) checks $run_dir/bench.log]
set failures [figure $output(bench) failures $run_dir/bench.log]
set samples [figure $output(reset) reset_samples $run_dir/reset.log]
set unknown [figure $output(reset) reset_unknown_outputs $run_dir/reset.log]
if {$checks == 0 || $samples == 0} {fail "a bench ran no checks"}

puts "checks = $checks"
puts "failures = $failures"
puts "reset_samples = $samples"
puts "reset_unknown_outputs = $unknown"
