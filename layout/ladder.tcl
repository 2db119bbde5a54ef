# PARAMETERS
set unit_pitch  6.21     ;# the kit generator's pitch of res_high_po_5p73 units
set row_pitch   8.02
set head_inner  1.645    ;# metal1 head from the unit's centre line, inner and outer edge
set head_outer  3.69
set head_half   2.845
set ring_x      3.43     ;# guard ring centre line from the end unit's centre
set ring_y      4.315
set units       26       ;# a row: a dummy, eight segments of three, a dummy
set tap_offset  1.0      ;# the lines of t_k and t_(16-k) either side of their common boundary
set line_width  0.8
set feed_width  3.0      ;# vrt and vrb carry the ladder's current
set decap_x     4.5      ;# decoupling device from its tap line
set decap_y     16.2

proc unit_x {i} {return [expr {$i * $::unit_pitch}]}

source layout/draw.tcl

# VIAS
# metal2 up to metal4 at (x, y): via2 and via3 arrays of the given half sizes
proc stack {x y half_x half_y} {
    rect m2 [expr {$x - $half_x - 0.1}] [expr {$y - $half_y - 0.1}] [expr {$x + $half_x + 0.1}] [expr {$y + $half_y + 0.1}]
    box values [grid [expr {$x - $half_x}]]um [grid [expr {$y - $half_y}]]um [grid [expr {$x + $half_x}]]um [grid [expr {$y + $half_y}]]um
    sky130::via2_draw
    rect m3 [expr {$x - $half_x - 0.1}] [expr {$y - $half_y - 0.1}] [expr {$x + $half_x + 0.1}] [expr {$y + $half_y + 0.1}]
    box values [grid [expr {$x - $half_x + 0.05}]]um [grid [expr {$y - $half_y}]]um [grid [expr {$x + $half_x - 0.05}]]um [grid [expr {$y + $half_y}]]um
    sky130::via3_draw
}

load ladder

# RESISTOR ROWS
# One generator call draws both rows in one guard ring, unit (i, row) centred at
# (unit_x i, row * row_pitch).
set p [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
dict set p l 3.34
dict set p nx $units
dict set p m 2
generate sky130_fd_pr__res_high_po_5p73 resistors $p \
    [expr {($units - 1) * $unit_pitch / 2}] [expr {$row_pitch / 2}]

# HEAD STRAPS
# A strap joins the heads of units first..last on one side of a row in metal2. A tap is taken
# 1 um from the middle of its strap, where the current of one segment turns into the next.
proc head_y {row side} {
    set centre [expr {$row * $::row_pitch}]
    if {$side == "n"} {
        return [list [expr {$centre + $::head_inner}] [expr {$centre + $::head_outer}]]
    }
    return [list [expr {$centre - $::head_outer}] [expr {$centre - $::head_inner}]]
}

proc strap {row side first last} {
    lassign [head_y $row $side] y1 y2
    for {set i $first} {$i <= $last} {incr i} {
        set x [unit_x $i]
        rect via1 [expr {$x - 2.6}] [expr {$y1 + 0.2}] [expr {$x + 2.6}] [expr {$y2 - 0.2}]
    }
    rect m2 [expr {[unit_x $first] - 2.8}] $y1 [expr {[unit_x $last] + 2.8}] $y2
}

# Segment k of the lower row sits in column k (units 3k-2 to 3k), segment 17-k of the upper row
# above it, so t_k and t_(16-k) share the boundary of columns k and k+1. Odd taps are on the
# heads that face the other row, even taps on the outer heads, and t8 joins the two rows' column 8.
set y_top [expr {$decap_y + 3.2}]
set lines {}

proc tap_line {net x row side width} {
    global y_top lines
    lassign [head_y $row $side] y1 y2
    set y [expr {($y1 + $y2) / 2}]
    stack $x $y [expr {$width / 2 - 0.15}] 0.55
    rect m4 [expr {$x - $width / 2}] [expr {$y - 0.7}] [expr {$x + $width / 2}] $y_top
    lappend lines [list $net $x $width]
}

# The ends and the fold carry the ladder's current, so they are fed from vias over their whole
# straps and a metal4 plate: a single stack added about 3 ohm at each end, 0.3 mV at t1.
proc feed {net row side first last x1 x2 x_line width {pin 1}} {
    global y_top lines
    lassign [head_y $row $side] y1 y2
    strap $row $side $first $last
    set a [expr {[unit_x $first] - 2.6}]
    set b [expr {[unit_x $last] + 2.6}]
    rect m3 [expr {$a - 0.1}] [expr {$y1 + 0.05}] [expr {$b + 0.1}] [expr {$y2 - 0.05}]
    box values [grid $a]um [grid [expr {$y1 + 0.2}]]um [grid $b]um [grid [expr {$y2 - 0.2}]]um
    sky130::via2_draw
    box values [grid $x1]um [grid [expr {$y1 + 0.2}]]um [grid $x2]um [grid [expr {$y2 - 0.2}]]um
    sky130::via3_draw
    rect m4 [expr {$x1 - 0.1}] [expr {$y1 + 0.05}] [expr {$x2 + 0.1}] [expr {$y2 - 0.05}]
    if {$pin} {
        rect m4 [expr {$x_line - $width / 2}] $y1 [expr {$x_line + $width / 2}] $y_top
        lappend lines [list $net $x_line $width]
    }
}

set x_vrb [unit_x 1]
set x_vrt [unit_x 2]
feed vrb 0 s 1 3 [expr {[unit_x 1] - 2.5}] [expr {[unit_x 3] + 1.0}] $x_vrb $feed_width
feed vrt 1 n 1 3 [expr {$x_vrb + $feed_width / 2 + 0.7}] [expr {[unit_x 3] + 1.0}] $x_vrt $feed_width

for {set k 1} {$k <= 7} {incr k} {
    set first [expr {3 * $k - 2}]
    set last [expr {3 * $k + 3}]
    set side [expr {$k % 2 ? "n" : "s"}]
    set other [expr {$k % 2 ? "s" : "n"}]
    set boundary [unit_x [expr {3 * $k + 0.5}]]
    strap 0 $side $first $last
    strap 1 $other $first $last
    tap_line t$k [expr {$boundary - $tap_offset}] 0 $side $line_width
    tap_line t[expr {16 - $k}] [expr {$boundary + $tap_offset}] 1 $other $line_width
}

# t8 joins the two rows through one metal4 sheet over column 8, clear of t9's line.
set x8 [unit_x 23]
set sheet [expr {[unit_x [expr {3 * 7 + 0.5}]] + $tap_offset + $line_width / 2 + 0.5}]
feed t8 0 s 22 24 $sheet [expr {[unit_x 24] + 2.5}] $x8 $line_width
feed t8 1 n 22 24 $sheet [expr {[unit_x 24] + 2.5}] $x8 $line_width 0
lassign [head_y 0 s] y1
lassign [head_y 1 n] - y2
rect m4 $sheet [expr {$y1 + 0.05}] [expr {[unit_x 24] + 2.6}] [expr {$y2 - 0.05}]

# DUMMIES AND RING
# The end units of both rows have all four heads on one metal2 plate, tied to the guard ring
# and to vss.
lassign [head_y 0 s] y_bottom
lassign [head_y 1 n] - y_high
set ring_left [expr {-$ring_x}]
set ring_right [expr {[unit_x [expr {$units - 1}]] + $ring_x}]
foreach i [list 0 [expr {$units - 1}]] ring [list $ring_left $ring_right] {
    set x [unit_x $i]
    foreach row {0 1} {
        foreach side {s n} {
            lassign [head_y $row $side] y1 y2
            rect via1 [expr {$x - 2.6}] [expr {$y1 + 0.2}] [expr {$x + 2.6}] [expr {$y2 - 0.2}]
            set y [expr {($y1 + $y2) / 2}]
            mcon $ring $y
            rect m1 [expr {min($ring, $x) - 0.115}] [expr {$y - 0.3}] [expr {max($ring, $x) + 0.115}] [expr {$y + 0.3}]
        }
    }
    rect m2 [expr {$x - 2.7}] $y_bottom [expr {$x + 2.7}] $y_high
}

# DECOUPLING
# Each tap's NMOS sits beside its line in one row above the resistors: gate bars to the line in
# metal2, strips and ring to the vss rail in metal3.
set q [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set q w 4
dict set q l 2
dict set q nf 2

proc decap {net x line} {
    global q decap_y
    generate sky130_fd_pr__nfet_01v8 c$net $q $x $decap_y
    set y $decap_y
    foreach strip {-2.29 0 2.29} {via1 [expr {$x + $strip}] $y}
    foreach ring {-2.86 2.86} strip {-2.29 2.29} {
        mcon [expr {$x + $ring}] $y
        rect m1 [expr {$x + min($ring, $strip) - 0.115}] [expr {$y - 0.115}] [expr {$x + max($ring, $strip) + 0.115}] [expr {$y + 0.115}]
    }
    rect m2 [expr {$x - 2.42}] [expr {$y - 0.3}] [expr {$x + 2.42}] [expr {$y + 0.3}]
    foreach finger {-1.145 1.145} {
        box values [grid [expr {$x + $finger - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + $finger + 0.2}]]um [grid [expr {$y + 0.2}]]um
        sky130::via2_draw
    }

    set yg [expr {$y - 2.275}]
    foreach finger {-1.145 1.145} {via1 [expr {$x + $finger}] $yg}
    rect m2 [expr {min($x - 1.275, $line - 0.35)}] [expr {$yg - 0.16}] [expr {max($x + 1.275, $line + 0.35)}] [expr {$yg + 0.16}]
    stack $line $yg 0.25 0.2
}

foreach line $lines {
    lassign $line net x
    if {$net in {vrt vrb}} continue
    set k [string range $net 1 end]
    set side [expr {$k < 8 ? -1 : 1}]
    decap $net [expr {$x + $side * $decap_x}] $x
}

# VSS
# A metal3 rail through the middle of the decoupling row, fed by the dummy plates at both ends.
set x_last [unit_x [expr {$units - 1}]]
rect m3 [expr {$ring_left - 0.2}] [expr {$decap_y - 0.4}] [expr {$ring_right + 0.2}] [expr {$decap_y + 0.4}]
foreach x [list 0 $x_last] {
    lassign [head_y 0 n] y1 y2
    stack $x [expr {($y1 + $y2) / 2}] 0.35 0.55
    rect m3 [expr {$x - 0.45}] [expr {$y1 - 0.3}] [expr {$x + 0.45}] [expr {$decap_y + 0.4}]
    box values [grid [expr {$x - 0.3}]]um [grid [expr {$decap_y - 0.3}]]um [grid [expr {$x + 0.3}]]um [grid [expr {$decap_y + 0.3}]]um
    sky130::via3_draw
    rect m4 [expr {$x - $line_width / 2}] [expr {$decap_y - 0.4}] [expr {$x + $line_width / 2}] $y_top
    lappend lines [list vss $x $line_width]
}

# PORTS
# Every pin is a metal4 line ending at the upper edge.
foreach line $lines {
    lassign $line net x width
    box values [grid [expr {$x - $width / 2}]]um [grid [expr {$y_top - 0.4}]]um [grid [expr {$x + $width / 2}]]um [grid $y_top]um
    label $net c metal4
}

# OUTPUT
select top cell
puts "ladder: box [box values]"
foreach line [lsort -real -index 1 $lines] {puts "pin [lindex $line 0] [lindex $line 1]"}
file mkdir build/layout
gds write build/layout/ladder.gds
if {[info exists ::env(LADDER_DRC)]} {
    drc check
    drc catchup
    puts "drc: [drc list count total]"
    foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes] [lrange $boxes 0 2]"}
}
quit -noprompt
