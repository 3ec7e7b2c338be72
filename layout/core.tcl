# nowlan_quad core: X and Y diode pairs, lower pair and quad, drawn in Magic.
#
# `make layout` runs it from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# and it writes build/layout/core.gds, with the .mag cells in build/layout/core/.
#
# Every transistor is drawn by the kit's generator, sky130::sky130_fd_pr__nfet_g5v0d10v5_draw.
# Each pair sits in its own isolated p-well: a hole in the n-well over one deep n-well, ringed by a
# p-tap on the pair's common source. The n-well around and between the p-wells, with its n-taps, is
# VDD. A p-tap ring on the substrate surrounds it all. The core has no VSS port, so that ring ties to
# nothing in this cell but the substrate, which is the top level's VSS.
#
# Wiring: every source and drain stripe is metal1. Across each row, over the devices, runs one
# metal2 lane for each drain and source net of the row, taking its stripes by via1. The gates of a
# piece are joined by a metal1 bar over their top contacts, which climbs to a metal2 gate track in
# the channel above the row. Metal3 trunks join the lanes and tracks of a net across the rows.

# ---- sizes: a change of size is a one-line change here ------------------------------------------
set NF 10            ;# fingers of one unit instance (W = NF * FW = 1000 um)
set FW 100           ;# finger width in um (the model bins end at 100 um)
set PER_ROW 8        ;# pieces in one row at most
set DUMMY_NF 2       ;# fingers of the dummy at each row end, tied to the well
# group: name, L in um, units of each side, drain of A and B, gate of A and B, source and well
set GROUPS {
    {X  2 4 AX BX AX BX SX}
    {Q1 2 4 DP DN AX BX S1}
    {Q2 2 4 DP DN BX AX S2}
    {Y  4 2 AY BY AY BY SY}
    {L  4 1 S1 S2 AY BY TAIL}
}
# tiers from top to bottom; the groups of a tier sit side by side. The X diodes lie between the two
# halves of the quad that they drive, the lower pair under the Y diodes that drive it.
set TIERS {{Q1} {X} {Q2} {Y} {L}}
set OUT build/layout/core   ;# the .mag cells; the GDS goes one level up

# ---- spacings (um) ------------------------------------------------------------------------------
set MAX_PIECE_W 28.0 ;# widest piece: its middle finger within 15 um of the p-taps at its sides
set GAP 1.5          ;# gap between neighbouring pieces, with a p-tap column in it (latch-up:
                     ;# every n-diffusion in a deep n-well lies within 15 um of a p-tap, LU.2.1)
set TAPW 0.41        ;# tap diffusion width of every ring
set RING_X 1.2       ;# outer diffusion edge of a row to the p-tap ring's centre line
set RING_TOP 1.0     ;# top of the gate channel to the p-tap ring's centre line
set RING_BOT 1.2     ;# bottom of the poly to the p-tap ring's centre line
set ROW_GAP 0.8      ;# bottom of the poly to the top of the next row's gate channel
set SEP 3.1          ;# between two p-tap rings' centre lines: an n-well strip and its n-tap
set PW_OVER 0.755    ;# p-well beyond a p-tap ring's centre line
set DNW_OVER 2.0     ;# deep n-well beyond the outermost p-tap rings' centre lines
set NW_OVER 2.5      ;# n-well beyond them
set SUB_RING 3.1     ;# the substrate ring's centre line beyond them
set BAR_Y0 50.16     ;# metal1 gate bar over the top gate contacts (above a row's centre)
set BAR_Y1 50.66
set TRACK_Y0 51.3    ;# first metal2 gate track
set TRACK_H 1.0
set TRACK_P 1.6
set LANE_H 6.0       ;# metal2 lanes over the devices
set STUB 0.4         ;# metal1 riser from a gate bar to its track
set TRUNK_W 2.0      ;# metal3 trunks
set TRUNK_P 4.0

# ---- helpers: paint a box, a via, a tap ring or strip --------------------------------------------
source layout/draw.tcl

# centre of lane i of nl over a row whose devices are centred on yc
proc lane_y {yc i nl} {
    global FW
    return [expr {$yc - ($FW / 2.0 - 2) + ($i + 0.5) * ($FW - 4.0) / $nl}]
}

# ---- the kit's devices: one cell for each kind of piece -----------------------------------------
file mkdir $OUT
cd $OUT
foreach f [glob -nocomplain *.mag ../core.gds] { file delete $f }
proc device {L nf} {
    global FW cellw cellb
    set name "nfet_l[string map {. p} $L]_nf$nf"
    if {[info exists cellw($name)]} { return $name }
    load $name -force
    sky130::sky130_fd_pr__nfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
        [list w $FW l $L nf $nf guard 0 topc 1 botc 0]]
    select top cell
    set b [box values]
    set cellb($name) [list [magic::i2u [lindex $b 0]] [magic::i2u [lindex $b 1]]]
    set cellw($name) [expr {[magic::i2u [lindex $b 2]] - [magic::i2u [lindex $b 0]]}]
    save $name
    return $name
}

# ---- placement --------------------------------------------------------------------------------------
# A unit is NF fingers, drawn whole or split into equal pieces: into an even number where a side has
# an odd count of units, so that every pair is laid A B B A, and into pieces narrow enough that the
# p-tap columns beside them reach every finger (LU.2.1). The rows of a group alternate (B A A B), a
# common centroid in both directions.
foreach g $GROUPS {
    lassign $g name L count da db ga gb s
    set split 1
    while {$NF % $split || ($count % 2 && $split % 2) || $NF / $split * ($L + 0.29) + 0.29 > $MAX_PIECE_W} {
        incr split
    }
    set pieces [expr {2 * $count * $split}]
    set rows [expr {($pieces + $PER_ROW - 1) / $PER_ROW}]
    set grp($name) [list $L [expr {$NF / $split}] $rows [expr {($pieces + $rows - 1) / $rows}] $pieces $da $db $ga $gb $s]
}
set dev_bot [expr {$FW / 2.0 + 0.13}]
set placed {}     ;# name row side cx yc nf L drain source gate
set wells {}      ;# name x1 y1 x2 y2 source: p-tap ring centre lines
set bands {}      ;# yc x1 x2 lanes tracks: one for each row of a tier
set dividers {}   ;# n-tap strips between p-wells
set columns {}    ;# p-tap columns between the pieces
set ytop 0.0
foreach tier $TIERS {
    set tw 0.0
    set nrows 0
    set tracks {}
    set lanes {}
    foreach name $tier {
        lassign $grp($name) L nf rows per pieces da db ga gb s
        set w($name) [expr {$per * ($nf * ($L + 0.29) + 0.29) + 2 * ($DUMMY_NF * ($L + 0.29) + 0.29) + ($per + 1) * $GAP}]
        set tw [expr {$tw + $w($name) + 2 * $RING_X}]
        set nrows [expr {max($nrows, $rows)}]
        foreach n [list $ga $gb] { if {$n ni $tracks} { lappend tracks $n } }
        foreach n [list $da $db $s] { if {$n ni $lanes} { lappend lanes $n } }
    }
    set tw [expr {$tw + ([llength $tier] - 1) * $SEP}]
    set ch_top [expr {$TRACK_Y0 + ([llength $tracks] - 1) * $TRACK_P + $TRACK_H}]
    set pitch [on_grid [expr {$ch_top + $dev_bot + $ROW_GAP}]]
    set ry2 [on_grid $ytop]
    set yc0 [on_grid [expr {$ry2 - $RING_TOP - $ch_top}]]
    set ry1 [on_grid [expr {$yc0 - ($nrows - 1) * $pitch - $dev_bot - $RING_BOT}]]
    set x [on_grid [expr {-$tw / 2.0}]]
    for {set r 0} {$r < $nrows} {incr r} {
        lappend bands [list [expr {$yc0 - $r * $pitch}] $x [expr {$x + $tw}] $lanes $tracks]
    }
    foreach name $tier {
        lassign $grp($name) L nf rows per pieces da db ga gb s
        set rx2 [on_grid [expr {$x + 2 * $RING_X + $w($name)}]]
        lappend wells [list $name $x $ry1 $rx2 $ry2 $s]
        set k 0
        for {set r 0} {$r < $rows} {incr r} {
            set yc [expr {$yc0 - $r * $pitch}]
            set row [list [list D $DUMMY_NF]]
            for {set i 0} {$i < $per && $k < $pieces} {incr i; incr k} {
                lappend row [list [expr {($i % 4 == 0 || $i % 4 == 3) != ($r % 2 == 1) ? "A" : "B"}] $nf]
            }
            lappend row [list D $DUMMY_NF]
            set xx [expr {$x + $RING_X}]
            for {set j 0} {$j < [llength $row]} {incr j} {
                lassign [lindex $row $j] side n
                set pw [expr {$n * ($L + 0.29) + 0.29}]
                set cx [on_grid [expr {$xx + $pw / 2.0}]]
                if {$side eq "D"} {
                    lappend placed [list $name $r D $cx $yc $n $L $s $s {}]
                } elseif {$side eq "A"} {
                    lappend placed [list $name $r A $cx $yc $n $L $da $s $ga]
                } else {
                    lappend placed [list $name $r B $cx $yc $n $L $db $s $gb]
                }
                set xx [expr {$xx + $pw + $GAP}]
                if {$r == 0 && $j < [llength $row] - 1} {
                    lappend columns [list [expr {$xx - $GAP / 2.0}] $ry1 $ry2]
                }
            }
        }
        if {$name ne [lindex $tier end]} {
            lappend dividers [list [expr {$rx2 + $SEP / 2.0}] [expr {$ry1 - $SEP / 2.0}] [expr {$rx2 + $SEP / 2.0}] [expr {$ry2 + $SEP / 2.0}]]
        }
        set x [on_grid [expr {$rx2 + $SEP}]]
    }
    set ytop [expr {$ry1 - $SEP}]
    lappend dividers [list {} [expr {$ry1 - $SEP / 2.0}] {} [expr {$ry1 - $SEP / 2.0}]]
}
set dividers [lrange $dividers 0 end-1]

# extent of all p-tap rings
set X1 1e9; set Y1 1e9; set X2 -1e9; set Y2 -1e9
foreach wl $wells {
    lassign $wl name x1 y1 x2 y2
    set X1 [expr {min($X1, $x1)}]; set Y1 [expr {min($Y1, $y1)}]
    set X2 [expr {max($X2, $x2)}]; set Y2 [expr {max($Y2, $y2)}]
}

# ---- drawing --------------------------------------------------------------------------------------
foreach p $placed { device [lindex $p 6] [lindex $p 5] }
load core -force
# devices, gate bars and risers, and the stripes' vias to the lanes
foreach p $placed {
    lassign $p name r side cx yc n L dnet snet gnet
    set c [device $L $n]
    lassign $cellb($c) bx by
    box values [on_grid [expr {$cx + $bx}]]um [on_grid [expr {$yc + $by}]]um [on_grid [expr {$cx + $bx}]]um [on_grid [expr {$yc + $by}]]um
    getcell $c
    set dx [expr {$L + 0.29}]
    set x0 [expr {$cx - $n * $dx / 2.0}]
    set hp [expr {($L - 0.16) / 2.0 + 0.06}]
    set band [lsearch -inline -index 0 -real $bands $yc]
    lassign $band - bx1 bx2 lanes tracks
    if {$side eq "D"} {
        # a dummy: gate contacts and stripes tied together on metal1, all on the source lane
        rect m1 [expr {$x0 - 0.115}] [expr {$yc + $FW / 2.0 - 0.5}] [expr {$x0 + $n * $dx + 0.115}] [expr {$yc + $BAR_Y1}]
    } else {
        rect m1 [expr {$x0 + $dx / 2.0 - $hp}] [expr {$yc + $BAR_Y0}] [expr {$x0 + ($n - 0.5) * $dx + $hp}] [expr {$yc + $BAR_Y1}]
        set t [lsearch $tracks $gnet]
        set t0 [expr {$yc + $TRACK_Y0 + $t * $TRACK_P}]
        rect m1 [expr {$cx - $STUB / 2.0}] [expr {$yc + $BAR_Y1 - 0.1}] [expr {$cx + $STUB / 2.0}] [expr {$t0 + $TRACK_H}]
        via via1 [expr {$cx - 0.13}] [expr {$t0 + 0.05}] [expr {$cx + 0.13}] [expr {$t0 + $TRACK_H - 0.05}]
    }
    set nl [llength $lanes]
    for {set k 0} {$k <= $n} {incr k} {
        set net [expr {$k % 2 ? $snet : $dnet}]
        set i [lsearch $lanes $net]
        set ly [lane_y $yc $i $nl]
        set xs [expr {$x0 + $k * $dx}]
        via via1 [expr {$xs - 0.13}] [expr {$ly - $LANE_H / 2.0 + 0.1}] [expr {$xs + 0.13}] [expr {$ly + $LANE_H / 2.0 - 0.1}]
    }
}

# lanes and tracks; each source lane meets its own p-tap ring by via1 at both sides
set segments {}   ;# net y1 y2: every metal2 lane and track, for the trunks
foreach band $bands {
    lassign $band yc bx1 bx2 lanes tracks
    set nl [llength $lanes]
    set i 0
    foreach net $lanes {
        set ly [lane_y $yc $i $nl]
        set y1 [on_grid [expr {$ly - $LANE_H / 2.0}]]
        set y2 [on_grid [expr {$ly + $LANE_H / 2.0}]]
        rect m2 [expr {$bx1 - 0.6}] $y1 [expr {$bx2 + 0.6}] $y2
        lappend segments [list $net $y1 $y2 $bx1]
        foreach wl $wells {
            lassign $wl name x1 wy1 x2 wy2 s
            if {$s eq $net && $yc > $wy1 && $yc < $wy2} {
                foreach xr [list $x1 $x2] {
                    via via1 [expr {$xr - 0.13}] [expr {$y1 + 0.1}] [expr {$xr + 0.13}] [expr {$y2 - 0.1}]
                }
            }
        }
        incr i
    }
    set t 0
    foreach net $tracks {
        set y1 [on_grid [expr {$yc + $TRACK_Y0 + $t * $TRACK_P}]]
        set y2 [on_grid [expr {$y1 + $TRACK_H}]]
        rect m2 [expr {$bx1 - 0.6}] $y1 [expr {$bx2 + 0.6}] $y2
        lappend segments [list $net $y1 $y2 $bx1]
        incr t
    }
}

# wells: one n-well with a p-well hole for each pair, over one deep n-well
rect nwell [expr {$X1 - $NW_OVER}] [expr {$Y1 - $NW_OVER}] [expr {$X2 + $NW_OVER}] [expr {$Y2 + $NW_OVER}]
rect dnwell [expr {$X1 - $DNW_OVER}] [expr {$Y1 - $DNW_OVER}] [expr {$X2 + $DNW_OVER}] [expr {$Y2 + $DNW_OVER}]
foreach wl $wells {
    lassign $wl name x1 y1 x2 y2 s
    rect pwell [expr {$x1 - $PW_OVER}] [expr {$y1 - $PW_OVER}] [expr {$x2 + $PW_OVER}] [expr {$y2 + $PW_OVER}]
    ring mvpsd mvpsc $x1 $y1 $x2 $y2
}
foreach c $columns {
    lassign $c x y1 y2
    tapbox mvpsd mvpsc $x $y1 $x $y2
}
# the n-tap ring and the n-tap strips between the p-wells, all VDD
set h [expr {$SEP / 2.0}]
ring mvnsd mvnsc [expr {$X1 - $h}] [expr {$Y1 - $h}] [expr {$X2 + $h}] [expr {$Y2 + $h}]
foreach d $dividers {
    lassign $d x1 y1 x2 y2
    if {$x1 eq {}} { set x1 [expr {$X1 - $h}]; set x2 [expr {$X2 + $h}] }
    tapbox mvnsd mvnsc $x1 $y1 $x2 $y2
}
# the substrate ring
ring mvpsd mvpsc [expr {$X1 - $SUB_RING}] [expr {$Y1 - $SUB_RING}] [expr {$X2 + $SUB_RING}] [expr {$Y2 + $SUB_RING}]

# trunks: metal3 joins a net's lanes and tracks where it has more than one
set xr 1e9
foreach band $bands { set xr [expr {min($xr, [lindex $band 2])}] }
set tx [expr {$xr - $RING_X - $TRUNK_W}]
foreach net [lsort -unique [lmap s $segments {lindex $s 0}]] {
    set mine [lsearch -all -inline -index 0 $segments $net]
    if {[llength $mine] < 2} {
        lassign [lindex $mine 0] - y1 y2 x1
        label_at $net m2 [expr {$x1 + 2}] $y1 [expr {$x1 + 4}] $y2
        continue
    }
    set ys [concat {*}[lmap s $mine {lrange $s 1 2}]]
    rect m3 [expr {$tx - $TRUNK_W / 2.0}] [tcl::mathfunc::min {*}$ys] [expr {$tx + $TRUNK_W / 2.0}] [tcl::mathfunc::max {*}$ys]
    foreach s $mine {
        lassign $s - y1 y2 x1
        via via2 [expr {$tx - $TRUNK_W / 2.0 + 0.1}] [expr {$y1 + 0.1}] [expr {$tx + $TRUNK_W / 2.0 - 0.1}] [expr {$y2 - 0.1}]
    }
    lassign [lindex $mine 0] - y1 y2
    label_at $net m3 [expr {$tx - 0.5}] $y1 [expr {$tx + 0.5}] $y2
    set tx [expr {$tx - $TRUNK_P}]
}
label_at VDD m1 [expr {$X1 + 10}] [expr {$Y2 + $h - 0.1}] [expr {$X1 + 12}] [expr {$Y2 + $h + 0.1}]

# ---- write ----------------------------------------------------------------------------------------
select top cell
set b [box values]
puts "core: [format %.2f [magic::i2u [expr {[lindex $b 2] - [lindex $b 0]}]]] x [format %.2f [magic::i2u [expr {[lindex $b 3] - [lindex $b 1]}]]] um"
save core
gds write ../core.gds
quit -noprompt
