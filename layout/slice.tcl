# PARAMETERS
set w_input     2.0    ;# XM1-XM4 finger width, W 4 in two fingers each
set l_input     0.4
set w_dummy_sig 1.3    ;# XD1, XD2 finger width, fitted on the extracted slice at tt (make refit)
set w_dummy_ref 1.3    ;# XD3, XD4 finger width, fitted on the extracted slice at tt (make refit)
set clk_spur    5.6    ;# clock spur over gp's track, um: centres cal/normal on zero at tt and ff_cold
set w_unit      0.52   ;# trim unit, bit 0
set w_trim      1.04   ;# trim finger of two units: half the gate ends and bars a unit
set w_fine      2.0    ;# Cf, one finger a side
set l_fine      2.0

set ring_margin 0.6
set track_pitch 0.7
set track_width 0.34
set rail_width  0.8
set feed_pitch  1.0    ;# bus and tap feed-throughs on metal4 at the left edge

source layout/draw.tcl

# VIAS
proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.16}]]um [grid [expr {$y - 0.16}]]um [grid [expr {$x + 0.16}]]um [grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}

# DEVICES
# A device is placed with its diffusion centred on y = 0 of its row and its first strip at x.
# Strips carry their nets up to the channel above and gates go down to the one below; a flipped
# device does the opposite. Gates of one net are joined by a bar at each end and a strap on the
# right, or on the left for the mirrored half of a pair. A device drawn with pin 0 has its gate
# joined inside the row. A joined device joins its strips in metal2 over the diffusion and takes
# them to the channel with one stub.
set pins {}
set extent {}

proc device_extent {type w l nf gates} {
    set pad_offset [expr {$type == "n" ? 0.275 : 0.32}]
    set top [expr {$w / 2.0}]
    set y_top [expr {$top + $pad_offset}]
    if {[llength $gates] > 1} {
        return [list [expr {$top + 0.13}] [expr {-$y_top - 0.25}]]
    }
    return [list [expr {$y_top + 0.25}] [expr {-$y_top - 0.25}]]
}

proc device {name type l w nf x gates strips {flip 0} {mirror 0} {pin 1} {joined 0}} {
    global pins extent place
    if {$type == "n"} {
        set cell sky130_fd_pr__nfet_01v8
        set pad_offset 0.275
        set shift 0.155
    } else {
        set cell sky130_fd_pr__pfet_01v8
        set pad_offset 0.32
        set shift 0.18
    }
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$alternate ? 0.48 : $l + 0.29}]
    set split [expr {[llength $gates] > 1}]

    set p [sky130::${cell}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    if {$split} {
        dict set p topc 0
        set y0 [expr {-$shift}]
    } else {
        set y0 0
    }

    box values 0 0 0 0
    magic::gencell sky130::$cell tmp_$name {*}$p
    set def [instance list celldef tmp_$name]
    select cell tmp_$name
    delete
    set xs0 [expr {$mirror ? $x + 0.48 : $x}]
    set x0 [expr {$xs0 + $nf * $pitch / 2.0}]
    getcell $def child 0 0 parent [grid $x0]um [grid $y0]um
    identify $name

    set top [expr {$w / 2.0}]
    set y_top [expr {$top + $pad_offset}]
    set y_bottom [expr {-$y_top}]

    set ys [expr {$flip ? 0.16 - $top : $top - 0.16}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$xs0 + $i * $pitch}]
        via1 $xs $ys
        if {!$joined || $i == $nf / 2} {
            lappend pins [list [lindex $strips $i] [expr {$flip ? "down" : "up"}] $xs $ys $name]
        }
    }
    if {$joined} {
        rect m2 [expr {$xs0 - 0.13}] [expr {$ys - 0.13}] [expr {$xs0 + $nf * $pitch + 0.13}] [expr {$ys + 0.13}]
    }
    set right [expr {$xs0 + $nf * $pitch + 0.145}]
    set bar {}

    if {$split} {
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$xs0 + ($k + 0.5) * $pitch}]
            via1 $xg [expr {$y_bottom - 0.05}]
            lappend pins [list [lindex $gates $k] down $xg [expr {$y_bottom - 0.05}] $name]
        }
    } else {
        set xv [expr {$mirror ? $x + 0.1 : $xs0 + $nf * $pitch + 0.38}]
        set bottom_pads {}
        set top_pads {}
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$xs0 + ($k + 0.5) * $pitch}]
            if {!$alternate || $k % 2 == 0} {lappend bottom_pads $xg}
            if {!$alternate || $k % 2 == 1} {lappend top_pads $xg}
        }
        foreach pads [list $bottom_pads $top_pads] yb [list $y_bottom $y_top] {
            if {![llength $pads]} continue
            set a [expr {min($xv, [lindex $pads 0]) - 0.1}]
            set e [expr {max($xv, [lindex $pads end]) + 0.1}]
            rect m1 $a [expr {$yb - 0.115}] $e [expr {$yb + 0.115}]
            lappend bar $a $e
        }
        rect m1 [expr {$xv - 0.1}] [expr {$y_bottom - 0.115}] [expr {$xv + 0.1}] [expr {$y_top + 0.115}]
        set xg [lindex $bottom_pads 0]
        if {$pin} {
            if {$flip} {
                set xg [lindex $top_pads 0]
                via1 $xg [expr {$y_top + 0.05}]
                lappend pins [list $gates up $xg [expr {$y_top + 0.05}] $name]
            } else {
                via1 $xg [expr {$y_bottom - 0.05}]
                lappend pins [list $gates down $xg [expr {$y_bottom - 0.05}] $name]
            }
        }
        if {!$mirror} {set right [expr {$xv + 0.1}]}
    }
    set extent $right
    if {[llength $bar]} {
        set bar [list [tcl::mathfunc::min {*}$bar] [tcl::mathfunc::max {*}$bar] $y_bottom $y_top]
    }
    if {$split} {set xv {}}
    set place($name) [list $x $right $xg $bar $xs0 $pitch $xv [expr {$top - 0.16}] $y_top]
    return $right
}

# GROUPS
# Each group sits in its own tap ring: a p+ ring on vss, or an n-well with its n+ ring on body.
# The ring's body pin goes to the channel above (up) or below (down).
set rings {}
set cursor 0.0

proc group {kind body devices {body_dir up}} {
    global rings cursor pins ring_margin place
    lassign [row_extent [list [list $kind $body $devices]]] high low
    set x_left $cursor
    set x [expr {$x_left + $ring_margin + 0.145}]
    foreach d $devices {
        switch [lindex $d 0] {
            space {
                set x [expr {$x + [lindex $d 1]}]
                continue
            }
            to {
                set x [lindex $place([lindex $d 1]) 0]
                continue
            }
            at {
                set x [lindex $d 1]
                continue
            }
        }
        device {*}[lrange $d 0 4] $x {*}[lrange $d 5 end]
        set x [expr {$::extent + 0.45}]
    }
    set x_right [expr {$::extent + $ring_margin}]
    set y_top [expr {$high + 0.45}]
    set y_bottom [expr {$low - 0.45}]
    box values [grid $x_left]um [grid $y_bottom]um [grid $x_right]um [grid $y_top]um
    if {$kind == "p"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
    set yp [expr {$body_dir == "up" ? $y_top - 0.6 : $y_bottom + 0.6}]
    mcon $x_left $yp
    via1 $x_left $yp
    lappend pins [list $body $body_dir $x_left $yp]
    lappend rings [list $x_left $y_bottom $x_right $y_top $kind]
    set cursor [expr {$x_right + ($kind == "p" ? 1.0 : 2.0)}]
}

# ROWS
# Each row is drawn in its own cell around y = 0 and stacked from the bottom, with a routing
# channel below, between and above the rows. A row is placed once the channel below it is packed.
proc row_extent {groups} {
    set high 0
    set low 0
    foreach g $groups {
        foreach d [lindex $g 2] {
            if {[lindex $d 0] in {space to at}} continue
            lassign $d name type l w nf gates
            lassign [device_extent $type $w $l $nf $gates] h lo
            set high [expr {max($high, $h)}]
            set low [expr {min($low, $lo)}]
        }
    }
    return [list $high $low]
}

proc draw_row {index x_start groups} {
    global cursor pins rings row_pins row_rings
    load row$index
    set pins {}
    set rings {}
    set cursor $x_start
    foreach g $groups {group {*}$g}
    set row_pins($index) $pins
    set row_rings($index) $rings
}

# TRIM BARS
# The fingers of one bank in one half row share their gate bars: one metal1 bar along the top and
# one along the bottom of the half row, with a single pin to the channel.
proc join_bars {names} {
    global place
    set left {}
    set right {}
    foreach name $names {
        lassign [lindex $place($name) 3] a e y_bottom y_top
        lappend left $a
        lappend right $e
    }
    set a [tcl::mathfunc::min {*}$left]
    set e [tcl::mathfunc::max {*}$right]
    foreach y [list $y_bottom $y_top] {
        rect m1 $a [expr {$y - 0.115}] $e [expr {$y + 0.115}]
    }
}

# CROSS-COUPLED PAIRS
# A latch pair drawn as mirror images side by side joins its gates to the other drain inside the
# row, so op and on need no channel to reach a gate: the left drain runs over the top bar to the
# right strap, the right drain under the bottom bar to the left strap.
set links {}

proc cross {left right left_drain right_drain} {
    global place links
    lassign $place($left) - - - - xs0 pitch strap_left pin_y bar_y
    lassign $place($right) - - - - xs1 - strap_right
    set drain_left [expr {$xs0 + $pitch}]
    foreach {net x1 x2 y1 y2} [list $left_drain $drain_left [expr {$strap_right - 0.05}] $pin_y $bar_y \
            $right_drain $xs1 [expr {$strap_left + 0.05}] [expr {-$pin_y}] [expr {-$bar_y}]] {
        via1 $x1 $y1
        via1 $x2 $y2
        set down [list [expr {$x1 - 0.13}] [expr {min($y1, $y2) - 0.13}] [expr {$x1 + 0.13}] [expr {max($y1, $y2) + 0.13}]]
        set across [list [expr {min($x1, $x2) - 0.13}] [expr {$y2 - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$y2 + 0.13}]]
        rect m2 {*}$down
        rect m2 {*}$across
        lappend links [list $net {*}$down] [list $net {*}$across]
        lappend links [list $net [expr {$x2 - 0.13}] [expr {$y2 - 0.16}] [expr {$x2 + 0.13}] [expr {$y2 + 0.16}]]
    }
}

# ROW 0: INPUT SIDE, COMPARATOR CORE, OUTPUT SIDE
# The quad is one diffusion of eight fingers gp rn gn rp rp gn rn gp: every pair shares its
# centroid, and dp, dn get two inner strips each. The dummies are split and mirrored round it.
# Each op/on or dp/dn pair of the latch is drawn as mirror images, straps to the middle. The tail
# switch stands past the latch NMOS: beside the dummies its clock gate coupled 1 fF more into gp.
draw_row 0 0.0 [list \
    [list n gp [list \
        [list xmp1 p 0.15 5 4 cali {gp inp gp inp gp}] \
        [list xmp2 p 0.15 5 4 calb {gp cp gp cp gp}]] down] \
    [list n gn [list \
        [list xmp3 p 0.15 5 4 cali {gn inn gn inn gn}] \
        [list xmp4 p 0.15 5 4 calb {gn cn gn cn gn}]] down] \
    [list n vdd [list \
        [list xmb2 p 0.15 0.84 1 cal {calx vdd}] \
        [list xmb4 p 0.15 3 1 calx {cali vdd}] \
        [list xmi2 p 0.15 3 1 cali {calb vdd}] \
        [list xm13 p 0.15 0.42 1 clk {tail vdd}]] down] \
    [list p vss [list \
        [list xmb1 n 0.15 0.42 1 cal {calx vss}] \
        [list xmb3 n 0.15 1.5 1 calx {cali vss}] \
        [list xmi1 n 0.15 1.5 1 cali {calb vss}] \
        [list xmn1 n 0.15 1 1 calb {gp inp}] \
        [list xmn2 n 0.15 1 1 cali {gp cp}] \
        [list xmn3 n 0.15 1 1 calb {gn inn}] \
        [list xmn4 n 0.15 1 1 cali {gn cn}] \
        [list xds1 n $l_input $w_dummy_sig 2 {gp gn} {clk clk clk}] \
        [list xdr1 n $l_input $w_dummy_ref 2 {rp rn} {clk clk clk}] \
        [list xquad n $l_input $w_input 8 {gp rn gn rp rp gn rn gp} {tail dp tail dn tail dn tail dp tail}] \
        [list xdr2 n $l_input $w_dummy_ref 2 {rn rp} {clk clk clk}] \
        [list xds2 n $l_input $w_dummy_sig 2 {gn gp} {clk clk clk}] \
        [list xm5 n 0.3 3 1 op {dp on} 0 0 0] \
        [list xm7 n 0.3 3 1 on {op dn} 0 1 0] \
        [list xm0 n 0.15 1.68 1 clk {tail vss}] \
        [list xmnr n 0.15 0.42 1 op {vss r} 1] \
        [list xmns n 0.15 0.42 1 on {s vss} 1 1]] down] \
    [list n vdd [list \
        [list xm11 p 0.15 2 2 clk {vdd dp vdd}] \
        [list xm12 p 0.15 2 2 clk {vdd dn vdd} 0 1] \
        [list xmpr p 0.15 2 1 op {vdd r} 1] \
        [list xmps p 0.15 2 1 on {s vdd} 1 1] \
        [list xm6 p 0.15 1 1 op {vdd on} 0 0 0] \
        [list xm8 p 0.15 1 1 on {op vdd} 0 1 0] \
        [list xm9 p 0.15 1 1 clk {vdd op}] \
        [list xm10 p 0.15 1 1 clk {on vdd} 0 1] \
        [list xmpq1 p 0.15 2 2 r {vdd xq vdd}] \
        [list xmpq2 p 0.15 2 2 qb {xq q xq}] \
        [list xmpb1 p 0.15 0.42 1 s {xb vdd}] \
        [list xmpb2 p 0.15 0.42 1 q {qb xb}] \
        [list xfi2 p 0.15 0.84 1 fineb {fine vdd}] \
        [list xfp p 0.15 0.84 1 fine {plate vdd}]] down] \
    [list p vss [list \
        [list xmnq1 n 0.15 2 2 r {vss q vss}] \
        [list xmnq2 n 0.15 0.42 1 qb {q vss}] \
        [list xmnb1 n 0.15 2 1 s {qb vss}] \
        [list xmnb2 n 0.15 0.42 1 q {qb vss}] \
        [list xfi1 n 0.15 0.42 1 fineb {fine vss}] \
        [list xfs n 0.15 2 2 fine {vss plate vss}]] down]]

cross xm5 xm7 on op
cross xm6 xm8 on op

# ROWS 1 AND 2: TRIM BANKS AND CF
# Bits 2 to 4 are drawn in two halves, and the halves of the two banks form a cross-coupled pair
# of rows: dp's halves sit lower left and upper right, dn's lower right and upper left, so each
# bit of dp has its dn twin at the same centroid. Bits 0 and 1 and Cf sit mirrored about the
# centre of a row. In each half row the fingers of one bank share one gate bar.
proc units {bank half mirror} {
    set list {}
    foreach {bit nf} {4 4 3 2 2 1} {
        lappend list [list xc${bit}${bank}${half} n 0.15 $::w_trim $nf d$bank \
            [lrepeat [expr {$nf + 1}] t${bank}b$bit] 0 $mirror 0 1]
    }
    lset list end 9 1
    if {$mirror} {return [lreverse $list]}
    return $list
}

set lower_left [concat [units p a 0] [list \
    [list xc0p n 0.15 $w_unit 1 dp {tpb0 tpb0} 0 0 1 1] \
    [list xcfp n $l_fine $w_fine 1 dp {plate plate}]]]
set lower_right [concat [list \
    [list xcfn n $l_fine $w_fine 1 dn {plate plate} 0 1] \
    [list xc0n n 0.15 $w_unit 1 dn {tnb0 tnb0} 0 1 1 1]] [units n a 1]]
draw_row 1 0.0 [list [list p vss [concat $lower_left {{space 1.0}} $lower_right] up]]
join_bars {xc4pa xc3pa xc2pa}
join_bars {xc2na xc3na xc4na}

# bit 1 of each bank 0.75 um either side of the lower row's centre
set centre [expr {([lindex $place(xcfp) 1] + [lindex $place(xcfn) 0]) / 2.0}]
set upper_middle [list \
    [list at [expr {$centre - 1.67}]] \
    [list xc1n n 0.15 $w_trim 1 dn {tnb1 tnb1} 0 0 1 1] \
    [list at [expr {$centre + 0.75}]] \
    [list xc1p n 0.15 $w_trim 1 dp {tpb1 tpb1} 0 1 1 1] \
    {to xc2na}]
draw_row 2 0.0 [list [list p vss [concat [units n b 0] $upper_middle [units p b 1]] up]]
join_bars {xc4nb xc3nb xc2nb}
join_bars {xc2pb xc3pb xc4pb}

# PLACEMENT
# The trim rows stand over the drain pins of the core: their centre between Cf's two halves sits
# halfway between the quad's drains and the drain resets.
load slice -force
tech unlock *
set rows 3
set core_centre [expr {([lindex $place(xquad) 0] + [lindex $place(xm12) 1]) / 2.0}]
set trim_centre [expr {([lindex $place(xcfp) 1] + [lindex $place(xcfn) 0]) / 2.0}]
set dx(0) 0.0
set dx(1) [grid [expr {$core_centre - $trim_centre}]]
set dx(2) $dx(1)
set base(0) 0.0

# CHANNELS
# Channel c lies below row c; channel 0 runs down from row 0 and the top channel up from the last
# row. A pin's stub runs in metal2 to its net's metal3 track, and a net with tracks in more than
# one channel is joined by a metal4 column. Tracks are packed: nets whose pins do not overlap share
# a track. The order lists put the drain nodes first. In the core's channels the two nets of a
# pair run equally long on every other track, with a free track below, between and above them, so
# that each sees the same neighbours and neither runs beside the other; between the trim rows the
# mirrored drawing keeps them alike.
set order(0) {gp gn rp rn vss clk}
set order(1) {dp dn op on tail clk}
set order(2) {}
set order(3) {}
set pairs {{dp dn} {op on} {gp gn} {rp rn}}
set link_at(dp) {2 xc2pb}
set link_at(dn) {2 xc2nb}
set link_at(plate) {0 xfp}

set all_pins {}
for {set r 0} {$r < $rows} {incr r} {
    foreach p $row_pins($r) {
        lassign $p net dir x y
        set c [expr {$dir == "up" ? $r + 1 : $r}]
        lappend all_pins [list $net $c [expr {$x + $dx($r)}] $r $y]
    }
}

# LOCAL SUPPLY TRACKS
# Above row 0 a supply runs only in short local tracks, each joined by its own column down to its
# rail in channel 0.
foreach net {vdd vss} {
    for {set c 1} {$c <= $rows} {incr c} {
        set found {}
        foreach i [lsearch -all -index 0 $all_pins $net] {
            if {[lindex $all_pins $i 1] == $c} {lappend found [list $i [lindex $all_pins $i 2]]}
        }
        set k 0
        set last -1e9
        foreach f [lsort -real -index 1 $found] {
            lassign $f i x
            if {$x - $last > 3.0} {incr k}
            set last $x
            set local $net.$c.$k
            set rail($local) $net
            lset all_pins $i 0 $local
        }
    }
}

foreach p $all_pins {
    lassign $p net c x
    if {![info exists span($c,$net)]} {
        set span($c,$net) [list $x $x]
        lappend nets($c) $net
        lappend channels_of($net) $c
    }
    lassign $span($c,$net) a b
    set span($c,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

# TILE EDGES
# The slice is a tile of the array. Its own bus pins reach the left edge, past the bus's two metal4
# feed-throughs, and its tap pins meet at the taps' two feed-throughs between the input switches and
# the quad; the array joins each pin to its feed-through. The trim pins and q reach the right edge.
set x_left 1e9
set x_right -1e9
for {set r 0} {$r < $rows} {incr r} {
    foreach ring $row_rings($r) {
        lassign $ring x1 y1 x2 y2
        set x_left [expr {min($x_left, $x1 + $dx($r))}]
        set x_right [expr {max($x_right, $x2 + $dx($r))}]
    }
}
set feeds {busp busn tapa tapb}
set feed_x [list [grid [expr {$x_left - 1.0 - 2 * $feed_pitch}]] [grid [expr {$x_left - 1.0 - $feed_pitch}]]]
set x_left [expr {[lindex $feed_x 0] - 0.8}]
set x_right [expr {$x_right + 0.8}]

set tap_gap [list [expr {max([lindex $span(1,cp) 1], [lindex $span(1,cn) 1])}] \
    [expr {min([lindex $span(0,rp) 0], [lindex $span(0,rn) 0])}]]
set tap_middle [expr {([lindex $tap_gap 0] + [lindex $tap_gap 1]) / 2.0}]
lappend feed_x [grid [expr {$tap_middle - $feed_pitch / 2}]] [grid [expr {$tap_middle + $feed_pitch / 2}]]
foreach {net c} {cp 1 cn 1} {
    set span($c,$net) [list [lindex $span($c,$net) 0] [expr {[lindex $feed_x 3] + 0.1}]]
}
foreach {net c} {rp 0 rn 0} {
    set span($c,$net) [list [expr {[lindex $feed_x 2] - 0.1}] [lindex $span($c,$net) 1]]
}

set west {inp inn}
set east {tpb4 tpb3 tpb2 tpb1 tpb0 tnb4 tnb3 tnb2 tnb1 tnb0 q}
foreach net $west {
    set c [lindex [lsort -integer $channels_of($net)] 0]
    set edge_channel($net) $c
    set span($c,$net) [list [expr {$x_left + 0.25}] [lindex $span($c,$net) 1]]
}
foreach net $east {
    set c [lindex [lsort -integer $channels_of($net)] end]
    set edge_channel($net) $c
    set span($c,$net) [list [lindex $span($c,$net) 0] [expr {$x_right - 0.25}]]
}

# LINK COLUMNS
# A column stands where the spans of its net's tracks overlap, or at the pin named in link_at.
set columns {}
proc column {net x ends} {
    global columns span
    set x [grid $x]
    set cs [lmap e $ends {lindex [split $e ,] 0}]
    set c1 [tcl::mathfunc::min {*}$cs]
    set c2 [tcl::mathfunc::max {*}$cs]
    set free 0
    while {!$free} {
        set free 1
        foreach col $columns {
            lassign $col other xo o1 o2
            if {abs($xo - $x) < 0.8 && $o1 <= $c2 && $c1 <= $o2} {set free 0}
        }
        if {!$free} {set x [expr {$x + 0.8}]}
    }
    lappend columns [list $net $x $c1 $c2 $ends]
    foreach e $ends {
        lassign $span($e) a b
        set span($e) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}

# Clock, cal and fineb cross the tile on straight metal4 lines from edge to edge, placed first. The
# clock's stands on the axis of the trim rows and the drain links, which are mirrored about it.
set lines {clk cal fineb}
set line_x(clk) $core_centre
foreach net {cal fineb} {
    set xs {}
    foreach p $all_pins {
        if {[lindex $p 0] == $net} {lappend xs [lindex $p 2]}
    }
    set line_x($net) [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
}
foreach net $lines {
    set ends {}
    foreach key [array names span *,$net] {lappend ends $key}
    column $net $line_x($net) $ends
    set line_x($net) [lindex $columns end 1]
}

foreach net [lsort [array names channels_of]] {
    if {$net in $lines} continue
    set cs [lsort -integer -unique $channels_of($net)]
    set channels_of($net) $cs
    if {[info exists rail($net)]} {
        lassign $span($cs,$net) a b
        column $net [expr {($a + $b) / 2.0}] [list $cs,$net 0,$rail($net)]
        continue
    }
    if {[llength $cs] < 2} continue
    if {[info exists link_at($net)]} {
        lassign $link_at($net) r name
        set x [expr {[lindex $place($name) 2] + $dx($r)}]
    } else {
        set lo -1e9
        set hi 1e9
        foreach c $cs {
            lassign $span($c,$net) a b
            set lo [expr {max($lo, $a)}]
            set hi [expr {min($hi, $b)}]
        }
        set x [expr {$lo <= $hi ? ($lo + $hi) / 2.0 : $hi}]
    }
    column $net $x [lmap c $cs {set _ $c,$net}]
}

# TRACKS
proc ordered {c} {
    global order nets
    set list {}
    foreach net $order($c) {
        if {$net in $nets($c)} {lappend list $net}
    }
    foreach net $nets($c) {
        if {$net ni $list} {lappend list $net}
    }
    return $list
}

proc occupied {c k a b net} {
    global slots
    if {![info exists slots($c,$k)]} {return 0}
    foreach s $slots($c,$k) {
        lassign $s sa sb kind
        if {$kind == "edge" && $net == "edge"} continue
        if {$a < $sb && $sa < $b} {return 1}
    }
    return 0
}

proc pin_y {p} {
    global base
    lassign $p net c x r y
    return [expr {$y + $base($r)}]
}

# Tracks of channel c sit on a grid from just above the lowest pin below (from just under the
# highest pin above, in channel 0), so a track may pass over the devices of the row below and a
# stub may run back down to it, short of the pins under it. A net whose stub from above meets a
# pin from below takes a track above that pin's net, and a net with pins only above takes a track
# above every track under its span.
proc pack {c} {
    global all_pins span track track_pitch slots pairs
    set below {}
    set above {}
    foreach p $all_pins {
        lassign $p net pc x r
        if {$pc != $c} continue
        if {$r < $c} {lappend below $p} else {lappend above $p}
    }
    if {$c == 0} {
        set below $above
        set above {}
        set sign -1
        set edge [tcl::mathfunc::max {*}[lmap p $below {pin_y $p}]]
    } else {
        set sign 1
        set edge [tcl::mathfunc::min {*}[lmap p $below {pin_y $p}]]
    }
    set y0 [expr {$edge + $sign * 0.46}]
    set near [lsort -unique [lmap p $below {lindex $p 0}]]

    # the nets of a pair get one span
    foreach pair [lindex [list {} $pairs] [expr {$c < 2}]] {
        lassign $pair first second
        if {![info exists span($c,$first)] || ![info exists span($c,$second)]} continue
        set partner($first) $second
        set partner($second) $first
        lassign $span($c,$first) a b
        lassign $span($c,$second) a2 b2
        set span($c,$first) [list [expr {min($a, $a2)}] [expr {max($b, $b2)}]]
        set span($c,$second) $span($c,$first)
    }

    # lowest slot of each net, and which nets must lie under which
    foreach net [ordered $c] {set least($net) 0}
    set under {}
    foreach p [concat $below $above] {
        lassign $p net pc x
        set from_above [expr {$p in $above}]
        foreach q $below {
            lassign $q other qc xq
            if {$other == $net || abs($xq - $x) >= 0.6} continue
            set yq [pin_y $q]
            if {$from_above} {
                lappend under [list $other $net]
            } elseif {$sign * $yq < $sign * [pin_y $p]} {
                set yq [expr {$yq + $sign * 0.46}]
            } else continue
            set k [expr {int(ceil(($yq - $y0) * $sign / $track_pitch - 1e-6))}]
            if {$from_above} {incr k}
            set least($net) [expr {max($least($net), $k)}]
        }
    }

    set todo [ordered $c]
    while {[llength $todo]} {
        set next {}
        foreach net $todo {
            set ready 1
            foreach pair $under {
                if {[lindex $pair 1] == $net && [lindex $pair 0] in $todo} {set ready 0}
            }
            if {$ready} {
                set next $net
                break
            }
        }
        if {$next == ""} {error "channel $c: the nets $todo cross each other's stubs"}
        set group [list $next]
        if {[info exists partner($next)] && $partner($next) in $todo} {lappend group $partner($next)}
        set todo [lsearch -all -inline -not -exact $todo [lindex $group 0]]
        set todo [lsearch -all -inline -not -exact $todo [lindex $group end]]
        lassign $span($c,$next) a b
        set a [expr {$a - 0.6}]
        set b [expr {$b + 0.6}]
        set k 0
        foreach net $group {
            set k [expr {max($k, $least($net))}]
            foreach pair $under {
                lassign $pair low high
                if {$high == $net && [info exists slot($low)]} {set k [expr {max($k, $slot($low) + 1)}]}
            }
            if {$net ni $near} {
                for {set j 0} {$j < 100} {incr j} {
                    if {[occupied $c $j $a $b $net]} {set k [expr {max($k, $j + 1)}]}
                }
            }
        }
        if {[llength $group] == 1} {
            while {[occupied $c $k $a $b $next]} {incr k}
            set slot($next) $k
            lappend slots($c,$k) [list $a $b net]
            set track($c,$next) [expr {$y0 + $sign * $k * $track_pitch}]
            continue
        }

        # a pair: two tracks of equal length with a free track below, between and above them; two
        # pairs may share the free track between them
        while {1} {
            set free 1
            foreach j [list [expr {$k - 1}] $k [expr {$k + 1}] [expr {$k + 2}] [expr {$k + 3}]] {
                if {$j >= 0 && [occupied $c $j $a $b [expr {$j in [list [expr {$k - 1}] [expr {$k + 3}]] ? "edge" : "pair"}]]} {set free 0}
            }
            if {$free} break
            incr k
        }
        foreach j [list [expr {$k - 1}] [expr {$k + 3}]] {
            if {$j >= 0} {lappend slots($c,$j) [list $a $b edge]}
        }
        lappend slots($c,[expr {$k + 1}]) [list $a $b net]
        foreach net $group j [list $k [expr {$k + 2}]] {
            set slot($net) $j
            lappend slots($c,$j) [list $a $b net]
            set track($c,$net) [expr {$y0 + $sign * $j * $track_pitch}]
        }
    }
}

# A row stands above the tracks of its channel and clear of the rings of the row below.
proc lift {r} {
    global all_pins track row_rings dx base span
    set lowest -1e9
    foreach p $all_pins {
        lassign $p net c x pr y
        if {$pr == $r && $c == $r} {
            set lowest [expr {max($lowest, $track($c,$net) + 0.35 - $y)}]
        }
    }
    foreach ring $row_rings($r) {
        lassign $ring x1 y1 x2 y2 kind
        foreach key [array names track $r,*] {
            lassign $span($key) a b
            if {$a - 0.6 < $x2 + $dx($r) && $x1 + $dx($r) < $b + 0.6} {
                set lowest [expr {max($lowest, $track($key) + 0.6 - $y1)}]
            }
        }
        foreach other $row_rings([expr {$r - 1}]) {
            lassign $other u1 v1 u2 v2 other_kind
            set u1 [expr {$u1 + $dx([expr {$r - 1}])}]
            set u2 [expr {$u2 + $dx([expr {$r - 1}])}]
            set gap [expr {$kind == "n" || $other_kind == "n" ? 1.4 : 0.6}]
            if {$x1 + $dx($r) < $u2 + $gap && $u1 < $x2 + $dx($r) + $gap} {
                set lowest [expr {max($lowest, $v2 + $base([expr {$r - 1}]) + $gap - $y1)}]
            }
        }
    }
    set base($r) [grid $lowest]
}

pack 0
for {set r 1} {$r < $rows} {incr r} {
    pack $r
    lift $r
}
pack $rows

for {set r 0} {$r < $rows} {incr r} {
    getcell row$r child 0 0 parent [grid $dx($r)]um [grid $base($r)]um
}

# STUBS
# A short stub is as wide as its via pads, to leave no notch between them.
set metal2 {}
foreach p $all_pins {
    lassign $p net c x
    set y [pin_y $p]
    set yt $track($c,$net)
    set half [expr {abs($yt - $y) < 0.7 ? 0.14 : 0.1}]
    rect m2 [expr {$x - $half}] [expr {min($y, $yt)}] [expr {$x + $half}] [expr {max($y, $yt)}]
    via2 $x $yt
    lappend metal2 [list $net [expr {$x - $half}] [expr {min($y, $yt)}] [expr {$x + $half}] [expr {max($y, $yt)}]]
    lappend metal2 [list $net [expr {$x - 0.14}] [expr {$yt - 0.19}] [expr {$x + 0.14}] [expr {$yt + 0.19}]]
    lappend metal2 [list $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]]
}

foreach link $links {
    lassign $link net x1 y1 x2 y2
    lappend metal2 [list $net [expr {$x1 + $dx(0)}] [expr {$y1 + $base(0)}] [expr {$x2 + $dx(0)}] [expr {$y2 + $base(0)}]]
}

# Metal2 of different nets must keep its spacing.
set metal2 [lsort -real -index 1 $metal2]
set n [llength $metal2]
set meets {}
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $metal2 $i] n1 a1 b1 c1 d1
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $metal2 $j] n2 a2 b2 c2 d2
        if {$a2 >= $c1 + 0.14} break
        if {$n1 != $n2 && $b1 < $d2 + 0.14 && $b2 < $d1 + 0.14} {
            lappend meets "$n1 [lmap v [list $a1 $b1 $c1 $d1] {grid $v}] $n2 [lmap v [list $a2 $b2 $c2 $d2] {grid $v}]"
        }
    }
}

if {[llength $meets]} {error "metal2 of different nets meet:\n[join $meets \n]"}

# TRACKS AND LINKS
proc track {y a b} {
    global track_width
    rect m3 $a [expr {$y - $track_width / 2}] $b [expr {$y + $track_width / 2}]
}

foreach key [array names track] {
    lassign [split $key ,] c net
    lassign $span($key) a b
    set extra [expr {max(0.25, (0.8 - ($b - $a)) / 2)}]
    track $track($key) [expr {$a - $extra}] [expr {$b + $extra}]
}

# RAILS
# vss and vdd run across the whole tile under the bottom channel, each tied to its track there by
# metal4 straps wherever no column stands.
set y_low [tcl::mathfunc::min {*}[lmap key [array names track] {set track($key)}]]
set rail_y(vss) [expr {$y_low - $track_width / 2 - 0.3 - $rail_width / 2}]
set rail_y(vdd) [expr {$rail_y(vss) - $rail_width - 0.3}]
set y_bottom [expr {$rail_y(vdd) - $rail_width / 2}]
foreach net {vss vdd} {
    rect m3 $x_left [expr {$rail_y($net) - $rail_width / 2}] $x_right [expr {$rail_y($net) + $rail_width / 2}]
    lassign $span(0,$net) a b
    set straps 0
    for {set x [expr {$a + 0.2}]} {$x <= $b - 0.2} {set x [expr {$x + 0.1}]} {
        set free 1
        foreach col $columns {
            if {abs([lindex $col 1] - $x) < 0.8} {set free 0}
        }
        foreach f $feed_x {
            if {abs($f - $x) < 0.8} {set free 0}
        }
        if {!$free} continue
        rect m4 [expr {$x - 0.17}] $rail_y($net) [expr {$x + 0.17}] $track(0,$net)
        via3 $x $rail_y($net)
        via3 $x $track(0,$net)
        lappend columns [list $net $x 0 0 {}]
        incr straps
        set x [expr {$x + 8.0}]
    }
    if {!$straps} {error "no room for a strap from the $net track to its rail"}
}

# LINES AND FEED-THROUGHS
# The clock, cal and fineb lines run from edge to edge, so that stacked tiles join them. The
# feed-throughs stop short of both edges: the array joins them where it wants them joined.
set y_top -1e9
foreach key [array names track] {set y_top [expr {max($y_top, $track($key))}]}
for {set r 0} {$r < $rows} {incr r} {
    foreach ring $row_rings($r) {set y_top [expr {max($y_top, [lindex $ring 3] + $base($r))}]}
}
set y_top [expr {$y_top + 0.6}]

foreach col $columns {
    lassign $col net x c1 c2 ends
    if {![llength $ends]} continue
    set ys [lmap e $ends {set track($e)}]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {$net in $lines} {
        set y1 $y_bottom
        set y2 $y_top
    }
    rect m4 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    foreach y $ys {via3 $x $y}
}
foreach net $feeds x $feed_x {
    rect m4 [expr {$x - 0.17}] [expr {$y_bottom + 0.2}] [expr {$x + 0.17}] [expr {$y_top - 0.2}]
}

# CLOCK SPUR
# A metal4 spur of the clock line runs left over gp's track in channel 0 and ends above it, short
# of every other metal4: clk couples into gp alone. Without it, the slice converts about 1.5 mV
# above the threshold that cal mode trims (the layout note's spur table).
if {$clk_spur > 0} {
    lassign $span(0,gp) a b
    set spur_end [expr {$b + 0.25 - $clk_spur}]
    foreach col $columns {
        lassign $col net x c1 c2
        if {$net != "clk" && $c1 <= 0 && $c2 >= 0 && [llength [lindex $col 4]] && $x > $spur_end - 0.8 && $x < $line_x(clk)} {
            error "the clock spur meets the $net column at $x"
        }
    }
    foreach x $feed_x {
        if {$x > $spur_end - 0.8 && $x < $line_x(clk)} {error "the clock spur meets a feed-through at $x"}
    }
    rect m4 $spur_end [expr {$track(0,gp) - 0.3}] $line_x(clk) [expr {$track(0,gp) + 0.9}]
}

# PORTS
proc port {net layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
}
foreach net $west {
    set y $track($edge_channel($net),$net)
    port $net metal3 $x_left [expr {$y - 0.1}] [expr {$x_left + 0.2}] [expr {$y + 0.1}]
}
foreach {net c} {cp 1 cn 1 rp 0 rn 0} {
    lassign $span($c,$net) a b
    set x [expr {$net in {cp cn} ? $b - 0.2 : $a}]
    port $net metal3 $x [expr {$track($c,$net) - 0.1}] [expr {$x + 0.2}] [expr {$track($c,$net) + 0.1}]
}
foreach net $east {
    set y $track($edge_channel($net),$net)
    port $net metal3 [expr {$x_right - 0.2}] [expr {$y - 0.1}] $x_right [expr {$y + 0.1}]
}
foreach net $lines {
    port $net metal4 [expr {$line_x($net) - 0.1}] $y_bottom [expr {$line_x($net) + 0.1}] [expr {$y_bottom + 0.2}]
}
foreach net {vss vdd} {
    port $net metal3 $x_left [expr {$rail_y($net) - 0.1}] [expr {$x_left + 0.2}] [expr {$rail_y($net) + 0.1}]
}

# OUTPUT
# listing of pins, tracks and columns for reading by hand
if {[info exists ::env(SLICE_PINS)]} {
    foreach p $all_pins {puts "pin $p [pin_y $p] $track([lindex $p 1],[lindex $p 0])"}
    foreach key [lsort [array names track]] {puts "track $key $track($key) $span($key)"}
    foreach r {0 1 2} {puts "row $r $dx($r) $base($r)"}
    foreach col $columns {puts "column $col"}
}
select top cell
puts "slice: [llength $all_pins] pins, [llength $columns] links, box [box values]"
file mkdir build/layout
gds write build/layout/slice.gds
if {[info exists ::env(SLICE_DRC)]} {
    drc check
    drc catchup
    puts "drc: [drc list count total]"
    foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes] [lrange $boxes 0 2]"}
}
quit -noprompt
