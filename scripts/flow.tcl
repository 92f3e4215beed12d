#!/usr/bin/env tclsh
package require Tcl 8.6

if {[llength $argv] != 4} {
    puts stderr "usage: flow.tcl FLOW_HOME DESIGN_CONFIG WORK_HOME CORES"
    exit 2
}
lassign $argv flow_home config work_home cores

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![file isfile $flow_home/Makefile]} {fail "no stock flow at $flow_home"}
if {[auto_execok openroad] eq ""} {fail "openroad is not on the PATH"}
if {[auto_execok yosys] eq ""} {fail "yosys is not on the PATH"}

# FRESH RUN
# The stock flow rebuilds only what is older than its inputs, so every run
# starts from an empty folder to keep no result of an earlier configuration.
file delete -force $work_home
file mkdir $work_home
set log $work_home/flow.log

# The project's own make variables must not reach the stock flow's make.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# STOCK FLOW
set start [clock milliseconds]
set status [catch {
    exec -ignorestderr make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work_home \
        NUM_CORES=$cores >& $log
} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} {fail "the stock flow failed after $seconds s, see $log"}

# RESULTS
set results $work_home/results/ihp-sg13g2/lna_seq/base
foreach name {6_final.odb 6_final.v 6_final.spef 6_final.sdc 6_final.gds} {
    if {![file isfile $results/$name]} {fail "the stock flow wrote no $name, see $log"}
}

set channel [open $work_home/flow_time.txt w]
puts $channel "wall_seconds = $seconds"
close $channel
puts "flow: lna_seq routed in $seconds s, results in $results"
