proc grid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Own via1: the kit's via1_draw widens metal1 sideways, which does not fit between strips 0.44 um
# apart.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    box values [grid [expr {$x - 0.085}]]um [grid [expr {$y - 0.085}]]um [grid [expr {$x + 0.085}]]um [grid [expr {$y + 0.085}]]um
    sky130::mcon_draw vert
}

# A kit device, generated as its own cell and placed at (x, y) under the given name.
proc generate {cell name params x y} {
    box values 0 0 0 0
    magic::gencell sky130::$cell tmp_$name {*}$params
    set def [instance list celldef tmp_$name]
    select cell tmp_$name
    delete
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}
