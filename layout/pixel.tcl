# pixel and a 2 x 2 tile at pitch, from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pixel.tcl

set pitch 20.0
file mkdir build/gds build/mag
cd build/mag

proc at {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    erase $layer
}

# contacts centred on a point: a square of side 2 * half, filled by the kit's generator for the cut
proc cut {kind half x y} {
    at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc mcon {x y} { cut mcon 0.085 $x $y }
proc via1 {x y} { cut via1 0.13 $x $y }
proc via2 {x y} { cut via2 0.14 $x $y }
proc via3 {x y} { cut via3 0.16 $x $y }
proc via4 {x y} { cut via4 0.59 $x $y }

# li stub with an mcon at its end, for a source or drain strip at x
proc drop {x y1 y2} {
    rect li [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
    mcon $x $y2
}

# horizontal metal1 stub at height y
proc stub {x1 x2 y {half 0.13}} {
    rect m1 [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# a device with the generator's origin at x, y, gate contact on top (or below with flip); the
# generators draw at the origin, so each device is drawn in a cell of its own and placed
proc mos {name type x y w l {nf 1} {flip 0}} {
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard 0 topc [expr {!$flip}] botc $flip viasrc 0 viadrn 0 viagate 0]]
    load pixel_$name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_g5v0d10v5_draw $parameters
    load pixel_draft -silent
    at $x $y $x $y
    getcell pixel_$name child 0 0
}

# labels go on after the pixel is flattened
set labels {}
proc label_at {name layer x y {port 0}} {
    lappend ::labels [list $name $layer $x $y $port]
}

load pixel_draft -silent
tech unlock *

# tracks (x): c1 and the electrode on the left, column lines on the right, away from both
set x_f 4.0
set x_c1 7.64
set x_el 9.12
set x_n 10.6
set x_fs 11.75
set x_p 12.9
set x_dp 14.1
set x_fs_upper 14.95
set x_write 15.5
set x_sense 16.1
set x_vddp 18.9
set x_vss 17.6
set x_sink 10.8
set x_shield 6.5

# bands (y): follower, then write, sense and transfer switches, dummies and sink
set y_f 3.2
set y_w 5.9
set y_r [expr {$y_w + 2.84}]
set y_t [expr {$y_r + 2.84}]
set y_d [expr {$y_t + 1.77}]
set y_s [expr {$y_d + 1.51}]
set y_i 12.4

# wells: the whole pixel in deep n-well, so neighbours merge into one; n-well everywhere but two
# isolated p-wells, the follower's on fs and the switches' on vss
rect dnwell 0 0 $pitch $pitch
rect nwell -0.4 -0.4 [expr {$pitch + 0.4}] [expr {$pitch + 0.4}]
# the wide part of the switches' well is 2 um tall, the n-well spacing across it
set well_b_top [expr {$y_s + 1.3}]
foreach {x1 y1 x2 y2} [list 1.935 1.1 6.065 4.7 \
        7.84 [expr {$y_w - 0.75}] 11.75 $well_b_top \
        7.84 [expr {$y_s - 0.75}] 13.43 $well_b_top] {
    clear nwell $x1 $y1 $x2 $y2
    rect pwell $x1 $y1 $x2 $y2
}

# row line or vss guard across the pixel
proc line {y {name ""}} {
    rect m1 0 [expr {$y - 0.14}] $::pitch [expr {$y + 0.14}]
    if {$name ne ""} {
        label_at $name m1 0.3 $y 1
    }
}

proc guard {y} {
    line $y
    via1 $::x_shield $y
}

# gate contact carried up or down in li to an mcon on its line
proc gate {x from to} {
    rect li [expr {$x - 0.085}] [expr {min($from, $to) - 0.085}] [expr {$x + 0.085}] [expr {max($from, $to) + 0.085}]
    mcon $x $to
}

# follower, four fingers of 2.5 um, source on the outer and middle strips
mos xfol nfet $x_f $y_f 2.5 0.5 4
set f_top [expr {$y_f + 1.37}]
rect li [expr {$x_f - 1.435}] [expr {$f_top - 0.085}] [expr {$x_f + 2.3}] [expr {$f_top + 0.085}]
mcon [expr {$x_f + 2.2}] $f_top
stub [expr {$x_f + 2.1}] $x_c1 $f_top
via1 $x_c1 $f_top
set f_source [expr {$y_f - 1.1}]
set f_drain [expr {$y_f + 0.8}]
foreach dx {-1.58 0 1.58} {
    mcon [expr {$x_f + $dx}] $f_source
    rect li [expr {$x_f + $dx - 0.085}] 1.24 [expr {$x_f + $dx + 0.085}] [expr {$y_f - 1.3}]
}
foreach dx {-0.79 0.79} {
    mcon [expr {$x_f + $dx}] $f_drain
}
stub [expr {$x_f - 1.7}] $x_fs $f_source
via1 $x_fs $f_source
stub [expr {$x_f - 0.9}] [expr {$x_vddp + 0.2}] $f_drain
via1 $x_vddp $f_drain

# follower's p-well tap on fs, below the fingers
at [expr {$x_f - 1.6}] 1.24 [expr {$x_f + 1.6}] 1.41
sky130::mvsubconn_draw

# n-well tap on vddp, under the drain stub
rect mvnsd 16.6 [expr {$f_drain - 0.205}] 17.4 [expr {$f_drain + 0.205}]
rect li 16.64 [expr {$f_drain - 0.085}] 17.36 [expr {$f_drain + 0.085}]
rect mvnsc 16.72 [expr {$f_drain - 0.085}] 17.28 [expr {$f_drain + 0.085}]
mcon 17.0 $f_drain

# transmission gates, nmos left and pmos right, under a vss guard and their two gate lines, with a guard
# above. strip a (at the contacts): the nmos outer strip runs left, the inner strips join and run to
# their track; strip b, 0.5 um lower: the pmos outer strip, back under both devices.
# write TG: outer c1, inner write, with a vss guard between its strips; sense TG: inner fs, outer sense
# (both outer strips on b, to the right); transfer TG: outer electrode, inner fs. fs runs on two
# tracks, so that no electrode strip crosses it
# each pmos gate goes up to the second line, 1.095 um above the band
foreach {y line_n line_p width p_gate} [list $y_w wr wr_b 0.42 1.095 $y_r rd rd_b 0.42 1.095 \
        $y_t xf xf_b 0.56 1.095] {
    mos ${line_n}_n nfet $x_n $y $width 0.5
    mos ${line_n}_p pfet $x_p $y $width 0.5
    set a [expr {$y - 0.155}]
    set b [expr {$y - 0.915}]
    guard [expr {$y + 0.255}]
    line [expr {$y + 0.675}] $line_n
    line [expr {$y + 1.095}] $line_p
    guard [expr {$y + 1.515}]
    gate $x_n [expr {$y + 0.33}] [expr {$y + 0.675}]
    gate $x_p [expr {$y + 0.35}] [expr {$y + $p_gate}]
    foreach x [list [expr {$x_n + 0.395}] [expr {$x_p - 0.395}]] {
        mcon $x $a
    }
    drop [expr {$x_p + 0.395}] [expr {$y - 0.3}] $b
    switch $line_n {
        wr {
            mcon [expr {$x_n - 0.395}] $a
            stub [expr {$x_n - 0.5}] $x_c1 $a
            via1 $x_c1 $a
            stub [expr {$x_n + 0.3}] $x_write $a
            via1 $x_write $a
            stub [expr {$x_p + 0.5}] $x_c1 $b
            via1 $x_c1 $b
            stub $x_shield [expr {$x_p + 0.3}] [expr {($a + $b) / 2}] 0.1
            via1 $x_shield [expr {($a + $b) / 2}]
        }
        rd {
            drop [expr {$x_n - 0.395}] [expr {$y - 0.3}] $b
            stub [expr {$x_n + 0.3}] $x_fs_upper $a
            via1 $x_fs $a
            via1 $x_fs_upper $a
            stub [expr {$x_n - 0.5}] $x_sense $b
            via1 $x_sense $b
        }
        xf {
            mcon [expr {$x_n - 0.395}] $a
            stub [expr {$x_n - 0.5}] $x_el $a
            via1 $x_el $a
            stub [expr {$x_n + 0.3}] $x_fs_upper $a
            via1 $x_fs_upper $a
            stub [expr {$x_p + 0.5}] $x_el $b
            via1 $x_el $b
        }
    }
}

# dummies above the transfer lines, gates below: nmos on xf_b, pmos on xf, every strip on the electrode
mos dummy_n nfet $x_n $y_d 0.42 0.5 1 1
mos dummy_p pfet $x_dp $y_d 0.42 0.5 1 1
set a [expr {$y_d + 0.155}]
set b [expr {$y_d + 0.555}]
gate $x_n [expr {$y_d - 0.33}] [expr {$y_t + 1.095}]
gate $x_dp [expr {$y_d - 0.35}] [expr {$y_t + 0.675}]
mcon [expr {$x_n - 0.395}] $a
mcon [expr {$x_n + 0.395}] $a
stub [expr {$x_n + 0.5}] $x_el $a
via1 $x_el $a
drop [expr {$x_dp - 0.395}] [expr {$y_d + 0.3}] $b
drop [expr {$x_dp + 0.395}] [expr {$y_d + 0.3}] $b
stub [expr {$x_dp + 0.5}] $x_el $b
via1 $x_el $b

# sink, drain on fs to the right, source and the p-well tap on vss to the left
mos sink nfet $x_sink $y_s 0.42 4
set a [expr {$y_s - 0.155}]
set b [expr {$y_s - 0.555}]
# no guard above nsink: no metal1 runs within 6 um of it there, and a vss line beside it cannot screen
# the metal2 column lines that cross it. It would add about 2.3 fF to nsink, which one generator
# drives in every row at transfer.
line [expr {$y_s + 0.33}] nsink
mcon $x_sink [expr {$y_s + 0.33}]
mcon [expr {$x_sink + 2.145}] $a
stub [expr {$x_sink + 2.05}] $x_fs_upper $a
via1 $x_fs_upper $a
drop [expr {$x_sink - 2.145}] [expr {$y_s - 0.3}] $b
at 7.97 [expr {$y_s - 0.5}] 8.14 [expr {$y_s - 0.16}]
sky130::mvsubconn_draw
rect li 7.97 [expr {$b - 0.085}] [expr {$x_sink - 2.06}] [expr {$b + 0.085}]
stub [expr {$x_shield - 0.1}] $x_vss $b
via1 $x_shield $b
via1 $x_vss $b

# metal2: column lines, local tracks and the shield under C1's bottom plate
# vddp carries every sink's current at transfer, so it is a 1.85 um strap
foreach x [list $x_sense $x_write $x_vss] {
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $pitch
}
rect m2 [expr {$x_vddp - 0.9}] 0 [expr {$x_vddp + 0.95}] $pitch
label_at sense m2 $x_sense 0.5 1
label_at write m2 $x_write 0.5 1
label_at vddp m2 $x_vddp 0.5 1
label_at vss m2 $x_vss 0.5 1
rect m2 [expr {$x_c1 - 0.15}] [expr {$f_top - 0.2}] [expr {$x_c1 + 0.15}] [expr {$y_w + 0.1}]
rect m2 [expr {$x_el - 0.15}] [expr {$y_t - 1.2}] [expr {$x_el + 0.15}] [expr {$y_d + 0.8}]
rect m2 [expr {$x_fs - 0.15}] [expr {$f_source - 0.2}] [expr {$x_fs + 0.15}] [expr {$y_r + 0.1}]
rect m2 [expr {$x_fs_upper - 0.15}] [expr {$y_r - 0.4}] [expr {$x_fs_upper + 0.15}] [expr {$y_s + 0.1}]
rect m2 0.15 0 7.15 $pitch
label_at c1 m2 $x_c1 [expr {$y_w - 0.5}]
label_at fs m2 $x_fs [expr {$y_r + 1.5}]

# metal4 plane on vss over the whole pixel, apart from the electrode's island over C2. The cut around
# the island stays 1.1 um inside the electrode's edge, so that no light passes both metal4 and metal5;
# the plane covers the ends of C2's top plate instead
set el_inset 0.8
set cut_bottom [expr {$el_inset + 1.1}]
set cut_top [expr {$pitch - $el_inset - 1.1}]
set cut_gap 0.65
rect m4 0 0 $pitch $pitch
clear m4 10.245 $cut_bottom 17.755 $cut_top
clear m4 8.41 [expr {$y_i - 1.35}] 11.0 [expr {$y_i + 1.35}]

# C1, top plate on vss; its bottom plate is reached from below, so the generator's metal4 strip on
# the bottom plate is removed, because it would face the electrode
load pixel_c1 -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 6.6 l 18}]
clear via3 3.6 -9.5 4.3 9.5
clear m4 3.6 -9.5 4.3 9.5
clear m3 3.57 -9.5 4.3 9.5
load pixel_draft -silent
at 4.38 9.97 4.38 9.97
getcell pixel_c1 child 0 0
via2 $x_c1 [expr {$y_w - 0.55}]

# C2, top plate on the electrode; its bottom plate on vss joins the metal4 plane through the generator's strip
load pixel_c2 -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 6.6 l 18}]
# top-plate metal4 and its contacts end one gap inside the cut (the origin is C2's centre, y 9.97)
clear m4 -4.0 -9.5 3.0 [expr {$cut_bottom + $cut_gap - 9.97}]
clear m4 -4.0 [expr {$cut_top - $cut_gap - 9.97}] 3.0 9.5
load pixel_draft -silent
at 14.73 9.97 14.73 9.97
getcell pixel_c2 child 0 0
via2 $x_vss 9.97
rect m4 8.86 [expr {$y_i - 0.9}] 11.0 [expr {$y_i + 0.9}]

# C2's bottom plate reaches left over the nmos switches, so that vss metal lies over every device
rect m3 9.75 0.77 10.5 19.17

# electrode: metal5 mirror, down through the island to the transfer switches
rect m5 $el_inset $el_inset [expr {$pitch - $el_inset}] [expr {$pitch - $el_inset}]
via4 9.99 $y_i
via3 $x_el $y_i
via2 $x_el $y_i
rect m3 8.91 [expr {$y_i - 0.35}] 9.33 [expr {$y_i + 0.35}]
label_at electrode m5 5.0 15.0 1

# one flat cell with its labels and ports
select top cell
flatten pixel
load pixel -silent
foreach entry $labels {
    lassign $entry name layer x y port
    at $x $y $x $y
    label $name c $layer
    if {$port} {
        port make
    }
}
save pixel
gds write ../gds/pixel.gds

# 2 x 2 tile at pitch
load pixel_tile -silent
foreach {x y} [list 0 0 $pitch 0 0 $pitch $pitch $pitch] {
    at $x $y $x $y
    getcell pixel child 0 0
}
save pixel_tile
gds write ../gds/pixel_tile.gds
quit -noprompt
