# nowlan_quad out: fold, PK branch and R_L in Magic

# ---- sizes: a change of size is a one-line change here -------------------------------------------
set FOLD_W 25.0      ;# finger width of the fold PMOS (W = 100 um in four fingers)
set FOLD_NF 4
set MIRROR_L 4       ;# MMP*, MMN*
set CASCODE_L 1      ;# MKP*, MKN*
set MC_W 20.0        ;# MCP, MCN, one finger
set MC_L 1
# PK branch from left to right: name, kind, W, L, left stripe, right stripe, gate
set PK_ROW {
    {MPKM p 10 4  EK  KM  KM}
    {MPKK p 10 1  KM  PK  PK}
    {MNKS n 4  8  PK  VSS KD}
    {MNKD n 4  8  VSS KD  KD}
    {MPCK p 4  4  KD  KUM PC}
    {MPBK p 8  16 KUM VDD PB}
}
# wells of the PK branch: devices, the net of the tap ring, and the sides where its lane ties it
set PK_WELLS {{{MPKM} EK n left} {{MPKK} KM n left} {{MNKS MNKD} VSS p {left right}} {{MPCK MPBK} VDD n right}}
set RM_SEG 181.0     ;# RMP*, RMN*: 724 um in four segments
set RK_SEG 90.5      ;# RKB1 to RKB4: 362 um in four segments each
set RK_STRIPS 16
set RL_SEG 109.0     ;# R_L: six R_U a side
# fold degeneration: segment order of RMP1 (A), RMP1B (B), RMP2 (C), RMP2B (D), a common centroid
set RM_ORDER {A C B D D B C A A C B D D B C A}
# R_L: segment order of the OUTP (P) and OUTN (N) strings
set RL_ORDER {P N N P P N N P P N N P}
set OUT build/layout/out   ;# the .mag cells; the GDS goes one level up

# ---- spacings (um) -------------------------------------------------------------------------------
set RES_P 3.73       ;# strip pitch, the generator's own for an array
set RES_HW 1.625     ;# half width of a strip cell
set HEAD 2.02        ;# end of a strip's head beyond its body
set RING_RES 1.0     ;# strip cell edge to its ring's centre line
set TRACK_H 0.6      ;# metal2 tracks in the channels
set TRACK_P 1.2
set TRACK_GAP 0.8    ;# between two tracks that share a line
set HEAD_GAP 0.6     ;# head to the first track
set RISER 0.5        ;# metal1 from a head to its track
set TAPW 0.41        ;# tap diffusion width of every ring
set RING_X 1.2       ;# outer diffusion edge to its tap ring's centre line
set RING_TOP 0.8     ;# gate bar to the tap ring's centre line
set NW_OVER 0.6      ;# n-well beyond an n-tap ring's centre line
set WELL_GAP 2.6     ;# between two n-wells
set ROW_GAP 2.0      ;# between a row of n-wells and a p-tap ring
set MC_X 2.0         ;# centre line to the centre of MCP and of MCN
set MC_DROP 1.5      ;# MC centre below the cascode centre
set DEV_GAP 1.0      ;# between two devices in one ring
set DROP_W 0.8       ;# metal3 drops
set X_EP 6.0         ;# drop offsets from a fold column: mirror source up to its array
set X_G 1.5          ;# mirror drain down to the cascode source, cascode drain down to the channel
set X_F 6.5          ;# mirror gates down to the fold input's cascode drain
set OUTER 2.0        ;# inner rings to the substrate ring's centre line
set EDGE 0.6         ;# pins beyond the substrate ring's centre line

# ---- helpers: boxes, vias, tap rings, lanes, drops -----------------------------------------------
source layout/draw.tcl

# draw a metal2 lane and via1 down at each x of vias
proc lane {x1 x2 y1 y2 vias} {
    rect m2 $x1 $y1 $x2 $y2
    foreach x $vias {
        via via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
}
# draw a metal3 drop and via2 down at each y of lands
proc drop {x y1 y2 lands} {
    global DROP_W
    rect m3 [expr {$x - $DROP_W / 2}] [expr {min($y1, $y2)}] [expr {$x + $DROP_W / 2}] [expr {max($y1, $y2)}]
    foreach y $lands {
        via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}
# assign tracks to spans {net x1 x2}; spans that don't overlap share one
proc tracks {spans} {
    global TRACK_GAP
    set ends {}
    set out {}
    foreach s [lsort -real -index 1 $spans] {
        lassign $s net x1 x2
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $TRACK_GAP > $x1} { incr t }
        if {$t == [llength $ends]} { lappend ends $x2 } else { lset ends $t $x2 }
        lappend out $net $t
    }
    return [list [llength $ends] $out]
}

# ---- the kit's devices, one cell for each size ---------------------------------------------------
file mkdir $OUT
cd $OUT
foreach f [glob -nocomplain *.mag ../out.gds] { file delete $f }
proc fet {kind w l nf} {
    global cellb
    set name "${kind}fet_w[string map {. p} $w]_l[string map {. p} $l]_nf$nf"
    if {[info exists cellb($name)]} { return $name }
    load $name -force
    sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    select top cell
    set b [box values]
    set cellb($name) [list [magic::i2u [lindex $b 0]] [magic::i2u [lindex $b 1]]]
    save $name
    return $name
}
proc res {l} {
    global cellb
    set name "res_l[string map {. p} $l]"
    if {[info exists cellb($name)]} { return $name }
    load $name -force
    sky130::sky130_fd_pr__res_high_po_2p85_draw [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] \
        [list l $l guard 0]]
    select top cell
    set b [box values]
    set cellb($name) [list [magic::i2u [lindex $b 0]] [magic::i2u [lindex $b 1]]]
    save $name
    return $name
}
proc put {name cx cy} {
    global cellb
    lassign $cellb($name) bx by
    set x [on_grid [expr {$cx + $bx}]]
    set y [on_grid [expr {$cy + $by}]]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name
}

# device geometry about its centre
proc stripes {w l nf cx} {
    set dx [expr {$l + 0.29}]
    set out {}
    for {set k 0} {$k <= $nf} {incr k} { lappend out [expr {$cx + ($k - $nf / 2.0) * $dx}] }
    return $out
}
proc half_width {l nf} { return [expr {($nf * ($l + 0.29) + 0.29) / 2.0}] }
proc stripe_y {kind w yc} {
    set o [expr {$kind eq "p" ? 0.18 : 0.155}]
    return [list [expr {$yc - $w / 2.0 - $o}] [expr {$yc + $w / 2.0 - $o}]]
}
proc bar_y {kind w yc} {
    set y1 [expr {$yc + $w / 2.0 + ($kind eq "p" ? 0.025 : 0.005)}]
    return [list $y1 [expr {$y1 + 0.5}]]
}
# place a device with its gate bar; a diode's drain stripe climbs to the bar
proc device {kind w l nf cx yc {diode {}}} {
    put [fet $kind $w $l $nf] $cx $yc
    set xs [stripes $w $l $nf $cx]
    lassign [bar_y $kind $w $yc] g1 g2
    set bx1 [expr {[lindex $xs 0] + 0.165}]
    set bx2 [expr {[lindex $xs end] - 0.165}]
    if {$diode ne {}} {
        lassign [stripe_y $kind $w $yc] - st
        rect m1 [expr {$diode - 0.115}] [expr {$st - 0.1}] [expr {$diode + 0.115}] $g2
        set bx1 [expr {min($bx1, $diode - 0.115)}]
        set bx2 [expr {max($bx2, $diode + 0.115)}]
    }
    rect m1 $bx1 $g1 $bx2 $g2
    via via1 [expr {$bx1 + 0.1}] [expr {$g1 + 0.1}] [expr {$bx2 - 0.1}] [expr {$g2 - 0.1}]
    return $xs
}
# draw an n-tap ring and its n-well
proc nwell_ring {x1 y1 x2 y2} {
    global NW_OVER
    rect nwell [expr {$x1 - $NW_OVER}] [expr {$y1 - $NW_OVER}] [expr {$x2 + $NW_OVER}] [expr {$y2 + $NW_OVER}]
    ring mvnsd mvnsc $x1 $y1 $x2 $y2
}

# Draw a resistor array below y1 from x1, the ring's centre lines. Each strip is {top bottom}, the
# nets of its heads, or D for a dummy; VSS and dummy heads climb to the ring, and every other net
# gets a metal2 track over its heads and the x in reach. Returns the ring and each net's track y.
proc res_array {l x1 y1 strips reach} {
    global RES_P RES_HW HEAD RING_RES TRACK_H TRACK_P HEAD_GAP RISER
    set n [llength $strips]
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$x1 + $RING_RES + $RES_HW + $i * $RES_P}] }
    set x2 [expr {[lindex $xs end] + $RES_HW + $RING_RES}]
    # collect each channel's spans
    foreach side {0 1} {
        set span [dict create]
        for {set i 0} {$i < $n} {incr i} {
            set net [lindex $strips $i $side]
            if {$net in {D VSS {}}} { continue }
            set x [lindex $xs $i]
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set span $net [list $x $x]
            }
        }
        set spans {}
        dict for {net ab} $span {
            lassign $ab a b
            if {[dict exists $reach $net]} {
                foreach x [dict get $reach $net] { set a [expr {min($a, $x)}]; set b [expr {max($b, $x)}] }
            }
            lappend spans [list $net [expr {$a - 0.4}] [expr {$b + 0.4}]]
        }
        set ch($side) [tracks $spans]
        set sp($side) $spans
    }
    # stack the channels and the strips
    set nt [lindex $ch(0) 0]
    set nb [lindex $ch(1) 0]
    set head_top [expr {$y1 - $HEAD_GAP - $nt * $TRACK_P - $HEAD_GAP}]
    set yc [expr {$head_top - $l / 2.0 - $HEAD}]
    set head_bot [expr {$yc - $l / 2.0 - $HEAD}]
    set y2 [expr {$head_bot - $HEAD_GAP - $nb * $TRACK_P - $HEAD_GAP}]
    set ty [dict create]
    foreach side {0 1} {
        foreach {net t} [lindex $ch($side) 1] {
            if {$side == 0} {
                set y [expr {$head_top + $HEAD_GAP + ($t + 0.5) * $TRACK_P}]
            } else {
                set y [expr {$head_bot - $HEAD_GAP - ($t + 0.5) * $TRACK_P}]
            }
            dict set ty $net $y
            lassign [lsearch -inline -index 0 $sp($side) $net] - a b
            rect m2 $a [expr {$y - $TRACK_H / 2}] $b [expr {$y + $TRACK_H / 2}]
        }
    }
    # place strips and risers
    set cell [res $l]
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $xs $i]
        put $cell $x $yc
        foreach side {0 1} head [list [expr {$head_top - 0.5}] [expr {$head_bot + 0.5}]] edge [list $y1 $y2] {
            set net [lindex $strips $i $side]
            if {$net in {D VSS}} {
                rect m1 [expr {$x - $RISER / 2}] $head [expr {$x + $RISER / 2}] $edge
            } else {
                set y [dict get $ty $net]
                rect m1 [expr {$x - $RISER / 2}] [expr {min($head, $y)}] \
                    [expr {$x + $RISER / 2}] [expr {max($head, $y)}]
                via via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            }
        }
    }
    ring mvpsd mvpsc $x1 $y1 $x2 $y2
    return [list [list $x1 $y1 $x2 $y2] $ty]
}
proc array_width {n} {
    global RES_P RES_HW RING_RES
    return [expr {($n - 1) * $RES_P + 2 * ($RES_HW + $RING_RES)}]
}
# chain one resistor's segments from first to last, entering on side 0 (top) or 1
proc chain {stripsvar positions first last side prefix} {
    upvar $stripsvar strips
    set net $first
    set k 0
    foreach p $positions {
        set next [expr {$k == [llength $positions] - 1 ? $last : "$prefix$k"}]
        lset strips $p $side $net
        lset strips $p [expr {1 - $side}] $next
        set net $next
        set side [expr {1 - $side}]
        incr k
    }
}

# pick sources (0) or drains (1)
proc every_other {xs first} {
    set out {}
    for {set k $first} {$k < [llength $xs]} {incr k 2} { lappend out [lindex $xs $k] }
    return $out
}
# widen the extent of a list of x
proc span {xs w} {
    return [list [expr {[tcl::mathfunc::min {*}$xs] - $w}] [expr {[tcl::mathfunc::max {*}$xs] + $w}]]
}

# Draw every device cell before opening the top cell: a new cell becomes the edit cell.
res $RM_SEG
res $RK_SEG
res $RL_SEG
fet p $FOLD_W $MIRROR_L $FOLD_NF
fet p $FOLD_W $CASCODE_L $FOLD_NF
fet n $MC_W $MC_L 1
foreach d $PK_ROW { fet [lindex $d 1] [lindex $d 2] [lindex $d 3] 1 }
load out -force

# ---- x: fold columns and quad drain cascodes -----------------------------------------------------
# MMP2 over MKP2, MMP1 over MKP1, then the N side mirrored: a drop offset d lies at cx - dir * d
set mm_half [expr {[half_width $MIRROR_L $FOLD_NF] + $RING_X + $NW_OVER}]
set a1 [expr {-($mm_half + $WELL_GAP / 2.0)}]
set a2 [expr {$a1 - 2 * $mm_half - $WELL_GAP}]
set columns [list \
    [list $a2 1 EP2 HP OUTP] [list $a1 1 EP1 GP FP] \
    [list [expr {-$a1}] -1 EN1 GN FN] [list [expr {-$a2}] -1 EN2 HN OUTN]]
set x_pk [expr {($a1 + $a2) / 2.0}]
set mc_s [expr {$MC_X - ($MC_L + 0.29) / 2.0}]     ;# MCP and MCN sources at -+mc_s
set mc_d [expr {$MC_X + ($MC_L + 0.29) / 2.0}]     ;# their drains at -+mc_d

# ---- fold degeneration array ---------------------------------------------------------------------
# chain each resistor from VDD to its mirror's source, both at the bottom, between dummies
set nrm [llength $RM_ORDER]
set strips [lrepeat [expr {2 * $nrm + 4}] {D D}]
foreach side {P N} nets {{EP1 EP2} {EN1 EN2}} {
    foreach letter {A B C D} net [list [lindex $nets 0] [lindex $nets 0] [lindex $nets 1] [lindex $nets 1]] {
        set positions {}
        for {set i 0} {$i < $nrm} {incr i} {
            if {[lindex $RM_ORDER $i] ne $letter} { continue }
            lappend positions [expr {$side eq "P" ? $i + 1 : 2 * $nrm + 2 - $i}]
        }
        chain strips $positions VDD $net 1 "R$side$letter"
    }
}
set x_left [expr {-[array_width [llength $strips]] / 2.0}]
set x_right [expr {-$x_left}]
set x_vdd [expr {$x_right + $OUTER / 2.0}]
set reach [dict create VDD $x_vdd]
foreach c $columns {
    lassign $c cx dir src
    dict set reach $src [expr {$cx - $dir * $X_EP}]
}
puts "out: degeneration array"
lassign [res_array $RM_SEG $x_left 0.0 $strips $reach] rm_ring rm_track

# ---- fold mirrors, each in its own well on its source --------------------------------------------
puts "out: fold mirrors"
set mm_top [expr {[lindex $rm_ring 3] - $ROW_GAP}]
set yc [expr {$mm_top - $NW_OVER - $RING_TOP - ($FOLD_W / 2.0 + 0.525)}]
lassign [stripe_y p $FOLD_W $yc] sb st
lassign [bar_y p $FOLD_W $yc] mm_g1 mm_g2
set mm_bot [expr {$sb - $RING_X - $NW_OVER}]
set mm_s [list [expr {$st - 4.0}] [expr {$st - 1.0}]]   ;# source lane
set mm_d [list [expr {$sb + 1.0}] [expr {$sb + 4.0}]]   ;# drain lane
set hx [expr {[half_width $MIRROR_L $FOLD_NF] + $RING_X}]
foreach c $columns {
    lassign $c cx dir src drn
    set xs [device p $FOLD_W $MIRROR_L $FOLD_NF $cx $yc]
    nwell_ring [expr {$cx - $hx}] [expr {$sb - $RING_X}] [expr {$cx + $hx}] [expr {$mm_g2 + $RING_TOP}]
    lane [expr {$cx - $hx - 0.6}] [expr {$cx + $hx + 0.6}] {*}$mm_s \
        [concat [every_other $xs 0] [expr {$cx - $hx}] [expr {$cx + $hx}]]
    lane {*}[span [every_other $xs 1] 0.4] {*}$mm_d [every_other $xs 1]
}
# join each side's mirror gates
foreach dir {1 -1} {
    set h [half_width $MIRROR_L $FOLD_NF]
    set xs [list [expr {$dir * ($a2 - $h)}] [expr {$dir * ($a1 + $h)}]]
    lane {*}[span $xs 0] $mm_g1 $mm_g2 {}
}

# ---- fold cascodes, quad drain cascodes between them ---------------------------------------------
puts "out: fold cascodes and quad drain cascodes"
set mk_top [expr {$mm_bot - $WELL_GAP}]
set yk [expr {$mk_top - $NW_OVER - $RING_TOP - ($FOLD_W / 2.0 + 0.525)}]
lassign [stripe_y p $FOLD_W $yk] kb kt
lassign [bar_y p $FOLD_W $yk] mk_g1 mk_g2
set mk_bot [expr {$kb - $RING_X - $NW_OVER}]
set mk_s [list [expr {$kt - 4.0}] [expr {$kt - 1.0}]]
set mk_d [list [expr {$kb + 1.5}] [expr {$kb + 4.0}]]
set kx [expr {[half_width $CASCODE_L $FOLD_NF] + $RING_X}]
foreach c $columns {
    lassign $c cx dir src drn out
    set xs [device p $FOLD_W $CASCODE_L $FOLD_NF $cx $yk]
    nwell_ring [expr {$cx - $kx}] [expr {$kb - $RING_X}] [expr {$cx + $kx}] [expr {$mk_g2 + $RING_TOP}]
    lane [expr {$cx - $kx - 0.6}] [expr {$cx + $kx + 0.6}] {*}$mk_s \
        [concat [every_other $xs 0] [expr {$cx - $kx}] [expr {$cx + $kx}]]
    # run the drain lane to its drop, and the fold input on to MCP or MCN
    set vias [every_other $xs 1]
    set ends [concat $vias [expr {$cx + $dir * $X_G}]]
    if {$out in {FP FN}} { lappend ends [expr {-$dir * $mc_d}]; lappend vias [expr {-$dir * $mc_d}] }
    lane {*}[span $ends 0.4] {*}$mk_d $vias
}
# join the four cascode gates on PK
rect m2 [expr {$a2 - [half_width $CASCODE_L $FOLD_NF]}] $mk_g1 [expr {-$a2 + [half_width $CASCODE_L $FOLD_NF]}] $mk_g2

# place MCP and MCN side by side in one ring
set ym [expr {$yk - $MC_DROP}]
lassign [stripe_y n $MC_W $ym] mb mt
lassign [bar_y n $MC_W $ym] mc_g1 mc_g2
set mc_lane [list [expr {$ym - 5.0}] [expr {$ym - 3.0}]]
foreach dir {1 -1} {
    device n $MC_W $MC_L 1 [expr {-$dir * $MC_X}] $ym
    lane {*}[span [list [expr {-$dir * $mc_s}]] 0.45] {*}$mc_lane [list [expr {-$dir * $mc_s}]]
}
set mc_x [expr {$MC_X + [half_width $MC_L 1] + $RING_X}]
ring mvpsd mvpsc [expr {-$mc_x}] [expr {$mb - $RING_X}] $mc_x [expr {$mc_g2 + $RING_TOP}]
set mc_bot [expr {$mb - $RING_X - $TAPW / 2}]
# join both gates on NC
rect m2 [expr {-$mc_d + 0.165}] $mc_g1 [expr {$mc_d - 0.165}] $mc_g2

# ---- x: R_L, RKB and the PK branch, for the channel ----------------------------------------------
# chain each R_L string from its output to VSS, both at the top, between dummies
set nrl [llength $RL_ORDER]
set rl_strips [lrepeat [expr {$nrl + 2}] {D D}]
foreach letter {P N} net {OUTP OUTN} {
    set positions {}
    for {set i 0} {$i < $nrl} {incr i} { if {[lindex $RL_ORDER $i] eq $letter} { lappend positions [expr {$i + 1}] } }
    chain rl_strips $positions $net VSS 0 "L$letter"
}
set rl_x [expr {$x_left + $RING_RES + $RES_HW}]
set x_outp [expr {$rl_x + [lsearch -index 0 $rl_strips OUTP] * $RES_P}]
set x_outn [expr {$rl_x + [lsearch -index 0 $rl_strips OUTN] * $RES_P}]

# chain RKB from VDD at the right to EK at the left, between dummies
set rk_strips [lrepeat [expr {$RK_STRIPS + 2}] {D D}]
set positions {}
for {set i $RK_STRIPS} {$i >= 1} {incr i -1} { lappend positions $i }
chain rk_strips $positions VDD EK 0 K
set rk_x1 [expr {$x_right - [array_width [llength $rk_strips]]}]

# line up the PK wells, ending at the arrays' right edge
set widths {}
foreach w $PK_WELLS {
    lassign $w names net kind
    set width [expr {([llength $names] - 1) * $DEV_GAP + 2 * $RING_X}]
    foreach name $names {
        lassign [lsearch -inline -index 0 $PK_ROW $name] - - - l
        set width [expr {$width + 2 * [half_width $l 1]}]
    }
    lappend widths $width
}
set over_n $NW_OVER
set over_p [expr {$TAPW / 2}]
set total [expr {([llength $PK_WELLS] - 1) * $WELL_GAP}]
foreach w $PK_WELLS width $widths {
    set total [expr {$total + $width + 2 * ([lindex $w 2] eq "n" ? $over_n : $over_p)}]
}
set x [expr {$x_right - $total}]
set pk_rings {}   ;# net kind x1 x2 ties: ring centre lines
set pk_dev {}     ;# name kind w l cx: devices
foreach w $PK_WELLS width $widths {
    lassign $w names net kind sides
    set over [expr {$kind eq "n" ? $over_n : $over_p}]
    set x1 [expr {$x + $over}]
    set x2 [expr {$x1 + $width}]
    lappend pk_rings [list $net $kind $x1 $x2 [lmap side $sides {expr {$side eq "left" ? $x1 : $x2}}]]
    set xx [expr {$x1 + $RING_X}]
    foreach name $names {
        lassign [lsearch -inline -index 0 $PK_ROW $name] - k w l
        set h [half_width $l 1]
        lappend pk_dev [list $name $k $w $l [expr {$xx + $h}]]
        set xx [expr {$xx + 2 * $h + $DEV_GAP}]
    }
    set x [expr {$x1 + $width + $over + $WELL_GAP}]
}
set x_ek [expr {[lindex $pk_rings 0 2] - $NW_OVER - 1.0}]
set x_pk4 [expr {([lindex $pk_rings 1 3] + [lindex $pk_rings 2 2]) / 2.0}]

# ---- channel under the cascodes ------------------------------------------------------------------
puts "out: channel"
set xo1 [expr {$x_left - $OUTER}]
set xo2 [expr {$x_right + $OUTER}]
set ch_spans [list \
    [list OUTP [expr {$x_outp - 0.4}] [expr {$a2 + $X_G + 0.4}]] \
    [list OUTN [expr {$x_outn - 0.4}] [expr {-$a2 - $X_G + 0.4}]] \
    [list PK [expr {$x_pk - 0.4}] [expr {$x_pk4 + 0.4}]] \
    [list DP [expr {$xo1 - $EDGE}] [expr {-$mc_s + 0.4}]] \
    [list NC [expr {$xo1 - $EDGE}] 0.4] \
    [list DN [expr {$xo1 - $EDGE}] [expr {$mc_s + 0.4}]]]
# Keep each quad drain two tracks from its own side's output and NC between the drains.
set ch_tracks {{OUTP PK} {} DP NC DN {} OUTN}
set nch [llength $ch_tracks]
set ch_t {}
for {set t 0} {$t < $nch} {incr t} { foreach net [lindex $ch_tracks $t] { lappend ch_t $net $t } }
set ch_top [expr {min($mk_bot, $mc_bot) - 1.0}]
set ch_y [dict create]
foreach {net t} $ch_t {
    set y [expr {$ch_top - ($t + 0.5) * $TRACK_P}]
    dict set ch_y $net $y
    lassign [lsearch -inline -index 0 $ch_spans $net] - a b
    rect m2 $a [expr {$y - $TRACK_H / 2}] $b [expr {$y + $TRACK_H / 2}]
}
set y4 [expr {$ch_top - $nch * $TRACK_P - 1.0}]

# ---- R_L array -----------------------------------------------------------------------------------
puts "out: R_L array"
lassign [res_array $RL_SEG $x_left $y4 $rl_strips [dict create OUTP $x_outp OUTN $x_outn]] rl_ring rl_track

# ---- PK branch over the RKB array ----------------------------------------------------------------
puts "out: PK branch and RKB array"
set maxw 0
foreach d $PK_ROW { set maxw [expr {max($maxw, [lindex $d 2])}] }
set pb [expr {$y4 - $RING_TOP - 0.705 - $maxw}]      ;# bottom of every device's stripes
set pk_l1 [list [expr {$pb + 0.5}] [expr {$pb + 1.7}]]
set pk_l2 [list [expr {$pb + 2.3}] [expr {$pb + 3.5}]]
set pk_stripes {}   ;# net x
set pk_bars {}      ;# net x1 x2 y1 y2
foreach d $pk_dev {
    lassign $d name k w l cx
    lassign [lsearch -inline -index 0 $PK_ROW $name] - - - - left right gate
    set yc [expr {$pb + $w / 2.0 + ($k eq "p" ? 0.18 : 0.155)}]
    set xs [stripes $w $l 1 $cx]
    set diode {}
    if {$gate eq $right} { set diode [lindex $xs 1] }
    device $k $w $l 1 $cx $yc $diode
    lappend pk_stripes [list $left [lindex $xs 0]] [list $right [lindex $xs 1]]
    lappend pk_bars [list $gate {*}[span $xs -0.165] {*}[bar_y $k $w $yc]]
}
foreach r $pk_rings {
    lassign $r net kind x1 x2
    set y1 [expr {$pb - $RING_X}]
    if {$kind eq "n"} { nwell_ring $x1 $y1 $x2 $y4 } else { ring mvpsd mvpsc $x1 $y1 $x2 $y4 }
}
set pk_bot [expr {$pb - $RING_X - $NW_OVER}]
# join each net's stripes, ring ties and drop; VSS takes the upper lane, across the other nets
set reach_pk [dict create EK $x_ek PK $x_pk4 VDD $x_vdd]
foreach net [lsort -unique [lmap s $pk_stripes {lindex $s 0}]] {
    set xs [lmap s [lsearch -all -inline -index 0 $pk_stripes $net] {lindex $s 1}]
    set ties {}
    foreach r [lsearch -all -inline -index 0 $pk_rings $net] { lappend ties {*}[lindex $r 4] }
    set ends [concat $xs $ties]
    if {[dict exists $reach_pk $net]} { lappend ends [dict get $reach_pk $net] }
    lane {*}[span $ends 0.4] {*}[expr {$net eq "VSS" ? $pk_l2 : $pk_l1}] [concat $xs $ties]
}
# run KD over both NMOS gates, PB and PC out to the right edge
foreach net {KD PB PC} {
    set bars [lsearch -all -inline -index 0 $pk_bars $net]
    set xs [concat {*}[lmap b $bars {lrange $b 1 2}]]
    if {$net ne "KD"} { lappend xs [expr {$xo2 + $EDGE}] }
    lassign [lindex $bars 0] - - - y1 y2
    lane {*}[span $xs 0] $y1 $y2 {}
    if {$net ne "KD"} { label_at $net m2 [expr {$xo2 + $EDGE - 0.5}] $y1 [expr {$xo2 + $EDGE}] $y2 }
}
set pk_y [expr {([lindex $pk_l1 0] + [lindex $pk_l1 1]) / 2.0}]

# draw the RKB array under the PK branch
set reach [dict create VDD $x_vdd EK $x_ek]
lassign [res_array $RK_SEG $rk_x1 [expr {$pk_bot - $ROW_GAP}] $rk_strips $reach] rk_ring rk_track

# ---- drops ---------------------------------------------------------------------------------------
puts "out: drops"
set s_y [expr {[lindex $mm_s 0] + 1.5}]
set d_y [expr {[lindex $mm_d 0] + 1.5}]
set ks_y [expr {[lindex $mk_s 0] + 1.5}]
set kd_y [expr {[lindex $mk_d 0] + 1.25}]
set mm_bar [expr {($mm_g1 + $mm_g2) / 2.0}]
set mk_bar [expr {($mk_g1 + $mk_g2) / 2.0}]
foreach c $columns {
    lassign $c cx dir src drn out
    set ys [dict get $rm_track $src]
    drop [expr {$cx - $dir * $X_EP}] $ys $s_y [list $ys $s_y]
    drop [expr {$cx - $dir * $X_G}] $d_y $ks_y [list $d_y $ks_y]
    if {$out in {FP FN}} {
        drop [expr {$cx + $dir * $X_F}] $mm_bar $kd_y [list $mm_bar $kd_y]
    } else {
        set yo [dict get $ch_y $out]
        drop [expr {$cx + $dir * $X_G}] $kd_y $yo [list $kd_y $yo]
    }
}
drop $x_pk $mk_bar [dict get $ch_y PK] [list $mk_bar [dict get $ch_y PK]]
set mc_y [expr {([lindex $mc_lane 0] + [lindex $mc_lane 1]) / 2.0}]
foreach net {DP NC DN} x [list [expr {-$mc_s}] 0 $mc_s] y0 [list $mc_y [expr {($mc_g1 + $mc_g2) / 2.0}] $mc_y] {
    drop $x $y0 [dict get $ch_y $net] [list $y0 [dict get $ch_y $net]]
    set yc [dict get $ch_y $net]
    set x [expr {$xo1 - $EDGE}]
    label_at $net m2 $x [expr {$yc - $TRACK_H / 2}] [expr {$x + 0.5}] [expr {$yc + $TRACK_H / 2}]
}
drop $x_pk4 [dict get $ch_y PK] $pk_y [list [dict get $ch_y PK] $pk_y]
drop $x_ek $pk_y [dict get $rk_track EK] [list $pk_y [dict get $rk_track EK]]

# ---- substrate ring and pins ---------------------------------------------------------------------
set yo1 $OUTER
set yo2 [expr {min([lindex $rl_ring 3], [lindex $rk_ring 3]) - $OUTER}]
ring mvpsd mvpsc $xo1 $yo2 $xo2 $yo1
set ys [list [dict get $rm_track VDD] $pk_y [dict get $rk_track VDD]]
drop $x_vdd [expr {$yo1 + $EDGE}] [dict get $rk_track VDD] $ys
label_at VDD m3 [expr {$x_vdd - 0.3}] [expr {$yo1 + $EDGE - 0.5}] [expr {$x_vdd + 0.3}] [expr {$yo1 + $EDGE}]
foreach net {OUTP OUTN} x [list $x_outp $x_outn] {
    set lands [list [dict get $ch_y $net] [dict get $rl_track $net]]
    drop $x [dict get $ch_y $net] [expr {$yo2 - $EDGE}] $lands
    label_at $net m3 [expr {$x - 0.3}] [expr {$yo2 - $EDGE}] [expr {$x + 0.3}] [expr {$yo2 - $EDGE + 0.5}]
}

# strap the inner p-tap rings to the substrate ring
rect m1 -0.25 [lindex $rm_ring 1] 0.25 $yo1
rect m1 [expr {$x_left + 4.0}] $yo2 [expr {$x_left + 4.5}] [lindex $rl_ring 3]
rect m1 [expr {$x_right - 4.5}] $yo2 [expr {$x_right - 4.0}] [lindex $rk_ring 3]
set r [lsearch -inline -index 1 $pk_rings p]
set x [expr {([lindex $r 2] + [lindex $r 3]) / 2.0}]
rect m1 [expr {$x - 0.25}] [lindex $rk_ring 1] [expr {$x + 0.25}] [expr {$pb - $RING_X}]
rect m1 [expr {$xo1 + 10}] [expr {$yo2 - $EDGE}] [expr {$xo1 + 12}] $yo2
label_at VSS m1 [expr {$xo1 + 10}] [expr {$yo2 - $EDGE}] [expr {$xo1 + 12}] [expr {$yo2 - $EDGE + 0.4}]

# ---- write ---------------------------------------------------------------------------------------
select top cell
set b [box values]
set w [magic::i2u [expr {[lindex $b 2] - [lindex $b 0]}]]
set h [magic::i2u [expr {[lindex $b 3] - [lindex $b 1]}]]
puts "out: [format %.2f $w] x [format %.2f $h] um"
save out
gds write ../out.gds
quit -noprompt
