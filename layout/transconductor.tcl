# Transconductor placement, shared by gmx and gm

# ---- spacings (um) ------------------------------------------------------------------------------
set TAPW 0.41        ;# tap diffusion width
set GAP_MOS 1.0      ;# diffusion to diffusion of neighbouring devices
set GAP_TAP 0.6      ;# device diffusion to a tap strip
set GAP_RES 0.48     ;# resistor to resistor, as in the kit's own arrays
set GAP_RES_TAP 1.0  ;# resistor to a tap strip
set GAP_WELL 2.4     ;# p-tap to the n-tap of an n-well
set GAP_WELLS 3.2    ;# device diffusion to the n-tap of another net's n-well
set GAP_FOLLOWERS 3.2
set GAP_GROUPS 1.5   ;# between the dummies of two resistor groups
set CASCODE_SHIFT 1.2 ;# the lower row of unit cascodes against the upper one
set CAP_CLEAR 1.5    ;# a capacitor's bottom plate to any other metal3 (capm.11 asks 1.34)
set WELL_OVER 0.5    ;# n-well beyond its devices and taps
set ROW_M 0.45       ;# row edge to the nearest diffusion or gate bar
set TH 0.5           ;# metal2 track height
set TP 1.0           ;# track pitch
set CH_M 0.45        ;# channel edge to the outer edge of its outer track
set RISER 0.26       ;# metal1 riser width
set TW 0.8           ;# metal3 trunk width
set TRP 1.6          ;# trunk pitch
set STRIPE 0.29      ;# source and drain stripe of the 5 V devices
set RES_W 2.85

# ---- helpers: boxes, vias, taps ------------------------------------------------------------------
source layout/draw.tcl

proc fail {message} {
    puts "$::CELL: $message"
    quit -noprompt
}
proc um {values} { return [lmap v $values {magic::i2u $v}] }
proc bbox_of {layer b} {
    box values {*}$b
    select clear
    select area $layer
    set s [select bbox]
    select clear
    return [um $s]
}

# ---- the kit's devices: one cell for each size ---------------------------------------------------
# Each cell records its bounding box corner, its gate region and its gate bar, in its own um.
proc tag {x} { return [string map {. p} $x] }
proc mos_cell {type w l nf gate} {
    global geo
    set kind [expr {$type eq "p" ? "pfet_g5v0d10v5" : "nfet_g5v0d10v5"}]
    set name "${type}_w[tag $w]_l[tag $l]_nf${nf}_$gate"
    if {[info exists geo($name)]} { return $name }
    load $name -force
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 topc [expr {$gate eq "up"}] botc [expr {$gate eq "down"}]]]
    select top cell
    set all [box values]
    lassign [bbox_of [expr {$type eq "p" ? "mvpmos" : "mvnmos"}] $all] gx1 gy1 gx2 gy2
    if {$gate eq "up"} {
        set probe [list $gx1 [expr {$gy2 + 0.01}] $gx2 [expr {$gy2 + 1.0}]]
    } else {
        set probe [list $gx1 [expr {$gy1 - 1.0}] $gx2 [expr {$gy1 - 0.01}]]
    }
    lassign [bbox_of m1 [lmap v $probe {magic::u2i $v}]] - by1 - by2
    set geo($name) [list [magic::i2u [lindex $all 0]] [magic::i2u [lindex $all 1]] $gx1 $gy1 $gx2 $gy2 $by1 $by2]
    save $name
    return $name
}
proc res_cell {l} {
    global geo
    set name "rhigh_l[tag $l]"
    if {[info exists geo($name)]} { return $name }
    load $name -force
    sky130::sky130_fd_pr__res_high_po_2p85_draw [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] \
        [list l $l guard 0]]
    select top cell
    set all [box values]
    lassign [um $all] x1 y1 x2 y2
    lassign [bbox_of m1 [lmap v [list $x1 0.01 $x2 $y2] {magic::u2i $v}]] - p1 - p2
    set geo($name) [list $x1 $y1 $p1 $p2]
    save $name
    return $name
}
proc cap_cell {side} {
    global geo
    set name "mim_[tag $side]"
    if {[info exists geo($name)]} { return $name }
    load $name -force
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    select top cell
    set all [box values]
    set geo($name) [concat [um $all] [bbox_of m3 $all] [bbox_of mimcap $all]]
    save $name
    return $name
}
proc place_cell {name ox oy} {
    global geo
    lassign $geo($name) bx by
    box values [on_grid [expr {$ox + $bx}]]um [on_grid [expr {$oy + $by}]]um [on_grid [expr {$ox + $bx}]]um [on_grid [expr {$oy + $by}]]um
    getcell $name
}

# ---- parts of a row ------------------------------------------------------------------------------
#   {mos TAG TYPE W L NF SIDE STRIPE_NETS GATE}   GATE "diode": gate tied to the first stripe
#   {dummy TAG TYPE W L NF SIDE NET}              every terminal on NET
#   {tap TAG KIND NET SIDE ?HEIGHT?}              KIND n or p; without a height it spans the row
#   {res TAG L TOP BOTTOM}
#   {gap G}
# SIDE is where the source and drain stripes rise to: "up" or "down"; gates go the other way.
proc part_width {p} {
    global TAPW RES_W STRIPE
    switch [lindex $p 0] {
        mos - dummy { lassign $p - - - w l nf; return [expr {$nf * ($l + $STRIPE) + $STRIPE}] }
        tap { return $TAPW }
        res { return $RES_W }
        gap { return 0 }
    }
}
proc part_gap {a b} {
    global GAP_MOS GAP_TAP GAP_RES GAP_RES_TAP
    set ka [lindex $a 0]; set kb [lindex $b 0]
    if {$ka eq "gap" || $kb eq "gap"} { return 0 }
    if {$ka eq "res" && $kb eq "res"} { return $GAP_RES }
    if {$ka eq "res" || $kb eq "res"} { return $GAP_RES_TAP }
    if {$ka eq "tap" || $kb eq "tap"} { return $GAP_TAP }
    return $GAP_MOS
}
# lay parts out from left to right, centred on xc: each part gets its centre x appended
proc strip {xc parts} {
    set x 0.0
    set out {}
    set prev {}
    foreach p $parts {
        if {$prev ne {}} { set x [expr {$x + [part_gap $prev $p]}] }
        if {[lindex $p 0] eq "gap"} { set x [expr {$x + [lindex $p 1]}]; set prev {}; continue }
        set w [part_width $p]
        lappend out [concat $p [expr {$x + $w / 2.0}]]
        set x [expr {$x + $w}]
        set prev $p
    }
    return [lmap p $out { lreplace $p end end [on_grid [expr {[lindex $p end] - $x / 2.0 + $xc}]] }]
}
proc strip_width {parts} {
    set it [strip 0 $parts]
    if {$it eq {}} { return 0 }
    set a [lindex $it 0]; set b [lindex $it end]
    return [expr {[lindex $b end] + [part_width $b] / 2.0 - [lindex $a end] + [part_width $a] / 2.0}]
}
# the N side's parts: the P side's in reverse order, each net and tag renamed, each stripe list reversed
proc mirror_parts {parts} {
    set out {}
    foreach p [lreverse $parts] {
        switch [lindex $p 0] {
            mos {
                lassign $p k t type w l nf side nets gate
                lappend out [list mos [side_tag $t] $type $w $l $nf $side [lreverse [lmap n $nets {side_net $n}]] [side_net $gate]]
            }
            dummy { lassign $p k t type w l nf side net; lappend out [list dummy [side_tag $t] $type $w $l $nf $side [side_net $net]] }
            tap { lassign $p k t kind net side; lappend out [concat [list tap [side_tag $t] $kind [side_net $net] $side] [lrange $p 5 end]] }
            res { lassign $p k t l top bottom; lappend out [list res [side_tag $t] $l [side_net $top] [side_net $bottom]] }
            default { lappend out $p }
        }
    }
    return $out
}
proc side_net {n} {
    global NET_SIDE
    if {[dict exists $NET_SIDE $n]} { return [dict get $NET_SIDE $n] }
    if {[regexp {^([^_]+)_(.+)$} $n - a b] && [dict exists $NET_SIDE $a]} { return "[dict get $NET_SIDE $a]_$b" }
    return $n
}
proc side_tag {t} { return [regsub {P([^P]*)$} $t {N\1}] }
set NET_SIDE {}
foreach {p n} {SP SN DP DN CP CN GP GN OP ON OP2 ON2 EMP EMN EOP EON EOP2 EON2 MIDP MIDN INP INN ION IOP
               EMPH EMNH EOPH EONH EOP2H EON2H} {
    dict set NET_SIDE $p $n
    dict set NET_SIDE $n $p
}

# ---- the stack: channels and rows from the top down ----------------------------------------------
# The cell is a stack of rows of devices with a routing channel between each two rows. Every source
# and drain stripe and every gate bar rises on metal1 into the channel on its side, where each net
# has its metal2 track. Metal3 trunks join a net's tracks across channels, and the ports' trunks
# reach the cell's top or bottom edge. The P side lies left of x = 0 and the N side mirrors it.
set stack {}
proc channel {name tracks} { lappend ::stack [list channel $name $tracks] }
proc row {name items} { lappend ::stack [list row $name $items] }

proc item_height {it} {
    global ROW_M
    switch [lindex $it 0] {
        mos - dummy { return [expr {[lindex $it 3] + 0.5 + 2 * $ROW_M}] }
        res { global geo; lassign $geo([res_cell [lindex $it 2]]) - y1; return [expr {-2 * $y1 + 2 * $ROW_M}] }
        default { return 0 }
    }
}
proc channel_height {tracks} {
    global TP TH CH_M
    return [expr {[llength $tracks] * $TP - ($TP - $TH) + 2 * $CH_M}]
}

# y of every channel and row, from the top down; each row learns the channels above and below it
proc stack_geometry {} {
    global stack chan rowy top_y bottom_y
    set y 0.0
    set last_channel {}
    set last_row {}
    foreach entry $stack {
        lassign $entry kind name content
        if {$kind eq "channel"} {
            set h [channel_height $content]
            set chan($name) [list $y [expr {$y - $h}] $content]
            if {$last_row ne {}} { lset rowy($last_row) 3 $name }
            set last_channel $name
            set last_row {}
        } else {
            set h 0.0
            foreach it $content { set h [expr {max($h, [item_height $it])}] }
            set rowy($name) [list $y [expr {$y - $h}] $last_channel {}]
            set last_channel {}
            set last_row $name
        }
        set y [on_grid [expr {$y - $h}]]
    }
    set top_y 0.0
    set bottom_y $y
}
# A net may have two tracks in one channel: risers from the row above take its upper track and
# risers from the row below its lower one, so that the two rows' risers never cross.
proc track_index {ch net {dir down}} {
    global chan
    set found {}
    set i 0
    foreach t [lindex $chan($ch) 2] {
        if {$net in $t} {
            if {$dir eq "down"} { return $i }
            set found $i
        }
        incr i
    }
    return $found
}
proc index_y {ch i} {
    global chan TH TP CH_M
    return [expr {[lindex $chan($ch) 0] - $CH_M - $TH / 2.0 - $i * $TP}]
}
proc track_y {ch net {dir down}} {
    set i [track_index $ch $net $dir]
    if {$i eq {}} { return {} }
    return [index_y $ch $i]
}

# ---- drawing the rows: devices, gate bars, taps, and the risers that they need --------------------
set risers {}     ;# channel net x y direction
set ext {}        ;# tag -> x1 y1 x2 y2 of its diffusion
proc riser {ch net x y dir} {
    if {$ch eq {}} { fail "a riser of $net at x = $x has no channel on its side" }
    lappend ::risers [list $ch $net $x $y $dir]
}
proc draw_row {name items} {
    global rowy geo ext ROW_M STRIPE TAPW
    lassign $rowy($name) yt yb above below
    foreach it $items {
        set kind [lindex $it 0]
        set x [lindex $it end]
        switch $kind {
            mos - dummy {
                if {$kind eq "mos"} {
                    lassign $it - t type w l nf side nets gate
                } else {
                    lassign $it - t type w l nf side net
                    set nets [lrepeat [expr {$nf + 1}] $net]
                    set gate $net
                }
                set gside [expr {$side eq "up" ? "down" : "up"}]
                set c [mos_cell $type $w $l $nf $gside]
                lassign $geo($c) - - gx1 gy1 gx2 gy2 by1 by2
                if {$side eq "up"} {
                    set yd2 [on_grid [expr {$yt - $ROW_M}]]
                    set yd1 [expr {$yd2 - $w}]
                } else {
                    set yd1 [on_grid [expr {$yb + $ROW_M}]]
                    set yd2 [expr {$yd1 + $w}]
                }
                set ox [expr {$x - ($gx1 + $gx2) / 2.0}]
                set oy [expr {$yd1 - $gy1}]
                place_cell $c $ox $oy
                set b1 [expr {$oy + $by1}]
                set b2 [expr {$oy + $by2}]
                set s0 [expr {$ox + $gx1 - $STRIPE / 2.0}]
                set pitch [expr {$l + $STRIPE}]
                set sn [expr {$s0 + $nf * $pitch}]
                dict set ext $t [list [expr {$s0 - $STRIPE / 2.0}] $yd1 [expr {$sn + $STRIPE / 2.0}] $yd2]
                # join the gate contacts of every finger
                rect m1 [expr {$ox + $gx1 + 0.02}] $b1 [expr {$ox + $gx2 - 0.02}] $b2
                if {$kind eq "dummy"} {
                    rect m1 [expr {$s0 - 0.13}] [expr {min($b1, $yd1)}] [expr {$sn + 0.13}] [expr {max($b2, $yd2)}]
                    foreach s [list $s0 $sn] {
                        if {$side eq "up"} { riser $above $net $s $yd2 up } else { riser $below $net $s $yd1 down }
                    }
                    continue
                }
                for {set k 0} {$k <= $nf} {incr k} {
                    set s [expr {$s0 + $k * $pitch}]
                    if {$side eq "up"} { riser $above [lindex $nets $k] $s $yd2 up } else { riser $below [lindex $nets $k] $s $yd1 down }
                }
                if {$gate eq "diode"} {
                    # the gate bar reaches round to the first stripe
                    rect m1 [expr {$s0 - 0.13}] $b1 [expr {$ox + $gx1 + 0.1}] $b2
                    if {$side eq "up"} {
                        rect m1 [expr {$s0 - 0.13}] $b1 [expr {$s0 + 0.13}] [expr {$yd1 + 0.2}]
                    } else {
                        rect m1 [expr {$s0 - 0.13}] [expr {$yd2 - 0.2}] [expr {$s0 + 0.13}] $b2
                    }
                } elseif {$side eq "up"} {
                    riser $below $gate $x $b1 down
                } else {
                    riser $above $gate $x $b2 up
                }
            }
            tap {
                lassign $it - t tkind net side
                set y1 [expr {$yb + $ROW_M + 0.2}]
                set y2 [expr {$yt - $ROW_M - 0.2}]
                if {[llength $it] == 7} {
                    set h [lindex $it 5]
                    if {$side eq "up"} { set y1 [expr {$y2 - $h + 0.4}] } else { set y2 [expr {$y1 + $h - 0.4}] }
                }
                if {$tkind eq "n"} { tapbox mvnsd mvnsc $x $y1 $x $y2 } else { tapbox mvpsd mvpsc $x $y1 $x $y2 }
                dict set ext $t [list [expr {$x - $TAPW / 2.0}] [expr {$y1 - $TAPW / 2.0}] [expr {$x + $TAPW / 2.0}] [expr {$y2 + $TAPW / 2.0}]]
                if {$side eq "up"} { riser $above $net $x [expr {$y2 + 0.165}] up } else { riser $below $net $x [expr {$y1 - 0.165}] down }
            }
            res {
                lassign $it - t l top bottom
                set c [res_cell $l]
                lassign $geo($c) - - p1 p2
                set yc [expr {($yt + $yb) / 2.0}]
                place_cell $c $x $yc
                dict set ext $t [list [expr {$x - 1.425}] [expr {$yc - $p2}] [expr {$x + 1.425}] [expr {$yc + $p2}]]
                riser $above $top $x [expr {$yc + $p2}] up
                riser $below $bottom $x [expr {$yc - $p2}] down
            }
        }
    }
}

# ---- helpers for the placement: where a part landed -------------------------------------------------
proc item_x {items tag} {
    foreach it $items { if {[lindex $it 1] eq $tag} { return [lindex $it end] } }
    fail "no part $tag"
}
proc extent {patterns} {
    global ext
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {t e} $ext {
        foreach p $patterns {
            if {[string match $p $t]} {
                lassign $e a b c d
                set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
                set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
                break
            }
        }
    }
    if {$x1 > $x2} { fail "no parts match $patterns" }
    return [list $x1 $y1 $x2 $y2]
}
proc nwell {patterns} {
    global WELL_OVER
    lassign [extent $patterns] x1 y1 x2 y2
    rect nwell [expr {$x1 - $WELL_OVER}] [expr {$y1 - $WELL_OVER}] [expr {$x2 + $WELL_OVER}] [expr {$y2 + $WELL_OVER}]
    return [list [expr {$x1 - $WELL_OVER}] [expr {$y1 - $WELL_OVER}] [expr {$x2 + $WELL_OVER}] [expr {$y2 + $WELL_OVER}]]
}

# ---- trunks: a metal3 line for each net that spans channels or leaves the cell ----------------------
set trunks {}     ;# net x y1 y2 edge
set obstacles {}  ;# x1 y1 x2 y2 that no trunk may cross
set points {}     ;# channel net x: extra places that a track must reach
proc net_span {net} {
    global chan risers points
    set ys {}
    foreach r $risers {
        lassign $r ch n - - dir
        if {$n eq $net} { lappend ys [track_y $ch $net [expr {$dir eq "up" ? "up" : "down"}]] }
    }
    foreach p $points { if {[lindex $p 1] eq $net} { lappend ys [track_y [lindex $p 0] $net] } }
    return [lsort -unique -real $ys]
}
proc trunk {net near {edge {}} {reach {}}} {
    global trunks obstacles TRP TW TH top_y bottom_y
    set ys [concat [net_span $net] $reach]
    if {$ys eq {}} { fail "trunk of $net: the net has no track" }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $TH / 2.0}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $TH / 2.0}]
    if {$edge eq "top"} { set y2 $top_y }
    if {$edge eq "bottom"} { set y1 $bottom_y }
    for {set i 0} {$i < 400} {incr i} {
        set x [on_grid [expr {$near + ($i % 2 ? 1 : -1) * (($i + 1) / 2) * $TRP}]]
        set free 1
        foreach t $trunks {
            lassign $t - tx ty1 ty2
            if {abs($tx - $x) < $TRP - 0.01 && $ty1 < $y2 + 0.5 && $ty2 > $y1 - 0.5} { set free 0; break }
        }
        foreach o $obstacles {
            lassign $o ox1 oy1 ox2 oy2
            if {$x + $TW / 2.0 > $ox1 - 0.4 && $x - $TW / 2.0 < $ox2 + 0.4 && $oy1 < $y2 && $oy2 > $y1} { set free 0; break }
        }
        if {$free} {
            lappend trunks [list $net $x $y1 $y2 $edge]
            return $x
        }
    }
    fail "no room for the trunk of $net near $near"
}
proc trunk_x {net} {
    global trunks
    foreach t $trunks { if {[lindex $t 0] eq $net} { return [lindex $t 1] } }
    return {}
}

# ---- drawing the channels: risers, tracks, vias -------------------------------------------------------
proc draw_channels {} {
    global chan risers points trunks TH RISER
    set named {}
    foreach ch [lsort [array names chan]] {
        lassign $chan($ch) top bottom tracks
        set mine [lsearch -all -inline -index 0 $risers $ch]
        # every riser runs from its terminal to its track; no two nets' risers may touch
        set spans {}
        set on {}
        foreach r $mine {
            lassign $r - net x y dir
            set i [track_index $ch $net [expr {$dir eq "up" ? "up" : "down"}]]
            if {$i eq {}} { fail "channel $ch has no track for $net (riser at x = $x)" }
            set ty [index_y $ch $i]
            if {$dir eq "up"} { set ya [expr {$y - 0.1}]; set yb [expr {$ty + 0.25}] } else { set ya [expr {$ty - 0.25}]; set yb [expr {$y + 0.1}] }
            foreach s $spans {
                lassign $s n2 x2 ya2 yb2
                if {$n2 ne $net && abs($x2 - $x) < 0.56 && $ya < $yb2 + 0.14 && $yb > $ya2 - 0.14} {
                    fail "channel $ch: riser of $net at x = $x meets the riser of $n2 at x = $x2"
                }
            }
            lappend spans [list $net $x $ya $yb]
            dict lappend on "$i $net" $x
            rect m1 [expr {$x - $RISER / 2.0}] $ya [expr {$x + $RISER / 2.0}] $yb
            via via1 [expr {$x - 0.13}] [expr {$ty - 0.2}] [expr {$x + 0.13}] [expr {$ty + 0.2}]
        }
        foreach p $points {
            if {[lindex $p 0] eq $ch} { dict lappend on "[track_index $ch [lindex $p 1]] [lindex $p 1]" [lindex $p 2] }
        }
        # tracks, from their outermost riser or point to the trunk
        set used {}
        dict for {key xs} $on {
            lassign $key i net
            set ty [index_y $ch $i]
            foreach tr [lsearch -all -inline -index 0 $trunks $net] {
                lassign $tr - tx ty1 ty2
                if {$ty > $ty1 && $ty < $ty2} {
                    lappend xs $tx
                    via via2 [expr {$tx - 0.3}] [expr {$ty - 0.2}] [expr {$tx + 0.3}] [expr {$ty + 0.2}]
                }
            }
            if {[llength $xs] == 1} { fail "channel $ch: $net has a single connection at x = [lindex $xs 0]" }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]
            foreach u $used {
                lassign $u i2 n2 u1 u2
                if {$i2 == $i && $x1 < $u2 + 0.3 && $x2 > $u1 - 0.3} { fail "channel $ch: $net and $n2 overlap on one track" }
            }
            lappend used [list $i $net $x1 $x2]
            rect m2 $x1 [expr {$ty - $TH / 2.0}] $x2 [expr {$ty + $TH / 2.0}]
            # name each of the schematic's nets once, on its first track
            if {[string first _ $net] < 0 && $net ni $named} {
                label_at $net m2 $x1 [expr {$ty - $TH / 2.0}] [expr {$x1 + 0.3}] [expr {$ty + $TH / 2.0}]
                lappend named $net
            }
        }
    }
}
proc draw_trunks {} {
    global trunks TW
    foreach t $trunks {
        lassign $t net x y1 y2
        rect m3 [expr {$x - $TW / 2.0}] $y1 [expr {$x + $TW / 2.0}] $y2
    }
}

# ---- placement ------------------------------------------------------------------------------------
proc both {nets} { return [concat {*}[lmap n $nets {list $n [side_net $n]}]] }
proc aligned {parts items} { return [lmap p $parts it $items {concat $p [lindex $it end]}] }
proc left_edge {items} { set it [lindex $items 0]; return [expr {[lindex $it end] - [part_width $it] / 2.0}] }
proc right_edge {items} { set it [lindex $items end]; return [expr {[lindex $it end] + [part_width $it] / 2.0}] }
set second [expr {$OUTPUTS > 1}]
proc with_mirror {items} {
    set parts [lmap it $items {lrange $it 0 end-1}]
    set xs [lreverse [lmap it $items {lindex $it end}]]
    return [concat $items [lmap p [mirror_parts $parts] x $xs {concat $p [expr {-$x}]}]]
}

# Resistors on top: the degeneration strings of each side interleaved, R_DEG in the middle, each
# group between two dummies. The strings fold between the channels above and below the band, and
# every string ends below it, next to the unit array.
proc string_node {net j k} {
    if {$j == 0} { return VDD }
    if {$j == $k} { return $net }
    if {2 * $j == $k} { return ${net}H }
    return ${net}_$j
}
proc segment {tag j end0 end1} {
    global R_L
    if {$j % 2} { return [list res $tag $R_L $end1 $end0] }
    return [list res $tag $R_L $end0 $end1]
}
set degeneration [list [list res RXP0 $R_L VSS VSS]]
set seen {}
set i 0
foreach u $R_ORDER {
    set net [dict get {M EMP O EOP O2 EOP2} $u]
    dict incr seen $u
    set j [dict get $seen $u]
    lappend degeneration [segment RGP$i $j [string_node $net [expr {$j - 1}] $R_SEGMENTS] [string_node $net $j $R_SEGMENTS]]
    incr i
}
lappend degeneration [list res RXP1 $R_L VSS VSS]
set rdeg [list [list res RDX0 $R_L VSS VSS]]
for {set j 1} {$j <= $R_DEG} {incr j} {
    set n0 [expr {$j == 1 ? "SP" : "DEG[expr {$j - 1}]"}]
    set n1 [expr {$j == $R_DEG ? "SN" : "DEG$j"}]
    lappend rdeg [segment RD$j $j $n0 $n1]
}
lappend rdeg [list res RDX1 $R_L VSS VSS]
set band [strip 0 [concat [list [list tap RT0 p VSS down]] $degeneration [list [list gap $GAP_GROUPS]] $rdeg \
    [list [list gap $GAP_GROUPS]] [mirror_parts $degeneration] [list [list tap RT1 p VSS down]]]]
set tops {}; set bottoms {}
foreach it $band {
    if {[lindex $it 0] ne "res"} { continue }
    foreach {n list} [list [lindex $it 3] tops [lindex $it 4] bottoms] {
        if {[regexp {^E[MO]P2?(H|_[0-9]+)$} $n] && $n ni [set $list]} { lappend $list $n }
    }
}
set links_top [lmap n $tops {list $n [side_net $n]}]
set links_bottom [lmap n $bottoms {list $n [side_net $n]}]
set deg_top {}; set deg_bottom {}
for {set j 1} {$j < $R_DEG} {incr j} { if {$j % 2} { lappend deg_top DEG$j } else { lappend deg_bottom DEG$j } }


# Unit array: two rows of unit sources outside, their two rows of cascodes between them, a tap
# column between every two columns. The lower half is the upper half's point reflection, so the P
# units, the N units and the reference share one centroid; the columns at both ends are dummies.
set unit_nets {P {MIDP SP} N {MIDN SN} R {MIDR LIFT}}
proc unit_row {letters row kind side} {
    global UNIT UNIT_CASCODE unit_nets
    lassign [expr {$kind eq "B" ? $UNIT : $UNIT_CASCODE}] w l
    set parts {}
    set k 0
    foreach u $letters {
        lappend parts [list tap UT$kind$row$k n VDD $side]
        if {$u eq "D"} {
            lappend parts [list dummy U$kind$row$k p $w $l 1 $side VDD]
        } else {
            lassign [dict get $unit_nets $u] mid drain
            if {$kind eq "B"} {
                lappend parts [list mos U$kind$row$k p $w $l 1 $side [list VDD $mid] PB]
            } else {
                lappend parts [list mos U$kind$row$k p $w $l 1 $side [list $drain $mid] PC]
            }
        }
        incr k
    }
    lappend parts [list tap UT$kind$row$k n VDD $side]
    return $parts
}
set row_a [concat D $UNIT_ROW D]
set row_b [concat D [lmap u [lreverse $UNIT_ROW] {expr {$u eq "R" ? "D" : $u}}] D]
set ub_a [strip 0 [unit_row $row_a A B down]]
set uc_a [aligned [unit_row $row_a A C down] $ub_a]
set uc_b [aligned [unit_row $row_b B C up] $ub_a]
set ub_b [aligned [unit_row $row_b B B up] $ub_a]
# the lower cascode row rises into the channel that the upper one falls into, shifted so that no
# two stripes of the two rows meet
set uc_b [lmap it $uc_b {expr {[lindex $it 0] eq "tap" ? $it : [lreplace $it end end [expr {[lindex $it end] + $CASCODE_SHIFT}]]}}]

# Followers side by side in one orientation, each beside the n-tap of its own well; the shunt and
# its copy of each side beyond them, with the compensation capacitor above.
proc follower {tag source drain gate} {
    global FOLLOWER
    lassign $FOLLOWER w l nf
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $drain : $source}] }
    return [list [list tap ${tag}T1 n $source down $w] [list mos $tag p $w $l $nf down $nets $gate] [list tap ${tag}T2 n $source down $w]]
}
set followers [strip 0 [concat [follower FP SP DP INP] [list [list gap $GAP_FOLLOWERS]] [follower FN SN DN INN]]]
lassign $SHUNT sw sl
set shunts [list [list tap HTP1 p VSS up] [list mos HCP n $sw $sl 1 up {CP VSS} DP] [list tap HTP2 p VSS up] \
    [list mos HHP n $sw $sl 1 up {VSS SP} DP] [list tap HTP3 p VSS up]]
set hx [expr {[left_edge $followers] - $GAP_WELL - [strip_width $shunts] / 2.0}]
set row_f [concat [strip $hx $shunts] $followers [strip [expr {-$hx}] [mirror_parts $shunts]]]

# I_2 sinks and their reference: two rows, each the other's point reflection, dummies at the ends
proc sink_row {letters row} {
    global SINK
    lassign $SINK w l
    set parts [list [list tap ST${row}0 p VSS up] [list dummy SD${row}0 n $w $l 1 up VSS]]
    set k 1
    foreach u $letters {
        lappend parts [list tap ST$row$k p VSS up]
        lappend parts [list mos S$row$k n $w $l 1 up [list [dict get {P DP R NB N DN} $u] VSS] NB]
        incr k
    }
    lappend parts [list tap ST$row$k p VSS up] [list dummy SD${row}1 n $w $l 1 up VSS] [list tap ST${row}x p VSS up]
    return $parts
}
set s1 [strip 0 [sink_row {P R N} 1]]
set s2 [strip 0 [sink_row {N R P} 2]]
lassign $LIFT lw ll
set lift [list [list mos SL n $lw $ll 1 up {LIFT NB} diode] [list tap SLT p VSS up]]
set s1 [concat $s1 [strip [expr {[right_edge $s1] + $GAP_MOS + [strip_width $lift] / 2.0}] $lift]]

# Mirrors: the units of each side in two rows, each the other's reflection, with a tap column between
# every two units and a dummy at each end, in one VDD well; each cascode in its own well outside.
proc mirror_row {letters row side} {
    global MIRROR
    lassign $MIRROR w l
    set parts [list [list tap WPT${row}0 n VDD $side] [list dummy WPD${row}0 p $w $l 1 $side VDD]]
    set k 1
    foreach u $letters {
        lappend parts [list tap WPT$row$k n VDD $side]
        lappend parts [list mos WP$row$k p $w $l 1 $side [dict get {M {EMP GP} O {EOP OP} O2 {EOP2 OP2}} $u] GP]
        incr k
    }
    lappend parts [list tap WPT$row$k n VDD $side] [list dummy WPD${row}1 p $w $l 1 $side VDD] [list tap WPT${row}x n VDD $side]
    return $parts
}
proc cascode {tag drain source side} {
    global CASCODE
    lassign $CASCODE w l nf
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $source : $drain}] }
    return [list [list tap ${tag}T n $source $side $w] [list mos $tag p $w $l $nf $side $nets CP]]
}
proc mirror_side {letters row side cascodes} {
    global GAP_MOS GAP_WELLS
    set units [mirror_row $letters $row $side]
    set ux [expr {-($GAP_MOS + [strip_width $units]) / 2.0}]
    set items [strip $ux $units]
    set x [left_edge $items]
    foreach c $cascodes {
        set w [strip_width $c]
        set items [concat [strip [expr {$x - $GAP_WELLS - $w / 2.0}] $c] $items]
        set x [expr {$x - $GAP_WELLS - $w}]
    }
    return $items
}
set cascodes1 [list [cascode KP CP GP up]]
if {$second} { lappend cascodes1 [cascode L2P ION OP2 up] }
set m1 [with_mirror [mirror_side [lindex $MIRROR_ROWS 0] 1 up $cascodes1]]
set m2 [with_mirror [mirror_side [lindex $MIRROR_ROWS 1] 2 down [list [cascode LP ION OP down]]]]

# the stack, from the top down
set op2 [expr {$second ? [both {OP2}] : {}}]
set eop2 [expr {$second ? [both {EOP2}] : {}}]
channel R0 [concat $links_top [list $deg_top] VSS]
row R $band
channel R1 [concat [list $deg_bottom] $links_bottom SP SN VSS VDD [both {EMP EOP}] $eop2 PB]
row UBA $ub_a
channel U1 {VDD MIDP MIDN MIDR PC}
row UCA $uc_a
channel U2 {MIDP SP LIFT SN MIDN MIDR VDD}
row UCB $uc_b
channel U3 {PC VDD MIDP MIDN MIDR}
row UBB $ub_b
channel F0 {PB INP INN SP SN CP CN VSS}
row F $row_f
channel F1 {SP SN DP DN DP DN NB VSS LIFT}
row S1 $s1
channel S12 {NB DP DN NB VSS}
row S2 $s2
channel M0 [concat NB VDD [both {GP CP}] $op2 [both {ION}] [both {EMP EOP}] $eop2 [both {OP}]]
row M1 $m1
channel M12 {GP GN CP CN GP GN CP CN}
row M2 $m2
channel M3 [concat [both {GP OP}] $op2 [both {ION}] VDD [both {EMP EOP}] $eop2]

# ---- drawing ------------------------------------------------------------------------------------
puts "$CELL: drawing the devices"
file mkdir $OUT
cd $OUT
foreach f [glob -nocomplain *.mag ../$CELL.gds] { file delete $f }
foreach entry $stack {
    if {[lindex $entry 0] ne "row"} { continue }
    foreach it [lindex $entry 2] {
        switch [lindex $it 0] {
            mos - dummy {
                lassign $it - - type w l nf side
                mos_cell $type $w $l $nf [expr {$side eq "up" ? "down" : "up"}]
            }
            res { res_cell [lindex $it 2] }
        }
    }
}
set cap [cap_cell $CAP]
stack_geometry
load $CELL -force
foreach entry $stack {
    if {[lindex $entry 0] eq "row"} { draw_row [lindex $entry 1] [lindex $entry 2] }
}

# wells: the unit array and the mirror units on VDD; each follower and cascode on its own source
puts "$CELL: wells"
nwell {U*}
nwell {W*}
foreach t [concat {FP FN KP KN LP LN} [expr {$second ? {L2P L2N} : {}}]] {
    lassign [nwell [list $t ${t}*]] x1 y1 x2 y2
    if {$t in {FP KP}} {
        set w [expr {$x2 - $x1}]; set h [expr {$y2 - $y1}]
        puts [format "%s: %s wells %.2f x %.2f um, %.0f um2, %.1f um round" $CELL [expr {$t eq "FP" ? "follower" : "cascode"}] \
            $w $h [expr {$w * $h}] [expr {2 * ($w + $h)}]]
    }
}

# compensation capacitors over the shunts and copies; the top plate goes to DP by metal4
puts "$CELL: capacitors"
lassign $rowy(F) fy1 fy2
set cy [expr {($fy1 + $fy2) / 2.0}]
lassign $geo($cap) bx1 by1 bx2 by2 mx1 my1 mx2 my2 px1 py1 px2 py2
set vss_y [track_y F0 VSS]
set capx $hx
set plates {}
foreach {side dtrack} {P DP N DN} {
    set hx [expr {$side eq "P" ? $capx : -$capx}]
    place_cell $cap $hx $cy
    if {$side eq "P"} {
        # drawn mirrored, so that the bottom plate's own contact lies on the outer side
        sideways
        set inner [expr {$hx - $px1}]
        set outer [expr {$hx - $px2}]
        set edge [expr {$hx - $mx1}]
    } else {
        set inner [expr {$hx + $px1}]
        set outer [expr {$hx + $px2}]
        set edge [expr {$hx + $mx1}]
    }
    lappend obstacles [list [expr {$hx + $mx1 - $CAP_CLEAR}] [expr {$cy + $my1 - $CAP_CLEAR}] [expr {$hx + $mx2 + $CAP_CLEAR}] [expr {$vss_y + 0.5}]]
    # bottom plate: a metal3 stub up to the VSS track of the channel above
    rect m3 [expr {$hx - $TW / 2.0}] [expr {$cy + $my2 - 0.5}] [expr {$hx + $TW / 2.0}] [expr {$vss_y + $TH / 2.0}]
    via via2 [expr {$hx - 0.3}] [expr {$vss_y - 0.2}] [expr {$hx + 0.3}] [expr {$vss_y + 0.2}]
    lappend points [list F0 VSS $hx]
    lappend plates [list $dtrack $inner $edge]
}

# trunks, each near the parts it joins
puts "$CELL: trunks"
set ax1 [left_edge $ub_a]
set xl [tcl::mathfunc::min {*}[lmap r [list $ub_a $row_f $s1 $m1 $m2 $band] {left_edge $r}]]
proc trunk_pair {net near {edge {}} {reach {}}} {
    trunk $net $near $edge $reach
    return [trunk [side_net $net] [expr {-$near}] $edge $reach]
}
trunk_pair SP [item_x $row_f FP]
trunk_pair INP [expr {[item_x $row_f FP] + 6}] top
foreach pl $plates {
    lassign $pl net inner edge
    set near [expr {$inner > 0 ? $edge - $CAP_CLEAR - $TW : $edge + $CAP_CLEAR + $TW}]
    set x [trunk $net $near {} $cy]
    # top plate to the trunk on metal4
    set x1 [expr {min($x, $inner)}]
    set x2 [expr {max($x, $inner)}]
    rect m4 [expr {$x1 - 1.0}] [expr {$cy - 1.0}] [expr {$x2 + 1.0}] [expr {$cy + 1.0}]
    via via3 [expr {$x - 0.25}] [expr {$cy - 0.4}] [expr {$x + 0.25}] [expr {$cy + 0.4}]
}
trunk_pair CP [expr {[left_edge $row_f] - 1}]
trunk_pair GP [item_x $m1 KP]
trunk_pair ION [item_x $m2 LP] bottom
foreach net [concat {OP} [expr {$second ? {OP2} : {}}]] { trunk_pair $net [item_x $m1 WP11] }
foreach {net near edge} [list PB [expr {$ax1 - 2}] top PC [expr {$ax1 - 2}] top VDD [expr {$xl - 2}] top \
                           MIDR 0 {} LIFT 0 {} VSS 0 bottom NB 0 {}] {
    trunk $net $near $edge
}
trunk_pair MIDP [expr {$ax1 + 10}]
foreach net [concat {EMP EOP} [expr {$second ? {EOP2} : {}}]] { trunk_pair $net [expr {$xl - 2}] }

# every net that spans channels must have its trunk
foreach ch [array names chan] {
    foreach r [lsearch -all -inline -index 0 $risers $ch] {
        set net [lindex $r 1]
        if {[llength [net_span $net]] > 1 && [trunk_x $net] eq {}} { fail "$net spans channels but has no trunk" }
    }
}
puts "$CELL: channels"
draw_channels
draw_trunks

# ---- ports at the cell edge ------------------------------------------------------------------------
select top cell
lassign [um [box values]] cx1 cy1 cx2 cy2
foreach t $trunks {
    lassign $t net x y1 y2 edge
    if {$edge eq "top"} {
        rect m3 [expr {$x - $TW / 2.0}] $y2 [expr {$x + $TW / 2.0}] $cy2
        label_at $net m3 [expr {$x - $TW / 2.0}] [expr {$cy2 - 1.0}] [expr {$x + $TW / 2.0}] $cy2
    } elseif {$edge eq "bottom"} {
        rect m3 [expr {$x - $TW / 2.0}] $cy1 [expr {$x + $TW / 2.0}] $y1
        label_at $net m3 [expr {$x - $TW / 2.0}] $cy1 [expr {$x + $TW / 2.0}] [expr {$cy1 + 1.0}]
    }
}

# ---- write ----------------------------------------------------------------------------------------
select top cell
lassign [um [box values]] cx1 cy1 cx2 cy2
puts "$CELL: [format %.2f [expr {$cx2 - $cx1}]] x [format %.2f [expr {$cy2 - $cy1}]] um"
save $CELL
gds write ../$CELL.gds
quit -noprompt
