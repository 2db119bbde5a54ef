# PARAMETERS
set w_input     2.0    ;# XM1-XM4 finger width, W 4 in two fingers each
set l_input     0.4
set w_dummy_sig 0.85   ;# XD1, XD2 finger width, gate-charge fit on gp, gn
set w_dummy_ref 1.05   ;# XD3, XD4 finger width, gate-charge fit on rp, rn
set w_unit      0.42   ;# trim unit finger
set w_fine      1.0    ;# Cf finger width, four fingers a side
set l_fine      0.5

set ring_margin 0.6
set track_pitch 0.7
set track_width 0.34
set channel_edge 1.4   ;# tracks may pass over the taller PMOS groups

proc grid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# VIAS
# Own via1: the kit's via1_draw widens metal1 sideways, which does not fit between strips 0.44 um
# apart.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

proc via3 {x y} {
    box values [grid [expr {$x - 0.16}]]um [grid [expr {$y - 0.16}]]um [grid [expr {$x + 0.16}]]um [grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}

proc mcon {x y} {
    box values [grid [expr {$x - 0.085}]]um [grid [expr {$y - 0.085}]]um [grid [expr {$x + 0.085}]]um [grid [expr {$y + 0.085}]]um
    sky130::mcon_draw vert
}

# DEVICES
# A device is placed with its diffusion centred on y = 0 and its first strip at x. Strips carry
# their nets up to the upper channel and gates go down to the lower one; a flipped device does
# the opposite. Gates of one net are joined by a bar at each end and a strap on the right, or on
# the left for the mirrored half of a pair.
set pins {}
set extent {}

proc device {name type l w nf x gates strips {flip 0} {mirror 0}} {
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

    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$xs0 + $i * $pitch}]
        if {$flip} {
            set ys [expr {0.16 - $top}]
            via1 $xs $ys
            lappend pins [list [lindex $strips $i] down $xs $ys $name]
        } else {
            set ys [expr {$top - 0.16}]
            via1 $xs $ys
            lappend pins [list [lindex $strips $i] up $xs $ys $name]
        }
    }
    set right [expr {$xs0 + $nf * $pitch + 0.145}]
    set high [expr {$top + 0.13}]
    set low [expr {-$y_top - 0.25}]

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
            set b [expr {max($xv, [lindex $pads end]) + 0.1}]
            rect m1 $a [expr {$yb - 0.115}] $b [expr {$yb + 0.115}]
        }
        rect m1 [expr {$xv - 0.1}] [expr {$y_bottom - 0.115}] [expr {$xv + 0.1}] [expr {$y_top + 0.115}]
        if {$flip} {
            set xg [lindex $top_pads 0]
            via1 $xg [expr {$y_top + 0.05}]
            lappend pins [list $gates up $xg [expr {$y_top + 0.05}] $name]
        } else {
            set xg [lindex $bottom_pads 0]
            via1 $xg [expr {$y_bottom - 0.05}]
            lappend pins [list $gates down $xg [expr {$y_bottom - 0.05}] $name]
        }
        if {!$mirror} {set right [expr {$xv + 0.1}]}
        set high [expr {$y_top + 0.25}]
    }
    set extent [list $right $high $low]
    set place($name) [list $x $right $xg]
    return $right
}

# GROUPS
# Each group sits in its own tap ring: a p+ ring on vss, or an n-well with its n+ ring on body.
set rings {}
set cursor 0.0

proc group {kind body devices} {
    global rings cursor pins ring_margin
    set x_left $cursor
    set x [expr {$x_left + $ring_margin + 0.145}]
    set high 0
    set low 0
    foreach d $devices {
        if {[lindex $d 0] == "space"} {
            set x [expr {$x + [lindex $d 1]}]
            continue
        }
        device {*}[lrange $d 0 4] $x {*}[lrange $d 5 end]
        lassign $::extent right h l
        set high [expr {max($high, $h)}]
        set low [expr {min($low, $l)}]
        set x [expr {$right + 0.45}]
    }
    set x_right [expr {$right + $ring_margin}]
    set y_top [expr {$high + 0.45}]
    set y_bottom [expr {$low - 0.45}]
    box values [grid $x_left]um [grid $y_bottom]um [grid $x_right]um [grid $y_top]um
    if {$kind == "p"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
    mcon $x_left [expr {$y_top - 0.6}]
    via1 $x_left [expr {$y_top - 0.6}]
    lappend pins [list $body up $x_left [expr {$y_top - 0.6}]]
    lappend rings [list $x_left $y_bottom $x_right $y_top]
    set cursor [expr {$x_right + ($kind == "p" ? 1.0 : 2.0)}]
}

load slice -force
tech unlock *


# INSEL PMOS (wells on gp and gn)
group n gp [list \
    [list xmp1 p 0.15 5 4 cal {gp inp gp inp gp}] \
    [list xmp2 p 0.15 5 4 calb {gp cp gp cp gp}]]
group n gn [list \
    [list xmp3 p 0.15 5 4 cal {gn inn gn inn gn}] \
    [list xmp4 p 0.15 5 4 calb {gn cn gn cn gn}]]

# INSEL NMOS, INPUT QUAD, DUMMIES, TAIL
# The quad is one diffusion of eight fingers gp rn gn rp rp gn rn gp: every pair shares its
# centroid, and dp, dn get two inner strips each. The dummies are split and mirrored round it.
group p vss [list \
    [list xmi1 n 0.15 1.5 1 cal {calb vss}] \
    [list xmn1 n 0.15 1 1 calb {gp inp}] \
    [list xmn2 n 0.15 1 1 cal {gp cp}] \
    [list xmn3 n 0.15 1 1 calb {gn inn}] \
    [list xmn4 n 0.15 1 1 cal {gn cn}] \
    [list xds1 n $l_input $w_dummy_sig 2 {gp gn} {clk clk clk}] \
    [list xdr1 n $l_input $w_dummy_ref 2 {rp rn} {clk clk clk}] \
    [list xquad n $l_input $w_input 8 {gp rn gn rp rp gn rn gp} {tail dp tail dn tail dn tail dp tail}] \
    [list xdr2 n $l_input $w_dummy_ref 2 {rn rp} {clk clk clk}] \
    [list xds2 n $l_input $w_dummy_sig 2 {gn gp} {clk clk clk}] \
    [list xm0 n 0.15 0.84 1 clk {tail vss}]]

# TAIL RESET AND CAL INVERTER PMOS
group n vdd [list \
    [list xm13 p 0.15 0.42 1 clk {tail vdd}] \
    [list xmi2 p 0.15 3 1 cal {calb vdd}]]

# TRIM BANKS AND CF, LATCH AND OUTPUT INVERTER NMOS
# Bits 1-4 and Cf in halves, mirrored about bit 0, so each dp unit has its dn twin at the same
# centroid. Gates face the upper channel here, so dp and dn stay on one track each. The gap at
# bit 0 leaves room for dp and dn to swap tracks at the centre.
set left {}
foreach {bit nf} {fine 2 4 8 3 4 2 2 1 1} {
    foreach side {p n} node {dp dn} {
        if {$bit == "fine"} {
            set strips [lrepeat 3 plate]
            lappend left [list xcf${side}a n $l_fine $w_fine 2 $node $strips 1]
        } else {
            set strips [lrepeat [expr {$nf + 1}] t${side}b$bit]
            lappend left [list xc${bit}${side}a n 0.15 $w_unit $nf $node $strips 1]
        }
    }
}
set middle [list \
    [list xc0p n 0.15 $w_unit 1 dp {tpb0 tpb0} 1] \
    {space 0.5} \
    [list xc0n n 0.15 $w_unit 1 dn {tnb0 tnb0} 1]]
set right {}
foreach d [lreverse $left] {
    lappend right [lreplace $d 0 0 [string replace [lindex $d 0] end end b]]
}
group p vss [concat $left $middle $right [list \
    [list xmnr n 0.15 0.42 1 op {vss r}] \
    [list xmns n 0.15 0.42 1 on {s vss} 0 1] \
    [list xm5 n 0.3 2 1 op {dp on}] \
    [list xm7 n 0.3 2 1 on {op dn} 0 1]]]

# COMPARATOR AND LATCH PMOS
# Each op/on or dp/dn pair is drawn as mirror images, straps to the middle.
group n vdd [list \
    [list xm11 p 0.15 4 1 clk {vdd dp}] \
    [list xm12 p 0.15 4 1 clk {dn vdd} 0 1] \
    [list xm9 p 0.15 1 1 clk {vdd op}] \
    [list xm10 p 0.15 1 1 clk {on vdd} 0 1] \
    [list xm6 p 0.15 1 1 op {vdd on}] \
    [list xm8 p 0.15 1 1 on {op vdd} 0 1] \
    [list xmpr p 0.15 1.26 1 op {vdd r}] \
    [list xmps p 0.15 1.26 1 on {s vdd} 0 1] \
    [list xmpq1 p 0.15 2 2 r {vdd xq vdd}] \
    [list xmpq2 p 0.15 2 2 qb {xq q xq}] \
    [list xmpb1 p 0.15 0.42 1 s {xb vdd}] \
    [list xmpb2 p 0.15 0.42 1 q {qb xb}] \
    [list xfi2 p 0.15 0.84 1 fineb {fine vdd}] \
    [list xfp p 0.15 0.84 1 fine {plate vdd}]]

# LATCH AND PLATE DRIVER NMOS
group p vss [list \
    [list xmnq1 n 0.15 1 2 r {vss q vss}] \
    [list xmnq2 n 0.15 0.42 1 qb {q vss}] \
    [list xmnb1 n 0.15 1.2 1 s {qb vss}] \
    [list xmnb2 n 0.15 0.42 1 q {qb vss}] \
    [list xfi1 n 0.15 0.42 1 fineb {fine vss}] \
    [list xfs n 0.15 2 2 fine {vss plate vss}]]

# CHANNELS
# Gate routes (gp gn rp rn) sit next to the row in the lower channel. The clock's lower track starts
# right of the dummies, so it never runs beside them, and its upper track only serves the dummies'
# strips. A vss track keeps the clock as far from op as from on.
set upper_order {dp dn hop op on tail vss gp gn inp inn cp cn vdd calb plate fine r s q qb xq xb clk}
set lower_order {gp gn rp rn clk vss op on cal calb fineb fine r s q qb tpb0 tpb1 tpb2 tpb3 tpb4 tnb0 tnb1 tnb2 tnb3 tnb4 plate}

proc middle {first second} {
    global place
    return [expr {([lindex $place($first) 1] + [lindex $place($second) 0]) / 2.0}]
}

set top $channel_edge
set bottom [expr {-$channel_edge}]
set span_left [lindex [lindex $rings 0] 0]
set span_right [lindex [lindex $rings end] 2]

foreach p $pins {
    lassign $p net dir x y
    set channel [expr {$dir == "up" ? "upper" : "lower"}]
    if {![info exists span($channel,$net)]} {
        set span($channel,$net) [list $x $x]
        set order ${channel}_order
        if {[lsearch [set $order] $net] < 0} {lappend $order $net}
    }
    lassign $span($channel,$net) a b
    set span($channel,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
set span(lower,vss) [list $span_left $span_right]
set span(upper,hop) {0 0}

# Each drain and output pair swaps its two upper tracks once, halfway along its pins, so that both
# halves see the same neighbours and stub lengths. The net whose track is not beside the hop
# track crosses over on it.
set twists {}
foreach {a b x} [list dp dn [middle xc0p xc0n] on op [middle xm7 xm11]] {
    foreach p $pins {
        lassign $p net dir xp
        if {$dir == "up" && $net == $a && abs($xp - $x) < 1.1} {
            error "no room to swap the tracks of $a and $b at $x"
        }
    }
    lappend twists $a $b $x
}

set k 0
foreach net $upper_order {
    if {[info exists span(upper,$net)]} {
        set track(upper,$net) [expr {$top + 0.5 + $k * $track_pitch}]
        incr k
    }
}
set k 0
foreach net $lower_order {
    if {[info exists span(lower,$net)]} {
        set track(lower,$net) [expr {$bottom - 0.5 - $k * $track_pitch}]
        incr k
    }
}

foreach {a b xc} $twists {
    set twist($a) [list $b $xc]
    set twist($b) [list $a $xc]
}

proc track_y {channel net x} {
    global track twist
    if {$channel == "upper" && [info exists twist($net)]} {
        lassign $twist($net) partner xc
        if {$x >= $xc} {return $track(upper,$partner)}
    }
    return $track($channel,$net)
}

# STUBS
# The quad's dp stubs run on to the dn track, so that both drains run the same length beside the
# tail strips.
foreach p $pins {
    lassign $p net dir x y device
    set channel [expr {$dir == "up" ? "upper" : "lower"}]
    set yt [track_y $channel $net $x]
    set ye $yt
    if {$device == "xquad" && [info exists twist($net)]} {
        set far [track_y upper [lindex $twist($net) 0] $x]
        if {$far > $yt} {set ye [expr {$far + 0.19}]}
    }
    rect m2 [expr {$x - 0.1}] [expr {min($y, $ye)}] [expr {$x + 0.1}] [expr {max($y, $ye)}]
    via2 $x $yt
}

# LINKS
# A net with pins in both channels is joined by one metal4 column over the row. The outputs' columns
# stand over the latch inverters' gates, the same for op and on.
set link_at(op) [lindex $place(xmnr) 2]
set link_at(on) [lindex $place(xmns) 2]
set columns {}
foreach {a b xc} $twists {
    lappend columns [expr {$xc - 0.8}] $xc [expr {$xc + 0.8}]
}
foreach net $upper_order {
    if {![info exists span(upper,$net)] || ![info exists span(lower,$net)]} continue
    lassign $span(upper,$net) ua ub
    lassign $span(lower,$net) la lb
    set x [expr {(max($ua, $la) + min($ub, $lb)) / 2.0}]
    if {[info exists link_at($net)]} {set x $link_at($net)}
    set free 0
    while {!$free} {
        set free 1
        foreach c $columns {
            if {abs($c - $x) < 0.8} {set free 0}
        }
        if {!$free} {set x [expr {$x + 0.8}]}
    }
    lappend columns $x
    set span(upper,$net) [list [expr {min($ua, $x)}] [expr {max($ub, $x)}]]
    set span(lower,$net) [list [expr {min($la, $x)}] [expr {max($lb, $x)}]]
    set y1 $track(lower,$net)
    set y2 [track_y upper $net $x]
    rect m4 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    via3 $x $y1
    via3 $x $y2
}

# TRACKS
proc track {y a b} {
    global track_width
    rect m3 $a [expr {$y - $track_width / 2}] $b [expr {$y + $track_width / 2}]
}

proc jog {x y1 y2} {
    rect m4 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    via3 $x $y1
    via3 $x $y2
}

foreach key [array names track] {
    lassign [split $key ,] channel net
    if {$net == "hop" || ($channel == "upper" && [info exists twist($net)])} continue
    lassign $span($key) a b
    track $track($key) [expr {$a - 0.25}] [expr {$b + 0.25}]
}

foreach {a b xc} $twists {
    set hop $track(upper,hop)
    if {abs($track(upper,$b) - $hop) < abs($track(upper,$a) - $hop)} {
        set crossing $a
        set straight $b
    } else {
        set crossing $b
        set straight $a
    }
    set xa [expr {$xc - 0.8}]
    set xb [expr {$xc + 0.8}]
    set own $track(upper,$straight)
    set other $track(upper,$crossing)
    lassign $span(upper,$straight) left right
    track $own [expr {$left - 0.25}] [expr {$xc + 0.21}]
    track $other [expr {$xc - 0.21}] [expr {$right + 0.25}]
    jog $xc $own $other
    lassign $span(upper,$crossing) left right
    track $other [expr {$left - 0.25}] [expr {$xa + 0.21}]
    track $hop [expr {$xa - 0.21}] [expr {$xb + 0.21}]
    track $own [expr {$xb - 0.21}] [expr {$right + 0.25}]
    jog $xa $other $hop
    jog $xb $hop $own
}

# PORTS
set ports {inp inn cp cn rp rn clk cal fineb tpb4 tpb3 tpb2 tpb1 tpb0 tnb4 tnb3 tnb2 tnb1 tnb0 q vdd vss}
foreach net $ports {
    set key upper,$net
    if {![info exists track($key)]} {set key lower,$net}
    set x [lindex $span($key) 0]
    set y $track($key)
    box values [grid $x]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.1}]]um
    label $net c metal3
}

# OUTPUT
select top cell
puts "slice: [llength $pins] pins, [llength $columns] links, box [box values]"
file mkdir build/layout
gds write build/layout/slice.gds
if {[info exists ::env(SLICE_DRC)]} {
    drc check
    drc catchup
    puts "drc: [drc list count total]"
    foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes] [lrange $boxes 0 2]"}
}
quit -noprompt
