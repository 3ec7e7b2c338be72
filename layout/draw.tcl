# Drawing helpers shared by the cell scripts

# ---- boxes, vias, tap strips and rings, labels --------------------------------------------------
proc on_grid {x} { return [expr {round($x * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}
proc via {kind x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    sky130::${kind}_draw
}
proc tapbox {diff cont x1 y1 x2 y2} {
    global TAPW
    foreach {layer h} [list $diff [expr {$TAPW / 2}] $cont 0.085 li 0.165 mcon 0.085 m1 0.165] {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
}
proc ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        tapbox $diff $cont $a $b $c $d
    }
}
proc label_at {text layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $text c $layer
}
