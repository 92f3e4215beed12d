# DEVICE SIZES (total width and length in um, fingers and optionally the fingers drawn;
# resistor and capacitor width and length)
set size {
    MN1 {nmos 1 2 1}
    MN2 {nmos 8 0.25 1}
    MN3 {nmos 10 2 10}
    MN4 {nmos 80 0.25 10}
    MN5 {nmos 10 0.13 10}
    MN6 {nmos 1 0.13 1}
    MNB {nmos 24 0.5 12}
    MNBS {nmos 4 0.13 2}
    MND {nmos 8 0.5 4}
    MNE {nmos 30 2 1 4}     ;# one finger of 30 um drawn as four, which lvs merges
    MNU1 {nmos 1 0.13 1}
    MNU2 {nmos 1 0.13 1}
    MNU3 {nmos 1 0.13 1}
    MNR1 {nmos 0.5 0.13 1}
    MNR2 {nmos 0.5 0.13 1}
    MNR3 {nmos 0.5 0.13 1}
    MNR4 {nmos 4 0.13 2}
    MNR5 {nmos 4 0.13 2}
    MNR6 {nmos 4 0.13 2}
    MNS4 {nmos 48 0.13 16}
    MNS6 {nmos 48 0.13 16}
    MP2 {pmos 240 1 20}
    MP4 {pmos 172.9 1 14}
    MP6 {pmos 256 1 20}
    MP8 {pmos 239.4 1 20}
    MPB {pmos 640 0.5 50}
    MPBS {pmos 10 0.13 2}
    MPF4 {pmos 533.4 0.5 42}
    MPS4 {pmos 20 0.13 4}
    MPF6 {pmos 624 0.5 48}
    MPS6 {pmos 20 0.13 4}
    MPF8 {pmos 390 0.5 30}
    MPU {pmos 2 0.13 1}
    MPR1 {pmos 1 0.13 1}
    MPR2 {pmos 1 0.13 1}
    MPR3 {pmos 1 0.13 1}
    MPR4 {pmos 8 0.13 2}
    MPR5 {pmos 8 0.13 2}
    MPR6 {pmos 8 0.13 2}
    MR1 {nmos 2 0.13 1}
    MR2 {nmos 4 0.13 2}
    MR3 {nmos 6 0.13 3}
    MRF1 {nmos 10 0.13 5}
    MRF2 {nmos 16 0.13 8}
    M1 {nmos 48 0.13 24}
    M2 {nmos 192 0.13 96}
    M3 {nmos 48 0.13 24}
    R1 {rppd 6.665 3.6}
    RF1 {rppd 33.325 3.6}
    XCK {cmim 17 17}
}
lassign [lrange [dict get $size R1] 1 2] r1_width r1_length

# SPACINGS
set bus_gap 0.9         ;# diffusion edge to bus
set row_gap 0.6         ;# bus to bus between rows
set device_gap 2.0      ;# stripe to stripe between devices in a row
set bus 0.38
set rf_bus 0.5
set pad_offset 0.2      ;# via pad centre past the poly contact, clear of stripe ends
set pad_gap 3.2         ;# stripe to stripe past a gate via pad
set rail_gap 0.6        ;# bus to supply rail
set pitch_m3 0.6        ;# riser to riser in a channel
set pitch_m4 0.7        ;# track to track in a channel
set ring_left -3.6      ;# substrate ring centre on the left
set west [expr {$ring_left - 0.2}]

# HELPERS
source layout/draw.tcl

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# metal 3 between two metal 2 points
proc link {x y1 y2} {
    via 2 $x $y1
    via 2 $x $y2
    vwire m3 $x $y1 $y2 0.3
}

# metal 3 down from a metal 2 point, optionally onto a metal 4 track
proc drop {x y1 y2 {track ""}} {
    via 2 $x $y2
    vwire m3 $x $y1 $y2 0.3
    if {$track ne ""} {
        via 3 $x $track
    }
}

# DEVICES
# A device is drawn once per cell by the kit generator and placed with its
# stripe 0 at x0 and its diffusion centred on yc.
proc finger_cell {name kind finger_width length fingers side extra} {
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return
    }
    load $name
    box values 0 0 0 0
    set params [list w $finger_width l $length nf $fingers guard 0 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] \
        viagate 0 conn_gates 0 doports 0]
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] $params $extra]
}

# the size with the drawn finger count in place of the schematic's
proc drawn {key} {
    lassign [dict get $::size $key] kind total length nf fingers
    if {$fingers ne ""} {
        set nf $fingers
    }
    return [list $kind $total $length $nf]
}

proc device {key x0 yc side {fingers ""} {cell ""} {extra {}}} {
    global size dev
    lassign [drawn $key] kind total length nf
    set finger_width [expr {double($total) / $nf}]
    if {$fingers ne ""} {
        set nf $fingers
    }
    if {$cell eq ""} {
        set cell lna_core_[string tolower $key]
    }
    finger_cell $cell $kind $finger_width $length $nf $side $extra
    load lna_core

    # the generator centres the bounding box, poly contact included
    set top_reach [expr {$side eq "top" ? 0.37 : 0.18}]
    set bottom_reach [expr {$side eq "bottom" ? 0.37 : 0.18}]
    set shift [expr {($bottom_reach - $top_reach) / 2.0}]
    set pitch [expr {$length + 0.38}]
    set xc [snap [expr {$x0 + $nf * $pitch / 2.0}]]
    set yo [snap [expr {$yc - $shift}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${xc}um ${yo}um
    set dev($key) [dict create x0 $x0 pitch $pitch nf $nf w $finger_width l $length yc $yc]
}

proc param {key name} {
    return [dict get $::dev($key) $name]
}

proc stripe {key index} {
    return [expr {[param $key x0] + $index * [param $key pitch]}]
}

proc gate {key index} {
    return [expr {[param $key x0] + ($index + 0.5) * [param $key pitch]}]
}

proc right_end {key} {
    return [stripe $key [param $key nf]]
}

proc edge {key side} {
    set half [expr {[param $key w] / 2.0}]
    if {$side eq "top"} {
        return [expr {[param $key yc] + $half}]
    }
    return [expr {[param $key yc] - $half}]
}

proc poly_contact {key side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [expr {[edge $key $side] + $sign * 0.22}]
}

proc bus_span {key side width} {
    global bus_gap
    set sign [expr {$side eq "top" ? 1 : -1}]
    set inner [expr {[edge $key $side] + $sign * $bus_gap}]
    return [list $inner [expr {$inner + $sign * $width}]]
}

# Stripes of one parity run to a bus, which spans them unless told otherwise.
proc comb {key parity side span {x1 ""} {x2 ""}} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set start [expr {[edge $key $side] - $sign * 0.5}]
    set far [tcl::mathfunc::[expr {$side eq "top" ? "max" : "min"}] {*}$span]
    set first ""
    for {set index $parity} {$index <= [param $key nf]} {incr index 2} {
        set x [stripe $key $index]
        vwire m2 $x $start $far 0.2
        if {$first eq ""} {
            set first $x
        }
        set last $x
    }
    if {$x1 eq ""} {
        set x1 [expr {$first - 0.1}]
    }
    if {$x2 eq ""} {
        set x2 [expr {$last + 0.1}]
    }
    rect m2 $x1 [lindex $span 0] $x2 [lindex $span 1]
}

proc pad_half {key} {
    return [expr {max(0.16, [param $key l] - 0.14) / 2.0 + 0.05}]
}

proc strap {key side x1 x2} {
    set y [poly_contact $key $side]
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# full strap over a device's own gates
proc gate_strap {key side {x1 ""} {x2 ""}} {
    if {$x1 eq ""} {
        set x1 [expr {[gate $key 0] - [pad_half $key]}]
    }
    if {$x2 eq ""} {
        set x2 [expr {[gate $key [expr {[param $key nf] - 1}]] + [pad_half $key]}]
    }
    strap $key $side $x1 $x2
}

proc strap_via {key side x top} {
    global pad_offset
    set sign [expr {$side eq "top" ? 1 : -1}]
    set contact [poly_contact $key $side]
    set y [expr {$contact + $sign * $pad_offset}]
    rect m1 [expr {$x - 0.155}] $contact [expr {$x + 0.155}] [expr {$y + $sign * 0.11}]
    stack $x $y 1 $top
    if {$top > 2} {
        # landing pad for metal 2 area (M2.d)
        rect m2 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
    }
    return $y
}

proc mid {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# nearest stripe of one parity to x
proc stripe_near {key parity x} {
    set index [expr {round(($x - [param $key x0]) / [param $key pitch])}]
    if {($index - $parity) % 2} {
        incr index
    }
    return [stripe $key $index]
}

# TAPS
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "ptap"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    # horizontal strips stop their contacts short of crossing strips (Cnt.b)
    set inset [expr {$x2 - $x1 > $y2 - $y1 ? 0.62 : 0.12}]
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + 0.12}] [expr {$x2 - $inset}] [expr {$y2 - 0.12}]
    rect m1 $x1 $y1 $x2 $y2
}

proc ring {kind x1 y1 x2 y2} {
    tap $kind [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y1 + 0.2}]
    tap $kind [expr {$x1 - 0.2}] [expr {$y2 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    tap $kind [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}]
    tap $kind [expr {$x2 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}

# ROWS AND CHANNELS
# A row entry is {key drain source gate} for a MOS, {key top bottom} for a
# resistor, or a number that widens the gap before the next entry. Sources
# on the row's supply comb straight onto its rail. Every other terminal gets
# a metal 3 riser into its channel, where each net has a metal 4 track that
# ends on a spine (a metal 3 column), a port or its other risers.
# Devices with gate vbp strap it out to the vbp column, so they must be the
# last in their row.
proc opposite {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

proc term {channel id net lo hi} {
    lappend ::terms($channel) [list $id $net $lo $hi]
}

proc plan_row {name channel supply rail_side channel_side entries} {
    global size plan device_gap pad_gap
    set x 0.0
    set items {}
    foreach entry $entries {
        if {[string is double -strict $entry]} {
            set x [expr {$x + $entry}]
            continue
        }
        set key [lindex $entry 0]
        lassign [drawn $key] kind width length nf
        if {$kind eq "rppd"} {
            lassign $entry key top bottom
            set lo [expr {$x + 0.3}]
            set hi [expr {$x + $width - 0.3}]
            term $channel $key.top $top $lo $hi
            term $channel $key.bottom $bottom $lo $hi
            lappend items [list $key $x]
            set extent [expr {$x + $width}]
            set x [expr {$extent + $device_gap}]
            continue
        }
        lassign $entry key drain source gate
        if {[info exists strapped] && $gate ne "vbp"} {
            error "$name: $key sits under the vbp strap of $strapped"
        }
        if {$gate eq "vbp"} {
            set strapped $key
        }
        if {$source eq $supply} {
            set drain_side [opposite $rail_side]
        } else {
            set drain_side $channel_side
        }
        set pitch [expr {$length + 0.38}]
        set last_drain [expr {$nf % 2 ? $nf : $nf - 1}]
        set last_source [expr {$nf % 2 ? $nf - 1 : $nf}]
        term $channel $key.drain $drain [expr {$x - 0.6}] [expr {$x + $last_drain * $pitch}]
        if {$source ne $supply} {
            term $channel $key.source $source [expr {$x - 0.6}] [expr {$x + $last_source * $pitch}]
        }
        lappend items [list $key $x $source $gate $drain_side]
        set right [expr {$x + $nf * $pitch}]
        if {$gate eq "vbp"} {
            set extent $right
            set x [expr {$right + $device_gap}]
        } else {
            set extent [expr {$right + $pad_gap - 1.6}]
            term $channel $key.gate $gate [expr {$right + 0.7}] $extent
            set x [expr {$right + $pad_gap}]
        }
    }
    set plan($name) [list $supply $items $extent]
}

# furthest reach of a row's buses and resistor ends from its centre line
proc row_reach {name} {
    global size plan bus_gap bus
    set reach 0.0
    foreach item [lindex $plan($name) 1] {
        lassign [drawn [lindex $item 0]] kind width length nf
        if {$kind eq "rppd"} {
            set reach [expr {max($reach, $length / 2.0 + 0.45)}]
        } else {
            set reach [expr {max($reach, $width / 2.0 / $nf + $bus_gap + $bus)}]
        }
    }
    return $reach
}

proc resistor {key x y} {
    lassign [dict get $::size $key] kind width length
    set cell lna_core_[string tolower $key]
    load $cell
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
        [list w $width l $length bar 0 guard 0 doports 0]]
    load lna_core
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

proc draw_row {name yc rail_span} {
    global plan size bus vbp_x term_y
    lassign $plan($name) supply items
    foreach item $items {
        set key [lindex $item 0]
        lassign [dict get $size $key] kind width length
        if {$kind eq "rppd"} {
            resistor $key [expr {[lindex $item 1] + $width / 2.0}] $yc
            set end [expr {$length / 2.0 + 0.24}]
            set term_y($key.top) [expr {$yc + $end}]
            set term_y($key.bottom) [expr {$yc - $end}]
            continue
        }
        lassign $item key x0 source gate side
        device $key $x0 $yc $side
        set span [bus_span $key $side $bus]
        comb $key 1 $side $span [expr {[stripe $key 0] - 0.7}]
        set term_y($key.drain) [mid $span]
        if {$source eq $supply} {
            comb $key 0 [opposite $side] $rail_span
        } else {
            set span [bus_span $key [opposite $side] $bus]
            comb $key 0 [opposite $side] $span [expr {[stripe $key 0] - 0.7}]
            set term_y($key.source) [mid $span]
        }
        if {$gate eq "vbp"} {
            gate_strap $key $side "" $vbp_x
            strap_via $key $side $vbp_x 3
        } else {
            set pad [lindex $::riser($key.gate) 0]
            gate_strap $key $side "" $pad
            set term_y($key.gate) [strap_via $key $side $pad 3]
        }
    }
}

# Risers take the lowest free x in their range, fixed ones first; one that
# can reach its net's spine sits on it. Tracks are packed left edge first.
proc plan_channel {channel} {
    global terms spine port reach pitch_m3 pitch_m4 riser track tracks west
    set taken {}
    set owners {}
    foreach net [array names spine] {
        lappend taken $spine($net)
        lappend owners $spine($net) "the $net spine"
    }
    set fixed {}
    set free {}
    foreach item $terms($channel) {
        lassign $item id net lo hi
        if {[info exists spine($net)] && $spine($net) >= $lo - 1e-6 && $spine($net) <= $hi + 1e-6} {
            set riser($id) [list $spine($net) spine]
        } elseif {$hi - $lo < 1e-6} {
            lappend fixed $item
        } else {
            lappend free $item
        }
    }
    foreach item [concat $fixed [lsort -real -index 3 $free]] {
        lassign $item id net lo hi
        set x $lo
        set moved 1
        while {$moved} {
            set moved 0
            foreach other $taken {
                if {abs($x - $other) < $pitch_m3 - 1e-6} {
                    set x [expr {$other + $pitch_m3}]
                    set moved 1
                }
            }
        }
        if {$x > $hi + 1e-6} {
            set near {}
            foreach {other owner} $owners {
                if {$other > $lo - 1.0 && $other < $hi + 1.0} {
                    lappend near "$owner at $other"
                }
            }
            error "$channel: no room for the riser of $id ($net) between $lo and $hi, near [join $near {, }]"
        }
        lappend taken $x
        lappend owners $x $id
        set riser($id) [list $x riser]
    }

    array unset points
    foreach item $terms($channel) {
        lassign $item id net
        lassign $riser($id) x kind
        if {$kind eq "riser"} {
            lappend points($net) $x
        }
    }
    set spans {}
    foreach net [array names points] {
        set xs $points($net)
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
        }
        if {[info exists port($net)]} {
            lappend xs $west
        }
        if {[info exists reach($channel,$net)]} {
            lappend xs {*}$reach($channel,$net)
        }
        if {[llength [lsort -unique -real $xs]] < 2} {
            error "$channel: $net has one terminal and nowhere to go"
        }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    foreach item [lsort -real -index 1 $spans] {
        lassign $item net lo hi
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $lo - 0.3 - $pitch_m4} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $hi
        } else {
            lset ends $index $hi
        }
        set track($channel,$net) [list $index $lo $hi]
    }
    set tracks($channel) [llength $ends]
}

proc track_y {channel net} {
    global track channel_bottom pitch_m4
    return [expr {$channel_bottom($channel) + ([lindex $track($channel,$net) 0] + 0.5) * $pitch_m4}]
}

proc draw_channel {channel} {
    global terms riser term_y track spine spine_y port west
    foreach item $terms($channel) {
        lassign $item id net
        lassign $riser($id) x kind
        set y $term_y($id)
        via 2 $x $y
        if {$kind eq "riser"} {
            set level [track_y $channel $net]
            vwire m3 $x $y $level 0.3
            via 3 $x $level
        }
    }
    foreach name [array names track $channel,*] {
        set net [lindex [split $name ,] 1]
        lassign $track($name) index lo hi
        set y [track_y $channel $net]
        hwire m4 $y [expr {$lo - 0.15}] [expr {$hi + 0.15}] 0.3
        if {[info exists spine($net)]} {
            via 3 $spine($net) $y
            lappend spine_y($net) $y
        }
        if {[info exists port($net)]} {
            pin $net m4 $west [expr {$y - 0.15}] [expr {$west + 0.5}] [expr {$y + 0.15}]
        }
    }
}

proc rail {kind y x1 x2 metal_x1 metal_x2} {
    tap $kind $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect m2 $metal_x1 [expr {$y - 0.2}] $metal_x2 [expr {$y + 0.2}]
    rect via1 [expr {$metal_x1 + 0.3}] [expr {$y - 0.105}] [expr {$metal_x2 - 0.3}] [expr {$y + 0.105}]
    sg13g2::via1_draw
}

# the kit's via procedures read the box in internal units
load lna_core
units internal

# ROW H: MR2, M2 AND M3 INTERLEAVED, MR3
# M3 fingers are spread evenly and symmetrically among the M2 fingers, with
# a shorted dummy at each end. The dummies' outer diffusions are shared with
# MR2 and MR3.
# Stripe vias cover only the end where each stripe leaves for its bus, so
# sum and vss metal 2 never run side by side along a finger.
set m2_fingers [lindex [dict get $size M2] 3]
set m3_fingers [lindex [dict get $size M3] 3]
set real [expr {$m2_fingers + $m3_fingers}]
if {$real % 2} {
    error "M2 and M3 need an even finger count for both dummies to sit on vss"
}
set order [lrepeat $real M2]
for {set index 0} {$index < $m3_fingers} {incr index} {
    lset order [expr {int(($index + 0.5) * $real / $m3_fingers)}] M3
}
set order [concat dummy $order dummy]

set y 0.0
set yc [expr {$y + $rf_bus + $bus_gap + 1.0}]
set pitch 0.51
set mr2_fingers [lindex [dict get $size MR2] 3]
set row_x0 [expr {$mr2_fingers * $pitch}]

set start 0
while {$start < [llength $order]} {
    set kind [lindex $order $start]
    set end $start
    while {$end + 1 < [llength $order] && [lindex $order [expr {$end + 1}]] eq $kind} {
        incr end
    }
    set run [expr {$end - $start + 1}]
    set side [expr {$kind eq "M2" ? "bottom" : "top"}]
    set key [expr {$kind eq "M3" ? "M3" : "M2"}]
    if {$kind eq "dummy"} {
        set vias {viadrn -30 viasrc -30}
        set name dummy
    } elseif {$start % 2} {
        set vias {viadrn -30 viasrc +30}
        set name ${kind}_${run}_odd
    } else {
        set vias {viadrn +30 viasrc -30}
        set name ${kind}_${run}_even
    }
    device $key [expr {$row_x0 + $start * $pitch}] $yc $side $run \
        lna_core_[string tolower $name] $vias
    set start [expr {$end + 1}]
}
set all [llength $order]
set dev(ROW) [dict create x0 $row_x0 pitch $pitch nf $all w 2.0 l 0.13 yc $yc]

# the generator's drain stripes are the odd ones, and vss takes the parity
# that lands on the dummy's outer diffusion
set mr2_vias [expr {$mr2_fingers % 2 ? {viadrn +30 viasrc -30} : {viadrn -30 viasrc +30}}]
device MR2 0.0 $yc bottom "" "" $mr2_vias
device MR3 [stripe ROW $all] $yc bottom "" "" {viadrn -30 viasrc +30}

# vss up, sum down
set vss_span [bus_span ROW top $rf_bus]
set sum_span [bus_span ROW bottom $rf_bus]
comb ROW 1 top $vss_span
set dev(SUM) [dict replace $dev(ROW) x0 [stripe ROW 2] nf [expr {$real - 2}]]
comb SUM 0 bottom $sum_span
set mr2_nf [param MR2 nf]
comb MR2 [expr {$mr2_nf % 2}] top $vss_span
comb MR2 [expr {1 - $mr2_nf % 2}] bottom [bus_span MR2 bottom $bus] [expr {[stripe MR2 0] - 0.8}]
comb MR3 0 top $vss_span
set vbb_span [bus_span MR3 bottom $bus]
set mr3_via [expr {[right_end MR3] + 0.7}]
comb MR3 1 bottom $vbb_span "" [expr {$mr3_via + 0.1}]

# gates: g3 on top, g2 below, dummies tied to their outer diffusion
# The g3 strap is on the vss side, so no sum stripe crosses it.
set m2_gates [lsearch -all $order M2]
set m3_gates [lsearch -all $order M3]
set half [pad_half ROW]
strap ROW bottom [expr {[gate ROW [lindex $m2_gates 0]] - $half}] [expr {[gate ROW [lindex $m2_gates end]] + $half}]
strap ROW top [expr {[gate ROW [lindex $m3_gates 0]] - $half}] [expr {[gate ROW [lindex $m3_gates end]] + $half}]
set tie_low [expr {[edge ROW top] - 0.2}]
set tie_high [expr {[poly_contact ROW top] + 0.08}]
rect m1 [expr {[stripe ROW 0] - 0.15}] $tie_low [expr {[gate ROW 0] - 0.08}] $tie_high
rect m1 [expr {[gate ROW [expr {$all - 1}]] + 0.08}] $tie_low [expr {[stripe ROW $all] + 0.15}] $tie_high

# MR2 and MR3 are diode connected at their outer ends
set mr2_via [expr {[stripe MR2 0] - 0.7}]
gate_strap MR2 bottom $mr2_via
set mr2_pad [strap_via MR2 bottom $mr2_via 3]
vwire m2 $mr2_via $mr2_pad [mid [bus_span MR2 bottom $bus]] 0.2
gate_strap MR3 bottom "" $mr3_via
set mr3_pad [strap_via MR3 bottom $mr3_via 3]
vwire m2 $mr3_via $mr3_pad [mid $vbb_span] 0.2

# g2 and g3 leave downward from the middle of the row
set centre [expr {[stripe ROW 0] + $all * $pitch / 2.0}]
set g3_x [stripe_near ROW 0 $centre]
set g3_pad [strap_via ROW top $g3_x 3]
set g2_x [stripe_near ROW 1 [expr {$centre + 1.5}]]
set g2_pad [strap_via ROW bottom $g2_x 3]
set row_h_top [lindex $vss_span 1]
set y [expr {$row_h_top + $row_gap}]

# ROW G: M1, MR1 AND R1
set yc [expr {$y + $rf_bus + $bus_gap + 1.0}]
device M1 0.0 $yc top "" "" {viadrn -30 viasrc +30}
device MR1 [expr {[right_end M1] + $device_gap}] $yc top
set src_span [bus_span M1 top $rf_bus]
set dcg_span [bus_span M1 bottom $rf_bus]
comb M1 0 top $src_span
comb M1 1 bottom $dcg_span

# MR1 is diode connected past its right end, R1 sits beyond
set mr1_via [expr {[right_end MR1] + 0.7}]
set r1_x [expr {$mr1_via + 1.6 + $r1_width / 2.0}]
set r1_left [expr {$r1_x - $r1_width / 2.0 + 0.07}]
set r1_right [expr {$r1_x + $r1_width / 2.0 - 0.07}]
set r1_end [expr {$r1_length / 2.0 + 0.24}]
set deg_span [bus_span MR1 top $bus]
comb MR1 1 top $deg_span "" $r1_right
set mr1_drain [bus_span MR1 bottom $bus]
comb MR1 0 bottom $mr1_drain "" [expr {$mr1_via + 0.1}]
gate_strap M1 top "" $mr1_via
gate_strap MR1 top
set vg1_pad [strap_via MR1 top $mr1_via 3]
vwire m2 $mr1_via $vg1_pad [mid $mr1_drain] 0.2

# R1 from deg (top end) to vss (bottom end); the generator puts metal 2 on both ends
load lna_core_r1
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
    [list w $r1_width l $r1_length bar 0 guard 0 doports 0]]
load lna_core
box values 0 0 0 0
getcell lna_core_r1 child 0 0 parent [snap $r1_x]um [snap $yc]um
rect m2 $r1_left [expr {$yc + $r1_end}] $r1_right [lindex $deg_span 1]
rect m2 $r1_left [expr {$yc - $r1_end}] $r1_right [lindex $vss_span 0]

set y [expr {max([lindex $src_span 1], $yc + $r1_end + 0.4) + $row_gap}]

# CHANNEL: vg1 and vb23 tracks, substrate strip
set vg1_track $y
set channel_tap [expr {$y + 0.4}]
set vb23_track [expr {$y + 0.8}]
set y [expr {$y + 1.4}]

# ROW PLANS
plan_row N1 C vss top top {
    {MRF1 vg1 deg_fast vg1} {RF1 rf1_src deg_fast}
    {MNU1 vg1 vss onb} {MNU2 vb23 vss onb} {MNU3 vbb vss onb}
    {MNS4 rf1_src vss fast_i} {MRF2 vb23 rf2_src vb23} {MNS6 rf2_src vss fast_i}
    0.6 {MNR1 onb vss on} {MNR2 on_i vss onb} {MNR3 fast_n vss fast}
    {MNR4 fast_i vss fast_n} {MNR5 fastb vss fast_i} {MNR6 fast_k vss fastb}
}
plan_row N3 C vss bottom top {
    {MN3 in_mid in_src iref} {MN5 in_src vss on_i} {MN4 vbp in_mid iref} 0.9
    {MN2 iref ref_mid iref} {MN1 ref_mid ref_src iref} {MN6 ref_src vss vdd}
    1.0 {MNB boost boost_src iref} {MNBS boost_src vss fast_i}
    {MND fast_i fast_i iref} {MNE on_i on_i iref}
}
plan_row PC C vdd top bottom {
    {MPR1 onb vdd on} {MPR2 on_i vdd onb} {MPR3 fast_n vdd fast}
    {MPR4 fast_i vdd fast_n} {MPR5 fastb vdd fast_i} {MPR6 fast_k vdd fastb}
    {MPU vbp vdd on_i} {MPS6 vb23 x6 fastb}
    {MPF6 x6 vdd vbp} {MPF8 gb_boost vdd vbp}
}
plan_row PB CP vdd bottom top {
    {MPBS vbp boost fastb} {MPS4 vg1 x4 fastb} {MPB boost vdd vbp} {MPF4 x4 vdd vbp}
}

# SPINES AND PORTS OF THE CHANNELS
# vg1, vb23 and vbb rise on the bias output drops, vbp on its column at the
# right of the PMOS rows, and vdd lands on the left side of the well ring.
set mp6_pitch [expr {[lindex [dict get $size MP6] 2] + 0.38}]
set vb23_x [snap [expr {[lindex [dict get $size MP6] 3] * $mp6_pitch * 0.45}]]
# Neighbours of different finger widths cannot share a stripe, because
# their contacts would overlap, so they stand apart by mixed_gap.
set mixed_gap 1.0
proc pmos_starts {keys} {
    set x0 0.0
    set starts {}
    foreach key $keys {
        lassign [drawn $key] kind total length nf
        set finger [expr {double($total) / $nf}]
        if {[info exists previous] && abs($finger - $previous) > 1e-6} {
            set x0 [expr {$x0 + $::mixed_gap}]
        }
        lappend starts $x0
        set x0 [expr {$x0 + $nf * ($length + 0.38)}]
        set previous $finger
    }
    return [list $starts $x0]
}
set p1_right [lindex [pmos_starts {MP4 MP2}] 1]
set widest $p1_right
foreach name [array names plan] {
    set widest [expr {max($widest, [lindex $plan($name) 2])}]
}
set vbp_x [expr {$widest + 0.7}]
array set spine [list vg1 $mr1_via vb23 $vb23_x vbb $mr3_via vbp $vbp_x vdd -1.5 \
    boost [expr {$vbp_x + 0.7}] fastb [expr {$vbp_x + 1.4}]]
array set port {iref 1 on 1 fast 1 gb_boost 1}
set right [expr {$vbp_x + 2.2}]

# XCK sits at the right end of the channel; fast_k reaches its bottom plate
# through a tab on the left.
lassign [lrange [dict get $size XCK] 1 2] cap_width cap_length
set plate_half_x [expr {$cap_width / 2.0 + 0.6}]
set plate_half_y [expr {$cap_length / 2.0 + 0.6}]
set cap_x [expr {$vbp_x - 1.1 - $plate_half_x}]
set tab_x [expr {$cap_x - $plate_half_x - 0.5}]
set reach(C,fast_k) [list $tab_x]
plan_channel C
plan_channel CP

# ROW N1: FAST REPLICAS, THEIR SWITCHES, PULLS AND NMOS RECEIVERS
set reach_n1 [row_reach N1]
set yc [expr {$y + $reach_n1}]
set rail_nmos [expr {$yc + $reach_n1 + $rail_gap + 0.2}]
set nmos_rail [list [expr {$rail_nmos - 0.2}] [expr {$rail_nmos + 0.2}]]
draw_row N1 $yc $nmos_rail

# ROW N3: NMOS MIRRORS AND THEIR SWITCHES
set reach_n3 [row_reach N3]
set yc [expr {$rail_nmos + 0.2 + $rail_gap + $reach_n3}]
draw_row N3 $yc $nmos_rail

set mirror_tap [expr {$yc + $reach_n3 + 1.0}]
set well_bottom [expr {$mirror_tap + 1.0}]
set well_tap_low [expr {$well_bottom + 0.6}]

# CHANNEL C
set channel_bottom(C) [expr {$well_tap_low + 0.4}]
set channel_top [expr {$channel_bottom(C) + $tracks(C) * $pitch_m4}]

# ROW PC: FAST PMOS, THEIR SWITCHES, PMOS RECEIVERS AND THE vbp PULL
set reach_pc [row_reach PC]
set yc [expr {$channel_top + 0.4 + $reach_pc}]
set rail_pmos [expr {$yc + $reach_pc + $rail_gap + 0.2}]
set pmos_rail [list [expr {$rail_pmos - 0.2}] [expr {$rail_pmos + 0.2}]]
draw_row PC $yc $pmos_rail
rail ntap $rail_pmos -1.5 $right -0.1 [expr {$vbp_x - 0.7}]
draw_channel C

# ROW PB: BOOST PMOS AND THEIR SWITCHES
set reach_pb [row_reach PB]
set yc [expr {$rail_pmos + 0.2 + $rail_gap + $reach_pb}]
draw_row PB $yc $pmos_rail
set channel_bottom(CP) [expr {$yc + $reach_pb + 0.4}]
draw_channel CP
set y [expr {$channel_bottom(CP) + $tracks(CP) * $pitch_m4 + 0.4}]

# XCK
set plate_bottom $channel_bottom(C)
set cap_y [expr {$plate_bottom + $plate_half_y}]
set cap_top [expr {$plate_bottom + 2.0 * $plate_half_y}]
load lna_core_xck
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
    [list w $cap_width l $cap_length guard 0 doports 0]]
load lna_core
box values 0 0 0 0
getcell lna_core_xck child 0 0 parent [snap $cap_x]um [snap $cap_y]um
set fast_y [track_y C fast_k]
rect m5 [expr {$tab_x - 0.3}] [expr {$fast_y - 0.3}] [expr {$cap_x - $plate_half_x}] [expr {$fast_y + 0.3}]
via 4 $tab_x $fast_y

# The top plate leaves above the channel, so its stack down to the vbp
# column crosses no track.
set top_y [expr {$cap_top - 1.5}]
if {$top_y - 0.5 < $channel_top} {
    error "XCK top plate stack lands in channel C"
}
rect m6 [expr {$cap_x + $cap_width / 2.0 - 2.0}] [expr {$top_y - 1.0}] [expr {$vbp_x + 0.65}] [expr {$top_y + 1.0}]
rect m5 [expr {$vbp_x - 0.5}] [expr {$top_y - 0.5}] [expr {$vbp_x + 0.5}] [expr {$top_y + 0.5}]
rect via5 [expr {$vbp_x - 0.31}] [expr {$top_y - 0.31}] [expr {$vbp_x + 0.31}] [expr {$top_y + 0.31}]
erase via5
sg13g2::via5_draw
via 4 $vbp_x $top_y
via 3 $vbp_x $top_y
rect m4 [expr {$vbp_x - 0.2}] [expr {$top_y - 0.2}] [expr {$vbp_x + 0.2}] [expr {$top_y + 0.2}]
lappend spine_y(vbp) $top_y

# ROWS P1 TO P3: PMOS MIRRORS
# Every PMOS has vdd sources, gate vbp and an even finger count, so devices
# in a row abut on a shared vdd stripe. P1 and P2 share one vdd bus, which
# has a well tap strip under it.
# MP2 and MP4 have no common finger width between 10 and 15 um, so P1 mixes
# 13 and 12 um fingers. Their gate-side edges are aligned for the one strap.
proc half_finger {keys} {
    set half 0.0
    foreach key $keys {
        lassign [drawn $key] kind total length nf
        set half [expr {max($half, double($total) / $nf / 2.0)}]
    }
    return $half
}

proc pmos_row {keys yc} {
    set half [half_finger $keys]
    foreach key $keys x0 [lindex [pmos_starts $keys] 0] {
        set side $::gate_side($key)
        set sign [expr {$side eq "top" ? 1 : -1}]
        set offset [expr {$sign * ($half - [half_finger $key])}]
        device $key $x0 [expr {$yc + $offset}] $side
    }
}
set vdd_width 1.2
array set gate_side {MP4 top MP2 top MP6 bottom MP8 top}
set yc [expr {$y + $bus + $bus_gap + [half_finger {MP4 MP2}]}]
pmos_row {MP4 MP2} $yc
set shared_vdd [bus_span MP4 top $vdd_width]
set yc [expr {[lindex $shared_vdd 1] + $bus_gap + [half_finger MP6]}]
pmos_row MP6 $yc
set vb23_span [bus_span MP6 top $bus]
set yc [expr {[lindex $vb23_span 1] + $row_gap + $bus + $bus_gap + [half_finger MP8]}]
pmos_row MP8 $yc
set vbb_top_span [bus_span MP8 bottom $bus]
set top_vdd [list [lindex [bus_span MP8 top $bus] 0] [expr {[lindex [bus_span MP8 top $bus] 0] + 1.4}]]

foreach key {MP4 MP2} {
    comb $key 1 bottom [bus_span $key bottom $bus]
}
comb MP4 0 top $shared_vdd "" $p1_right
comb MP2 0 top $shared_vdd
comb MP6 0 bottom $shared_vdd
comb MP6 1 top $vb23_span
# the vbb drop comes up past MP8's last drain
comb MP8 1 bottom $vbb_top_span "" [expr {max([stripe MP8 [expr {[param MP8 nf] - 1}]] + 0.1, $mr3_via + 0.2)}]
comb MP8 0 top $top_vdd

# vbp column on the right: every vbp gate, the MP2 diode and the channels
gate_strap MP4 top "" $vbp_x
gate_strap MP6 bottom "" $vbp_x
gate_strap MP8 top "" $vbp_x
set vbp_low [tcl::mathfunc::min {*}$spine_y(vbp)]
set vbp_high [strap_via MP8 top $vbp_x 3]
strap_via MP4 top $vbp_x 3
strap_via MP6 bottom $vbp_x 3
set mp2_drain [mid [bus_span MP2 bottom $bus]]
hwire m2 $mp2_drain [stripe MP2 1] [expr {$vbp_x + 0.19}] $bus
via 2 $vbp_x $mp2_drain
vwire m3 $vbp_x $vbp_low $vbp_high 0.3

# east columns between the channels
foreach net {boost fastb} {
    vwire m3 $spine($net) [tcl::mathfunc::min {*}$spine_y($net)] [tcl::mathfunc::max {*}$spine_y($net)] 0.3
}
foreach y $spine_y(vdd) {
    stack $spine(vdd) $y 1 3
    foreach layer {m2 m3} {
        rect $layer [expr {$spine(vdd) - 0.19}] [expr {$y - 0.2}] [expr {$spine(vdd) + 0.19}] [expr {$y + 0.2}]
    }
}

# n-well, tap ring and the tap strip under the shared vdd bus
set well_tap_mid [mid $shared_vdd]
set well_tap_high [expr {[mid $top_vdd] + 0.5}]
rect nwell -2.1 $well_bottom [expr {$right + 0.6}] [expr {$well_tap_high + 0.6}]
ring ntap -1.5 $well_tap_low $right $well_tap_high
tap ntap -1.5 [expr {$well_tap_mid - 0.2}] $right [expr {$well_tap_mid + 0.2}]
foreach {y span} [list $well_tap_mid $shared_vdd $well_tap_high $top_vdd] {
    rect via1 0.0 [expr {$y - 0.105}] [expr {$p1_right - 1.0}] [expr {$y + 0.105}]
    sg13g2::via1_draw
    rect m2 -0.1 [lindex $span 0] $p1_right [expr {max([lindex $span 1], $y + 0.145)}]
}

# BIAS OUTPUTS
drop $mr1_via $vg1_pad [mid [bus_span MP4 bottom $bus]] $vg1_track
drop $vb23_x $vb23_track [mid $vb23_span] $vb23_track
vwire m3 $mr2_via $mr2_pad $vb23_track 0.3
via 3 $mr2_via $vb23_track
drop $mr3_via $mr3_pad [mid $vbb_top_span]

# SUBSTRATE RING AND STRIPS
set ring_right [expr {$right + 0.6 + 1.2}]
set ring_bottom [expr {[lindex $sum_span 1] - 1.2}]
set ring_top [expr {$well_tap_high + 0.6 + 1.2}]
ring ptap $ring_left $ring_bottom $ring_right $ring_top
foreach y [list $channel_tap $mirror_tap] {
    tap ptap $ring_left [expr {$y - 0.2}] $ring_right [expr {$y + 0.2}]
}
rail ptap $rail_nmos $ring_left $ring_right -0.5 [expr {$vbp_x - 0.7}]
set east [expr {$ring_right + 0.2}]
set south [expr {$ring_bottom - 0.2}]
set north [expr {$ring_top + 0.2}]

# vss buses onto the ring
rect m2 $ring_left [lindex $vss_span 0] $ring_right [lindex $vss_span 1]
via 1 $ring_left [mid $vss_span]
via 1 $ring_right [mid $vss_span]

# PORTS
hwire m2 [mid $src_span] $west [stripe M1 0] $rf_bus
pin src m2 $west [lindex $src_span 0] [expr {$west + 0.5}] [lindex $src_span 1]
hwire m2 [mid $dcg_span] $west [stripe M1 1] $rf_bus
pin dcg m2 $west [lindex $dcg_span 1] [expr {$west + 0.5}] [lindex $dcg_span 0]
hwire m4 $vg1_track $west $mr1_via 0.3
pin vg1 m4 $west [expr {$vg1_track - 0.15}] [expr {$west + 0.5}] [expr {$vg1_track + 0.15}]
hwire m4 $vb23_track $west $vb23_x 0.3
pin vb23 m4 $west [expr {$vb23_track - 0.15}] [expr {$west + 0.5}] [expr {$vb23_track + 0.15}]
hwire m2 [mid $vbb_span] $mr3_via $east $bus
pin vbb m2 [expr {$east - 0.5}] [expr {[mid $vbb_span] - $bus / 2.0}] $east [expr {[mid $vbb_span] + $bus / 2.0}]

vwire m3 $g2_x $south $g2_pad 0.3
pin g2 m3 [expr {$g2_x - 0.15}] $south [expr {$g2_x + 0.15}] [expr {$south + 0.5}]
vwire m3 $g3_x $south $g3_pad 0.3
pin g3 m3 [expr {$g3_x - 0.15}] $south [expr {$g3_x + 0.15}] [expr {$south + 0.5}]
set sum_x [snap [expr {[stripe ROW $real] - 8.0}]]
rect m2 [expr {$sum_x - 0.5}] $south [expr {$sum_x + 0.5}] [lindex $sum_span 0]
pin sum m2 [expr {$sum_x - 0.5}] $south [expr {$sum_x + 0.5}] [expr {$south + 0.5}]

set vdd_x [snap [expr {[right_end MP8] / 2.0}]]
rect m2 [expr {$vdd_x - 0.5}] [lindex $top_vdd 1] [expr {$vdd_x + 0.5}] $north
pin vdd m2 [expr {$vdd_x - 0.5}] [expr {$north - 0.5}] [expr {$vdd_x + 0.5}] $north
pin vss m1 $west [expr {$channel_tap + 1.0}] $ring_left [expr {$channel_tap + 2.0}]

# OUTPUT
file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
