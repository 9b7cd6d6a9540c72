# DEVICE SIZES (um), one line per device group
# gm
set gm_core {w 2.5  l 0.5  n 120 rows 2} ;# XM1 core nfet, n/rows fingers a row with dummy ends
set gm_load {w 16   l 2    n 60  rows 2} ;# XM5 pfet load, n/rows fingers a row either side of XM4
set gm_pd   {w 16   l 2    n 2}          ;# XM4 PD diode, n/rows fingers at each load row's centre
set gm_en   {w 0.42 l 0.15 n 1}          ;# XM6 EN pull-up on PD
set gm_nb   {w 8    l 8    n 1}          ;# XM2 NB input diode
set gm_mir  {w 8    l 8    n 4}          ;# XM3 mirror into PD, n/2 units either side of XM2
set gm_lift {w 0.69 l 6.3  n 2 fold 1}   ;# XR5 XR6 in series IBC to LIFT to NB
set gm_rfb  {w 0.35 l 70   n 4 fold 2}   ;# XR1 to XR4 in series XOUT to XIN
# bias
set b_pair  {w 2.5  l 0.5  nf 1 a 6 k 4} ;# a groups of k/2 XM2, one XM1, k/2 XM2
set b_pmir  {w 30   l 6    m 6 rows 2}   ;# XM3 XM4 (m units each), XM5 XM6 (one each), a unit split over rows
set b_res   {w 2.85 l 11.14 n 6}         ;# XR1 to XR6 in parallel NS to VSS
set b_su    {w 1    l 0.5}               ;# XM8 start-up sense, XM9 injector
set b_sup   {w 0.42 l 15}                ;# XM7 start-up pull-up
set b_swn   {w 0.42 l 0.15}              ;# XM10 XM11 XM14
set b_swp   {w 0.42 l 0.15}              ;# XM12
set b_invp  {w 0.84 l 0.15}              ;# XM13 EN inverter pfet

# DRAWING RULES OF THIS SCRIPT (um)
set ugap 0.5      ;# diffusion to diffusion between units of a row
set ringm 0.9     ;# guard ring centreline to the nearest unit
set rowgap 2.0    ;# ring centreline to ring centreline between groups
set trkgap 0.3    ;# between tracks

file mkdir build/layout
foreach f [glob -nocomplain build/layout/*.mag] {file delete $f}
cd build/layout

proc l_um {v} {return [format %.3fum [expr {round($v*200.0)/200.0}]]}
proc l_bx {x1 y1 x2 y2} {box values [l_um $x1] [l_um $y1] [l_um $x2] [l_um $y2]}
proc l_rect {layer x1 y1 x2 y2} {l_bx $x1 $y1 $x2 $y2; paint $layer}
proc l_sq {layer x y w h} {l_rect $layer [expr {$x-$w/2.}] [expr {$y-$h/2.}] [expr {$x+$w/2.}] [expr {$y+$h/2.}]}
proc l_via1 {x y} {l_sq via1 $x $y 0.26 0.26}

# Track of a net at height y, reached from x (metal2 to the net's riser, drawn at the end).
proc l_track {net y x h} {
    global tracks
    lappend tracks [list $net $y $x $h]
}

# Place a generated device with its bounding box's left edge at xl and its centre at height cy.
# Returns the centre x and the bounding box width and height.
proc l_place {dev name params xl cy {rot 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$dev $name {*}$params
    if {$rot} {clockwise 90}
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($xl*200) - $x1}]
    set dy [expr {round($cy*200) - ($y1+$y2)/2}]
    if {$dx >= 0} {move e ${dx}i} else {move w [expr {-$dx}]i}
    if {$dy >= 0} {move n ${dy}i} else {move s [expr {-$dy}]i}
    select clear
    return [list [expr {$xl + ($x2-$x1)/400.0}] [expr {($x2-$x1)/200.0}] [expr {($y2-$y1)/200.0}]]
}

# UNITS: {device w l nf gate-nets strip-nets}, strips left to right, nf+1 of them
proc l_unit {dev w l nf d g s} {
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {lappend strips [expr {$j % 2 ? $d : $s}]}
    return [list $dev $w $l $nf [lrepeat $nf $g] $strips]
}
proc l_dummy {dev w l nf rail} {l_unit $dev $w $l $nf $rail $rail $rail}
# n fingers in one diffusion with a dummy finger at each end that shares the rail source
proc l_array {dev w l n d g s} {
    if {$n % 2} {error "array of $dev: n = $n must be even so that both ends are source"}
    lassign [l_unit $dev $w $l $n $d $g $s] - - - - gates strips
    return [list $dev $w $l [expr {$n + 2}] [concat $s $gates $s] [concat $s $strips $s]]
}
# n fingers with a dummy finger at the left (side l) or right (side r) end only
proc l_half {side dev w l n d g s} {
    lassign [l_unit $dev $w $l $n $d $g $s] - - - - gates strips
    if {$side eq "r"} {set gates [lreverse $gates]; set strips [lreverse $strips]}
    if {$side eq "l"} {
        return [list $dev $w $l [expr {$n + 1}] [concat $s $gates] [concat $s $strips]]
    }
    return [list $dev $w $l [expr {$n + 1}] [concat $gates $s] [concat $strips $s]]
}

# Metal over a guard ring whose contact centrelines are the box x1 y1 x2 y2.
proc l_ringmetal {x1 y1 x2 y2} {
    foreach x [list $x1 $x2] {
        l_rect mcon [expr {$x-0.085}] [expr {$y1+0.3}] [expr {$x+0.085}] [expr {$y2-0.3}]
        l_rect m1 [expr {$x-0.145}] [expr {$y1-0.145}] [expr {$x+0.145}] [expr {$y2+0.145}]
    }
    foreach y [list $y1 $y2] {
        l_rect mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
        l_rect m1 [expr {$x1-0.145}] [expr {$y-0.145}] [expr {$x2+0.145}] [expr {$y+0.145}]
    }
}

# ROW: units side by side, gate tracks above and source/drain tracks below (each list from the
# device outwards, entries {net height}), all inside one guard ring: p-taps for kind n, n-well and
# n-taps for kind p. Every gate contact and every strip goes straight to its net's track in metal1.
# The ring is tied to the rail track where that track crosses the ring's right side.
# Returns the ring's bottom centreline.
proc l_row {ytop name units gtracks sdtracks kind rail} {
    global ugap ringm trkgap
    set wmax 0
    foreach u $units {set wmax [expr {max($wmax, [lindex $u 1])}]}
    # track centres relative to the device centre line
    set y [expr {$wmax/2. + 0.7}]
    foreach t $gtracks {
        lassign $t net h
        dict set gy $net [expr {$y + $h/2.}]
        set y [expr {$y + $h + $trkgap}]
    }
    set rtop [expr {$y - $trkgap + 0.6}]
    set y [expr {-$wmax/2. - 0.7}]
    foreach t $sdtracks {
        lassign $t net h
        dict set sy $net [expr {$y - $h/2.}]
        set y [expr {$y - $h - $trkgap}]
    }
    set rbot [expr {$y + $trkgap - 0.6}]
    set y0 [expr {$ytop - $rtop}]
    set x $ringm
    set i 0
    foreach u $units {
        lassign $u dev w l nf gates strips
        if {$nf > 1 && $l < 0.26} {error "$name: a multi-finger unit needs l >= 0.26 (shorter gates get alternating contacts)"}
        set params [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 1 viagate 0]
        lassign [l_place $dev ${name}_$i $params $x $y0] cx bw
        set dx [expr {$l + 0.29}]
        set cw [expr {max(0.17, $l - 0.16)}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [expr {$cx + ($j - $nf/2.) * $dx}]
            set net [lindex $strips $j]
            if {![dict exists $sy $net]} {error "$name: no source/drain track for $net"}
            set yt [expr {$y0 + [dict get $sy $net]}]
            l_rect m1 [expr {$xs-0.13}] [expr {$yt-0.2}] [expr {$xs+0.13}] $y0
            l_via1 $xs $yt
            l_track $net $yt $xs [lindex [lsearch -index 0 -inline $sdtracks $net] 1]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$cx + ($k + 0.5 - $nf/2.) * $dx}]
            set yp [expr {$y0 + $w/2. + 0.275}]
            set net [lindex $gates $k]
            if {![dict exists $gy $net]} {error "$name: no gate track for $net"}
            set yt [expr {$y0 + [dict get $gy $net]}]
            l_sq mcon $xg $yp $cw 0.17
            l_sq m1 $xg $yp [expr {$cw + 0.12}] 0.23
            l_rect m1 [expr {$xg-0.13}] $yp [expr {$xg+0.13}] [expr {$yt+0.2}]
            l_via1 $xg $yt
            l_track $net $yt $xg [lindex [lsearch -index 0 -inline $gtracks $net] 1]
        }
        set x [expr {$x + $bw + $ugap}]
        incr i
    }
    set xr [expr {$x - $ugap + $ringm}]
    set yt [expr {$y0 + $rtop}]
    set yb [expr {$y0 + $rbot}]
    l_bx 0 $yb $xr $yt
    if {$kind eq "p"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    l_ringmetal 0 $yb $xr $yt
    foreach d [list $gy $sy] {
        if {[dict exists $d $rail]} {l_via1 $xr [expr {$y0 + [dict get $d $rail]}]}
    }
    return $yb
}

# RESISTOR: n equal segments side by side (turned to run in x) inside the generator's guard ring,
# joined in series from net first (right end of the top segment) to net last, or in parallel
# with first on the right ends and last on the left ends. Returns the ring's bottom.
proc l_resistor {ytop name dev w l n join first last rail} {
    set pitch [expr {$w + 0.48}]
    set hl [expr {($l - 0.16) / 2.}]
    lassign [l_place $dev $name [list w $w l $l nx $n guard 1] 0 0 1] X bw bh
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] fx1 fy1 fx2 fy2
    set hw [expr {$fy2 / 200.0}]      ;# half width and height of the ring centreline after the turn
    set hh [expr {$fx2 / 200.0}]
    set X [expr {$X - ($bw/2. - $hw)}]
    select cell $name
    move w [expr {round(($bw/2. - $hw)*200)}]i
    move s [expr {round(($hh - $ytop)*200)}]i
    select clear
    set Y [expr {$ytop - $hh}]
    # segment i lies at y = Y - c_i, c_i = (i - (n-1)/2) pitch; its terminals at x = X -+ tc
    set tc [expr {$hl + 1.05}]
    set hm 0.1
    set ya [expr {$Y + ($n-1)/2. * $pitch}]
    set yz [expr {$Y - ($n-1)/2. * $pitch}]
    if {$join eq "parallel"} {
        foreach xt [list [expr {$X - $tc}] [expr {$X + $tc}]] {
            l_rect m1 [expr {$xt-0.75}] [expr {$yz-$hm}] [expr {$xt+0.75}] [expr {$ya+$hm}]
        }
        set xz [expr {$X - $tc}]
    } else {
        for {set i 0} {$i < $n - 1} {incr i} {
            set yt [expr {$Y - ($i - ($n-1)/2.) * $pitch}]
            set xt [expr {$i % 2 ? $X + $tc : $X - $tc}]
            l_rect m1 [expr {$xt-0.75}] [expr {$yt-$pitch-$hm}] [expr {$xt+0.75}] [expr {$yt+$hm}]
        }
        set xz [expr {($n-1) % 2 ? $X + $tc : $X - $tc}]
    }
    l_sq m1 [expr {$X + $tc}] $ya 0.8 0.32
    l_via1 [expr {$X + $tc}] $ya
    l_track $first $ya [expr {$X + $tc}] 0.4
    l_sq m1 $xz $yz 0.8 0.32
    l_via1 $xz $yz
    l_track $last $yz $xz 0.4
    l_ringmetal [expr {$X - $hw}] [expr {$Y - $hh}] [expr {$X + $hw}] [expr {$Y + $hh}]
    set xtie [expr {$X + $hw - 1.0}]
    l_via1 $xtie [expr {$Y + $hh}]
    l_track $rail [expr {$Y + $hh}] $xtie 0.4
    return [expr {$Y - $hh}]
}

# RISERS: one metal3 riser per net right of the groups; every track runs to its riser.
# Ports get a labelled metal3 patch at the top of their riser, in the schematic's order.
proc l_finish {ports others widths ytop} {
    global tracks
    set xmax 0
    set runs [dict create]
    foreach t $tracks {
        lassign $t net y x h
        set xmax [expr {max($xmax, $x)}]
        set key [list $net $y]
        if {[dict exists $runs $key]} {set x [expr {min($x, [lindex [dict get $runs $key] 0])}]}
        dict set runs $key [list $x $h]
    }
    set x [expr {$xmax + 2.5}]
    set i 1
    foreach net [concat $ports $others] {
        set rw [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.6}]
        set rx [expr {$x + $rw/2.}]
        set ylo $ytop
        dict for {key run} $runs {
            lassign $key tn y
            lassign $run x0 h
            if {$tn ne $net} continue
            l_rect m2 [expr {$x0-0.3}] [expr {$y-$h/2.}] [expr {$rx+$rw/2.}] [expr {$y+$h/2.}]
            l_sq via2 $rx $y [expr {$rw-0.1}] [expr {$h-0.1}]
            set ylo [expr {min($ylo, $y - $h/2. - 0.1)}]
        }
        l_rect m3 $x $ylo [expr {$x + $rw}] [expr {$ytop + 1.0}]
        if {$net in $ports} {
            l_bx $x $ytop [expr {$x + $rw}] [expr {$ytop + 1.0}]
            paint m3
            label $net c m3
            port make $i
            incr i
        }
        set x [expr {$x + $rw + 0.6}]
    }
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# GM
load gm
set tracks {}
set y 0
dict with gm_en {set pullup [l_unit $pfet $w $l $n PD EN VDD]}
dict with gm_load {
    if {$n % (2 * $rows)} {error "gm_load: n = $n must split evenly over two halves of $rows rows"}
    set half [expr {$n / $rows / 2}]
    set pn [expr {[dict get $gm_pd n] / $rows}]
    for {set r 0} {$r < $rows} {incr r} {
        set units [list [l_half l $pfet $w $l $half XOUT PD VDD]]
        lappend units [l_unit $pfet [dict get $gm_pd w] [dict get $gm_pd l] $pn PD PD VDD]
        lappend units [l_half r $pfet $w $l $half XOUT PD VDD]
        if {$r == 0} {lappend units $pullup}
        set y [l_row [expr {$r ? $y - $rowgap : 0}] load$r $units {{PD 0.4} {VDD 0.4} {EN 0.4}} {{XOUT 1.0} {VDD 1.0} {PD 0.4}} p VDD]
    }
}

set units [list]
set mw [dict get $gm_mir w]; set ml [dict get $gm_mir l]; set mn [dict get $gm_mir n]
lappend units [l_dummy $nfet $mw $ml 1 VSS]
for {set i 0} {$i < $mn / 2} {incr i} {lappend units [l_unit $nfet $mw $ml 1 PD NB VSS]}
dict with gm_nb {for {set i 0} {$i < $n} {incr i} {lappend units [l_unit $nfet $w $l 1 NB NB VSS]}}
for {set i [expr {$mn / 2}]} {$i < $mn} {incr i} {lappend units [l_unit $nfet $mw $ml 1 PD NB VSS]}
lappend units [l_dummy $nfet $mw $ml 1 VSS]
set y [l_row [expr {$y - $rowgap}] mir $units {{NB 0.4} {VSS 0.4}} {{VSS 0.4} {PD 0.4} {NB 0.4}} n VSS]

dict with gm_core {
    if {$n % $rows} {error "gm_core: n = $n is not a multiple of rows = $rows"}
    for {set r 0} {$r < $rows} {incr r} {
        set units [list [l_array $nfet $w $l [expr {$n / $rows}] XOUT XIN VSS]]
        set y [l_row [expr {$y - $rowgap}] core$r $units {{XIN 0.4} {VSS 0.4}} {{XOUT 1.0} {VSS 1.0}} n VSS]
    }
}

proc l_xhigh {w} {return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]]}
dict with gm_lift {
    set y [l_resistor [expr {$y - $rowgap}] lift [l_xhigh $w] $w [expr {double($l) / $fold}] [expr {$n * $fold}] series IBC NB VSS]
}
dict with gm_rfb {
    set y [l_resistor [expr {$y - $rowgap}] rfb [l_xhigh $w] $w [expr {double($l) / $fold}] [expr {$n * $fold}] series XOUT XIN VSS]
}
l_finish {VDD VSS EN IBC XIN XOUT} {PD NB} {VDD 1.2 VSS 1.2 XOUT 1.2} 0.6

# BIAS
load bias
set tracks {}

# Interdigitated pfet mirror
# A 30 um finger puts its middle more than 15 um from the ring's n-tap (LU.3), so every unit
# is split into rows pieces of w/rows, one a row, and odd rows run in the reverse order.
dict with b_pmir {
    if {$m % 2} {error "b_pmir: m = $m must be even"}
    set drain {XM3 PG XM4 NG XM5 IBC XM6 IBR}
    set order {}
    for {set i 0} {$i < $m / 2} {incr i} {lappend order XM3 XM4}
    lappend order XM5 XM6
    for {set i 0} {$i < $m / 2} {incr i} {lappend order XM4 XM3}
    set uw [expr {double($w) / $rows}]
    set y 0
    for {set r 0} {$r < $rows} {incr r} {
        set units [list [l_dummy $pfet $uw $l 1 VDD]]
        foreach d [expr {$r % 2 ? [lreverse $order] : $order}] {
            lappend units [l_unit $pfet $uw $l 1 [dict get $drain $d] PG VDD]
        }
        lappend units [l_dummy $pfet $uw $l 1 VDD]
        set y [l_row [expr {$r ? $y - $rowgap : 0}] pmir$r $units {{PG 0.4} {VDD 0.4}} {{VDD 0.4} {PG 0.4} {NG 0.4} {IBC 0.4} {IBR 0.4}} p VDD]
    }
}

set units [list]
dict with b_swp {lappend units [l_unit $pfet $w $l 1 PG EN VDD]}
dict with b_invp {lappend units [l_unit $pfet $w $l 1 ENB EN VDD]}
dict with b_sup {lappend units [l_unit $pfet $w $l 1 SU ENB VDD]}
set y [l_row [expr {$y - $rowgap}] pen $units {{EN 0.4} {ENB 0.4}} {{VDD 0.4} {PG 0.4} {ENB 0.4} {SU 0.4}} p VDD]

# Common-centroid pair
dict with b_pair {
    if {$k % 2} {error "b_pair: k = $k must be even for the common-centroid row"}
    set B [l_unit $nfet $w $l $nf PG NG NS]
    set A [l_unit $nfet $w $l $nf NG NG VSS]
    set units [list [l_dummy $nfet $w $l $nf VSS]]
    for {set g 0} {$g < $a} {incr g} {
        lappend units {*}[lrepeat [expr {$k / 2}] $B] $A {*}[lrepeat [expr {$k / 2}] $B]
    }
    lappend units [l_dummy $nfet $w $l $nf VSS]
}
set y [l_row [expr {$y - $rowgap}] pair $units {{NG 0.4} {VSS 0.4}} {{VSS 0.4} {NS 0.4} {NG 0.4} {PG 0.4}} n VSS]

set units [list]
dict with b_su {
    lappend units [l_unit $nfet $w $l 1 SU NG VSS]
    lappend units [l_unit $nfet $w $l 1 VDD SU NG]
}
dict with b_swn {
    lappend units [l_unit $nfet $w $l 1 SU ENB VSS]
    lappend units [l_unit $nfet $w $l 1 NG ENB VSS]
    lappend units [l_unit $nfet $w $l 1 ENB EN VSS]
}
set y [l_row [expr {$y - $rowgap}] nen $units {{NG 0.4} {SU 0.4} {ENB 0.4} {EN 0.4}} {{VSS 0.4} {SU 0.4} {NG 0.4} {ENB 0.4} {VDD 0.4}} n VSS]

dict with b_res {
    set y [l_resistor [expr {$y - $rowgap}] rb [l_xhigh $w] $w $l $n parallel NS VSS VSS]
}
l_finish {VDD VSS EN IBC IBR} {NG PG NS SU ENB} {} 0.6

catch {cellname delete (UNNAMED)}
writeall force
quit -noprompt
