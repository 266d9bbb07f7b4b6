# column amplifier layout from the kit's device generators, drawn as a strip at most 40 um wide
# run in the output folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc column_amp.tcl
# every group is turned so that its gates run along y and its diffusion strips lie across the strip.
# Groups stand in two lanes with a channel of metal3 tracks between them; each strip, gate run and
# ring drops across to its track on metal2, and metal4 jumpers join the pieces of a net

drc off
snap internal
# cells left by an earlier run would be read back instead of drawn
foreach file [glob -nocomplain column_amp*.mag] {file delete $file}
set gdsdir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "."}]

source [file join [file dirname [info script]] draw.tcl]
set via_along x

# one transistor group: nf fingers from the generator, its own cell and guard ring
# strips: nets of the nf+1 diffusion strips, left to right in the generator's cell; gates: net of each
# finger; body: the guard ring's net. A dummy has its gate and both strips on one net, which lvs drops.
# A gate on the net of an end strip beside it (dummy or diode) is tied to that strip on metal1
proc mos {name type w l nf strips gates body} {
    global devices
    set cell column_amp_$name
    if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {error "$name: terminal lists do not match nf $nf"}
    set found [fet_pieces $cell $type $w $l $nf]
    dict with found {}

    # ties of end fingers to their outer strips, over the top pads
    set tied {}
    foreach {finger strip} [list 0 0 [expr {$nf - 1}] $nf] {
        if {[lindex $gates $finger] ne [lindex $strips $strip] || [lsearch $tied $finger] >= 0} continue
        lassign [lindex $strip_pieces $strip] sx1 sy1 sx2 sy2
        lassign [lindex $top_pads $finger] px1 py1 px2 py2
        rect metal1 [expr {min($sx1, $px1)}] $py1 [expr {max($sx2, $px2)}] $py2
        rect metal1 $sx1 [expr {$sy2 - 20}] $sx2 $py2
        lappend tied $finger
    }
    save $cell

    dict set devices $name [dict create strips $strips gates $gates body $body strip_pieces $strip_pieces \
        top_pads $top_pads bottom_pads $bottom_pads ring_bottom [lindex $rings 0] ring_top [lindex $rings 1] \
        bbox [cell_bbox $cell 0] tied $tied short [expr {$l < 1.0}] type $type]
}

# place a group turned by 90 degrees with the lower left corner of its box at x, y: a point a, b of
# the cell lands on ox + b, oy - a
proc place {name x y} {
    global devices
    lassign [dict get $devices $name bbox] x1 y1 x2 y2
    set ox [expr {$x - $y1}]
    set oy [expr {$y + $x2}]
    load column_amp
    box $ox $oy $ox $oy
    getcell column_amp_$name 90 child 0 0
    dict set devices $name origin [list $ox $oy]
    dict set devices $name box [list $x $y [expr {$x + $y2 - $y1}] [expr {$y + $x2 - $x1}]]
}

# drops: x, y where the metal2 leaves, net, the span of x its track may take, and the kind
proc add_drop {x y net lo hi {kind drop}} {
    global drops
    lappend drops [list $x $y $net $lo $hi $kind]
}

proc span {x direction region} {
    lassign $region r1 r2
    if {$direction eq "right"} {
        return [list [expr {max($x + [u 0.4], $r1 + [u 0.4])}] [expr {$r2 - [u 0.4]}]]
    }
    return [list [expr {$r1 + [u 0.4]}] [expr {min($x - [u 0.4], $r2 - [u 0.4])}]]
}

# terminals of one placed group. Strips leave on the side of the channel; in a group of short gates
# the strips and gates lie too close for drops on one side, so there the gates leave the other way
proc group_drops {name inward region} {
    global devices terminals
    set d [dict get $devices $name]
    lassign [dict get $d origin] ox oy
    set outward [expr {$inward eq "right" ? "left" : "right"}]
    set gate_side [expr {[dict get $d short] ? $outward : $inward}]

    foreach piece [dict get $d strip_pieces] net [dict get $d strips] {
        if {[dict get $terminals $net] < 2} continue
        lassign $piece x1 y1 x2 y2
        set y [expr {$oy - ($x1 + $x2) / 2}]
        set x [expr {$inward eq "right" ? $ox + $y2 - 32 : $ox + $y1 + 32}]
        via1 $x $y
        add_drop $x $y $net {*}[span $x $inward $region]
    }

    # gates: a metal1 bar over each run of fingers on one net, a drop from its middle pad; a run with a
    # tied finger needs no drop, and its bar lies on the ties' side
    set gates [dict get $d gates]
    set nf [llength $gates]
    set k 0
    while {$k < $nf} {
        set net [lindex $gates $k]
        set end $k
        while {$end + 1 < $nf && [lindex $gates [expr {$end + 1}]] eq $net} {incr end}
        set tied 0
        foreach finger [dict get $d tied] {
            if {$finger >= $k && $finger <= $end} {set tied 1}
        }
        set pads [dict get $d [expr {$tied || $gate_side eq "right" ? "top_pads" : "bottom_pads"}]]
        lassign [lindex $pads $k] x1 y1 x2 y2
        lassign [lindex $pads $end] - - x4 -
        rect metal1 [expr {$ox + $y1}] [expr {$oy - $x4}] [expr {$ox + $y2}] [expr {$oy - $x1}]
        if {!$tied && [dict get $terminals $net] >= 2} {
            lassign [lindex $pads [expr {($k + $end) / 2}]] x1 y1 x2 y2
            set x [expr {$ox + ($y1 + $y2) / 2}]
            set y [expr {$oy - ($x1 + $x2) / 2}]
            via1 $x $y
            add_drop $x $y $net {*}[span $x $gate_side $region]
        }
        set k [expr {$end + 1}]
    }

    # guard ring, at the upper end of its bar on the channel side
    lassign [dict get $d [expr {$inward eq "right" ? "ring_top" : "ring_bottom"}]] x1 y1 x2 y2
    set x [expr {$ox + ($y1 + $y2) / 2}]
    set y [expr {$oy - $x1 - 26}]
    via1 $x $y
    add_drop $x $y [dict get $d body] {*}[span $x $inward $region]
}

# nets' terminal counts over all groups; a net with one terminal (the middle of a stack) needs no track
proc count_terminals {specs extra} {
    set counts [dict create]
    foreach spec $specs {
        foreach net [concat [lindex $spec 5] [lindex $spec 6] [lindex $spec 7]] {dict incr counts $net}
    }
    foreach net $extra {dict incr counts $net 2}
    return $counts
}

proc has_slot {lo hi} {
    set s [expr {int(ceil(($lo - [u 0.4]) / double([u 0.8])))}]
    return [expr {[u 0.4] + $s * [u 0.8] <= $hi}]
}

# pieces: drops of a net whose track spans overlap share one track
proc build_pieces {} {
    global drops net_pieces
    set net_pieces [dict create]
    foreach drop [lsort -integer -index 1 $drops] {
        lassign $drop x y net lo hi kind
        set list [expr {[dict exists $net_pieces $net] ? [dict get $net_pieces $net] : {}}]
        set found -1
        for {set k 0} {$k < [llength $list]} {incr k} {
            lassign [lindex $list $k] plo phi
            if {[has_slot [expr {max($plo, $lo)}] [expr {min($phi, $hi)}]]} {set found $k; break}
        }
        if {$found < 0} {
            lappend list [list $lo $hi $y $y [list $drop]]
        } else {
            lassign [lindex $list $found] plo phi y1 y2 members
            lappend members $drop
            lset list $found [list [expr {max($plo, $lo)}] [expr {min($phi, $hi)}] [expr {min($y1, $y)}] [expr {max($y2, $y)}] $members]
        }
        dict set net_pieces $net $list
    }
}

# metal4 jumpers join the pieces of a net in order of height, each at a height of its own
proc plan_jumpers {} {
    global net_pieces jumpers
    set jumpers {}
    set used {}
    dict for {net list} $net_pieces {
        set list [lsort -integer -index 2 $list]
        for {set k 0} {$k + 1 < [llength $list]} {incr k} {
            lassign [lindex $list $k] - - a1 a2
            lassign [lindex $list [expr {$k + 1}]] - - b1 b2
            set start [expr {$a2 >= $b1 ? ($b1 + min($a2, $b2)) / 2 : $b1}]
            set y ""
            for {set step 0} {$step < [u 40.0]} {incr step 10} {
                foreach candidate [list [expr {$start + $step}] [expr {$start - $step}]] {
                    set clear 1
                    foreach other $used {
                        if {abs($other - $candidate) < [u 0.8]} {set clear 0; break}
                    }
                    if {$clear} {set y $candidate; break}
                }
                if {$y ne ""} break
            }
            lappend used $y
            lappend jumpers [list $net $k $y]
            foreach index [list $k [expr {$k + 1}]] {
                set piece [lindex $list $index]
                lset piece 2 [expr {min([lindex $piece 2], $y)}]
                lset piece 3 [expr {max([lindex $piece 3], $y)}]
                lset list $index $piece
            }
        }
        dict set net_pieces $net $list
    }
}

# tracks: slots 0.8 um apart across the strip. Beside a sensitive net lie only supplies, the pairs'
# common sources or nothing; the bias lines are not quiet enough there, since an input step couples
# a good part of their 1 uA into them. The output and the phase lines keep off the fold's nodes too
proc net_class {net} {
    foreach {class nets} {
        supply {vdda vss tp tn}
        sensitive {inp inn bu bd du dd gp gn sense}
        bias {ibn ibp vcp vcn vpab vnab rp rn vsink}
        node {a1 a2 b1 b2 xl_p xl_n pd}
    } {
        if {[lsearch -exact $nets $net] >= 0} {return $class}
    }
    return loud
}

proc neighbours_allowed {a b} {
    if {$a eq "sensitive"} {return [expr {$b eq "supply"}]}
    if {$b eq "sensitive"} {return [expr {$a eq "supply"}]}
    if {($a eq "node" && $b eq "loud") || ($a eq "loud" && $b eq "node")} {return 0}
    return 1
}

proc assign_slots {} {
    global net_pieces slots slot_x
    set slots [dict create]
    set order {}
    dict for {net list} $net_pieces {
        for {set k 0} {$k < [llength $list]} {incr k} {
            lassign [lindex $list $k] lo hi y1 y2
            # the boost pairs' nodes first, so that their drops cross no other track
            set rank [expr {[lsearch -exact {bu bd du dd} $net] >= 0 ? 0 : [net_class $net] eq "sensitive" ? 1 : 2}]
            lappend order [list $rank [expr {$y1 - $y2}] $net $k]
        }
    }
    set order [lsort -integer -index 1 $order]
    set order [lsort -integer -index 0 $order]
    foreach entry $order {
        lassign $entry - - net k
        set piece [lindex [dict get $net_pieces $net] $k]
        lassign $piece lo hi y1 y2 members
        set y1 [expr {$y1 - [u 0.3]}]
        set y2 [expr {$y2 + [u 0.3]}]
        # nearest slot to the drops first
        set candidates {}
        for {set s 0} {$s < 50} {incr s} {
            set x [expr {[u 0.4] + $s * [u 0.8]}]
            if {$x < $lo || $x > $hi} continue
            set distance 0
            foreach member $members {
                if {[lindex $member 5] eq "drop"} {set distance [expr {$distance + abs($x - [lindex $member 0])}]}
            }
            lappend candidates [list $s $distance]
        }
        set chosen ""
        foreach candidate [lsort -integer -index 1 $candidates] {
            set s [lindex $candidate 0]
            if {[slot_free $s $y1 $y2 $net]} {set chosen $s; break}
        }
        if {$chosen eq ""} {error "no slot for $net piece $k between [expr {$lo / 200.0}] and [expr {$hi / 200.0}] um, y [expr {$y1 / 200.0}] to [expr {$y2 / 200.0}] um"}
        dict lappend slots $chosen [list $y1 $y2 $net]
        dict set slot_x $net $k [expr {[u 0.4] + $chosen * [u 0.8]}]
    }
}

proc slot_free {s y1 y2 net} {
    global slots
    set class [net_class $net]
    foreach t [list $s [expr {$s - 1}] [expr {$s + 1}]] {
        if {![dict exists $slots $t]} continue
        foreach span [dict get $slots $t] {
            lassign $span a b other
            if {$t == $s} {
                if {$a < $y2 + [u 0.5] && $y1 < $b + [u 0.5]} {return 0}
            } elseif {$a < $y2 && $y1 < $b} {
                if {![neighbours_allowed $class [net_class $other]]} {return 0}
            }
        }
    }
    return 1
}

proc draw_tracks {} {
    global net_pieces slot_x jumpers
    dict for {net list} $net_pieces {
        for {set k 0} {$k < [llength $list]} {incr k} {
            lassign [lindex $list $k] lo hi y1 y2 members
            set x [dict get $slot_x $net $k]
            # at least 0.8 um of track for the metal3 area rule
            set middle [expr {($y1 + $y2) / 2}]
            set y1 [expr {min($y1 - 38, $middle - 80)}]
            set y2 [expr {max($y2 + 38, $middle + 80)}]
            rect metal3 [expr {$x - 38}] $y1 [expr {$x + 38}] $y2
            # drops as tall as the via pads, which leaves no notch between them
            foreach member $members {
                lassign $member dx dy - - - kind
                if {$kind ne "drop"} continue
                rect metal2 $dx [expr {$dy - 28}] $x [expr {$dy + 28}]
                via2 $x $dy
            }
        }
    }
    foreach jumper $jumpers {
        lassign $jumper net k y
        set xa [dict get $slot_x $net $k]
        set xb [dict get $slot_x $net [expr {$k + 1}]]
        via3 $xa $y
        via3 $xb $y
        rect metal4 $xa [expr {$y - 30}] $xb [expr {$y + 30}]
    }
}

proc port_labels {ports} {
    global net_pieces slot_x
    set index 1
    foreach net $ports {
        lassign [lindex [dict get $net_pieces $net] 0] - - y1 y2
        set x [dict get $slot_x $net 0]
        box values [expr {$x - 38}] [expr {$y2 - 38}] [expr {$x + 38}] [expr {$y2 + 38}]
        label $net c metal3
        port make $index
        incr index
    }
}

# devices
# miller capacitors' side in um, as cells/column_amp.spice sizes xcc1 and xcc2
set miller_side 34

set ports {inp sense out fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b ibn ibp vsink vdda vss}
set devices [dict create]
set drops {}

# left lane, from the capacitors up: the output stage and its gates, the folding sources, the slew
# boost around the input pairs, and the input selector between the pairs
set left_lane {
    {out_n n 4 1 2 {vss out vss} {gn gn} vss}
    {clamp_gn n 0.42 0.5 1 {gn vss} {en_b} vss}
    {ab_16 n 1 1 1 {gp gn} {vnab} vss}
    {casc_12 n 4 2 1 {gn b2} {vcn} vss}
    {ab_15 p 2 1 1 {gn gp} {vpab} vdda}
    {casc_8 p 4 1 1 {gp a2} {vcp} vdda}
    {clamp_gp p 0.42 0.5 1 {gp vdda} {en} vdda}
    {out_p p 6 1 4 {vdda out vdda out vdda} {gp gp gp gp} vdda}
    {fold p 3 20 8 {a1 a1s1 vdda a2s1 a2 a2s2 vdda a1s2 a1} {ibp ibp ibp ibp ibp ibp ibp ibp} vdda}
    {boost_down_po p 4 2 4 {vdda a2 vdda a2 vdda} {pd pd pd pd} vdda}
    {bias_bd p 0.5 20 1 {bd vdda} {ibp} vdda}
    {boost_down p 1 2 9 {dd bd vss bd vss bd vss bd vss bd} {inp inn inn inn inn inn inn inn inn} bd}
    {pair_n n 1 7.5 6 {a1 a1 tn a2 tn a1 a1} {a1 inn inp inp inn a1} vss}
    {select_n n 1 0.5 3 {rep inn sense vss} {fb_rep fb_sen pre} vss}
    {select_p p 2 0.5 2 {rep inn sense} {fb_rep_b fb_sen_b} vdda}
    {pair_p p 2 8.5 6 {b1 b1 tp b2 tp b1 b1} {b1 inn inp inp inn b1} tp}
    {boost_up p 1 2 9 {du bu vss bu vss bu vss bu vss bu} {inn inp inp inp inp inp inp inp inp} bu}
    {bias_bu p 0.5 20 1 {vdda bu} {ibp} vdda}
}

# right lane: the left copy of the cascodes and class-ab control, the summing mirror, then the bias
# references with each boost mirror beside its pair
set right_lane {
    {casc_7 p 4 1 1 {xl_p a1} {vcp} vdda}
    {ab_13 p 2 1 1 {xl_n xl_p} {vpab} vdda}
    {ab_14 n 1 1 1 {xl_p xl_n} {vnab} vss}
    {casc_11 n 4 2 1 {xl_n b1} {vcn} vss}
    {ab_rn2 n 1 1 1 {vnab rn} {vnab} vss}
    {ab_rn1 n 2 1 1 {rn vss} {rn} vss}
    {clamp_n n 0.42 0.5 2 {vnab vss ibn} {en_b en_b} vss}
    {clamp_p p 0.42 0.5 2 {vpab vdda ibp} {en en} vdda}
    {ab_rp1 p 6 1 1 {rp vdda} {rp} vdda}
    {ab_rp2 p 2 1 1 {vpab rp} {vpab} vdda}
    {mirror n 2.25 20 8 {b1 b1s1 vss b2s1 b2 b2s2 vss b1s2 b1} {xl_n xl_n xl_n xl_n xl_n xl_n xl_n xl_n} vss}
    {bias_n n 2 10 2 {ibn vss tn} {ibn ibn} vss}
    {boost_down_pd p 2 2 1 {pd vdda} {pd} vdda}
    {boost_down_o n 4 2 1 {pd vss} {dd} vss}
    {boost_down_d n 1 2 1 {dd vss} {dd} vss}
    {bias_dd n 0.5 20 1 {vss dd} {ibn} vss}
    {bias_p p 2 20 2 {ibp vdda tp} {ibp ibp} vdda}
    {bias_cp n 1 10 2 {vcp vss vpab} {ibn ibn} vss}
    {bias_cp_d p 0.42 20 1 {vcp vdda} {vcp} vdda}
    {boost_up_o n 6.5 2 4 {vss b2 vss b2 vss} {du du du du} vss}
    {boost_up_d n 1 2 1 {du vss} {du} vss}
    {bias_du n 0.5 20 1 {vss du} {ibn} vss}
    {bias_cn p 1 20 2 {vcn vdda vnab} {ibp ibp} vdda}
    {bias_cn_d n 0.42 20 1 {vcn vss} {vcn} vss}
    {replica_sink n 0.42 4 1 {rep rse} {vsink} vss}
    {replica_enable n 1 0.5 1 {rse vss} {en} vss}
}

set replica_spec [list replica n 10 0.5 20 [concat {*}[lrepeat 10 {vdda rep}] vdda] [lrepeat 20 out] rep]

set specs [concat $left_lane $right_lane [list $replica_spec]]
set terminals [count_terminals $specs {out gp gn vdda}]
foreach net $ports {dict incr terminals $net 2}
foreach spec $specs {mos {*}$spec}

# resistor and capacitor cells
load column_amp_rz
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {w 0.69 l 200 guard 0}]
save column_amp_rz
load column_amp_cc
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $miller_side l $miller_side]]
save column_amp_cc

# floor plan across the strip, in um: nulling resistors at the left edge, then the left lane, the
# channel split at the middle, and the right lane at the right edge
set strip_width [u 40.0]
set resistor_x [list [u 1.2] [u 3.6]]
set left_region [list [u 4.4] [u 22.0]]
set right_region [list [u 22.0] $strip_width]
set left_edge [u 6.0]
set right_edge [u 39.4]
# groups of short gates keep room for their gate tracks outside the lane
set outer_room [u 2.4]
set gap [u 2.0]

# capacitors at the bottom, the gp one on top, each with its bottom plate's cell edge at x = 4 um
lassign [cell_bbox column_amp_cc 0] cx1 cy1 cx2 cy2
set cap_x [expr {[u 4.0] - $cx1}]
set cap_gn_y [expr {[u 0.5] - $cy1}]
set cap_gp_y [expr {$cap_gn_y + ($cy2 - $cy1) + [u 2.0]}]
set cap_top [expr {$cap_gp_y + $cy2}]
load column_amp
foreach y [list $cap_gn_y $cap_gp_y] {
    box $cap_x $y $cap_x $y
    getcell column_amp_cc child 0 0
}
set lane_bottom [expr {$cap_top + [u 4.6]}]

# lanes
set top 0
foreach lane [list $left_lane $right_lane] side {left right} {
    set y $lane_bottom
    foreach spec $lane {
        set name [lindex $spec 0]
        lassign [dict get $devices $name bbox] x1 y1 x2 y2
        set width [expr {$y2 - $y1}]
        set room [expr {[dict get $devices $name short] ? $outer_room : 0}]
        if {$side eq "left"} {
            set x [expr {$left_edge + $room}]
            place $name $x $y
            group_drops $name right $left_region
        } else {
            set x [expr {$right_edge - $room - $width}]
            place $name $x $y
            group_drops $name left $right_region
        }
        set y [expr {$y + $x2 - $x1 + $gap}]
    }
    set top [expr {max($top, $y)}]
}

# the replica follower above the lanes in its own p-well: a deep n-well under the group, its n-well
# ring on vdda
lassign [dict get $devices replica bbox] x1 y1 x2 y2
set replica_x [expr {[lindex $left_region 0] + [u 0.4] + $outer_room + [u 3.2]}]
# the deep n-well keeps 4.5 um from the lanes' n-wells
set replica_y [expr {$top + [u 5.5]}]
place replica $replica_x $replica_y
group_drops replica right [list [lindex $left_region 0] $strip_width]
lassign [dict get $devices replica box] bx1 by1 bx2 by2
set dx1 [expr {$bx1 - [u 2.3]}]
set dy1 [expr {$by1 - [u 2.3]}]
set dx2 [expr {$bx2 + [u 2.3]}]
set dy2 [expr {$by2 + [u 2.3]}]
box $dx1 $dy1 $dx2 $dy2
sky130::mvdeep_nwell_draw
# tap of the n-well ring on the local interconnect along its top side
load column_amp
set x [expr {$dx2 - [u 1.0]}]
set y [expr {$dy2 + [u 0.03]}]
rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
via1 $x $y
add_drop $x $y vdda {*}[span $x right [list [lindex $left_region 0] $strip_width]]

# nulling resistors up the left edge from the capacitors, the second 3 um higher so that its
# bottom end can pass the first on metal2
set resistor_ends {}
set ends [lsort -integer -index 1 [pieces column_amp_rz {metal1 viali}]]
lassign [cell_bbox column_amp_rz 0] rx1 ry1 rx2 ry2
foreach rx $resistor_x index {0 1} {
    set ry [expr {$lane_bottom - $ry1 + $index * [u 3.0]}]
    box $rx $ry $rx $ry
    getcell column_amp_rz child 0 0
    set points {}
    foreach end $ends {
        lassign $end x1 y1 x2 y2
        lappend points [list [expr {$rx + ($x1 + $x2) / 2}] [expr {$ry + ($y1 + $y2) / 2}]]
    }
    lappend resistor_ends $points
    lassign [lindex $points 1] ex ey
    via1 $ex $ey
    via2 $ex $ey
    add_drop $ex $ey out $ex $ex end
}

# the output-stage gates reach their capacitors' top plates below the lanes: gp straight down,
# gn across to the left edge and down beside the gp capacitor
# metal3 of another net keeps 1.34 um from a capacitor
set gp_via [expr {$cap_top + [u 1.6]}]
set gn_via [expr {$cap_top + [u 2.6]}]
add_drop 0 $gp_via gp [expr {[lindex $left_region 0] + [u 0.4]}] [expr {[lindex $left_region 1] - [u 0.4]}] anchor
add_drop 0 $gn_via gn [expr {[lindex $left_region 0] + [u 0.4]}] [expr {[lindex $left_region 1] - [u 0.4]}] anchor

# routing
build_pieces
plan_jumpers
set slot_x [dict create]
assign_slots
load column_amp
draw_tracks

# capacitor plates
lassign [lindex [lsort -integer -decreasing -index 4 [lmap p [pieces column_amp_cc metal4] {
    list {*}$p [expr {([lindex $p 2] - [lindex $p 0]) * ([lindex $p 3] - [lindex $p 1])}]}]] 0] px1 py1 px2 py2
set x [dict get $slot_x gp 0]
via3 $x $gp_via
rect metal4 [expr {$x - 60}] [expr {$cap_gp_y + $py2 - [u 1.0]}] [expr {$x + 60}] $gp_via
set x [dict get $slot_x gn 0]
via3 $x $gn_via
set strap_x [u 2.4]
rect metal4 $strap_x [expr {$gn_via - 50}] $x [expr {$gn_via + 50}]
set plate_y [expr {$cap_gn_y + ($py1 + $py2) / 2}]
rect metal4 [expr {$strap_x - 50}] $plate_y [expr {$strap_x + 50}] [expr {$gn_via + 50}]
rect metal4 [expr {$strap_x - 50}] [expr {$plate_y - 60}] [expr {$cap_x + $px1 + [u 1.0]}] [expr {$plate_y + 60}]

# resistors' bottom ends to the bottom plates: the first on metal3 down and across onto the upper
# plate, the second on metal2 to the left edge, then metal3 down to the lower plate
lassign [lindex $resistor_ends 0 0] ex ey
via1 $ex $ey
via2 $ex $ey
rect metal3 [expr {$ex - 40}] [expr {$cap_top - [u 1.4]}] [expr {$ex + 40}] $ey
rect metal3 [expr {$ex - 40}] [expr {$cap_top - [u 1.4]}] [expr {$cap_x + $cx1 + [u 1.0]}] [expr {$cap_top - [u 1.0]}]
lassign [lindex $resistor_ends 1 0] ex ey
set jog_x [u 0.4]
via1 $ex $ey
rect metal2 $jog_x [expr {$ey - 20}] $ex [expr {$ey + 20}]
via2 $jog_x $ey
set plate_y [expr {$cap_gn_y + ($cy1 + $cy2) / 2}]
rect metal3 [expr {$jog_x - 40}] $plate_y [expr {$jog_x + 40}] $ey
rect metal3 [expr {$jog_x - 40}] [expr {$plate_y - 40}] [expr {$cap_x + $cx1 + [u 1.0]}] [expr {$plate_y + 40}]

port_labels $ports

save column_amp
gds write $gdsdir/column_amp.gds
quit -noprompt
