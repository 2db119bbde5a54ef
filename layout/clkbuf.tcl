# PARAMETERS
set l_gate     0.15
set pitch      0.48    ;# finger pitch of the kit's generator with gate contacts alternating
set finger(xmn1) 5.0   ;# W / nf of the schematic
set finger(xmp1) 5.5
set finger(xmn2) 6.0
set finger(xmp2) 7.0
set nf(xmn1)   4
set nf(xmp1)   8
set nf(xmn2)   8
set nf(xmp2)   16

set ring_margin 0.6
set row_gap     2.0    ;# between the n ring and the p ring, room for ckb's metal2
set edge        0.6    ;# ring to the left edge
set stub_pitch  2.0    ;# ckb stubs to the stage 2 gate bars
set tap_pitch   2.0    ;# ring taps under the rails

source layout/draw.tcl

# VIAS
# A via drawn over an area is cut into an array when the GDS is written.
proc via1_column {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
}

proc via2 {x y} {
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

# Metal2 to metal3 over a whole strap, kept 0.1 um inside it.
proc via2_area {x1 y1 x2 y2} {
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m3 $x1 $y1 $x2 $y2
}

proc via3_area {x1 y1 x2 y2} {
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m4 $x1 $y1 $x2 $y2
}

# DEVICES
# A device is centred on its row with its left gate strap at x + 0.1 and its first strip
# at x + 0.48. The gate contacts alternate between the top and bottom ends. A metal1 bar joins
# each end, and a strap at the left, or at both sides, joins the bars. Strips 0, 2, ... are the
# source and 1, 3, ... the drain, each taken up to a metal2 strap over one half of the diffusion.
proc device {name type x y_row {drain_up 0} {right_strap 0}} {
    global finger l_gate pitch nf place
    set n $nf($name)
    set w_finger $finger($name)
    if {$type == "n"} {
        set cell sky130_fd_pr__nfet_01v8
        set pad_offset 0.275
    } else {
        set cell sky130_fd_pr__pfet_01v8
        set pad_offset 0.32
    }
    set p [sky130::${cell}_defaults]
    dict set p w $w_finger
    dict set p l $l_gate
    dict set p nf $n
    dict set p guard 0

    set xs0 [expr {$x + 0.48}]
    box values 0 0 0 0
    magic::gencell sky130::$cell tmp_$name {*}$p
    set def [instance list celldef tmp_$name]
    select cell tmp_$name
    delete
    getcell $def child 0 0 parent [grid [expr {$xs0 + $n * $pitch / 2.0}]]um [grid $y_row]um
    identify $name

    # gate bars and straps
    set half [expr {$w_finger / 2.0}]
    set y_bottom [expr {$y_row - $half - $pad_offset}]
    set y_top [expr {$y_row + $half + $pad_offset}]
    set xs_last [expr {$xs0 + $n * $pitch}]
    set strap_left [expr {$x + 0.1}]
    set strap_right [expr {$right_strap ? $xs_last + 0.38 : $strap_left}]
    set bar_left [expr {$strap_left - 0.1}]
    set bar_right [expr {max($strap_right + 0.1, $xs_last - 0.24 + 0.1)}]
    foreach yb [list $y_bottom $y_top] {
        rect m1 $bar_left [expr {$yb - 0.115}] $bar_right [expr {$yb + 0.115}]
    }
    foreach xv [lsort -unique [list $strap_left $strap_right]] {
        rect m1 [expr {$xv - 0.1}] [expr {$y_bottom - 0.115}] [expr {$xv + 0.1}] [expr {$y_top + 0.115}]
    }

    # source and drain straps
    set upper [list [expr {$y_row + 0.35}] [expr {$y_row + $half - 0.3}]]
    set lower [list [expr {$y_row - $half + 0.3}] [expr {$y_row - 0.35}]]
    set drain [expr {$drain_up ? $upper : $lower}]
    set source [expr {$drain_up ? $lower : $upper}]
    for {set i 0} {$i <= $n} {incr i} {
        lassign [expr {$i % 2 ? $drain : $source}] y1 y2
        via1_column [expr {$xs0 + $i * $pitch}] [expr {$y1 + 0.03}] [expr {$y2 - 0.03}]
    }
    foreach range [list $drain $source] {
        lassign $range y1 y2
        rect m2 [expr {$xs0 - 0.13}] $y1 [expr {$xs_last + 0.13}] $y2
    }

    set extent [expr {$right_strap ? $strap_right + 0.1 : $xs_last + 0.145}]
    set place($name) [list $x $extent $bar_left $bar_right $y_bottom $y_top $xs0 $xs_last $source $drain]
    return $extent
}

# Each row sits in one tap ring: a p+ ring on vss, or an n-well with its n+ ring on vdd.
proc ring {kind x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    if {$kind == "p"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
}

# The ring's edge under a rail is tapped up to metal3 every tap_pitch.
proc ring_taps {x1 x2 y} {
    global tap_pitch
    for {set x [expr {$x1 + 1.0}]} {$x <= $x2 - 1.0} {set x [expr {$x + $tap_pitch}]} {
        mcon $x $y
        via1 $x $y
        via2 $x $y
    }
}

# ROWS
# The n row is centred on y = 0 and the p row above it. Stage 1 stands at the left, stage 2 to its
# right with the n device centred under the p device, so that ck's metal4 runs straight up over
# both. Each row is as high as its widest device.
load clkbuf -force
tech unlock *

set n_high [expr {max($finger(xmn1), $finger(xmn2)) / 2.0 + 0.275 + 0.25 + 0.45}]
set p_high [expr {max($finger(xmp1), $finger(xmp2)) / 2.0 + 0.32 + 0.25 + 0.45}]
set y_n 0.0
set y_p [grid [expr {$n_high + $row_gap + $p_high}]]

set x [expr {$edge + $ring_margin + 0.145}]
set right [device xmp1 p $x $y_p 0 0]
set x_stage2 [expr {$right + 0.45}]
set p_right [device xmp2 p $x_stage2 $y_p 0 1]
device xmn1 n $x $y_n 1 0
set width2 [expr {[lindex $place(xmp2) 7] - [lindex $place(xmp2) 6]}]
set width_n2 [expr {$nf(xmn2) * $pitch}]
set x_n2 [grid [expr {$x_stage2 + ($width2 - $width_n2) / 2.0}]]
set n_right [device xmn2 n $x_n2 $y_n 1 1]

set p_ring [list $edge [expr {$y_p - $p_high}] [expr {$p_right + $ring_margin}] [expr {$y_p + $p_high}]]
set n_ring [list $edge [expr {$y_n - $n_high}] [expr {$n_right + $ring_margin}] [expr {$y_n + $n_high}]]
ring n {*}$p_ring
ring p {*}$n_ring

# RAILS
# vdd covers the p row's source straps and the top of its ring, vss the n row's and the bottom
# of its ring, each from edge to edge.
set x_right [grid [expr {[lindex $p_ring 2] + 0.6}]]
set y_low [grid [expr {[lindex $n_ring 1] - 0.35}]]
set y_high [grid [expr {[lindex $p_ring 3] + 0.35}]]
set rail(vdd) [list 0 [expr {$y_p + 0.35}] $x_right $y_high]
set rail(vss) [list 0 $y_low $x_right [expr {$y_n - 0.35}]]
foreach net {vdd vss} {rect m3 {*}$rail($net)}
ring_taps [lindex $p_ring 0] [lindex $p_ring 2] [lindex $p_ring 3]
ring_taps [lindex $n_ring 0] [lindex $n_ring 2] [lindex $n_ring 1]
foreach name {xmp1 xmp2 xmn1 xmn2} {
    lassign $place($name) - - - - - - xs0 xs_last source
    via2_area [expr {$xs0 - 0.13}] {*}[lindex $source 0] [expr {$xs_last + 0.13}] [lindex $source 1]
}

# CLK
# The stage 1 gates meet in metal2 at their left straps, and clk leaves on metal3 at the left edge.
set x_clk [expr {[lindex $place(xmp1) 2] + 0.1}]
set y_clk_top [expr {[lindex $place(xmp1) 4] - 0.05}]
set y_clk_bottom [expr {[lindex $place(xmn1) 5] + 0.05}]
via1 $x_clk $y_clk_top
via1 $x_clk $y_clk_bottom
rect m2 [expr {$x_clk - 0.13}] $y_clk_bottom [expr {$x_clk + 0.13}] $y_clk_top
set y_gap [expr {($n_high + $y_p - $p_high) / 2.0}]
via2 $x_clk $y_gap
rect m3 0 [expr {$y_gap - 0.2}] [expr {$x_clk + 0.19}] [expr {$y_gap + 0.2}]

# CKB
# Stage 1's drains join in a metal2 riser over the n device, which feeds a metal2 line along the
# gap between the rows. Stubs from that line reach stage 2's inner gate bars.
lassign $place(xmn1) - - - - - - xs0
set riser [list [expr {$xs0 + 1.0}] [expr {$xs0 + 2.0}]]
rect m2 [lindex $riser 0] [lindex [lindex $place(xmn1) 9] 1] [lindex $riser 1] [lindex [lindex $place(xmp1) 9] 0]
set line [list [expr {$y_gap - 0.3}] [expr {$y_gap + 0.3}]]
set line_right [expr {[lindex $place(xmp2) 3] - 0.15}]
rect m2 [lindex $riser 0] [lindex $line 0] $line_right [lindex $line 1]
foreach {name end} {xmp2 4 xmn2 5} {
    lassign $place($name) - - a e
    set yb [lindex $place($name) $end]
    set yv [expr {$end == 4 ? $yb - 0.05 : $yb + 0.05}]
    for {set xv [expr {$a + 0.15}]} {$xv <= $e - 0.1} {set xv [expr {$xv + $stub_pitch}]} {
        if {$xv > $line_right - 0.13} break
        via1 $xv $yv
        rect m2 [expr {$xv - 0.14}] [expr {min($yv, [lindex $line 0])}] [expr {$xv + 0.14}] [expr {max($yv, [lindex $line 1])}]
    }
}

# CK
# Stage 2's drain straps go up to metal3, and one metal4 plate over the n device joins them and
# runs from the bottom edge to the top edge, so the spine can leave both ways.
foreach name {xmp2 xmn2} {
    lassign $place($name) - - - - - - xs0 xs_last - drain
    set patch($name) [list [expr {$xs0 - 0.13}] [lindex $drain 0] [expr {$xs_last + 0.13}] [lindex $drain 1]]
    via2_area {*}$patch($name)
}
lassign $patch(xmn2) plate_left - plate_right
set plate [list $plate_left $y_low $plate_right $y_high]
rect m4 {*}$plate
foreach name {xmp2 xmn2} {
    lassign $patch($name) - y1 - y2
    via3_area $plate_left $y1 $plate_right $y2
}

# PORTS
proc port {net layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
}
port clk metal3 0 [expr {$y_gap - 0.2}] 0.2 [expr {$y_gap + 0.2}]
port ck metal4 {*}$plate
port vdd metal3 {*}$rail(vdd)
port vss metal3 {*}$rail(vss)

# OUTPUT
select top cell
puts "clkbuf: box [box values]"
file mkdir build/layout
gds write build/layout/clkbuf.gds
if {[info exists ::env(CLKBUF_DRC)]} {
    drc check
    drc catchup
    puts "drc: [drc list count total]"
    foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes] [lrange $boxes 0 2]"}
}
quit -noprompt
