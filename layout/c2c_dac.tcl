# c-2c dac layout from the kit's device generators
# run in the output folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc c2c_dac.tcl

drc off
snap internal
# cells left by an earlier run would be read back instead of drawn
foreach file [glob -nocomplain c2c_dac*.mag] {file delete $file}
set gdsdir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "."}]

# trim units as position and count on ct, cb0, cb1 and cb2
# the schematic carries the same units, and a retrim changes only this list and those lines
set trim {ct 6 cb0 55 cb1 34 cb2 19}
# side of a trim unit in um
set trim_side 2

source [file join [file dirname [info script]] draw.tcl]

# one transistor group: nf fingers from the generator, its own cell and guard ring
# strips are the nets of the nf+1 diffusion strips from the left, gates the net of each finger
proc mos {name type w l nf strips gates body} {
    global devices
    set cell c2c_dac_$name
    if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {error "$name: terminal lists do not match nf $nf"}
    set found [fet_pieces $cell $type $w $l $nf]
    dict with found {}
    dict set devices $name [dict create strips $strips gates $gates body $body strip_pieces $strip_pieces \
        top_pads $top_pads bottom_pads $bottom_pads ring_bottom [lindex $rings 0] ring_top [lindex $rings 1] \
        bbox [cell_bbox $cell]]
}

proc place {name x y} {
    global devices
    load c2c_dac
    box $x $y $x $y
    getcell c2c_dac_$name child 0 0
    dict set devices $name origin [list $x $y]
}

# terminals of one placed transistor group as drops to the channel: x, y, net, row
# a ladder node's strip leaves at the far end as a riser instead, and then the gates leave from the
# near pads, so that the node and the phase lines run on opposite sides of the device
proc mos_drops {name row} {
    global devices drops risers nodes
    set d [dict get $devices $name]
    lassign [dict get $d origin] ox oy
    if {$row eq "top"} {
        set near_ring ring_bottom; set far_pads top_pads; set near_pads bottom_pads
    } else {
        set near_ring ring_top; set far_pads bottom_pads; set near_pads top_pads
    }
    set switch 0
    foreach net [dict get $d strips] {
        if {[lsearch -exact $nodes $net] >= 0} {set switch 1}
    }
    if {$switch && $row ne "top"} {error "$name: node switches belong in the top row"}

    # diffusion strips
    foreach piece [dict get $d strip_pieces] net [dict get $d strips] {
        lassign $piece x1 y1 x2 y2
        set x [expr {$ox + ($x1 + $x2) / 2}]
        if {[lsearch -exact $nodes $net] >= 0} {
            set y [expr {$oy + $y2 - 32}]
            via1 $x $y
            lappend risers [list $x $y $net]
            continue
        }
        set y [expr {$row eq "top" ? $oy + $y1 + 32 : $oy + $y2 - 32}]
        via1 $x $y
        lappend drops [list $x $y $net $row]
    }

    # gates: a metal1 bar over each run of fingers on one net, a drop from its middle
    set gates [dict get $d gates]
    set pads [dict get $d [expr {$switch ? $near_pads : $far_pads}]]
    set nf [llength $gates]
    set k 0
    while {$k < $nf} {
        set net [lindex $gates $k]
        set end $k
        while {$end + 1 < $nf && [lindex $gates [expr {$end + 1}]] eq $net} {incr end}
        lassign [lindex $pads $k] x1 y1 x2 y2
        lassign [lindex $pads $end] - - x4 -
        rect metal1 [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x4}] [expr {$oy + $y2}]
        lassign [lindex $pads [expr {($k + $end) / 2}]] x1 y1 x2 y2
        set x [expr {$ox + ($x1 + $x2) / 2}]
        set y [expr {$oy + ($y1 + $y2) / 2}]
        via1 $x $y
        lappend drops [list $x $y $net $row]
        set k [expr {$end + 1}]
    }

    # guard ring, near its left end
    lassign [dict get $d $near_ring] x1 y1 x2 y2
    set x [expr {$ox + $x1 + 40}]
    set y [expr {$oy + ($y1 + $y2) / 2}]
    via1 $x $y
    lappend drops [list $x $y [dict get $d body] $row]
}

# tracks: one a net in each half of the channel that the net reaches
proc track_y {net row} {
    global tracks channel_top channel_bottom pitch
    set list [dict get $tracks $row]
    set index [lsearch -exact $list $net]
    if {$index < 0} {error "no $row track for $net"}
    if {$row eq "top"} {
        return [expr {$channel_top - [u 1.0] - $index * $pitch}]
    }
    return [expr {$channel_bottom + [u 1.0] + $index * $pitch}]
}

proc draw_drops {} {
    global drops
    foreach drop $drops {
        lassign $drop x y net row
        set ty [track_y $net $row]
        rect metal2 [expr {$x - 20}] $y [expr {$x + 20}] $ty
        via2 $x $ty
    }
}

# a net on both halves crosses the channel on a metal2 spine at the free place nearest the middle of
# its drops, clear of every drop and every other spine
proc place_spines {} {
    global tracks drops spines
    set spines [dict create]
    foreach net [dict get $tracks top] {
        if {[lsearch -exact [dict get $tracks bottom] $net] < 0} continue
        set xs {}
        foreach drop $drops {
            lassign $drop x y n r
            if {$n eq $net} {lappend xs $x}
        }
        set xs [lsort -integer $xs]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        for {set step 0} {$step < 100000} {incr step 10} {
            foreach x [list [expr {$middle + $step}] [expr {$middle - $step}]] {
                set clear 1
                foreach drop $drops {
                    lassign $drop dx
                    if {abs($dx - $x) < [u 0.5]} {set clear 0; break}
                }
                dict for {other ox} $spines {
                    if {abs($ox - $x) < [u 0.6]} {set clear 0}
                }
                if {$clear} break
            }
            if {$clear} break
        }
        dict set spines $net $x
        set y1 [track_y $net top]
        set y2 [track_y $net bottom]
        rect metal2 [expr {$x - 20}] $y2 [expr {$x + 20}] $y1
        via2 $x $y1
        via2 $x $y2
    }
}

# a track runs between its outermost drops, its spine and the bus that lands on it
proc draw_tracks {} {
    global tracks drops spines landings ends
    set ends [dict create]
    foreach row {top bottom} {
        foreach net [dict get $tracks $row] {
            set xs {}
            foreach drop $drops {
                lassign $drop x y n r
                if {$n eq $net && $r eq $row} {lappend xs $x}
            }
            if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
            if {[dict exists $landings $net] && [lindex [dict get $landings $net] 1] eq $row} {
                lappend xs [lindex [dict get $landings $net] 0]
            }
            if {$xs eq ""} continue
            set y [track_y $net $row]
            set xmin [expr {[tcl::mathfunc::min {*}$xs] - 38}]
            set xmax [expr {max([tcl::mathfunc::max {*}$xs] + 38, $xmin + [u 0.7])}]
            rect metal3 $xmin [expr {$y - 38}] $xmax [expr {$y + 38}]
            if {![dict exists $ends $net]} {dict set ends $net [list $xmin $y metal3]}
        }
    }
}

proc port_labels {ports} {
    global ends
    set index 1
    foreach net $ports {
        lassign [dict get $ends $net] x y layer
        box values $x [expr {$y - 38}] [expr {$x + 76}] [expr {$y + 38}]
        label $net c $layer
        port make $index
        incr index
    }
}

# one mim cell from the generator, with the boxes of its bottom plate, top plate and strip
proc mim_cell {cell side} {
    load $cell -silent
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save $cell
    set m4 [lsort -integer -index 0 [pieces $cell metal4]]
    if {[llength $m4] != 2} {error "$cell: expected two metal4 pieces, found [llength $m4]"}
    return [dict create plate [lindex [pieces $cell metal3] 0] top [lindex $m4 0] strip [lindex $m4 1] \
        cap [lindex [pieces $cell mimcap] 0]]
}

proc place_mim {cell x y} {
    load c2c_dac
    box $x $y $x $y
    getcell $cell child 0 0
}

# devices
set ports {vlo vhi b0 b1 b2 b0_b b1_b b2_b rst rst_b vdac vdda vss}
set nodes {n0 n1 vdac}
set devices [dict create]
set drops {}
set risers {}
set landings [dict create]

# upper row: the node resets, vdac's outermost, and the first bit's pmos
set top_row {
    {reset_vdac_n n 0.42 0.5 1 {vdac vlo} {rst} vss}
    {reset_vdac_p p 0.84 0.5 1 {vdac vlo} {rst_b} vdda}
    {reset_node_n n 0.42 0.5 2 {n0 vlo n1} {rst rst} vss}
    {reset_node_p p 0.84 0.5 2 {n0 vlo n1} {rst_b rst_b} vdda}
    {drive0_p p 2 0.5 2 {vlo p0 vhi} {b0 b0_b} vdda}
}
# lower row: the plate drivers' remaining groups
set bottom_row {
    {drive0_n n 1 0.5 2 {vlo p0 vhi} {b0_b b0} vss}
    {drive1_n n 1 0.5 2 {vlo p1 vhi} {b1_b b1} vss}
    {drive2_n n 1 0.5 2 {vlo p2 vhi} {b2_b b2} vss}
    {drive1_p p 2 0.5 2 {vlo p1 vhi} {b1 b1_b} vdda}
    {drive2_p p 2 0.5 2 {vlo p2 vhi} {b2 b2_b} vdda}
}
foreach spec [concat $top_row $bottom_row] {mos {*}$spec}

set tracks [dict create \
    top {vss vdda vlo rst rst_b p0 vhi b0 b0_b} \
    bottom {vss vdda vlo vhi p0 p1 p2 b0 b0_b b1 b1_b b2 b2_b}]
set pitch [u 0.8]
set channel_top 0
set upper_last [expr {$channel_top - [u 1.0] - ([llength [dict get $tracks top]] - 1) * $pitch}]
set channel_bottom [expr {$upper_last - [u 1.8] - ([llength [dict get $tracks bottom]] - 1) * $pitch}]

# rows, 3 um apart so that the n-wells keep 2 um from other diffusion
load c2c_dac
set gap [u 3.0]
set row_left [u 6.6]
set x $row_left
set row_top $channel_top
foreach spec $top_row {
    set name [lindex $spec 0]
    lassign [dict get $devices $name bbox] x1 y1 x2 y2
    place $name [expr {$x - $x1}] [expr {$channel_top + [u 1.0] - $y1}]
    mos_drops $name top
    set row_top [expr {max($row_top, $channel_top + [u 1.0] - $y1 + $y2)}]
    set x [expr {$x + $x2 - $x1 + $gap}]
}
set x $row_left
foreach spec $bottom_row {
    set name [lindex $spec 0]
    lassign [dict get $devices $name bbox] x1 y1 x2 y2
    place $name [expr {$x - $x1}] [expr {$channel_bottom - [u 1.0] - $y2}]
    mos_drops $name bottom
    set x [expr {$x + $x2 - $x1 + $gap}]
}

# columns of the strip, in internal units: node buses left of the row, driven buses right of it
set bus_half [u 0.3]
set left_bus [dict create n0 [u 0.8] n1 [u 2.6] vdac [u 4.4]]
set right_bus [dict create vss [u 31.4] p2 [u 32.9] p1 [u 34.4] p0 [u 35.9] vlo [u 37.4]]
set ladder_x [u 18.6]
set trim_x [u 9.1]
set trim_pitch [u [expr {$trim_side + 2.3}]]
# as many units a row as fit left of the vss bus
set trim_row [expr {int((31.0 - 9.1 - $trim_side - 0.3) / ($trim_side + 2.3)) + 1}]
# node bars of n0 and n1 trim units drop to metal3 here, 1.34 um clear of the nearest trim mim
set trim_via_x [u 5.6]

# node risers: metal2 up from the switches to one metal3 link a node, over a vss shield line
set shield_y [expr {$row_top + [u 0.9]}]
set link_y [dict create vdac [expr {$row_top + [u 1.7]}] n0 [expr {$row_top + [u 2.5]}] n1 [expr {$row_top + [u 3.3]}]]
set rightmost [dict create]
foreach riser $risers {
    lassign $riser x y net
    set ly [dict get $link_y $net]
    rect metal2 [expr {$x - 20}] $y [expr {$x + 20}] $ly
    via2 $x $ly
    dict set rightmost $net [expr {max($x, [expr {[dict exists $rightmost $net] ? [dict get $rightmost $net] : $x}])}]
}
foreach net $nodes {
    set ly [dict get $link_y $net]
    set bx [dict get $left_bus $net]
    rect metal3 [expr {$bx - 38}] [expr {$ly - 30}] [expr {[dict get $rightmost $net] + 34}] [expr {$ly + 30}]
    via3 $bx $ly
}
# the shield hangs from the far ring bar of vdac's nmos switch
set d [dict get $devices reset_vdac_n]
lassign [dict get $d origin] ox oy
lassign [dict get $d ring_top] x1 y1 x2 y2
set sx [expr {$ox + $x2 - 40}]
set sy [expr {$oy + ($y1 + $y2) / 2}]
via1 $sx $sy
rect metal2 [expr {$sx - 20}] $sy [expr {$sx + 20}] $shield_y
via2 $sx $shield_y
rect metal3 [expr {$row_left - [u 0.6]}] [expr {$shield_y - 30}] [expr {[dict get $rightmost n1] + [u 0.6]}] [expr {$shield_y + 30}]

# trim units: pairs of rows, the metal3 plates of a row joined, a metal4 bar between the rows
# of a pair over fingers from the top plates; each position takes as many pairs as its count needs
set unit [mim_cell c2c_dac_trim $trim_side]
set trim_positions {ct {n0 vlo} cb0 {n0 p0} cb1 {n1 p1} cb2 {vdac p2}}
set trim_bottom [expr {[dict get $link_y n1] + [u 2.4]}]
set row_pitch [u [expr {$trim_side + 1.8}]]
set pair_pitch [u [expr {2 * $trim_side + 3.8}]]
lassign [dict get $unit plate] px1 py1 px2 py2
lassign [dict get $unit top] tx1 ty1 tx2 ty2
set finger_x [expr {($tx1 + $tx2) / 2}]
set pair 0
dict for {position nets} $trim_positions {
    lassign $nets node driven
    set count [expr {[dict exists $trim $position] ? [dict get $trim $position] : 0}]
    for {set first 0} {$first < $count} {incr first [expr {2 * $trim_row}]} {
        set lower_y [expr {$trim_bottom + $pair * $pair_pitch - $py1}]
        set bar_y1 [expr {$lower_y + $py2 + [u 0.3]}]
        set bar_y2 [expr {$bar_y1 + [u 0.8]}]
        incr pair
        set last_finger 0
        foreach row {0 1} {
            set used [expr {min($trim_row, $count - $first - $trim_row * $row)}]
            if {$used <= 0} continue
            set y [expr {$lower_y + $row * $row_pitch}]
            for {set k 0} {$k < $used} {incr k} {
                set x [expr {$trim_x + $k * $trim_pitch}]
                place_mim c2c_dac_trim $x $y
                set fx [expr {$x + $finger_x}]
                set last_finger [expr {max($last_finger, $fx)}]
                if {$row == 0} {
                    rect metal4 [expr {$fx - 60}] [expr {$y + $ty2 - 20}] [expr {$fx + 60}] $bar_y2
                } else {
                    rect metal4 [expr {$fx - 60}] $bar_y1 [expr {$fx + 60}] [expr {$y + $ty1 + 20}]
                }
                if {$k > 0} {
                    rect metal3 [expr {$x - $trim_pitch + $px2 - 10}] [expr {$y + $py1}] [expr {$x + $px1 + 10}] [expr {$y + $py2}]
                }
            }
            # the row's bottom plates to the driven bus
            set bx [dict get $right_bus $driven]
            set end_x [expr {$trim_x + ($used - 1) * $trim_pitch + $px2}]
            rect metal3 [expr {$end_x - 10}] [expr {$y - 60}] [expr {$bx + 38}] [expr {$y + 60}]
            via3 $bx $y
        }
        set bar_y [expr {($bar_y1 + $bar_y2) / 2}]
        if {$node eq "vdac"} {
            rect metal4 [expr {[dict get $left_bus vdac] - 38}] $bar_y1 [expr {$last_finger + 60}] $bar_y2
        } else {
            rect metal4 [expr {$trim_via_x - 38}] $bar_y1 [expr {$last_finger + 60}] $bar_y2
            via3 $trim_via_x $bar_y
            set bx [dict get $left_bus $node]
            rect metal3 [expr {$bx - 38}] [expr {$bar_y - 38}] [expr {$trim_via_x + 38}] [expr {$bar_y + 38}]
            via3 $bx $bar_y
        }
    }
}
set trim_top [expr {$pair == 0 ? $trim_bottom : $trim_bottom + ($pair - 1) * $pair_pitch + $row_pitch + $py2 - $py1}]

# ladder, bottom to top; a unit's top plate first, then its bottom plate
set big [mim_cell c2c_dac_unit 22]
set ladder {
    {dummy_low vss vss} {cb2 vdac p2} {s12b vdac n1} {s12a vdac n1} {cb1 n1 p1}
    {s01b n1 n0} {s01a n1 n0} {cb0 n0 p0} {ct n0 vlo} {dummy_high vss vss}
}
lassign [dict get $big plate] bx1 by1 bx2 by2
lassign [dict get $big top] tx1 ty1 tx2 ty2
lassign [dict get $big strip] sx1 sy1 sx2 sy2
set ladder_gap [u 1.6]
set ladder_pitch [expr {$by2 - $by1 + $ladder_gap}]
set ladder_y0 [expr {$trim_top + [u 13.0]}]
set middle_x1 [expr {$ladder_x - [u 5.0]}]
set middle_x2 [expr {$ladder_x + [u 5.0]}]
set strip_x1 [expr {$ladder_x + $sx1}]
set strip_x2 [expr {$ladder_x + $sx2}]
set bus_top [dict create]
set k 0
foreach entry $ladder {
    lassign $entry name top bottom
    set y [expr {$ladder_y0 + $k * $ladder_pitch}]
    place_mim c2c_dac_unit $ladder_x $y
    dict set units $name [list $y $top $bottom]
    incr k
}

# joints between neighbours: top plates on one net bridge the gap, bottom strips on one net join,
# and a lower unit whose bottom plate is the upper one's top plate takes a metal4 link across the gap
for {set k 0} {$k < [llength $ladder] - 1} {incr k} {
    lassign [lindex $ladder $k] lname ltop lbottom
    lassign [lindex $ladder [expr {$k + 1}]] uname utop ubottom
    set ly [lindex [dict get $units $lname] 0]
    set uy [lindex [dict get $units $uname] 0]
    if {$ltop eq "vss" || $utop eq "vss"} continue
    if {$ltop eq $utop} {
        rect metal4 $middle_x1 [expr {$ly + $ty2 - 20}] $middle_x2 [expr {$uy + $ty1 + 20}]
    }
    if {$lbottom eq $ubottom} {
        rect metal4 $strip_x1 [expr {$ly + $sy2 - 20}] $strip_x2 [expr {$uy + $sy1 + 20}]
    }
    if {$utop eq $lbottom} {
        set y1 [expr {$ly + $by2 + [u 0.1]}]
        set y2 [expr {$y1 + [u 1.0]}]
        rect metal4 $middle_x1 $y1 $strip_x2 $y2
        rect metal4 $middle_x1 $y1 $middle_x2 [expr {$uy + $ty1 + 20}]
        rect metal4 $strip_x1 [expr {$ly + $sy2 - 20}] $strip_x2 $y2
    }
}

# dummies: a metal4 bar joins the top plate, the strip and the vss bus beyond the row's ends
set vss_x [dict get $right_bus vss]
set y [lindex [dict get $units dummy_low] 0]
rect metal4 $middle_x1 [expr {$y + $ty1 + 20}] $middle_x2 [expr {$y + $by1 - [u 0.1]}]
rect metal4 $middle_x1 [expr {$y + $by1 - [u 0.1]}] [expr {$vss_x + $bus_half}] [expr {$y + $by1 - [u 1.1]}]
rect metal4 $strip_x1 [expr {$y + $sy1 + 20}] $strip_x2 [expr {$y + $by1 - [u 0.1]}]
set y [lindex [dict get $units dummy_high] 0]
rect metal4 $middle_x1 [expr {$y + $ty2 - 20}] $middle_x2 [expr {$y + $by2 + [u 0.1]}]
rect metal4 $middle_x1 [expr {$y + $by2 + [u 0.1]}] [expr {$vss_x + $bus_half}] [expr {$y + $by2 + [u 1.1]}]
rect metal4 $strip_x1 [expr {$y + $sy2 - 20}] $strip_x2 [expr {$y + $by2 + [u 0.1]}]
set vss_top [expr {$y + $by2 + [u 1.1]}]

# each node bus meets the lowest unit whose top plate is the node; each driven bus meets its unit's
# bottom plate through a metal3 stub under the vss bus
set node_top [dict create]
foreach net $nodes {
    foreach entry $ladder {
        lassign $entry name top bottom
        if {$top ne $net} continue
        set y [lindex [dict get $units $name] 0]
        set x [dict get $left_bus $net]
        rect metal4 [expr {$x - $bus_half}] [expr {$y - [u 0.5]}] [expr {$ladder_x + $tx1 + 20}] [expr {$y + [u 0.5]}]
        dict set node_top $net [expr {$y + [u 0.5]}]
        break
    }
}
set driven_top [dict create]
foreach entry $ladder {
    lassign $entry name top bottom
    if {![dict exists $right_bus $bottom] || $bottom eq "vss"} continue
    set y [lindex [dict get $units $name] 0]
    set x [dict get $right_bus $bottom]
    rect metal3 [expr {$ladder_x + $bx2 - 10}] [expr {$y - [u 0.3]}] [expr {$x + 38}] [expr {$y + [u 0.3]}]
    via3 $x $y
    dict set driven_top $bottom [expr {$y + 38}]
}

# buses: node buses down to their links, driven buses and vss down to their tracks in the channel
foreach net $nodes {
    set x [dict get $left_bus $net]
    rect metal4 [expr {$x - $bus_half}] [expr {[dict get $link_y $net] - 38}] [expr {$x + $bus_half}] [dict get $node_top $net]
}
dict set driven_top vss $vss_top
foreach {net row} {vss top vlo top p0 top p1 bottom p2 bottom} {
    set x [dict get $right_bus $net]
    dict set landings $net [list $x $row]
    set y [track_y $net $row]
    rect metal4 [expr {$x - $bus_half}] [expr {$y - 38}] [expr {$x + $bus_half}] [dict get $driven_top $net]
    via3 $x $y
}

load c2c_dac
draw_drops
place_spines
draw_tracks
set x [dict get $left_bus vdac]
dict set ends vdac [list [expr {$x - 38}] [expr {[dict get $link_y vdac] + [u 1.0]}] metal4]
port_labels $ports

save c2c_dac
gds write $gdsdir/c2c_dac.gds
quit -noprompt
