source layout/draw.tcl

# VIAS

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.16}]]um [grid [expr {$y - 0.16}]]um [grid [expr {$x + 0.16}]]um [grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

proc port {net layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
    label $net c $layer
}

# LEAVES
foreach leaf {slice ladder clkbuf} {gds read build/layout/$leaf.gds}
load array -force
select top cell

# STACK
# Slices k and 16-k stand together beside their taps. A channel lies below every tile; the one
# below tile 7 holds the clock buffer, so the buffer and the bus feed sit at the stack's middle.
set order {1 15 2 14 3 13 4 12 5 11 6 10 7 9 8}
set tile_height 31.04
set tile_low -9.88                  ;# tile's bottom edge, in its own coordinates
set channel 2.4
set middle 7
set buffer_height 19.69
set buffer_low -4.325
set middle_channel [expr {$buffer_height + 2.0}]

set y 0.0
for {set i 0} {$i < 15} {incr i} {
    set y [expr {$y + ($i == $middle ? $middle_channel : $channel)}]
    set bottom($i) $y
    set origin($i) [expr {$y - $tile_low}]
    set top($i) [expr {$y + $tile_height}]
    set y $top($i)
    box 0 0 0 0
    getcell slice child 0um 0um parent 0um [grid $origin($i)]um
}
set stack_top $y

# Feed-throughs and lines of the tile (x of their centres, half width)
set line_half 0.17
set busp_x -3.0
set busn_x -2.0
set tapa_x 36.095
set tapb_x 37.095
set cal_x 22.345
set clk_x 51.29
set fineb_x 84.39
set feed_inset 0.2                  ;# feed-throughs stop short of the tile's edges

proc bridge {x y1 y2} {
    rect metal4 [expr {$x - $::line_half}] $y1 [expr {$x + $::line_half}] $y2
}

# CLOCK BUFFER
# Its ck plate stands on the clk line. It stays 1 um below tile 7: its wide vdd rail against that
# tile's rails broke the wide-metal3 spacing to the vss rail.
set buffer_x [expr {$clk_x - 10.58}]
set buffer_y [expr {$bottom($middle) - 1.0 - 15.365}]
box 0 0 0 0
getcell clkbuf child 0um 0um parent [grid $buffer_x]um [grid $buffer_y]um
set buffer_bottom [expr {$buffer_y + $buffer_low}]

# LINES FROM TILE TO TILE
for {set i 1} {$i < 15} {incr i} {
    set lower [expr {$top([expr {$i - 1}])}]
    foreach x [list $busp_x $busn_x $cal_x $fineb_x] {
        bridge $x [expr {$lower - $feed_inset}] [expr {$bottom($i) + $feed_inset}]
    }
    if {$i == $middle} {
        bridge $clk_x $lower $buffer_bottom
        bridge $clk_x [expr {$bottom($i) - 1.0}] $bottom($i)
    } else {
        bridge $clk_x $lower $bottom($i)
    }
    if {$i % 2 == 1} {
        foreach x [list $tapa_x $tapb_x] {
            bridge $x [expr {$lower - $feed_inset}] [expr {$bottom($i) + $feed_inset}]
        }
    }
}
foreach x [list $cal_x $fineb_x] {bridge $x 0 $bottom(0)}

# SLICE PINS TO FEED-THROUGHS
# Slice k takes t_k on tapa and t_(16-k) on tapb; its partner 16-k takes them the other way.
for {set i 0} {$i < 15} {incr i} {
    set k [lindex $order $i]
    set y0 $origin($i)
    via3 $busp_x [expr {$y0 + 4.01}]
    via3 $busn_x [expr {$y0 + 5.41}]
    if {$k == 8} {
        set own $tapa_x
        set other $tapa_x
    } elseif {$k < 8} {
        set own $tapa_x
        set other $tapb_x
    } else {
        set own $tapb_x
        set other $tapa_x
    }
    via3 $own [expr {$y0 + 4.71}]           ;# cp
    via3 $own [expr {$y0 - 3.31}]           ;# rp
    via3 $other [expr {$y0 + 6.11}]         ;# cn
    via3 $other [expr {$y0 - 4.71}]         ;# rn
}

# SUPPLY
set vss_strap {-5.8 -4.6}
set vdd_strap {-7.6 -6.4}
set tile_west -3.8
rect metal4 [lindex $vss_strap 0] 0 [lindex $vss_strap 1] $stack_top
rect metal4 [lindex $vdd_strap 0] 0 [lindex $vdd_strap 1] $stack_top
proc strap_vias {strap y} {
    lassign $strap a b
    for {set x [expr {$a + 0.3}]} {$x < $b - 0.2} {set x [expr {$x + 0.5}]} {via3 $x $y}
}
for {set i 0} {$i < 15} {incr i} {
    set b $bottom($i)
    rect metal3 [lindex $vdd_strap 0] $b $tile_west [expr {$b + 0.8}]
    strap_vias $vdd_strap [expr {$b + 0.4}]
    rect metal3 [lindex $vss_strap 0] [expr {$b + 1.1}] $tile_west [expr {$b + 1.9}]
    strap_vias $vss_strap [expr {$b + 1.5}]
}
rect metal3 [lindex $vss_strap 0] [expr {$buffer_y - 4.325}] [expr {$buffer_x + 0.5}] [expr {$buffer_y - 0.345}]
foreach dy {-3.5 -2.5 -1.5} {strap_vias $vss_strap [expr {$buffer_y + $dy}]}
rect metal3 [lindex $vdd_strap 0] [expr {$buffer_y + 13.0}] [expr {$buffer_x + 0.5}] [expr {$buffer_y + 15.0}]
foreach dy {13.5 14.5} {strap_vias $vdd_strap [expr {$buffer_y + $dy}]}

# BUS DECOUPLING
# Each slice has its own NMOS on each bus line, in a column west of the supply straps: strips
# and ring to avss on metal3, gate bars to the bus feed-through on metal3.
set q [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set q w 4
dict set q l 2
dict set q nf 2
set decap_x -11.6
set decap_y {0.5 11.0}              ;# above the tile's origin, one a bus line

proc decap {name x y gate_x} {
    global q vss_strap
    generate sky130_fd_pr__nfet_01v8 $name $q $x $y
    foreach strip {-2.29 0 2.29} {via1 [expr {$x + $strip}] $y}
    foreach ring {-2.86 2.86} strip {-2.29 2.29} {
        mcon [expr {$x + $ring}] $y
        rect m1 [expr {$x + min($ring, $strip) - 0.115}] [expr {$y - 0.115}] [expr {$x + max($ring, $strip) + 0.115}] [expr {$y + 0.115}]
    }
    rect m2 [expr {$x - 2.42}] [expr {$y - 0.3}] [expr {$x + 2.42}] [expr {$y + 0.3}]
    foreach finger {-1.145 1.145} {via2 [expr {$x + $finger}] $y}
    rect m3 [expr {$x - 1.45}] [expr {$y - 0.3}] [lindex $vss_strap 1] [expr {$y + 0.3}]
    strap_vias $vss_strap $y

    set yg [expr {$y - 2.275}]
    foreach finger {-1.145 1.145} {via1 [expr {$x + $finger}] $yg}
    rect m2 [expr {$x - 1.275}] [expr {$yg - 0.16}] [expr {$x + 2.3}] [expr {$yg + 0.16}]
    via2 [expr {$x + 2.0}] $yg
    if {$gate_x ne ""} {
        rect m3 [expr {$x + 1.8}] [expr {$yg - 0.2}] [expr {$gate_x + 0.3}] [expr {$yg + 0.2}]
        via3 $gate_x $yg
    }
    return $yg
}

for {set i 0} {$i < 15} {incr i} {
    set k [lindex $order $i]
    foreach dy $decap_y net {p n} bus [list $busp_x $busn_x] {
        decap cb$net$k $decap_x [expr {$origin($i) + $dy}] $bus
    }
}

# COMMON-MODE SENSE
# Below the ladder: the two snake resistors from inp and inn to cmo, and cmo's own decoupling
# device. Both ends of a resistor face down. Its inp or inn end runs east on metal3, level with
# tile 1 or 2, to the bus feed-through, and the cmo ends meet on a metal4 line.
set r [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set r l 25.085                 ;# 20 fingers, 500 um as Magic counts the bends
dict set r nx 20
dict set r snake 1
set sense_x -43.1
set sense_end 7.885                 ;# an end's centre from the resistor's centre, x and -y
set sense_ring 8.625
set cmo_x [expr {$sense_x + $sense_end}]
set spine_x -30.6

proc sense_end {x y} {
    mcon $x [expr {$y - 0.6}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.8}] [expr {$x + 0.15}] [expr {$y + 0.8}]
    via1 $x [expr {$y + 0.5}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.65}] [expr {$x + 0.15}] [expr {$y + 0.65}]
    via2 $x [expr {$y - 0.5}]
}

set cmo_low 1e9
foreach net {p n} tile {1 2} line {16.5 18.5} bus [list $busp_x $busn_x] {
    set line_y [expr {$origin($tile) + $line}]
    set end_y [expr {$line_y + 3.0}]
    set y [expr {$end_y + 11.465}]
    generate sky130_fd_pr__res_high_po_0p35 rcm$net $r $sense_x $y

    set x [expr {$sense_x - $sense_end}]
    sense_end $x $end_y
    rect m3 [expr {$x - 0.2}] [expr {$line_y - 0.2}] [expr {$x + 0.2}] [expr {$end_y - 0.3}]
    rect m3 [expr {$x - 0.2}] [expr {$line_y - 0.2}] [expr {$bus + 0.3}] [expr {$line_y + 0.2}]
    via3 $bus $line_y

    sense_end $cmo_x $end_y
    rect m3 [expr {$cmo_x - 0.16}] [expr {$end_y - 1.5}] [expr {$cmo_x + 0.16}] [expr {$end_y - 0.3}]
    via3 $cmo_x [expr {$end_y - 1.3}]
    set cmo_low [expr {min($cmo_low, $end_y - 1.7)}]

    mcon [expr {$sense_x + $sense_ring}] $y
    rect m1 [expr {$sense_x + $sense_ring - 0.1}] [expr {$y - 0.2}] [expr {$spine_x - 1.5}] [expr {$y + 0.2}]
    via1 [expr {$spine_x - 2.2}] $y
    rect m2 [expr {$spine_x - 2.4}] [expr {$y - 0.16}] [expr {$spine_x - 1.0}] [expr {$y + 0.16}]
    via2 [expr {$spine_x - 1.2}] $y
    rect m3 [expr {$spine_x - 1.4}] [expr {$y - 0.2}] [expr {$spine_x + 0.2}] [expr {$y + 0.2}]
    via3 $spine_x $y
    if {$net eq "p"} {set spine_low [expr {$y - 0.4}]}
}

set cmo_decap_y [expr {$origin(4) - 6.04}]
set gate_y [decap ccmo $sense_x $cmo_decap_y ""]
rect m3 [expr {$sense_x + 1.8}] [expr {$gate_y - 0.2}] [expr {$cmo_x + 0.3}] [expr {$gate_y + 0.2}]
via3 $cmo_x $gate_y
rect m4 [expr {$cmo_x - 0.4}] $cmo_low [expr {$cmo_x + 0.4}] [expr {$gate_y + 0.4}]
via3 $spine_x $cmo_decap_y
rect m4 [expr {$spine_x - 0.4}] $spine_low [expr {$spine_x + 0.4}] [expr {$cmo_decap_y + 0.4}]

# LADDER
# Turned so that its north edge faces the stack: its x becomes the macro's y, and t1/t15 come
# lowest, next to slices 1 and 15. Each tap line runs east on metal4 to its own column, along the
# column to its pair's channel, and on metal3 along the channel to its feed-through.
set columns_x -16.0                 ;# the column nearest the decoupling
set column_pitch 1.6
set column_count 8
set ladder_east [expr {$columns_x - ($column_count - 1) * $column_pitch - 1.2}]
# Its lower vss pin lies in the channel below tile 5, which no tap line uses.
set ladder_y [grid [expr {$bottom(5) - 1.2}]]
box 0 0 0 0
getcell ladder 90v child 0um 0um parent [grid [expr {$ladder_east - 19.4}]]um [grid $ladder_y]um

set ladder_pin {vrb 6.21 vrt 12.42 t1 20.735 t15 22.735 t2 39.365 t14 41.365 t3 57.995 t13 59.995
    t4 76.625 t12 78.625 t5 95.255 t11 97.255 t6 113.885 t10 115.885 t7 132.515 t9 134.515 t8 142.83}
set down {}
set up {}
for {set p 0} {$p < 8} {incr p} {
    set i [expr {2 * $p}]
    set k [lindex $order $i]
    set b $bottom($i)
    set taps [expr {$k == 8 ? [list [list t8 $tapa_x [expr {$b - 0.7}]]] : \
        [list [list t$k $tapa_x [expr {$b - 0.7}]] [list t[expr {16 - $k}] $tapb_x [expr {$b - 1.7}]]]}]
    foreach tap $taps {
        lassign $tap net feed_x channel_y
        set pin_y [expr {$ladder_y + [dict get $ladder_pin $net]}]
        if {$channel_y < $pin_y} {lappend down [list $net $pin_y $channel_y $feed_x]} else {lappend up [list $net $pin_y $channel_y $feed_x]}
    }
}

# A falling line whose pin is lower takes a column nearer the ladder, and a rising line whose pin
# is higher does, so no stub crosses another line's column.
set routes [concat [lsort -real -index 1 $down] [lsort -real -decreasing -index 1 $up]]
set rank_down 0
set rank_up 0
foreach route $routes {
    lassign $route net pin_y channel_y feed_x
    if {$channel_y < $pin_y} {set rank $rank_down; incr rank_down} else {set rank $rank_up; incr rank_up}
    set x [expr {$ladder_east + 1.2 + $rank * $column_pitch}]
    rect metal4 $ladder_east [expr {$pin_y - 0.4}] [expr {$x + 0.4}] [expr {$pin_y + 0.4}]
    rect metal4 [expr {$x - 0.4}] [expr {min($pin_y, $channel_y) - 0.4}] [expr {$x + 0.4}] [expr {max($pin_y, $channel_y) + 0.4}]
    via3 $x $channel_y
    rect metal3 [expr {$x - 0.3}] [expr {$channel_y - 0.2}] [expr {$feed_x + 0.3}] [expr {$channel_y + 0.2}]
    via3 $feed_x $channel_y
}

# Tap feed-throughs down into their channels
for {set p 0} {$p < 8} {incr p} {
    set b $bottom([expr {2 * $p}])
    bridge $tapa_x [expr {$b - 1.05}] [expr {$b + $feed_inset}]
    if {$p < 7} {bridge $tapb_x [expr {$b - 2.05}] [expr {$b + $feed_inset}]}
}

# Ladder's vss to the strap, on metal3 under the columns
foreach pin {0.0} {
    set y [expr {$ladder_y + $pin}]
    via3 [expr {$ladder_east - 0.3}] $y
    rect metal3 [expr {$ladder_east - 0.5}] [expr {$y - 0.3}] [lindex $vss_strap 1] [expr {$y + 0.3}]
    strap_vias $vss_strap $y
}

# PORTS
set clk_y [expr {$buffer_y + 4.975}]
set west [expr {$ladder_east + 0.3}]
rect metal3 $west [expr {$clk_y - 0.2}] [expr {$buffer_x + 0.5}] [expr {$clk_y + 0.2}]
port clk metal3 $west [expr {$clk_y - 0.2}] [expr {$west + 0.4}] [expr {$clk_y + 0.2}]
foreach {net dy x} [list inp 2.0 $busp_x inn 3.0 $busn_x] {
    set y [expr {$clk_y + $dy}]
    rect metal3 $west [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    via3 $x $y
    port $net metal3 $west [expr {$y - 0.2}] [expr {$west + 0.4}] [expr {$y + 0.2}]
}
foreach {net x} [list cal $cal_x fineb $fineb_x] {
    port $net metal4 [expr {$x - $line_half}] 0 [expr {$x + $line_half}] 0.2
}
port avss metal4 [lindex $vss_strap 0] 0 [lindex $vss_strap 1] 0.5
port avdd metal4 [lindex $vdd_strap 0] 0 [lindex $vdd_strap 1] 0.5
foreach {net width} {vrb 3.0 vrt 3.0} {
    set y [expr {$ladder_y + [dict get $ladder_pin $net]}]
    port $net metal4 [expr {$ladder_east - 0.4}] [expr {$y - $width / 2}] $ladder_east [expr {$y + $width / 2}]
}

# Trim pins and q at the east edge
set east 94.195
set east_pin {tpb4 20.56 tpb3 19.86 tpb2 19.16 tpb1 18.46 tpb0 10.645 tnb4 15.66 tnb3 16.36 tnb2 17.06
    tnb1 17.76 tnb0 9.945 q 1.21}
for {set i 0} {$i < 15} {incr i} {
    set k [lindex $order $i]
    foreach {net y} $east_pin {
        set y [expr {$origin($i) + $y}]
        set name [expr {$net eq "q" ? "q$k" : "[string range $net 0 2]${k}_[string index $net 3]"}]
        port $name metal3 [expr {$east - 0.2}] [expr {$y - 0.1}] $east [expr {$y + 0.1}]
    }
}

port cmo metal4 [expr {$cmo_x - 0.4}] $cmo_low [expr {$cmo_x + 0.4}] [expr {$cmo_low + 0.4}]

# GUARD RING
# One p+ ring on avss around the macro, tapped up to the vss strap at the bottom.
select top cell
box values [grid -53.83]um -1.5um [grid [expr {$east + 1.5}]]um [grid [expr {$stack_top + 1.5}]]um
sky130::subconn_guard_draw
rect metal4 [lindex $vss_strap 0] -1.85 [lindex $vss_strap 1] 0
foreach x {-5.45 -4.95} {
    mcon $x -1.5
    via1 $x -1.5
    via2 $x -1.5
    via3 $x -1.5
}
foreach layer {m1 m2 m3} {rect $layer -5.65 -1.75 -4.75 -1.25}

# OUTPUT
select top cell
puts "array: box [box values], stack top $stack_top, ladder at $ladder_y"
gds write build/layout/array.gds
if {[info exists ::env(ARRAY_DRC)]} {
    drc check
    drc catchup
    puts "drc: [drc list count total]"
    foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes] [lrange $boxes 0 2]"}
}
quit -noprompt
