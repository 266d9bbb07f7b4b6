# gamma segment selector layout from the kit's device generators
# run in the output folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc segment_selector.tcl
# vlo and vhi are kept alike by drawing every switch with one procedure on a grid of five rows, one row
# for each reference line. Row k holds the vlo switch of segment k on the left and the vhi switch of
# segment k-1 on the right, both fed from vref[k], so each vhi switch is its vlo twin moved by one
# column and one row, with the same device orientation, the same via stack from the reference line and
# the same drain link to its output. The two corner places left over hold shorted dummies, so that vlo
# and vhi each run the full height past five switch places, with the same length and neighbours.

drc off
snap internal
# cells left by an earlier run would be read back instead of drawn
foreach file [glob -nocomplain segment_selector*.mag] {file delete $file}
set gdsdir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "."}]

source [file join [file dirname [info script]] draw.tcl]

# devices
# the generator centres each device on its origin, and the offsets below are its own for these sizes
proc device {cell type w} {
    load $cell -silent
    set p [dict merge [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults] \
               [list w $w l 0.5 nf 1 viagb 100 viagt 100 full_metal 1]]
    sky130::sky130_fd_pr__${type}_g5v0d10v5_draw $p
    save $cell
    set file [open $cell.mag]
    set text [read $file]
    close $file
    regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> x1 y1 x2 y2
    return [list $x1 $y1 $x2 $y2]
}
if {[device segment_selector_n nfet 1] ne {-213 -293 213 293} ||
    [device segment_selector_p pfet 2] ne {-213 -402 213 402}} {
    error "the generator's devices are not the size this script was drawn for"
}

set strip 79
set n_strip_half 100
set p_strip_half 200
set n_gate_y 155
set p_gate_y 264
set n_bar_y 293
set p_bar_y 402
set bar_end 180

# places within one switch, measured from the nfet's centre, with the output line between the devices,
# the ground and supply spines over their rings and the select tracks outside
set p_x 810
set out_x 372
set vss_x [expr {-$bar_end}]
set vdda_x [expr {$p_x + $bar_end}]
set track_pitch 140
set tracks_n [lmap k {3 2 1 0} {expr {-350 - $k * $track_pitch}}]
set tracks_p [lmap k {0 1 2 3} {expr {$p_x + 350 + $k * $track_pitch}}]

set row_pitch [u 5.0]
set column_pitch [u 13.0]
set rows 5
set left_x 820

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0
}

# one transmission gate, with the nfet left of the pfet, the sources on the outer strips and the drains
# facing the output line between them. Every switch is drawn here alone, so no vlo path can differ
# from its vhi twin
proc pass_gate {x y segment} {
    global strip n_gate_y p_gate_y p_x out_x tracks_n tracks_p select_reach
    place segment_selector_n $x $y
    place segment_selector_p [expr {$x + $p_x}] $y

    # reference line to both sources
    foreach source [list [expr {$x - $strip}] [expr {$x + $p_x + $strip}]] {
        via1 $source $y
        via2 $source $y
    }

    # drains to the output line
    rect metal1 [expr {$x + $strip - 23}] [expr {$y - 30}] [expr {$x + $p_x - $strip + 23}] [expr {$y + 30}]
    via1 [expr {$x + $out_x}] $y

    # gates to their select tracks, on metal1 under the other tracks
    set track_n [expr {$x + [lindex $tracks_n $segment]}]
    rect metal1 $track_n [expr {$y + $n_gate_y - 23}] [expr {$x + 46}] [expr {$y + $n_gate_y + 23}]
    via1 $track_n [expr {$y + $n_gate_y}]
    set track_p [expr {$x + [lindex $tracks_p $segment]}]
    rect metal1 [expr {$x + $p_x - 46}] [expr {$y + $p_gate_y - 23}] $track_p [expr {$y + $p_gate_y + 23}]
    via1 $track_p [expr {$y + $p_gate_y}]
    dict lappend select_reach $track_n [expr {$y + $n_gate_y}]
    dict lappend select_reach $track_p [expr {$y + $p_gate_y}]
}

# a place with no switch: both devices with gate and strips tied to their own ring
proc dummy {x y} {
    global strip n_strip_half p_strip_half n_bar_y p_bar_y p_x
    place segment_selector_n $x $y
    place segment_selector_p [expr {$x + $p_x}] $y
    rect metal1 [expr {$x - $strip - 23}] [expr {$y - $n_strip_half}] [expr {$x + $strip + 23}] [expr {$y + $n_bar_y}]
    rect metal1 [expr {$x + $p_x - $strip - 23}] [expr {$y - $p_strip_half}] [expr {$x + $p_x + $strip + 23}] [expr {$y + $p_bar_y}]
}

# main
load segment_selector
set select_reach [dict create]
set top_row_y [expr {($rows - 1) * $row_pitch}]

# switch grid, vlo in the left column and vhi in the right
foreach column {0 1} {
    set x [expr {$left_x + $column * $column_pitch}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        set segment [expr {$row - $column}]
        if {$segment < 0 || $segment > 3} {
            dummy $x $y
        } else {
            pass_gate $x $y $segment
        }
    }

    # one n-well along the column's pfets, all on vdda
    rect nwell [expr {$x + $p_x - 308}] -497 [expr {$x + $p_x + 308}] [expr {$top_row_y + 497}]
}

# rails and straps below the grid, select straps above it
set vss_y -800
set vdda_y -980
set bottom_y -1100
set strap_y [expr {$top_row_y + 800}]
set strap_pitch 160
set right_x [expr {$left_x + $column_pitch + [lindex $tracks_p end] + 200}]

# reference lines across the block
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    rect metal3 0 [expr {$y - 40}] $right_x [expr {$y + 40}]
    dict set ends vref$row [list 0 $y]
}

# ground and supply spines over the guard-ring bars, down to their straps
foreach column {0 1} {
    set x [expr {$left_x + $column * $column_pitch}]
    rect metal2 [expr {$x + $vss_x - 30}] $vss_y [expr {$x + $vss_x + 30}] [expr {$top_row_y + $n_bar_y}]
    rect metal2 [expr {$x + $vdda_x - 30}] $vdda_y [expr {$x + $vdda_x + 30}] [expr {$top_row_y + $p_bar_y}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        foreach side {-1 1} {
            via1 [expr {$x + $vss_x}] [expr {$y + $side * $n_bar_y}]
            via1 [expr {$x + $vdda_x}] [expr {$y + $side * $p_bar_y}]
        }
    }
    via2 [expr {$x + $vss_x}] $vss_y
    via2 [expr {$x + $vdda_x}] $vdda_y

    # outputs run the full height of the grid so that both lines are the same length
    set name [lindex {vlo vhi} $column]
    rect metal2 [expr {$x + $out_x - 30}] $bottom_y [expr {$x + $out_x + 30}] [expr {$top_row_y + 30}]
    dict set ends $name [list [expr {$x + $out_x - 30}] $bottom_y metal2]
}
foreach net {vss vdda} y [list $vss_y $vdda_y] {
    rect metal3 0 [expr {$y - 40}] $right_x [expr {$y + 40}]
    dict set ends $net [list 0 $y]
}

# select tracks up to their straps, one for each select in each column
set selects {}
foreach segment {0 1 2 3} {lappend selects [list sel$segment n $segment] [list sel${segment}_b p $segment]}
set index 0
foreach select $selects {
    lassign $select net type segment
    set y [expr {$strap_y + $index * $strap_pitch}]
    foreach column {0 1} {
        set x [expr {$left_x + $column * $column_pitch + [lindex [expr {$type eq "n" ? $tracks_n : $tracks_p}] $segment]}]
        set low [tcl::mathfunc::min {*}[dict get $select_reach $x]]
        rect metal2 [expr {$x - 30}] [expr {$low - 32}] [expr {$x + 30}] $y
        via2 $x $y
    }
    rect metal3 0 [expr {$y - 40}] $right_x [expr {$y + 40}]
    dict set ends $net [list 0 $y]
    incr index
}

# ports on metal in the subcircuit's order
set ports {vref0 vref1 vref2 vref3 vref4 sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b vlo vhi vdda vss}
set index 1
foreach net $ports {
    lassign [dict get $ends $net] x y layer
    if {$layer eq "metal2"} {
        box values $x $y [expr {$x + 60}] [expr {$y + 60}]
        label $net c metal2
    } else {
        box values $x [expr {$y - 40}] [expr {$x + 80}] [expr {$y + 40}]
        label $net c metal3
    }
    port make $index
    incr index
}

save segment_selector
gds write $gdsdir/segment_selector.gds
quit -noprompt
