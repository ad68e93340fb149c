# input_stage layout, drawn from the kit's Magic device generators; run from the project root
# in batch Magic with the kit's magicrc. The cells and the GDS are written to build/layout/.

file mkdir build/layout
cd build/layout

# Start from an empty cell, never from the one a previous run saved.
file delete -force input_stage.mag
drc off
units internal
snap internal
load input_stage
box values 0 0 0 0

# geometry in um, on Magic's 5 nm grid

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Snap the centre first so that a via keeps its exact size off the grid.
proc centred {layer x y w h} {
    set cx [u $x]
    set cy [u $y]
    set hw [u [expr {$w / 2.0}]]
    set hh [u [expr {$h / 2.0}]]
    box values [expr {$cx - $hw}] [expr {$cy - $hh}] [expr {$cx + $hw}] [expr {$cy + $hh}]
    paint $layer
}

# Vias are drawn with their extra enclosure along y, because they land on
# vertical source and drain strips only 0.23 um wide.
proc via1 {x y} {
    centred metal1 $x $y 0.26 0.36
    centred metal2 $x $y 0.26 0.36
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.28 0.38
    centred metal3 $x $y 0.38 0.34
    centred via2 $x $y 0.28 0.28
}

proc hwire {layer x1 x2 y {w 0.3}} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc label_at {net layer x y} {
    centred $layer $x $y 0.3 0.3
    label $net center $layer
    port make
}

# generated devices, each made once and probed for its pin geometry

array set made {}
proc device {type args} {
    global made
    set key "$type $args"
    if {[info exists made($key)]} { return $made($key) }
    set name [magic::gencell_makecell sky130::$type {*}$args]
    load $name
    select top cell
    set bbox {}
    foreach v [box values] { lappend bbox [expr {$v / 200.0}] }
    set made($key) [list $name $bbox]
    load input_stage
    return $made($key)
}

proc probe {cell layer x1 y1 x2 y2} {
    load $cell
    select clear
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    select area $layer
    set found {}
    foreach v [select bbox] { lappend found [expr {$v / 200.0}] }
    select clear
    load input_stage
    return $found
}

proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0 parent [u $x] [u $y]
}

# MOS pin geometry relative to the device centre: strip x, strip metal and li
# extents, gate pad rows and the guard ring's bands
proc mos_info {cell nf l} {
    set pitch [expr {$l + 0.29}]
    set x0 [expr {-$nf * $pitch / 2.0}]
    set strip [probe $cell metal1 [expr {$x0 - 0.005}] -100 [expr {$x0 + 0.005}] 100]
    set strip_li [probe $cell locali [expr {$x0 - 0.005}] [lindex $strip 1] [expr {$x0 + 0.005}] [lindex $strip 3]]
    set gx [expr {$x0 + $pitch / 2.0}]
    set pad [probe $cell metal1 [expr {$gx - 0.005}] -100 [expr {$gx + 0.005}] 100]
    set ring [probe $cell locali [expr {$x0 - 0.575}] -100 [expr {$x0 - 0.565}] 100]
    return [dict create pitch $pitch x0 $x0 sy1 [lindex $strip 1] sy2 [lindex $strip 3] \
        ly1 [lindex $strip_li 1] ly2 [lindex $strip_li 3] \
        gy1 [lindex $pad 1] gy2 [lindex $pad 3] ry1 [lindex $ring 1] ry2 [lindex $ring 3]]
}

# resistor end pads relative to the stripe centre (upper pad; the lower one is its mirror)
proc res_info {cell} {
    set pad [probe $cell metal1 -10 0 10 1000]
    return [dict create px [expr {([lindex $pad 2] - [lindex $pad 0]) / 2.0}] \
        py1 [lindex $pad 1] py2 [lindex $pad 3]]
}

# a stripe's pad on side s (+1 top, -1 bottom): {x1 y1 x2 y2}, and a point inside it
proc pad_box {info x y s} {
    set px [dict get $info px]
    set a [expr {$y + $s * [dict get $info py1]}]
    set b [expr {$y + $s * [dict get $info py2]}]
    return [list [expr {$x - $px}] [expr {min($a, $b)}] [expr {$x + $px}] [expr {max($a, $b)}]]
}
proc pad_mid {info x y s} {
    return [expr {$y + $s * ([dict get $info py1] + [dict get $info py2]) / 2.0}]
}
proc pad_outer {info y s} { return [expr {$y + $s * [dict get $info py2]}] }

# Resistor array: stripes of one cell side by side. Each resistor is a list of
# stripe indices in series order; consecutive stripes of a chain join on
# alternating ends, starting at the far end (-top). A join between neighbours
# is drawn at pad level, a wider one as a loop just outside the pads, so the
# arrangements used here never cross on metal1.
proc res_array {cell x0 y pitch count chains top} {
    set info [res_info $cell]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        lappend xs $x
        place $cell $x $y
    }
    set ends {}
    foreach chain $chains {
        set side [expr {-$top}]
        for {set k 1} {$k < [llength $chain]} {incr k} {
            set a [lindex $xs [lindex $chain [expr {$k - 1}]]]
            set b [lindex $xs [lindex $chain $k]]
            if {abs(abs($b - $a) - abs($pitch)) < 0.01} {
                set ya [lindex [pad_box $info $a $y $side] 1]
                set yb [lindex [pad_box $info $a $y $side] 3]
                rect metal1 $a $ya $b $yb
            } else {
                set edge [pad_outer $info $y $side]
                set far [expr {$edge + $side * 1.0}]
                vwire metal1 $a $edge $far 1.0
                vwire metal1 $b $edge $far 1.0
                hwire metal1 [expr {min($a, $b) - 0.5}] [expr {max($a, $b) + 0.5}] [expr {$far - $side * 0.25}] 0.5
            }
            set side [expr {-$side}]
        }
        set first [lindex $xs [lindex $chain 0]]
        set last [lindex $xs [lindex $chain end]]
        lappend ends [list $first [pad_mid $info $first $y $top]] [list $last [pad_mid $info $last $y $side]]
    }
    return [list $xs $ends $info]
}

# substrate tap ring (vss) with metal1 on top; x1 y1 x2 y2 is its outer edge.
# Taps and metal1 contacts sit in separate lanes of the band, never stacked.
proc tap_ring {x1 y1 x2 y2 {band 0.8}} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $band}]] [list $x1 [expr {$y2 - $band}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $band}] $y2] [list [expr {$x2 - $band}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect psubdiff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        if {$c - $a > $d - $b} {
            rect psubdiffcont [expr {$a + 0.33}] [expr {$b + 0.2}] [expr {$c - 0.33}] [expr {$b + 0.37}]
            rect mcon [expr {$a + 0.33}] [expr {$d - 0.37}] [expr {$c - 0.33}] [expr {$d - 0.2}]
        } else {
            rect psubdiffcont [expr {$a + 0.2}] [expr {$b + 0.9}] [expr {$a + 0.37}] [expr {$d - 0.9}]
            rect mcon [expr {$c - 0.37}] [expr {$b + 0.9}] [expr {$c - 0.2}] [expr {$d - 0.9}]
        }
    }
}

# Pair row: one degenerated pair as a row of segments in their own wells (each
# well is tied to its device's source), dummies at both ends. Roles: A is the
# input device, B the reference device, D a dummy tied to A's source. g is the
# side (+1 up, -1 down) where the gates leave the row; sources leave on the other.
proc pair_row {x0 cy g segments} {
    set flags [expr {$g > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cursor $x0
    set placed {}
    foreach seg $segments {
        lassign $seg role nf
        lassign [device sky130_fd_pr__pfet_01v8 w 20.5 l 2.5 nf $nf guard 1 {*}$flags] cell bbox
        set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        set cx [expr {$cursor + $width / 2.0}]
        place $cell $cx $cy
        lappend placed [list $role $nf $cell $cx]
        set cursor [expr {$cursor + $width + 1.4}]
    }
    set x_end [expr {$cursor - 1.4}]
    set info [mos_info [lindex $placed 0 2] 2 2.5]
    set pitch [dict get $info pitch]

    # rows in absolute y, gate side first
    set ring_g [expr {$g > 0 ? [dict get $info ry2] : -[dict get $info ry1]}]
    set ring_s [expr {$g > 0 ? -[dict get $info ry1] : [dict get $info ry2]}]
    set gate_y1 [expr {$cy + [dict get $info gy1]}]
    set gate_y2 [expr {$cy + [dict get $info gy2]}]
    set gate_a [expr {$cy + $g * ($ring_g + 0.75)}]
    set gate_b [expr {$cy + $g * ($ring_g + 1.75)}]
    set source_end [expr {$cy + ($g > 0 ? [dict get $info sy1] : [dict get $info sy2])}]
    set li_end [expr {$cy + ($g > 0 ? [dict get $info ly1] : [dict get $info ly2])}]
    set ring_band [expr {$cy - $g * ($ring_s - 0.085)}]
    set bar [expr {$cy - $g * ($ring_s + 0.55)}]
    set source_b [expr {$cy - $g * ($ring_s + 1.65)}]
    set drain_a [expr {$cy - $g * 1.0}]
    set drain_b [expr {$cy - $g * 2.0}]

    foreach item $placed {
        lassign $item role nf cell cx
        set first [expr {$cx - $nf * $pitch / 2.0}]
        set last [expr {$cx + $nf * $pitch / 2.0}]

        # sources (and every strip of a dummy) to the bar, and to the well tap ring
        for {set k 0} {$k <= $nf} {incr k} {
            if {$role ne "D" && $k % 2 == 1} { continue }
            set x [expr {$first + $k * $pitch}]
            vwire metal1 $x $source_end $bar 0.23
            vwire locali $x [expr {$li_end + $g * 0.1}] $ring_band 0.17
        }
        hwire metal1 [expr {$first - 0.115}] [expr {$last + 0.115}] $bar 0.5

        # gate pads joined along the row
        rect metal1 [expr {$first + 0.165}] $gate_y1 [expr {$last - 0.165}] $gate_y2

        set xs [expr {$first + $pitch / 2.0}]
        switch $role {
            A {
                via1 $xs $bar
                vwire metal1 $cx $gate_y1 $gate_a
                via1 $cx $gate_a
                for {set k 1} {$k < $nf} {incr k 2} { via1 [expr {$first + $k * $pitch}] $drain_a }
            }
            B {
                vwire metal1 $xs $bar $source_b
                via1 $xs $source_b
                vwire metal1 $cx $gate_y1 $gate_b
                via1 $cx $gate_b
                for {set k 1} {$k < $nf} {incr k 2} { via1 [expr {$first + $k * $pitch}] $drain_b }
            }
            D {
                via1 $xs $bar
                set side [expr {$last + 0.42}]
                rect metal1 [expr {$last - 0.165}] $gate_y1 [expr {$side + 0.125}] $gate_y2
                vwire metal1 $side $gate_y1 $bar 0.25
                hwire metal1 $last [expr {$side + 0.125}] $bar 0.5
            }
        }
    }

    # row buses on metal2
    hwire metal2 [expr {$x0 - 1.0}] [expr {$x_end + 1.0}] $bar 0.5
    hwire metal2 [expr {$x0 - 1.0}] [expr {$x_end + 1.0}] $source_b 0.5
    hwire metal2 $x0 [expr {$x_end + 1.0}] $drain_a 0.5
    hwire metal2 $x0 [expr {$x_end + 1.0}] $drain_b 0.5
    hwire metal2 [expr {$x0 - 1.0}] $x_end $gate_a 0.5
    hwire metal2 [expr {$x0 - 2.6}] $x_end $gate_b 0.5

    return [dict create x_end $x_end gate_a $gate_a gate_b $gate_b source_a $bar source_b $source_b \
        drain_a $drain_a drain_b $drain_b edge_g [expr {$cy + $g * ($ring_g + 2.0)}]]
}

# Channel row: small devices in a row at yc. Strips and resistor ends leave on
# the near side (dir, towards the pair row), gates on the far side; each pin
# rises on metal2 to its net's metal3 track. Nets on both sides are bridged at
# the left end. Items:
#   mos TYPE W L NF {strip nets} GATE TIE   (TIE: strip tied to an n-well ring, or -1)
#   res TYPE {args} NEAR FAR                (one stripe)
#   chain TYPE L COUNT NEAR_FIRST NEAR_LAST (stripes in series, even count)
proc channel_row {x0 yc dir reach items near_nets far_nets} {
    set flags [expr {$dir > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set cursor $x0
    set pins {}
    foreach item $items {
        set kind [lindex $item 0]
        switch $kind {
            mos {
                lassign $item kind type w l nf strips gate tie
                lassign [device $type w [expr {$w / $nf}] l $l nf $nf guard 1 {*}$flags] cell bbox
                set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
                set cx [expr {$cursor + $width / 2.0}]
                place $cell $cx $yc
                set info [mos_info $cell $nf $l]
                set pitch [dict get $info pitch]
                set first [expr {$cx + [dict get $info x0]}]
                set near_end [expr {$yc + ($dir > 0 ? [dict get $info sy2] : [dict get $info sy1])}]
                for {set k 0} {$k <= $nf} {incr k} {
                    lappend pins [list [expr {$first + $k * $pitch}] [expr {$near_end - $dir * 0.18}] $dir [lindex $strips $k]]
                }
                set gy1 [expr {$yc + [dict get $info gy1]}]
                set gy2 [expr {$yc + [dict get $info gy2]}]
                rect metal1 [expr {$first + 0.165}] $gy1 [expr {$first + $nf * $pitch - 0.165}] $gy2
                set inner [expr {$dir > 0 ? $gy2 : $gy1}]
                lappend pins [list [expr {$first + $pitch / 2.0}] [expr {$inner - $dir * 0.18}] [expr {-$dir}] $gate]
                if {$tie >= 0} {
                    set x [expr {$first + $tie * $pitch}]
                    set li_end [expr {$yc + ($dir > 0 ? [dict get $info ly2] : [dict get $info ly1])}]
                    set band [expr {$yc + ($dir > 0 ? [dict get $info ry2] - 0.085 : [dict get $info ry1] + 0.085)}]
                    vwire locali $x [expr {$li_end - $dir * 0.1}] $band 0.17
                }
            }
            res {
                lassign $item kind type args near far
                lassign [device $type {*}$args guard 0] cell bbox
                set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
                set cx [expr {$cursor + $width / 2.0}]
                place $cell $cx $yc
                set info [res_info $cell]
                lappend pins [list $cx [pad_mid $info $cx $yc $dir] $dir $near]
                lappend pins [list $cx [pad_mid $info $cx $yc [expr {-$dir}]] [expr {-$dir}] $far]
            }
            chain {
                lassign $item kind type l count first_net last_net
                lassign [device $type l $l guard 0] cell bbox
                set half [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
                set pitch [expr {2.0 * $half + 1.0}]
                set order {}
                for {set i 0} {$i < $count} {incr i} { lappend order $i }
                lassign [res_array $cell [expr {$cursor + $half}] $yc $pitch $count [list $order] $dir] xs ends
                lassign [lindex $ends 0] x y
                lappend pins [list $x $y $dir $first_net]
                lassign [lindex $ends 1] x y
                lappend pins [list $x $y $dir $last_net]
                set width [expr {($count - 1) * $pitch + 2.0 * $half}]
            }
        }
        set cursor [expr {$cursor + $width + 1.2}]
    }

    # one track a net on each side
    set tracks [dict create]
    set i 0
    foreach net $near_nets {
        dict set tracks near $net [expr {$yc + $dir * ($reach + 1.0 + $i)}]
        incr i
    }
    set i 0
    foreach net $far_nets {
        dict set tracks far $net [expr {$yc - $dir * ($reach + 1.0 + $i)}]
        incr i
    }
    set left [dict create]
    set right [dict create]
    foreach pin $pins {
        lassign $pin x y side net
        set where [expr {$side == $dir ? "near" : "far"}]
        set ty [dict get $tracks $where $net]
        via1 $x $y
        vwire metal2 $x $y $ty 0.26
        via2 $x $ty
        set key "$where $net"
        if {![dict exists $left $key] || $x < [dict get $left $key]} { dict set left $key $x }
        if {![dict exists $right $key] || $x > [dict get $right $key]} { dict set right $key $x }
    }

    # bridges between the sides, left of the row
    set bx [expr {$x0 - 1.0}]
    foreach net $near_nets {
        if {[lsearch $far_nets $net] < 0} { continue }
        set ya [dict get $tracks near $net]
        set yb [dict get $tracks far $net]
        vwire metal2 $bx $ya $yb 0.28
        via2 $bx $ya
        via2 $bx $yb
        dict set left "near $net" $bx
        dict set left "far $net" $bx
        set bx [expr {$bx - 0.9}]
    }
    foreach key [dict keys $left] {
        lassign $key where net
        set x1 [expr {[dict get $left $key] - 0.19}]
        set x2 [expr {max([dict get $right $key] + 0.19, $x1 + 1.0)}]
        hwire metal3 $x1 $x2 [dict get $tracks $where $net] 0.4
    }
    return [dict create tracks $tracks left $left right $right]
}

# input pairs: piezo below, microphone above, sources facing each other

set segments {{D 2} {A 10} {B 20} {A 20} {B 20} {A 10} {D 2}}
set pzo [pair_row 0 0 -1 $segments]
set mic [pair_row 0 30 1 $segments]
set x_end [dict get $pzo x_end]

# substrate ring around both pairs, with a band between them

set ring_x1 -3.8
set ring_x2 [expr {$x_end + 3.8}]
set ring_y1 [expr {[dict get $pzo edge_g] - 1.8}]
set ring_y2 [expr {[dict get $mic edge_g] + 1.8}]
tap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
rect psubdiff $ring_x1 14.6 $ring_x2 15.4
rect locali $ring_x1 14.6 $ring_x2 15.4
rect metal1 $ring_x1 14.6 $ring_x2 15.4
rect psubdiffcont [expr {$ring_x1 + 1.0}] 14.8 [expr {$ring_x2 - 1.6}] 14.97
rect mcon [expr {$ring_x1 + 1.0}] 15.03 [expr {$ring_x2 - 1.6}] 15.2
label_at vss metal1 [expr {$ring_x2 - 1.3}] 15.0

# reference gates to vss on the ring
foreach row [list $pzo $mic] {
    hwire metal2 [expr {$ring_x1 + 0.2}] 0 [dict get $row gate_b] 0.5
    via1 [expr {$ring_x1 + 0.4}] [dict get $row gate_b]
    hwire metal2 -6.7 0 [dict get $row gate_a] 0.5
}

# Degeneration resistors, one array a pair, outside the ring next to the row
# ends: the tail at stripes 6 and 7, R_s of the reference device ends at
# stripe 0 and R_s of the input device at stripe 1. Stripe 0 is the outer one,
# right under its drop from the source bus.

lassign [device sky130_fd_pr__res_high_po_5p73 l 24.875 guard 0] rs_cell rs_bbox
set rs_half [expr {([lindex $rs_bbox 2] - [lindex $rs_bbox 0]) / 2.0}]
set rs_pitch [expr {2.0 * $rs_half + 1.0}]
set rs_py [dict get [res_info $rs_cell] py2]
set degen_chains {{7 4 3 0} {6 5 2 1}}

proc degen_array {row x0 y top} {
    global rs_cell rs_pitch degen_chains
    lassign [res_array $rs_cell $x0 $y -$rs_pitch 8 $degen_chains $top] xs ends info
    set tail_y [pad_box $info 0 $y $top]
    rect metal1 [lindex $xs 6] [lindex $tail_y 1] [lindex $xs 7] [lindex $tail_y 3]
    set pad_y [pad_mid $info 0 $y $top]
    foreach x [lrange $xs 0 1] bus {source_b source_a} {
        hwire metal2 [dict get $row x_end] [expr {$x + 0.13}] [dict get $row $bus] 0.5
        via1 $x $pad_y
        vwire metal2 $x $pad_y [dict get $row $bus] 0.26
    }
    return [list $xs $pad_y]
}

set x_b [expr {$ring_x2 + 1.0 + $rs_pitch}]
lassign [degen_array $pzo $x_b [expr {$ring_y1 - 1.5 - $rs_py}] 1] pzo_xs pzo_tail_y
lassign [degen_array $mic $x_b [expr {$ring_y2 + 3.0 + $rs_py}] -1] mic_xs mic_tail_y
label_at t1p metal1 [lindex $pzo_xs 7] $pzo_tail_y
label_at t1m metal1 [lindex $mic_xs 7] $mic_tail_y

# Loads above the ring: R_L1 of o1p and of o1n interleaved, then the foot
# resistor; every pad faces the ring, so the shorter foot stripes sit lower.

lassign [device sky130_fd_pr__res_high_po_5p73 l 46.025 guard 0] rl_cell
lassign [device sky130_fd_pr__res_high_po_5p73 l 32.6 guard 0] rf_cell
set load_info [res_info $rl_cell]
set rf_info [res_info $rf_cell]
set o1p_y [expr {$ring_y2 + 1.0}]
set o1n_y [expr {$ring_y2 + 2.0}]
set load_y [expr {$o1n_y + 0.8 + [dict get $load_info py2]}]
set foot_y [expr {$load_y - [dict get $load_info py2] + [dict get $rf_info py2]}]
set load_x [expr {[lindex $mic_xs end] - $rs_half - 3.0 - $rs_half - 15 * $rs_pitch}]
lassign [res_array $rl_cell $load_x $load_y $rs_pitch 12 {{0 3 4 7 8 11} {1 2 5 6 9 10}} -1] load_xs
set foot_x [expr {$load_x + 12 * $rs_pitch}]
lassign [res_array $rf_cell $foot_x $foot_y $rs_pitch 4 {{0 1 2 3}} -1] foot_xs
set load_pad [pad_box $load_info 0 $load_y -1]
set foot_pad [pad_box $rf_info 0 $foot_y -1]
rect metal1 [lindex $load_xs 10] [lindex $foot_pad 1] [lindex $foot_xs 0] [lindex $load_pad 3]
set vss_pad [pad_box $rf_info [lindex $foot_xs 3] $foot_y -1]
vwire metal1 [lindex $foot_xs 3] [lindex $vss_pad 3] [expr {$ring_y2 - 0.4}] 1.0

# drains of both pairs up the right side and over to the loads on metal3
set load_pad_y [pad_mid $load_info 0 $load_y -1]
set x_o1p [expr {$x_b + $rs_half + 0.8}]
set x_o1n [expr {$x_o1p + 1.0}]
foreach row [list $pzo $mic] {
    set xv [expr {[dict get $row x_end] + 0.6}]
    foreach drain {drain_b drain_a} x [list $x_o1p $x_o1n] {
        via2 $xv [dict get $row $drain]
        hwire metal3 [expr {$xv - 0.19}] [expr {$x + 0.19}] [dict get $row $drain] 0.4
        via2 $x [dict get $row $drain]
    }
}
foreach x [list $x_o1p $x_o1n] y [list $o1p_y $o1n_y] pad [lrange $load_xs 0 1] bottom [list [dict get $pzo drain_b] [dict get $pzo drain_a]] {
    vwire metal2 $x $bottom $y 0.28
    via2 $x $y
    hwire metal3 [expr {$pad - 0.19}] [expr {$x + 0.19}] $y 0.4
    via2 $pad $y
    vwire metal2 $pad $y $load_pad_y 0.28
    via1 $pad $load_pad_y
}
label_at o1p metal1 [lindex $load_xs 0] [expr {$load_pad_y + 0.5}]
label_at o1n metal1 [lindex $load_xs 1] [expr {$load_pad_y + 0.5}]

# input networks, the fast-settle inverters and the input muting, outside the ring

lassign [device sky130_fd_pr__res_high_po_0p35 l 24.875 guard 0] bias_cell
set reach [expr {[dict get [res_info $bias_cell] py2] + 1.5}]

set pzo_items {
    {res sky130_fd_pr__res_generic_po {w 1 l 9.8} in_pzo clamp_pzo}
    {mos sky130_fd_pr__nfet_01v8 2 0.5 1 {vss clamp_pzo} vss -1}
    {mos sky130_fd_pr__pfet_01v8 2 0.5 1 {clamp_pzo vdd} vdd 1}
    {chain sky130_fd_pr__res_high_po_0p35 24.875 40 clamp_pzo vss}
    {mos sky130_fd_pr__nfet_01v8 8 0.35 2 {gate_pzo clamp_pzo gate_pzo} en_pzo -1}
    {mos sky130_fd_pr__nfet_01v8 1 0.5 1 {gate_pzo vss} mute_pzo -1}
}
set mic_items {
    {mos sky130_fd_pr__pfet_01v8 2 0.5 1 {vdd fast_b} fast 0}
    {mos sky130_fd_pr__nfet_01v8 1 0.5 1 {vss fast_b} fast -1}
    {mos sky130_fd_pr__pfet_01v8 2 0.15 1 {vdd mute} fast_b 0}
    {mos sky130_fd_pr__nfet_01v8 1 0.15 1 {vss mute} fast_b -1}
    {res sky130_fd_pr__res_generic_po {w 1 l 9.8} in_mic clamp_mic}
    {mos sky130_fd_pr__nfet_01v8 2 0.5 1 {vss clamp_mic} vss -1}
    {mos sky130_fd_pr__pfet_01v8 2 0.5 1 {clamp_mic vdd} vdd 1}
    {chain sky130_fd_pr__res_high_po_0p35 24.875 4 clamp_mic vss}
    {mos sky130_fd_pr__nfet_01v8 8 0.35 2 {gate_mic clamp_mic gate_mic} en_mic -1}
    {mos sky130_fd_pr__nfet_01v8 1 0.5 1 {gate_mic vss} mute_mic -1}
    {mos sky130_fd_pr__pfet_01v8 2 0.5 1 {vdd sel_b} sel 0}
    {mos sky130_fd_pr__nfet_01v8 1 0.5 1 {vss sel_b} sel -1}
    {mos sky130_fd_pr__pfet_01v8 2 0.5 1 {vdd stack_mic} mute 0}
    {mos sky130_fd_pr__nfet_01v8 1 0.5 1 {vss en_mic} mute -1}
    {mos sky130_fd_pr__pfet_01v8 2 0.5 1 {stack_mic en_mic} sel 0}
    {mos sky130_fd_pr__nfet_01v8 1 0.5 1 {vss en_mic} sel -1}
    {mos sky130_fd_pr__pfet_01v8 2 0.5 1 {vdd mute_mic} en_mic 0}
    {mos sky130_fd_pr__nfet_01v8 1 0.5 1 {vss mute_mic} en_mic -1}
    {mos sky130_fd_pr__pfet_01v8 2 0.5 1 {vdd stack_pzo} mute 0}
    {mos sky130_fd_pr__nfet_01v8 1 0.5 1 {vss en_pzo} mute -1}
    {mos sky130_fd_pr__pfet_01v8 2 0.5 1 {stack_pzo en_pzo} sel_b 0}
    {mos sky130_fd_pr__nfet_01v8 1 0.5 1 {vss en_pzo} sel_b -1}
    {mos sky130_fd_pr__pfet_01v8 2 0.5 1 {vdd mute_pzo} en_pzo 0}
    {mos sky130_fd_pr__nfet_01v8 1 0.5 1 {vss mute_pzo} en_pzo -1}
}
set pzo_near {gate_pzo in_pzo clamp_pzo vss vdd}
set pzo_far {clamp_pzo vss vdd en_pzo mute_pzo}
set mic_near {gate_mic in_mic clamp_mic vss vdd fast_b mute sel_b stack_mic en_mic stack_pzo en_pzo mute_mic mute_pzo}
set mic_far {clamp_mic vss vdd fast_b mute fast sel sel_b en_mic en_pzo mute_mic}

set pzo_yc [expr {$ring_y1 - 1.0 - $reach - [llength $pzo_near]}]
set mic_yc [expr {$ring_y2 + 1.0 + $reach + [llength $mic_near]}]
set pzo_channel [channel_row 0 $pzo_yc 1 $reach $pzo_items $pzo_near $pzo_far]

# The microphone's row starts 4 um further right, so that its bridges between
# the track sides stay clear of its gate drop at x = -6.7.
set mic_channel [channel_row 4.0 $mic_yc -1 $reach $mic_items $mic_near $mic_far]

# each input network's gate track to its input devices' gate bus
foreach channel [list $pzo_channel $mic_channel] row [list $pzo $mic] net {gate_pzo gate_mic} {
    set ty [dict get $channel tracks near $net]
    hwire metal3 -6.89 [dict get $channel left "near $net"] $ty 0.4
    via2 -6.7 $ty
    vwire metal2 -6.7 $ty [dict get $row gate_a] 0.28
}

# Nets shared between the two input networks, far to the left. Each joins
# its row's far track, or the near one where the row has it only there.
set bx -10.0
foreach net {vss vdd en_pzo mute_pzo} {
    set ends {}
    foreach channel [list $pzo_channel $mic_channel] {
        set side [expr {[dict exists $channel tracks far $net] ? "far" : "near"}]
        set y [dict get $channel tracks $side $net]
        hwire metal3 [expr {$bx - 0.19}] [dict get $channel left "$side $net"] $y 0.4
        via2 $bx $y
        lappend ends $y
    }
    vwire metal2 $bx {*}$ends 0.28
    set bx [expr {$bx - 1.0}]
}
hwire metal2 -10.0 [expr {$ring_x1 + 0.4}] 15.0 0.5
via1 [expr {$ring_x1 + 0.4}] 15.0

# ports on the input networks' tracks
foreach {net channel side} [list in_pzo $pzo_channel near in_mic $mic_channel near \
        vdd $mic_channel far fast $mic_channel far sel $mic_channel far] {
    label_at $net metal3 [dict get $channel left "$side $net"] [dict get $channel tracks $side $net]
}

# write the cell and its GDS
select top cell
writeall force
gds write input_stage.gds
puts "input_stage written to [pwd]"
quit -noprompt
