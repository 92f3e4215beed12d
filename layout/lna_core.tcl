# DEVICE SIZES (total width and length in um, fingers)
set size {
    MN1 {nmos 4 8 2}
    MN2 {nmos 16 0.5 2}
    MN3 {nmos 40 8 20}
    MN4 {nmos 160 0.5 20}
    MP2 {pmos 240 1 24}
    MP4 {pmos 520 1 52}
    MP6 {pmos 640 1 64}
    MP8 {pmos 640 1 64}
    MR1 {nmos 6 0.13 3}
    MR2 {nmos 10 0.13 5}
    MR3 {nmos 16 0.13 8}
    M1 {nmos 48 0.13 24}
    M2 {nmos 192 0.13 96}
    M3 {nmos 48 0.13 24}
}
set r1_width 20
set r1_length 3.6

# SPACINGS
set bus_gap 0.9         ;# diffusion edge to bus
set row_gap 0.6         ;# bus to bus between rows
set device_gap 2.0      ;# stripe to stripe between devices in a row
set bus 0.38
set rf_bus 0.5
set pad_offset 0.2      ;# via pad centre past the poly contact, clear of stripe ends
set ring_left -3.6      ;# substrate ring centre on the left
set west [expr {$ring_left - 0.2}]

# HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via {level x y} {
    rect via$level [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    erase via$level
    sg13g2::via${level}_draw
}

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

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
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

proc device {key x0 yc side {fingers ""} {cell ""} {extra {}}} {
    global size dev
    lassign [dict get $size $key] kind total length nf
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

device MR2 0.0 $yc bottom "" "" {viadrn +30 viasrc -30}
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

# ROWS F, E, D: LONG NMOS MIRROR DEVICES
lassign [dict get $size MN3] kind total length mn3_fingers
set mn3_half [expr {$mn3_fingers / 2}]
dict set size MN3A [list nmos [expr {double($total) * $mn3_half / $mn3_fingers}] $length $mn3_half]
dict set size MN3B [list nmos [expr {double($total) * ($mn3_fingers - $mn3_half) / $mn3_fingers}] \
    $length [expr {$mn3_fingers - $mn3_half}]]

foreach key {MN1 MN3B MN3A} {
    set yc [expr {$y + $bus + $bus_gap + 1.0}]
    device $key 0.0 $yc top
    set y [expr {$yc + 1.0 + $bus_gap + $bus + $row_gap}]
}

# ROW C: SHORT NMOS MIRROR DEVICES
set yc [expr {$y + $bus + $bus_gap + 4.0}]
device MN2 0.0 $yc bottom
device MN4 [expr {[right_end MN2] + $device_gap}] $yc bottom
set row_c_top [expr {$yc + 4.0 + $bus_gap + $bus}]

# mirror drains up, sources down; MN1 takes ref_mid on its outer stripes
comb MN1 0 top [bus_span MN1 top $bus]
comb MN1 1 bottom [bus_span MN1 bottom $bus] $west
foreach key {MN3B MN3A} {
    comb $key 1 top [bus_span $key top $bus]
    comb $key 0 bottom [bus_span $key bottom $bus] $west
}
foreach key {MN2 MN4} {
    comb $key 0 top [bus_span $key top $bus]
    comb $key 1 bottom [bus_span $key bottom $bus]
}

# iref spine on the left
set spine -1.4
foreach {key side last} {MN1 top MN1 MN3B top MN3B MN3A top MN3A MN2 bottom MN4} {
    gate_strap $key $side [expr {$spine - 0.2}] [expr {[gate $last [expr {[param $last nf] - 1}]] + [pad_half $last]}]
    set pad($key) [strap_via $key $side $spine 3]
}
set iref_y [mid [bus_span MN2 top $bus]]
hwire m2 $iref_y $west [stripe MN2 0] $bus
via 2 $spine $iref_y
vwire m3 $spine $pad(MN1) $iref_y 0.3

link [stripe MN2 1] [mid [bus_span MN2 bottom $bus]] [mid [bus_span MN1 top $bus]]
foreach share {0.33 0.67} {
    set x [snap [expr {[stripe MN4 0] + $share * ([right_end MN4] - [stripe MN4 0])}]]
    link $x [mid [bus_span MN4 bottom $bus]] [mid [bus_span MN3B top $bus]]
    via 2 $x [mid [bus_span MN3A top $bus]]
}

set mirror_tap [expr {$row_c_top + 1.0}]
set well_bottom [expr {$mirror_tap + 1.0}]
set well_tap_low [expr {$well_bottom + 0.6}]
set y [expr {$well_tap_low + 0.6}]

# ROWS P1 TO P3: PMOS MIRRORS
# Every PMOS has vdd sources, gate vbp and an even finger count, so devices
# in a row abut on a shared vdd stripe. P1 and P2 share one vdd bus, which
# has a well tap strip under it.
proc pmos_row {keys yc} {
    set x0 0.0
    foreach key $keys {
        device $key $x0 $yc [expr {$::gate_side($key)}]
        set x0 [right_end $key]
    }
}
set vdd_width 1.2
array set gate_side {MP4 top MP2 top MP6 bottom MP8 top}
set yc [expr {$y + $bus + $bus_gap + 5.0}]
pmos_row {MP4 MP2} $yc
set p1_right [right_end MP2]
set shared_vdd [bus_span MP4 top $vdd_width]
set yc [expr {[lindex $shared_vdd 1] + $bus_gap + 5.0}]
pmos_row MP6 $yc
set vb23_span [bus_span MP6 top $bus]
set yc [expr {[lindex $vb23_span 1] + $row_gap + $bus + $bus_gap + 5.0}]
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
comb MP8 1 bottom $vbb_top_span
comb MP8 0 top $top_vdd

# vbp spine on the right: every PMOS gate, the MP2 diode and the MN4 drain
set vbp_x [expr {$p1_right + 0.7}]
gate_strap MP4 top "" $vbp_x
gate_strap MP6 bottom "" $vbp_x
gate_strap MP8 top "" $vbp_x
set vbp_low [mid [bus_span MN4 top $bus]]
set vbp_high [strap_via MP8 top $vbp_x 3]
strap_via MP4 top $vbp_x 3
strap_via MP6 bottom $vbp_x 3
hwire m2 $vbp_low [right_end MN4] [expr {$vbp_x + 0.19}] $bus
via 2 $vbp_x $vbp_low
set mp2_drain [mid [bus_span MP2 bottom $bus]]
hwire m2 $mp2_drain [stripe MP2 1] [expr {$vbp_x + 0.19}] $bus
via 2 $vbp_x $mp2_drain
vwire m3 $vbp_x $vbp_low $vbp_high 0.3

# n-well, tap ring and the tap strip under the shared vdd bus
set well_tap_mid [mid $shared_vdd]
set well_tap_high [expr {[mid $top_vdd] + 0.5}]
set right [expr {$vbp_x + 1.5}]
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
set vb23_x [snap [expr {[right_end MP6] * 0.45}]]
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
set east [expr {$ring_right + 0.2}]
set south [expr {$ring_bottom - 0.2}]
set north [expr {$ring_top + 0.2}]

# vss buses onto the ring
rect m2 $ring_left [lindex $vss_span 0] $ring_right [lindex $vss_span 1]
via 1 $ring_left [mid $vss_span]
via 1 $ring_right [mid $vss_span]
foreach key {MN1 MN3B MN3A} {
    via 1 $ring_left [mid [bus_span $key bottom $bus]]
}

# PORTS
hwire m2 [mid $src_span] $west [stripe M1 0] $rf_bus
pin src m2 $west [lindex $src_span 0] [expr {$west + 0.5}] [lindex $src_span 1]
hwire m2 [mid $dcg_span] $west [stripe M1 1] $rf_bus
pin dcg m2 $west [lindex $dcg_span 1] [expr {$west + 0.5}] [lindex $dcg_span 0]
hwire m4 $vg1_track $west $mr1_via 0.3
pin vg1 m4 $west [expr {$vg1_track - 0.15}] [expr {$west + 0.5}] [expr {$vg1_track + 0.15}]
hwire m4 $vb23_track $west $vb23_x 0.3
pin vb23 m4 $west [expr {$vb23_track - 0.15}] [expr {$west + 0.5}] [expr {$vb23_track + 0.15}]
pin iref m2 $west [expr {$iref_y - $bus / 2.0}] [expr {$west + 0.5}] [expr {$iref_y + $bus / 2.0}]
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
