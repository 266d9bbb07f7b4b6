# column amplifier layout from the kit's device generators
# run in the output folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc column_amp.tcl
# devices sit in two rows on either side of a routing channel of metal3 tracks, one track a net in each
# half; every strip, gate group and well tap drops to its track in metal2, and a spine at the left end
# joins the two halves of a net

drc off
snap internal
# cells left by an earlier run would be read back instead of drawn
foreach file [glob -nocomplain column_amp*.mag] {file delete $file}
set gdsdir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "."}]

# internal units are 5 nm
proc u {microns} {return [expr {int(round($microns * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# vias with their metal pads, stretched along y for the end enclosure
proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect m2c [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
    rect metal3 [expr {$x - 34}] [expr {$y - 37}] [expr {$x + 34}] [expr {$y + 37}]
    rect m3c [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect metal4 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# bounding boxes of the connected pieces of a saved cell on the given layers
proc pieces {cell layers} {
    set file [open $cell.mag]
    set layer ""
    set rects {}
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch $layers $layer] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list $a $b $c $d]
        }
    }
    close $file
    set pieces {}
    foreach r $rects {
        set merged $r
        set rest {}
        foreach p $pieces {
            if {[lindex $p 0] <= [lindex $merged 2] && [lindex $merged 0] <= [lindex $p 2] &&
                [lindex $p 1] <= [lindex $merged 3] && [lindex $merged 1] <= [lindex $p 3]} {
                set merged [list [expr {min([lindex $p 0], [lindex $merged 0])}] [expr {min([lindex $p 1], [lindex $merged 1])}] \
                                 [expr {max([lindex $p 2], [lindex $merged 2])}] [expr {max([lindex $p 3], [lindex $merged 3])}]]
            } else {
                lappend rest $p
            }
        }
        set pieces [concat $rest [list $merged]]
    }
    # one more pass joins pieces that a later rectangle bridged
    set changed 1
    while {$changed} {
        set changed 0
        set out {}
        foreach p $pieces {
            set hit -1
            for {set k 0} {$k < [llength $out]} {incr k} {
                set q [lindex $out $k]
                if {[lindex $p 0] <= [lindex $q 2] && [lindex $q 0] <= [lindex $p 2] &&
                    [lindex $p 1] <= [lindex $q 3] && [lindex $q 1] <= [lindex $p 3]} {set hit $k; break}
            }
            if {$hit < 0} {
                lappend out $p
            } else {
                set q [lindex $out $hit]
                lset out $hit [list [expr {min([lindex $p 0], [lindex $q 0])}] [expr {min([lindex $p 1], [lindex $q 1])}] \
                                    [expr {max([lindex $p 2], [lindex $q 2])}] [expr {max([lindex $p 3], [lindex $q 3])}]]
                set changed 1
            }
        }
        set pieces $out
    }
    return $pieces
}

proc cell_bbox {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    if {[regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> a b c d]} {
        return [list $a $b $c $d]
    }
    # cells without a fixed box: the extent of every shape but the checkpaint
    set box {}
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            if {$box eq ""} {
                set box [list $a $b $c $d]
            } else {
                lassign $box p q r t
                set box [list [expr {min($p, $a)}] [expr {min($q, $b)}] [expr {max($r, $c)}] [expr {max($t, $d)}]]
            }
        }
    }
    return $box
}

# one transistor group: nf fingers from the generator, its own cell and guard ring
# strips: nets of the nf+1 diffusion strips, left to right; gates: net of each finger; body: the guard
# ring's net. A dummy has its gate and both strips on one net, which lvs drops
proc mos {name type w l nf strips gates body} {
    global devices
    set cell column_amp_$name
    load $cell -silent
    if {$type eq "n"} {
        set p [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
                   [list w $w l $l nf $nf viagb 100 viagt 100 full_metal 1]]
        sky130::sky130_fd_pr__nfet_g5v0d10v5_draw $p
    } else {
        set p [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] \
                   [list w $w l $l nf $nf viagb 100 viagt 100 full_metal 1]]
        sky130::sky130_fd_pr__pfet_g5v0d10v5_draw $p
    }
    save $cell
    if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {error "$name: terminal lists do not match nf $nf"}

    # strips span y = 0, gate pads lie beyond the strips, the ring bars are the widest pieces
    set half [u [expr {$w / 2.0}]]
    set strip_pieces {}
    set top_pads {}
    set bottom_pads {}
    set rings {}
    foreach p [pieces $cell {metal1 viali}] {
        lassign $p x1 y1 x2 y2
        if {$y1 < 0 && $y2 > 0 && $x2 - $x1 < 100} {
            lappend strip_pieces $p
        } elseif {$y1 >= 0 || $y2 <= 0} {
            if {$x2 - $x1 > [u [expr {$nf * ($l + 0.29) + 0.5}]]} {
                lappend rings $p
            } elseif {$y1 >= 0} {
                lappend top_pads $p
            } else {
                lappend bottom_pads $p
            }
        }
    }
    set strip_pieces [lsort -integer -index 0 $strip_pieces]
    set top_pads [lsort -integer -index 0 $top_pads]
    set bottom_pads [lsort -integer -index 0 $bottom_pads]
    if {[llength $strip_pieces] != $nf + 1 || [llength $top_pads] != $nf || [llength $bottom_pads] != $nf || [llength $rings] != 2} {
        error "$name: found [llength $strip_pieces] strips, [llength $top_pads] and [llength $bottom_pads] gate pads, [llength $rings] ring bars"
    }
    set rings [lsort -integer -index 1 $rings]
    dict set devices $name [dict create strips $strips gates $gates body $body strip_pieces $strip_pieces \
        top_pads $top_pads bottom_pads $bottom_pads ring_bottom [lindex $rings 0] ring_top [lindex $rings 1] \
        bbox [cell_bbox $cell] kind mos]
}

# place a cell with its origin at x, y in the top cell
proc place {name x y} {
    global devices
    load column_amp
    box $x $y $x $y
    getcell column_amp_$name child 0 0
    dict set devices $name origin [list $x $y]
}

# terminals of one placed transistor group as drops: x, y where the drop leaves, net
# the row above the channel reaches it from the bottom of its cells, the row below from the top
proc mos_drops {name row} {
    global devices drops
    set d [dict get $devices $name]
    lassign [dict get $d origin] ox oy
    if {$row eq "top"} {
        set near_ring ring_bottom; set far_pads top_pads
    } else {
        set near_ring ring_top; set far_pads bottom_pads
    }

    # diffusion strips, via at the channel end of each
    foreach piece [dict get $d strip_pieces] net [dict get $d strips] {
        lassign $piece x1 y1 x2 y2
        set x [expr {$ox + ($x1 + $x2) / 2}]
        set y [expr {$row eq "top" ? $oy + $y1 + 32 : $oy + $y2 - 32}]
        via1 $x $y
        lappend drops [list $x $y $net $row]
    }

    # gates from the far pads: a metal1 bar over each run of fingers on one net, a drop from its middle
    set gates [dict get $d gates]
    set pads [dict get $d $far_pads]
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
    global drops tracks
    foreach drop $drops {
        lassign $drop x y net row kind
        if {$kind eq "strap" || [lsearch -exact [dict get $tracks $row] $net] < 0} continue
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
            lassign $drop x y n r kind
            if {$n eq $net && $kind ne "strap"} {lappend xs $x}
        }
        set xs [lsort -integer $xs]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        for {set step 0} {$step < 100000} {incr step 10} {
            foreach x [list [expr {$middle + $step}] [expr {$middle - $step}]] {
                set clear 1
                foreach drop $drops {
                    lassign $drop dx dy n r kind
                    if {$kind ne "strap" && abs($dx - $x) < [u 0.5]} {set clear 0; break}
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

# a track runs between its outermost drops and its spine, so that no node carries more wire than it needs
proc draw_tracks {} {
    global tracks drops spines ends
    set ends [dict create]
    foreach row {top bottom} {
        foreach net [dict get $tracks $row] {
            set xs {}
            foreach drop $drops {
                lassign $drop x y n r
                if {$n eq $net && $r eq $row} {lappend xs $x}
            }
            if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
            if {$xs eq ""} continue
            set y [track_y $net $row]
            set xmin [expr {[tcl::mathfunc::min {*}$xs] - 38}]
            set xmax [expr {max([tcl::mathfunc::max {*}$xs] + 38, $xmin + [u 0.7])}]
            rect metal3 $xmin [expr {$y - 38}] $xmax [expr {$y + 38}]
            if {![dict exists $ends $net]} {dict set ends $net [list $xmin $y]}
        }
    }
}

proc port_labels {ports} {
    global ends
    set index 1
    foreach net $ports {
        lassign [dict get $ends $net] x y
        box values $x [expr {$y - 38}] [expr {$x + 76}] [expr {$y + 38}]
        label $net c metal3
        port make $index
        incr index
    }
}

# nulling resistors and miller capacitors below the lower row: out, resistor, cz, capacitor's bottom
# plate, top plate on gp or gn; metal4 straps reach the upper half of the channel over the lower row
proc rc_row {x_start y_top} {
    global drops miller_side
    load column_amp_rz
    set p [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {w 0.69 l 200 guard 0}]
    sky130::sky130_fd_pr__res_high_po_0p69_draw $p
    save column_amp_rz
    load column_amp_cc
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $miller_side l $miller_side]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save column_amp_cc
    set ends [lsort -integer -index 1 [pieces column_amp_rz {metal1 viali}]]
    lassign [cell_bbox column_amp_rz] rx1 ry1 rx2 ry2
    lassign [cell_bbox column_amp_cc] cx1 cy1 cx2 cy2
    set top_plate [lindex [lsort -integer -decreasing -index 4 [lmap p [pieces column_amp_cc metal4] {
        list {*}$p [expr {([lindex $p 2] - [lindex $p 0]) * ([lindex $p 3] - [lindex $p 1])}]}]] 0]

    load column_amp
    set y [expr {$y_top - $cy2}]
    set length [expr {$ry2 - $ry1}]
    foreach pair {{gp 0} {gn 1}} {
        lassign $pair plate_net index
        # the resistor lies along x, the cell's y becoming x and its x becoming -y; the second resistor
        # runs 4 um below the first and its capacitor sits to the right of the first capacitor
        set ry [expr {$y - $index * [u 4.0]}]
        set rox [expr {$x_start - $ry1}]
        box $rox $ry $rox $ry
        getcell column_amp_rz 90 child 0 0
        set points {}
        foreach end $ends {
            lassign $end x1 y1 x2 y2
            lappend points [list [expr {$rox + ($y1 + $y2) / 2}] [expr {$ry - ($x1 + $x2) / 2}]]
        }
        lassign [lindex $points 0] ex ey
        via1 $ex $ey
        via2 $ex $ey
        via3 $ex $ey
        rect metal3 [expr {$ex - 50}] [expr {$ey - 50}] [expr {$ex + 50}] [expr {$ey + 50}]
        lappend drops [list $ex $ey out top strap]

        # far end to the capacitor's bottom plate, under the first capacitor on metal2 for the second
        set cox [expr {$x_start + $length + [u 3.0] + $index * [u [expr {$miller_side + 5.0}]] - $cx1}]
        set plate [expr {$cox + $cx1}]
        lassign [lindex $points 1] fx fy
        via1 $fx $fy
        set jx [expr {$index == 0 ? $fx : $plate - [u 0.6]}]
        rect metal2 [expr {$fx - 30}] [expr {$fy - 30}] [expr {$jx + 30}] [expr {$fy + 30}]
        via2 $jx $fy
        rect metal3 [expr {$jx - 34}] [expr {$fy - 50}] [expr {$plate + 40}] [expr {$fy + 50}]
        box $cox $y $cox $y
        getcell column_amp_cc child 0 0

        # top plate strap from the middle of its upper edge
        lassign $top_plate px1 py1 px2 py2
        lappend drops [list [expr {$cox + ($px1 + $px2) / 2}] [expr {$y + $py2 - 60}] $plate_net top strap]
    }
}

proc draw_straps {} {
    global drops
    foreach drop $drops {
        lassign $drop x y net row kind
        if {$kind ne "strap"} continue
        set ty [track_y $net $row]
        rect metal4 [expr {$x - 60}] $y [expr {$x + 60}] $ty
        via3 $x $ty
    }
}

# devices
# miller capacitors' side in um, as cells/column_amp.spice sizes xcc1 and xcc2
set miller_side 34

set ports {inp sense out fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b ibn ibp vsink vdda vss}
set devices [dict create]
set drops {}

# row above the channel: the signal path, input pairs in the middle
set top_row {
    {fold p 3 20 8 {a1 a1s1 vdda a2s1 a2 a2s2 vdda a1s2 a1} {ibp ibp ibp ibp ibp ibp ibp ibp} vdda}
    {casc_7 p 4 1 1 {xl_p a1} {vcp} vdda}
    {casc_8 p 4 1 1 {gp a2} {vcp} vdda}
    {boost_down_po p 4 2 4 {vdda a2 vdda a2 vdda} {pd pd pd pd} vdda}
    {pair_n n 1 7.5 6 {a1 a1 tn a2 tn a1 a1} {a1 inn inp inp inn a1} vss}
    {pair_p p 2 8.5 6 {b1 b1 tp b2 tp b1 b1} {b1 inn inp inp inn b1} tp}
    {boost_up_o n 6.5 2 4 {vss b2 vss b2 vss} {du du du du} vss}
    {casc_11 n 4 2 1 {xl_n b1} {vcn} vss}
    {casc_12 n 4 2 1 {gn b2} {vcn} vss}
    {mirror n 2.25 20 8 {b1 b1s1 vss b2s1 b2 b2s2 vss b1s2 b1} {xl_n xl_n xl_n xl_n xl_n xl_n xl_n xl_n} vss}
    {ab_13 p 2 1 1 {xl_n xl_p} {vpab} vdda}
    {ab_15 p 2 1 1 {gn gp} {vpab} vdda}
    {ab_14 n 1 1 1 {xl_p xl_n} {vnab} vss}
    {ab_16 n 1 1 1 {gp gn} {vnab} vss}
    {out_p p 6 1 4 {vdda out vdda out vdda} {gp gp gp gp} vdda}
    {out_n n 4 1 2 {vss out vss} {gn gn} vss}
    {clamp_gp p 0.42 0.5 1 {gp vdda} {en} vdda}
    {clamp_gn n 0.42 0.5 1 {gn vss} {en_b} vss}
}

# row below the channel: bias at the left, the slew boost and the input selector under the pairs
set bottom_row {
    {bias_cn p 1 20 2 {vcn vdda vnab} {ibp ibp} vdda}
    {bias_cp_d p 0.42 20 1 {vcp vdda} {vcp} vdda}
    {bias_cp n 1 10 2 {vcp vss vpab} {ibn ibn} vss}
    {bias_cn_d n 0.42 20 1 {vcn vss} {vcn} vss}
    {ab_rp1 p 6 1 1 {rp vdda} {rp} vdda}
    {ab_rp2 p 2 1 1 {vpab rp} {vpab} vdda}
    {ab_rn1 n 2 1 1 {rn vss} {rn} vss}
    {ab_rn2 n 1 1 1 {vnab rn} {vnab} vss}
    {clamp_n n 0.42 0.5 2 {vnab vss ibn} {en_b en_b} vss}
    {clamp_p p 0.42 0.5 2 {vpab vdda ibp} {en en} vdda}
    {align pair_n}
    {bias_n n 2 10 2 {ibn vss tn} {ibn ibn} vss}
    {bias_p p 2 20 2 {ibp vdda tp} {ibp ibp} vdda}
    {boost_up p 1 2 9 {du bu vss bu vss bu vss bu vss bu} {inn inp inp inp inp inp inp inp inp} bu}
    {bias_boost_p p 0.5 20 2 {bu vdda bd} {ibp ibp} vdda}
    {boost_down p 1 2 9 {dd bd vss bd vss bd vss bd vss bd} {inp inn inn inn inn inn inn inn inn} bd}
    {bias_boost_n n 0.5 20 2 {du vss dd} {ibn ibn} vss}
    {boost_up_d n 1 2 1 {du vss} {du} vss}
    {boost_down_d n 1 2 1 {dd vss} {dd} vss}
    {boost_down_o n 4 2 1 {pd vss} {dd} vss}
    {boost_down_pd p 2 2 1 {pd vdda} {pd} vdda}
    {select_n n 1 0.5 3 {rep inn sense vss} {fb_rep fb_sen pre} vss}
    {select_p p 2 0.5 2 {rep inn sense} {fb_rep_b fb_sen_b} vdda}
    {replica_sink n 0.42 4 1 {rep rse} {vsink} vss}
    {replica_enable n 1 0.5 1 {rse vss} {en} vss}
}

foreach spec [concat $top_row $bottom_row] {
    if {[lindex $spec 0] ne "align"} {mos {*}$spec}
}

# nets of each half; in the upper half the inputs and the output-stage gates lie between quiet tracks.
# A net with a single terminal in the whole block (the middle of a stack) needs no track
proc terminal_count {specs net} {
    set count 0
    foreach spec $specs {
        foreach other [concat [lindex $spec 5] [lindex $spec 6] [lindex $spec 7]] {
            if {$other eq $net} {incr count}
        }
    }
    return $count
}
proc row_nets {specs {order {}}} {
    global top_row bottom_row ports
    set nets {}
    foreach net $order {lappend nets $net}
    foreach spec $specs {
        foreach net [concat [lindex $spec 5] [lindex $spec 6] [lindex $spec 7]] {
            if {$net ne "" && [lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
    }
    return [lmap net $nets {expr {[terminal_count [concat $top_row $bottom_row] $net] > 1 ||
                                  [lsearch -exact $ports $net] >= 0 ? $net : [continue]}}]
}
set top_nets [row_nets $top_row {vdda tp inp inn tn a1 ibp a2 vss b1 vcn b2 xl_p vcp xl_n vpab gp en gn en_b
    vnab out du pd}]
set bottom_nets [row_nets $bottom_row {vss du bu inp inn bd dd}]
# the replica's group reaches the lower half too
foreach net {vdda rep out} {
    if {[lsearch -exact $bottom_nets $net] < 0} {lappend bottom_nets $net}
}
set tracks [dict create top $top_nets bottom $bottom_nets]

set pitch [u 0.8]
set channel_top 0
set upper_last [expr {$channel_top - [u 1.0] - ([llength $top_nets] - 1) * $pitch}]
set channel_bottom [expr {$upper_last - [u 1.8] - ([llength $bottom_nets] - 1) * $pitch}]

# rows, 3 um apart so that the n-wells of neighbours keep 2 um
load column_amp
set gap [u 3.0]
set x 0
foreach spec $top_row {
    set name [lindex $spec 0]
    lassign [dict get $devices $name bbox] x1 y1 x2 y2
    place $name [expr {$x - $x1}] [expr {$channel_top + [u 1.0] - $y1}]
    dict set devices $name left $x
    mos_drops $name top
    set x [expr {$x + $x2 - $x1 + $gap}]
}
set top_end $x

set x 0
foreach spec $bottom_row {
    set name [lindex $spec 0]
    if {$name eq "align"} {
        set x [expr {max($x, [dict get $devices [lindex $spec 1] left])}]
        continue
    }
    lassign [dict get $devices $name bbox] x1 y1 x2 y2
    place $name [expr {$x - $x1}] [expr {$channel_bottom - [u 1.0] - $y2}]
    mos_drops $name bottom
    set x [expr {$x + $x2 - $x1 + $gap}]
}
set bottom_end $x
# the replica follower in its own p-well: a deep n-well under the group, its n-well ring on vdda
proc replica {x_left} {
    global devices channel_bottom drops
    mos replica n 10 0.5 20 [concat {*}[lrepeat 10 {vdda rep}] vdda] [lrepeat 20 out] rep
    load column_amp
    lassign [dict get $devices replica bbox] x1 y1 x2 y2
    set ox [expr {$x_left + [u 5.0] - $x1}]
    set oy [expr {$channel_bottom - [u 4.0] - $y2}]
    place replica $ox $oy
    mos_drops replica bottom

    # deep n-well 2.3 um beyond the group's ring, so that its n-well ring clears the isolated p-well
    set dx1 [expr {$ox + $x1 - [u 2.3]}]
    set dy1 [expr {$oy + $y1 - [u 2.3]}]
    set dx2 [expr {$ox + $x2 + [u 2.3]}]
    set dy2 [expr {$oy + $y2 + [u 2.3]}]
    box $dx1 $dy1 $dx2 $dy2
    sky130::mvdeep_nwell_draw

    # tap of the n-well ring, on the local interconnect along its top side
    set x [expr {$dx1 + [u 1.0]}]
    set y [expr {$dy2 + [u 0.03]}]
    rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    via1 $x $y
    lappend drops [list $x $y vdda bottom]
    return [expr {$dx2 + [u 0.55] + [u 5.0]}]
}

# a track runs between its outermost drops, and on to the left end for a net that the spine joins
# or a port, so that slow nodes carry no more wire than they need

# main
set x_end [replica [expr {$bottom_end - $gap}]]
set lowest 0
foreach name [dict keys $devices] {
    lassign [dict get $devices $name origin] ox oy
    lassign [dict get $devices $name bbox] x1 y1 x2 y2
    set lowest [expr {min($lowest, $oy + $y1)}]
}
# the capacitors under the output stage, the resistors to their left
rc_row [expr {max(0, $top_end - [u 280.0])}] [expr {$lowest - [u 6.0]}]

load column_amp
draw_drops
draw_straps
place_spines
draw_tracks
port_labels $ports

save column_amp
gds write $gdsdir/column_amp.gds
quit -noprompt
