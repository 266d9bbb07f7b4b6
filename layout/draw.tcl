# internal units are 5 nm
proc u {microns} {return [expr {int(round($microns * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# vias with their metal pads, stretched along via_along (x or y, set by the script) for the end
# enclosure of the wire that meets them
set via_along y
proc via1 {x y} {
    global via_along
    lassign [expr {$via_along eq "x" ? {32 26} : {26 32}}] dx dy
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2c [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
proc via2 {x y} {
    global via_along
    lassign [expr {$via_along eq "x" ? {37 28} : {28 37}}] dx dy
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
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

# a cell's box: its fixed box where the generator set one and use_fixed is true, else the extent of
# every shape but the checkpaint
proc cell_bbox {cell {use_fixed 1}} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    if {$use_fixed && [regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> a b c d]} {
        return [list $a $b $c $d]
    }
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

# a g5v0d10v5 group of nf fingers from the generator, saved as cell, and its metal1 pieces: the nf+1
# diffusion strips and the gate pads above and below them from the left, and the two ring bars from
# the bottom
proc fet_pieces {cell type w l nf} {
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

    # strips span y = 0, gate pads lie beyond the strips, the ring bars are the widest pieces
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
        error "$cell: found [llength $strip_pieces] strips, [llength $top_pads] and [llength $bottom_pads] gate pads, [llength $rings] ring bars"
    }
    set rings [lsort -integer -index 1 $rings]
    return [dict create strip_pieces $strip_pieces top_pads $top_pads bottom_pads $bottom_pads rings $rings]
}
