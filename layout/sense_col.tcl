# ----------------------------------------------------------------------------
# sense_col.tcl   Sense column layout in Magic, sky130A
# ----------------------------------------------------------------------------
# The bitcell is not drawn. Its pitch is taken as 3.68 um (8 tracks of 0.46 um, a thin
# 8T cell on the kit's logic rules), so this cell is two columns wide, 7.36 um. Cells abut
# side by side; the second row is shifted by one bitcell column, so this cell's RBLN at the
# bottom edge lands on the RBL entry of the cell below.
# Coordinates are in um from the top of the precharge row (y negative); the replica ports
# lie above it, under the array's edge. The cell is moved up at the end.

set out_dir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir

# ---- helpers -----------------------------------------------------------------

proc um {v} { return "[format %.3f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# a wire of width w along one axis
proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
# a poly strip that joins a pfet's gate to an nfet's gate of length 0.15
proc bridge {x y1 y2} { rect poly [expr {$x-0.075}] $y1 [expr {$x+0.075}] $y2 }
# a wire from (x1, y1) to (x2, y2), vertical first, with square ends
proc lwire {layer x1 y1 x2 y2 w} {
    set h [expr {$w/2.0}]
    rect $layer [expr {$x1-$h}] [expr {min($y1,$y2)-$h}] [expr {$x1+$h}] [expr {max($y1,$y2)+$h}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {$y2-$h}] [expr {max($x1,$x2)+$h}] [expr {$y2+$h}]
}

# contacts centred on (x, y), drawn by the kit's own via procedures
proc centred {x y w h} {
    box values [um [expr {$x-$w/2.0}]] [um [expr {$y-$h/2.0}]] \
               [um [expr {$x+$w/2.0}]] [um [expr {$y+$h/2.0}]]
}
proc mcon {x y} { centred $x $y 0.17 0.17; sky130::mcon_draw }
proc via1 {x y} { centred $x $y 0.26 0.26; sky130::via1_draw }
# via1 on a vertical metal1 column: both metals extended along the column
proc via1v {x y} {
    centred $x $y 0.26 0.26
    paint via1
    centred $x $y 0.26 0.36
    paint m1
    paint m2
}
proc via2 {x y} { centred $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.32 0.32; sky130::via3_draw }
# met1 to met3, and met2 to met4
proc stack13 {x y} { via1 $x $y; via2 $x $y }
proc stack24 {x y} { via2 $x $y; via3 $x $y }

# a closed tap ring: diffusion and local interconnect 0.17 um wide, contacts on the straight
# sides only (the corners keep the diffusion and interconnect overlap of the contacts)
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    foreach layer [list $diff li] {
        rect $layer [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y1+0.085}]
        rect $layer [expr {$x1-0.085}] [expr {$y2-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]
        rect $layer [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x1+0.085}] [expr {$y2+0.085}]
        rect $layer [expr {$x2-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]
    }
    rect $cont [expr {$x1+0.26}] [expr {$y1-0.085}] [expr {$x2-0.26}] [expr {$y1+0.085}]
    rect $cont [expr {$x1+0.26}] [expr {$y2-0.085}] [expr {$x2-0.26}] [expr {$y2+0.085}]
    rect $cont [expr {$x1-0.085}] [expr {$y1+0.26}] [expr {$x1+0.085}] [expr {$y2-0.26}]
    rect $cont [expr {$x2-0.085}] [expr {$y1+0.26}] [expr {$x2+0.085}] [expr {$y2-0.26}]
}

# substrate and well taps: a stripe of contacts with local interconnect over it
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    if {[expr {$x2-$x1}] > [expr {$y2-$y1}]} {
        rect $cont [expr {$x1+0.12}] $y1 [expr {$x2-0.12}] $y2
    } else {
        rect $cont $x1 [expr {$y1+0.12}] $x2 [expr {$y2-0.12}]
    }
    rect li $x1 $y1 $x2 $y2
}

# kit devices from Magic's generators, one cell per size, placed by the centre of the gate
array set centre {}
proc device {model w l nf topc botc viagate {viadrn 100} {viasrc 100}} {
    global centre
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
                  guard 0 topc $topc botc $botc viagate $viagate viadrn $viadrn viasrc $viasrc]
    if {![info exists centre($cell)]} {
        load $cell
        units microns
        select clear
        box values -20um -20um 20um 20um
        select area [dict get {nfet_01v8 nfet pfet_01v8 pfet pfet_01v8_hvt pfethvt} $model]
        lassign [select bbox] x1 y1 x2 y2
        set centre($cell) [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
        select clear
        units internal
        load sense_col
    }
    return $cell
}

# orient: 0 (gate vertical), 90 (gate horizontal, top contact to the right), 270, h (mirrored)
proc place {name cell x y {orient 0}} {
    global centre
    lassign $centre($cell) cx cy
    units internal
    box values 0 0 0 0
    getcell $cell $orient child [um $cx] [um $cy] parent [um $x] [um $y]
    identify $name
    select clear
}

# MIM capacitors are placed by the centre of the capacitor layer (the generator puts its
# bottom plate contact column on the right)
proc cap {name w l x y {orient 0}} {
    global centre
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    if {![info exists centre($cell)]} {
        load $cell
        units microns
        select clear
        box values -40um -40um 40um 40um
        select area mimcap
        lassign [select bbox] x1 y1 x2 y2
        set centre($cell) [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
        select clear
        units internal
        load sense_col
    }
    place $name $cell $x $y $orient
}

load sense_col -silent
edit
snap internal
units internal

# ---- floorplan -----------------------------------------------------------------
set WIDTH   7.36
set C       3.68

# metal2 tracks at the top edge on the 0.46 um bitcell track grid
set X_RBL   2.99
set X_RBLN  6.67
set X_SHL   6.21
set X_SHR   7.13
# mirror of the near shield, so RBL and RREF see the same neighbour
set X_VSSL  [expr {$WIDTH - $X_SHL}]
# RREF leaves MREF at the mirror point of RBL
set X_RREF  [expr {$WIDTH - $X_RBL}]

# the pair's gate lines, one on each side of the input column
set X_GATE_L [expr {$C - 1.275}]
set X_GATE_R [expr {$C + 1.275}]

# precharge devices and straps
set Y_PREB   -0.35
set Y_PRE    -1.09
set Y_VDDT   -2.0
set Y_JOG    -2.6
set X_MPRE   2.77
set X_MREF   [expr {2*$C - $X_MPRE}]

# input column, gates horizontal: dummy, strip 1 (A B), dummy, strip 2 (B A), dummy
set Y_DUMMY0 -4.19
set Y_STRIP1 -6.685
set Y_DUMMY1 -9.18
set Y_STRIP2 -11.675
set Y_DUMMY2 -14.17
set Y_RING_T -2.95
set Y_TAIL   -15.76
set Y_M34    -18.04
set Y_M34PC  -19.315
set Y_XP     -19.715
set Y_XN     -20.115
set Y_RING_B -20.55
set Y_WIN    -15.42

# CVR over the precharge and the column, CRA and CRB side by side below a window that
# holds the RBL and RREF stacks: a stack keeps 1.34 um from any capacitor (capm.11).
# CVR2 lies below CRA and CRB, over the cross-coupled pfets.
set Y_VREF    -0.35
set Y_PLATE_T -0.95
set Y_PLATE_B -31.0

# ---- precharge ---------------------------------------------------------------------

hwire m1 0 $WIDTH $Y_PREB 0.23
hwire m3 0 $WIDTH $Y_VREF 0.40
hwire m1 0 $WIDTH $Y_VDDT 0.48
rect nwell 0 -2.45 $WIDTH -0.05
tap n 0.30 [expr {$Y_VDDT-0.085}] [expr {$WIDTH-0.30}] [expr {$Y_VDDT+0.085}]
for {set x 0.5} {$x < $WIDTH-0.3} {set x [expr {$x+0.5}]} { mcon $x $Y_VDDT }

set pre [device pfet_01v8 0.84 0.15 1 1 0 100]
place xMPRE $pre $X_MPRE $Y_PRE
place xMREF $pre $X_MREF $Y_PRE

# MPRE: VDD outside, RBL inside; MREF: VREF outside, RREF inside
set x_vdd_src  [expr {$X_MPRE - 0.22}]
set x_vref_src [expr {$X_MREF + 0.22}]
rect m1 [expr {$x_vdd_src-0.115}] [expr {$Y_VDDT}] [expr {$x_vdd_src+0.115}] [expr {$Y_PRE-0.4}]
via1v $x_vdd_src  $Y_PRE
via1v $X_RBL      $Y_PRE
via1v $X_RREF      $Y_PRE
via1v $x_vref_src $Y_PRE
vwire m2 $x_vref_src $Y_PRE $Y_VREF 0.14
via2 $x_vref_src $Y_VREF
vwire m2 $x_vdd_src $Y_PRE -1.30 0.14
via2 $x_vdd_src -1.30

# ---- RBL and RREF: mirrored routes from the precharge drains into the pair -----------
# Each route is a list of metal2 points, RREF's the mirror image of RBL's about the axis.
# They must stay equal: a difference of 1 fF between the two lines moves the trip point
# by about 4 mV.
set rbl_route  [list [list $X_RBL  $Y_PRE] [list $X_RBL  $Y_JOG] [list $X_GATE_L $Y_JOG] \
                     [list $X_GATE_L $Y_WIN]]
set rref_route [list [list $X_RREF $Y_PRE] [list $X_RREF $Y_JOG] [list $X_GATE_R $Y_JOG] \
                     [list $X_GATE_R $Y_WIN]]
proc draw_route {route layer w} {
    set prev {}
    foreach p $route {
        if {$prev ne {}} {
            lassign $prev x1 y1
            lassign $p x2 y2
            if {$x1 == $x2} { vwire $layer $x1 $y1 $y2 $w } else { hwire $layer $x1 $x2 $y1 $w }
            # square the corner
            rect $layer [expr {$x2-$w/2}] [expr {$y2-$w/2}] [expr {$x2+$w/2}] [expr {$y2+$w/2}]
        }
        set prev $p
    }
}
draw_route $rbl_route m2 0.14
draw_route $rref_route m2 0.14
# ---- replica read ports on RREF ---------------------------------------------------------
# Off nfets of the array's read-port size, so that RREF's share to VSS follows the transistor
# corner as RBL's does. Two ports share a source on VSS and each keeps a drain of its own
# (0.42 x 0.29 um, as the array's port): ports that share drains carry half the junction.
# Rows pair up round a poly bar that takes the gates to VSS, with taps between row pairs.
# The count was set on the extracted cell, where the drain straps stand for part of the
# array's wire. The schematic's MRR holds the same count.
set RR_PORTS  {8 8 4}
set X_RR      0.52
set RR_PITCH  1.44
set Y_RR      0.15
# the top edge: 0.18 um above the last tap, or 0.2 um above the last bar's contact where the
# last row pair holds one row
if {[llength $RR_PORTS] % 2} {
    set Y_TOP [expr {$Y_RR + ([llength $RR_PORTS]/2)*1.85 + 1.375}]
} else {
    set Y_TOP [expr {$Y_RR + ([llength $RR_PORTS]/2)*1.85 + 0.35}]
}

# one row of up to eight ports: pairs D G S G D, a lone D G S at the end of an odd row
proc replica_row {xl ydiff nports} {
    global RR_PITCH
    set yc [expr {$ydiff+0.21}]
    if {$nports == 0} { return 0 }
    for {set j 0} {$j < $nports} {incr j 2} {
        set xp [expr {$xl + ($j/2)*$RR_PITCH}]
        set lone [expr {$j+1 == $nports}]
        set contacts [expr {$lone ? {0.06 0.50} : {0.06 0.50 0.94}}]
        set drains   [expr {$lone ? {0.145} : {0.145 1.025}}]
        rect ndiff $xp $ydiff [expr {$xp + ($lone ? 0.73 : 1.17)}] [expr {$ydiff+0.42}]
        foreach xc $contacts {
            set x1 [expr {$xp+$xc}]
            rect ndc $x1 [expr {$ydiff+0.06}] [expr {$x1+0.17}] [expr {$ydiff+0.36}]
            rect li  $x1 [expr {$ydiff-0.02}] [expr {$x1+0.17}] [expr {$ydiff+0.44}]
        }
        foreach xc $drains { mcon [expr {$xp+$xc}] $yc }
    }
    # drains to RREF, the strap as long as a full row's in every row
    set xr [expr {$xl + 3*$RR_PITCH + 1.14}]
    hwire m1 [expr {$xl+0.03}] $xr $yc 0.23
    return $xr
}

tap p 0.15 $Y_RR [expr {$WIDTH-0.15}] [expr {$Y_RR+0.17}]
set y_taps [list [expr {$Y_RR+0.085}]]
set rr_rows {}
set X_RR_END 0
for {set row 0} {$row < [llength $RR_PORTS]} {incr row 2} {
    set b    [expr {$Y_RR + ($row/2)*1.85}]
    set ya   [expr {$b+0.44}]
    set yb   [expr {$b+1.16}]
    set ybar [expr {$b+1.01}]
    set na   [lindex $RR_PORTS $row]
    set nb   [lindex $RR_PORTS [expr {$row+1}]]
    if {$nb eq ""} { set nb 0 }
    foreach n [list $na $nb] y [list $ya $yb] {
        if {$n > 0} {
            set X_RR_END [expr {max($X_RR_END, [replica_row $X_RR $y $n])}]
            lappend rr_rows [expr {$y+0.21}]
        }
    }
    # gates through both rows into the bar, the bar to VSS at its left end
    set nmax [expr {max($na,$nb)}]
    for {set j 0} {$j < $nmax} {incr j} {
        set xg [expr {$X_RR + ($j/2)*$RR_PITCH + ($j%2 ? 0.73 : 0.29)}]
        set y1 [expr {$j < $na ? $ya-0.13 : $ybar-0.075}]
        set y2 [expr {$j < $nb ? $yb+0.55 : $ybar+0.075}]
        rect poly $xg $y1 [expr {$xg+0.15}] $y2
    }
    set x_pc [expr {$X_RR-0.275}]
    set x_bar_end [expr {$X_RR + (($nmax-1)/2)*$RR_PITCH + (($nmax-1)%2 ? 0.88 : 0.44)}]
    rect poly [expr {$x_pc-0.135}] [expr {$ybar-0.075}] $x_bar_end [expr {$ybar+0.075}]
    rect poly [expr {$x_pc-0.135}] [expr {$ybar-0.165}] [expr {$x_pc+0.135}] [expr {$ybar+0.165}]
    rect pc [expr {$x_pc-0.085}] [expr {$ybar-0.085}] [expr {$x_pc+0.085}] [expr {$ybar+0.085}]
    vwire li $x_pc $b [expr {$nb > 0 ? $b+2.02 : $ybar+0.165}] 0.17
    # sources down to this tap (lower row) and up to the next (upper row)
    for {set j 0} {$j < $nmax} {incr j 2} {
        set xs [expr {$X_RR + ($j/2)*$RR_PITCH + 0.585}]
        if {$j < $na} { vwire li $xs [expr {$b+0.17}] [expr {$ya+0.2}] 0.17 }
        if {$j < $nb} { vwire li $xs [expr {$yb+0.2}] [expr {$b+1.85}] 0.17 }
    }
    if {$nb > 0} {
        tap p 0.15 [expr {$b+1.85}] [expr {$WIDTH-0.15}] [expr {$b+2.02}]
        lappend y_taps [expr {$b+1.935}]
    }
}

# taps to the VSS shields
foreach y $y_taps {
    hwire m1 0 $WIDTH $y 0.3
    for {set x 0.5} {$x < $WIDTH-0.3} {set x [expr {$x+0.5}]} { mcon $x $y }
    via1 $X_SHL $y
    via1 $X_SHR $y
}

# RREF up from MREF's drain through every row, as RBL comes down from the array
set Y_RREF_TOP [lindex $rr_rows end]
vwire m2 $X_RREF $Y_PRE $Y_RREF_TOP 0.14
foreach y $rr_rows { via1 $X_RREF $y }

# the array's bitline enters from the top edge
vwire m2 $X_RBL $Y_TOP $Y_PRE 0.14

# ---- input pair: ABBA column with dummies, in its own substrate ring ----------------
# Each strip holds one finger of each device round a shared tail node, so P1 and P2 each
# get one end of each strip. The dummies have their own diffusion, all on VSS.
set strip [device nfet_01v8 2 1 2 1 1 0]
set dummy [device nfet_01v8 2 1 1 1 1 0]
place xPAIR1 $strip $C $Y_STRIP1 90
place xPAIR2 $strip $C $Y_STRIP2 90
foreach {name y} [list xDUM0 $Y_DUMMY0 xDUM1 $Y_DUMMY1 xDUM2 $Y_DUMMY2] {
    place $name $dummy $C $y 90
}

# gates top to bottom: strip 1 A B, strip 2 B A
set gates_rbl  [list [expr {$Y_STRIP1+0.645}] [expr {$Y_STRIP2-0.645}]]
set gates_rref [list [expr {$Y_STRIP1-0.645}] [expr {$Y_STRIP2+0.645}]]
foreach y $gates_rbl  { mcon $X_GATE_L $y }
foreach y $gates_rref { mcon $X_GATE_R $y }

# gate lines along the column, equal on both sides
set y_line_t [expr {$Y_DUMMY0+1.065}]
set y_line_b [expr {$Y_DUMMY2-0.43}]
vwire m1 $X_GATE_L $y_line_b $y_line_t 0.23
vwire m1 $X_GATE_R $y_line_b $y_line_t 0.23
via1 $X_GATE_L $y_line_t
via1 $X_GATE_R $y_line_t

# drains and sources: P1 on the left line, T in the middle, P2 on the right
set X_P1 [expr {$C-0.5}]
set X_P2 [expr {$C+0.5}]
via1 $X_P1 [expr {$Y_STRIP1+1.29}]
via1 $C    $Y_STRIP1
via1 $X_P2 [expr {$Y_STRIP1-1.29}]
via1 $X_P2 [expr {$Y_STRIP2+1.29}]
via1 $C    $Y_STRIP2
via1 $X_P1 [expr {$Y_STRIP2-1.29}]

# substrate ring on VSS round the pair, the tail and the cross-coupled nfets
set X_RING_L [expr {$C-1.8}]
set X_RING_R [expr {$C+1.8}]
ring p $X_RING_L $Y_RING_B $X_RING_R $Y_RING_T

# dummies: gates to the ring on both sides, sources and drains to the gates
foreach y [list $Y_DUMMY0 $Y_DUMMY1 $Y_DUMMY2] {
    foreach side {-1 1} {
        set xi [expr {$C+$side*1.19}]
        set xo [expr {$C+$side*1.8}]
        rect li $xi [expr {$y-0.085}] $xo [expr {$y+0.085}]
        foreach dir {1 -1} {
            rect li [expr {$C+$side*1.02}] [expr {$y+$dir*0.4}] [expr {$C+$side*1.36}] [expr {$y+$dir*0.73}]
        }
    }
}

# ---- tail -------------------------------------------------------------------------
# two devices mirrored about the axis, T inside and VSS outside, gates contacted below
set tail [device nfet_01v8 1 0.15 1 0 1 100]
place xM7A $tail [expr {$C-0.5}] $Y_TAIL
place xM7B $tail [expr {$C+0.5}] $Y_TAIL
set y_tail_pc [expr {$Y_TAIL-0.775}]
set y_vss_bar [expr {$Y_TAIL+0.775}]
hwire m1 [expr {$C-0.395}] [expr {$C+0.395}] $Y_TAIL 0.26
via1 $C $Y_TAIL
vwire m2 $C $Y_STRIP1 $Y_TAIL 0.14
foreach x [list [expr {$C-0.72}] [expr {$C+0.72}]] {
    rect m1 [expr {$x-0.115}] [expr {$Y_TAIL+0.4}] [expr {$x+0.115}] $y_vss_bar
}
hwire m1 $X_RING_L $X_RING_R $y_vss_bar 0.23
mcon $X_RING_L $y_vss_bar
mcon $X_RING_R $y_vss_bar

# SAEI reaches the tail from both sides
set X_SAEI_L [expr {$C-2.02}]
set X_SAEI_R [expr {$C+2.02}]
hwire m1 $X_SAEI_L $X_SAEI_R $y_tail_pc 0.23
via1 $X_SAEI_L $y_tail_pc
via1 $X_SAEI_R $y_tail_pc

# ---- cross-coupled nfets ------------------------------------------------------------
set m34 [device nfet_01v8 2 0.5 1 0 1 0]
place xM3 $m34 [expr {$C-0.895}] $Y_M34
place xM4 $m34 [expr {$C+0.895}] $Y_M34
set X_XN [expr {$C-1.29}]
set X_XP [expr {$C+1.29}]
foreach x [list $X_XN $X_P1 $X_P2 $X_XP] { via1v $x $Y_M34 }

# XP to M3's gate and XN to M4's gate cross on two levels below the devices, so the two
# crossings sit equally far from the SAEI bar above; the gate stubs are interconnect
vwire li [expr {$C-0.895}] $Y_M34PC $Y_XP 0.17
mcon [expr {$C-0.895}] $Y_XP
hwire m1 [expr {$C-0.895}] $X_XP $Y_XP 0.23
via1 $X_XP $Y_XP
vwire li [expr {$C+0.895}] $Y_M34PC $Y_XN 0.17
mcon [expr {$C+0.895}] $Y_XN
hwire m1 $X_XN [expr {$C+0.895}] $Y_XN 0.23
via1 $X_XN $Y_XN

# ---- capacitors ------------------------------------------------------------------
set Y_CVR  -7.76
set Y_CRAB -21.35
set L_CVR2 3.2
set Y_CVR2 [expr {-27.2 - $L_CVR2/2.0}]
cap xCVR  4.8  11.72 2.82 $Y_CVR
cap xCRA  1.86 8.6   1.35 $Y_CRAB
cap xCRB  1.86 8.6   [expr {$WIDTH-1.35}] $Y_CRAB h
cap xCVR2 4.8  $L_CVR2 2.82 $Y_CVR2

# bottom plates on VDD: one plate across the cell, open round the two stacks
rect m3 0 $Y_PLATE_B $WIDTH $Y_PLATE_T
foreach x [list $X_GATE_L $X_GATE_R] {
    box values [um [expr {$x-0.67}]] [um [expr {$Y_WIN-0.67}]] [um [expr {$x+0.67}]] [um [expr {$Y_WIN+0.67}]]
    erase m3
}

# top plates: CVR to VREF, CRA to RBL, CRB to RREF
rect m4 0.8 -2.2 1.4 [expr {$Y_VREF+0.16}]
rect m4 3.6 -2.2 4.2 [expr {$Y_VREF+0.16}]
via3 1.1 $Y_VREF
via3 3.9 $Y_VREF
foreach x [list $X_GATE_L $X_GATE_R] {
    stack24 $x $Y_WIN
    rect m3 [expr {$x-0.25}] [expr {$Y_WIN-0.25}] [expr {$x+0.25}] [expr {$Y_WIN+0.25}]
}
rect m4 1.25 -17.5 [expr {$X_GATE_L+0.165}] [expr {$Y_WIN+0.165}]
rect m4 [expr {$X_GATE_R-0.165}] -17.5 [expr {$WIDTH-1.25}] [expr {$Y_WIN+0.165}]

# CVR2's top plate reaches CVR's by a metal4 strap down the left edge, beside CRA. The strap
# at the right edge, beside CRB, is its mirror image tied to VDD at CVR2's contact column,
# so RBL and RREF gain equal couplings, to VREF and to VDD. A second VREF strap there slowed
# VREF's settling between reads and helped no supply step. A plate wider than 3 um keeps
# 0.4 um from other metal4 (m4.5b), so each strap meets a plate through a bar over its corner.
set y_cvr2_top [expr {$Y_CVR2 + $L_CVR2/2.0}]
rect m4 0    -14.2  1.2    -13.2
rect m4 0    [expr {$y_cvr2_top-0.4}] 0.3    -14.2
rect m4 0    [expr {$y_cvr2_top-0.4}] 1.0    [expr {$y_cvr2_top+0.3}]
rect m4 7.06 [expr {$y_cvr2_top-0.3}] $WIDTH -14.2
rect m4 6.38 [expr {$y_cvr2_top-0.3}] $WIDTH [expr {$y_cvr2_top+0.3}]

# ---- cross-coupled pfets and reset switches (VDDP), in their own well ring ----------
set Y_NW_T    -20.95
set Y_NRING_T -21.35
set Y_XN2     -21.75
set Y_XP2     -22.15
set Y_M56PC   -22.55
set Y_M56     -23.87
set Y_VDDP1   -25.16
set Y_S12     -25.95
set Y_SPC     -26.77
set Y_S34     -27.8
set Y_NRING_B -29.3
set X_NRING_L [expr {$C-2.3}]
set X_NRING_R [expr {$C+2.3}]

set m56 [device pfet_01v8 2 0.5 1 1 0 0]
place xM5 $m56 [expr {$C-0.895}] $Y_M56
place xM6 $m56 [expr {$C+0.895}] $Y_M56
via1v $X_XN $Y_M56
via1v $X_XP $Y_M56

# XP to M5's gate and XN to M6's gate, as for M3 and M4
vwire li [expr {$C-0.895}] $Y_M56PC $Y_XP2 0.17
mcon [expr {$C-0.895}] $Y_XP2
hwire m1 [expr {$C-0.895}] $X_XP $Y_XP2 0.23
via1 $X_XP $Y_XP2
vwire li [expr {$C+0.895}] $Y_M56PC $Y_XN2 0.17
mcon [expr {$C+0.895}] $Y_XN2
hwire m1 $X_XN [expr {$C+0.895}] $Y_XN2 0.23
via1 $X_XN $Y_XN2

# S1 and S2 share their VDDP source on the axis
set s12 [device pfet_01v8 1 1 2 0 1 100]
place xS12 $s12 $C $Y_S12
via1v $X_XN $Y_S12
via1v $X_XP $Y_S12
set s34 [device pfet_01v8 1 1 1 0 1 100]
place xS3 $s34 [expr {$C-1.145}] $Y_S34
place xS4 $s34 [expr {$C+1.145}] $Y_S34
via1v $X_P1 $Y_S34
via1v $X_P2 $Y_S34

# sources to VDDP: M5, M6 and the shared S1/S2 source by one bar, S3 and S4 sideways
foreach x [list $X_P1 $X_P2] {
    rect m1 [expr {$x-0.115}] $Y_VDDP1 [expr {$x+0.115}] [expr {$Y_M56-0.9}]
}
rect m1 [expr {$C-0.115}] $Y_VDDP1 [expr {$C+0.115}] [expr {$Y_S12+0.4}]
hwire m1 $X_NRING_L $X_NRING_R $Y_VDDP1 0.23
mcon $X_NRING_L $Y_VDDP1
mcon $X_NRING_R $Y_VDDP1
foreach {x xr} [list [expr {$C-1.79}] $X_NRING_L [expr {$C+1.79}] $X_NRING_R] {
    rect li [expr {min($x,$xr)}] [expr {$Y_S34-0.3}] [expr {max($x,$xr)}] [expr {$Y_S34+0.3}]
}

# the reset gates take SAEI from two bars
set Y_SPC2 [expr {$Y_S34-0.82}]
foreach y [list $Y_SPC $Y_SPC2] {
    hwire m1 $X_SAEI_L $X_SAEI_R $y 0.23
    via1 $X_SAEI_L $y
    via1 $X_SAEI_R $y
}

ring n $X_NRING_L $Y_NRING_B $X_NRING_R $Y_NRING_T
rect nwell [expr {$X_NRING_L-0.43}] [expr {$Y_NRING_B-0.43}] [expr {$X_NRING_R+0.43}] $Y_NW_T

# ---- metal2 lines through the column ---------------------------------------------
vwire m2 $X_P1 [expr {$Y_STRIP1+1.29}] $Y_S34 0.14
vwire m2 $X_P2 [expr {$Y_STRIP1+1.29}] $Y_S34 0.14
vwire m2 $X_XN $Y_M34 -30.98 0.14
vwire m2 $X_XP $Y_M34 -30.98 0.14
vwire m2 $X_SAEI_L $y_tail_pc $Y_SPC2 0.14
vwire m2 $X_SAEI_R $y_tail_pc $Y_SPC2 0.14

# ---- latch buffers (VDDP, pfets on top) -------------------------------------------
# XN and XP leave the column only into these two buffers, mirrored about the axis. SAEI
# comes down between them on the axis; SAE and SAEB stay in the driver at the bottom.
set Y_VDDP_T -29.3
set Y_D1P    -30.17
set Y_D1N    -32.105
set Y_VSS1   -33.85
set X_MB1    2.66
set X_MB2    [expr {2*$C - $X_MB1}]

hwire m1 0 $WIDTH $Y_VDDP_T 0.3
for {set x [expr {$X_NRING_L+0.3}]} {$x < $X_NRING_R-0.2} {set x [expr {$x+0.5}]} { mcon $x $Y_VDDP_T }
rect nwell [expr {$X_NRING_L-0.43}] -31.2 [expr {$X_NRING_R+0.43}] $Y_NW_T
rect nwell 0.0 -31.2 $WIDTH -29.6

set pbuf [device pfet_01v8 0.84 0.15 1 0 1 100]
set nbuf [device nfet_01v8 0.42 0.15 1 1 0 100]
foreach {name x dir} [list MB1 $X_MB1 -1 MB2 $X_MB2 1] {
    place x${name}P $pbuf $x $Y_D1P
    place x${name}N $nbuf $x $Y_D1N
    rect m1 [expr {$x-0.145}] -31.735 [expr {$x+0.145}] -30.795
    # supplies outward
    set xs [expr {$x+$dir*0.22}]
    rect m1 [expr {$xs-0.115}] $Y_VDDP_T [expr {$xs+0.115}] -29.9
    rect m1 [expr {$xs-0.115}] -32.2 [expr {$xs+0.115}] $Y_VSS1
}

# XN and XP into the buffers, SN and RN out
via1 $X_XN -30.98
hwire m1 $X_XN $X_MB1 -30.98 0.23
via1 $X_XP -30.98
hwire m1 $X_MB2 $X_XP -30.98 0.23
set X_SN [expr {$X_MB1+0.22}]
set X_RN [expr {$X_MB2-0.22}]
foreach x [list $X_SN $X_RN] { via1v $x $Y_D1P; via1v $x $Y_D1N }

# SAEI from the driver at the bottom, up the axis to the reset bar
via1 $C $Y_SPC2

hwire m1 0 $WIDTH $Y_VSS1 0.3
tap p 0.3 [expr {$Y_VSS1-0.085}] [expr {$WIDTH-0.3}] [expr {$Y_VSS1+0.085}]
for {set x 0.5} {$x < $WIDTH-0.3} {set x [expr {$x+0.5}]} { mcon $x $Y_VSS1 }

# ---- SR latch: two NOR gates mirrored about the axis (VDDP, nfets on top) ---------------
set Y_D2N   -34.51
set Y_D2PC  -34.995
set Y_D2CY  -35.65
set Y_D2P   -36.37
set Y_VDDP_B -37.3
set Y_QI3   -33.55
set Y_QIB3  -34.2

set nnor {nfet_01v8 0.42}
set pnor {pfet_01v8 0.84}

# one NOR2 cell: gate a on the supply side of the pfet stack, gate b on the output side,
# dir +1 puts b to the right of a. The output and the pfets' inner node run on local
# interconnect (their columns carry no metal1), so metal1 stays free for the supplies.
set NOR_PITCH 1.2
proc nor2 {prefix xa dir nmodel pmodel yn yp ycy vss_y vdd_y} {
    global NOR_PITCH
    set xb [expr {$xa + $dir*$NOR_PITCH}]
    set in [expr {$dir*0.22}]
    lassign $nmodel nm nw
    lassign $pmodel pm pw
    # drain is the left column, source the right one
    if {$dir > 0} {
        set na [device $nm $nw 0.15 1 0 1 100 100 0]
        set nb [device $nm $nw 0.15 1 0 1 100 0 100]
        set pa [device $pm $pw 0.15 1 0 0 100 100 0]
        set pb [device $pm $pw 0.15 1 0 0 100 0 0]
    } else {
        set na [device $nm $nw 0.15 1 0 1 100 0 100]
        set nb [device $nm $nw 0.15 1 0 1 100 100 0]
        set pa [device $pm $pw 0.15 1 0 0 100 0 100]
        set pb [device $pm $pw 0.15 1 0 0 100 0 0]
    }
    place x${prefix}AN $na $xa $yn
    place x${prefix}BN $nb $xb $yn
    place x${prefix}AP $pa $xa $yp
    place x${prefix}BP $pb $xb $yp
    # nfets: output between the two gates, VSS outside
    hwire li [expr {$xa+$in}] [expr {$xb-$in}] $yn 0.17
    foreach x [list [expr {$xa-$in}] [expr {$xb+$in}]] {
        rect m1 [expr {$x-0.115}] $yn [expr {$x+0.115}] $vss_y
    }
    # pfets: supply outside gate a, inner node between, output outside gate b
    hwire li [expr {$xa+$in}] [expr {$xb-$in}] $yp 0.17
    set xs [expr {$xa-$in}]
    rect m1 [expr {$xs-0.115}] $yp [expr {$xs+0.115}] $vdd_y
    set xm [expr {($xa+$xb)/2.0}]
    set xo [expr {$xb+$in}]
    lwire li $xm $yn $xo $ycy 0.17
    vwire li $xo $ycy $yp 0.17
    return $xm
}
proc nor2_bridges {xa dir ypc yptop} {
    global NOR_PITCH
    bridge $xa [expr {$yptop+0.1}] [expr {$ypc-0.15}]
    bridge [expr {$xa+$dir*$NOR_PITCH}] [expr {$yptop+0.1}] [expr {$ypc-0.15}]
}

set X_NORB_A $X_SN
set X_NORA_A $X_RN
set xm_b [nor2 NB $X_NORB_A -1 $nnor $pnor $Y_D2N $Y_D2P $Y_D2CY $Y_VSS1 $Y_VDDP_B]
set xm_a [nor2 NA $X_NORA_A  1 $nnor $pnor $Y_D2N $Y_D2P $Y_D2CY $Y_VSS1 $Y_VDDP_B]
nor2_bridges $X_NORB_A -1 $Y_D2PC -35.95
nor2_bridges $X_NORA_A  1 $Y_D2PC -35.95

# SN and RN end on gate a of each NOR
vwire m2 $X_SN $Y_D1P $Y_D2PC 0.14
vwire m2 $X_RN $Y_D1P $Y_D2PC 0.14
via1 $X_SN $Y_D2PC
via1 $X_RN $Y_D2PC

# QI and QIB cross over on metal3 to gate b of the other NOR
set X_QI_IN  [expr {$X_NORB_A-$NOR_PITCH}]
set X_QIB_IN [expr {$X_NORA_A+$NOR_PITCH}]
mcon $xm_a $Y_D2N
mcon $xm_b $Y_D2N
via1 $xm_a $Y_D2N
vwire m2 $xm_a $Y_D2N $Y_QI3 0.14
via2 $xm_a $Y_QI3
hwire m3 $X_QI_IN $xm_a $Y_QI3 0.3
via2 $X_QI_IN $Y_QI3
vwire m2 $X_QI_IN $Y_QI3 $Y_D2PC 0.14
via1 $X_QI_IN $Y_D2PC
via1 $xm_b $Y_D2N
via2 $xm_b $Y_QIB3
hwire m3 $xm_b $X_QIB_IN $Y_QIB3 0.3
via2 $X_QIB_IN $Y_QIB3
vwire m2 $X_QIB_IN $Y_QIB3 $Y_D2PC 0.14
via1 $X_QIB_IN $Y_D2PC

hwire m1 0 $WIDTH $Y_VDDP_B 0.3
rect nwell 0 -37.6 $WIDTH -35.5
tap n 0.3 [expr {$Y_VDDP_B-0.085}] [expr {$WIDTH-0.3}] [expr {$Y_VDDP_B+0.085}]
for {set x 0.5} {$x < $WIDTH-0.3} {set x [expr {$x+0.5}]} { mcon $x $Y_VDDP_B }

# ---- isolation NOR and output stage (VDD, high-Vt pfets) ----------------------------------
set Y_VSS2  -37.85
set Y_D3N   -38.51
set Y_D3PC  -38.995
set Y_D3CY  -39.4
set Y_D3P   -40.17
set Y_VDD_B -42.0
set Y_ISO   $Y_D3PC
set X_ISO_A [expr {$X_SN-1.5*$NOR_PITCH}]
set X_INV1  3.9
set X_INV2  5.0

hwire m1 0 $WIDTH $Y_VSS2 0.3
tap p 0.3 [expr {$Y_VSS2-0.085}] [expr {$WIDTH-0.3}] [expr {$Y_VSS2+0.085}]
for {set x 0.5} {$x < $WIDTH-0.3} {set x [expr {$x+0.5}]} { mcon $x $Y_VSS2 }

set xm_i [nor2 NI $X_ISO_A 1 $nnor {pfet_01v8_hvt 0.84} $Y_D3N $Y_D3P $Y_D3CY $Y_VSS2 $Y_VDD_B]
nor2_bridges $X_ISO_A 1 $Y_D3PC -39.75

# QO from the NOR's output track to the first inverter
set x_qo_out [expr {$X_ISO_A+$NOR_PITCH+0.22}]
lwire li $X_INV1 $Y_D3PC $x_qo_out $Y_D3CY 0.17

place xMO1 [device nfet_01v8 0.42 0.15 1 0 1 0] $X_INV1 $Y_D3N
place xMO2 [device pfet_01v8_hvt 0.84 0.15 1 0 0 100] $X_INV1 $Y_D3P
bridge $X_INV1 -39.65 [expr {$Y_D3PC-0.15}]
set mo3 [device nfet_01v8 0.84 0.15 1 0 1 100]
set mo4 [device pfet_01v8_hvt 1.68 0.15 1 0 0 100]
place xMO3 $mo3 $X_INV2 -38.67
place xMO4 $mo4 $X_INV2 -40.59
bridge $X_INV2 -39.65 -39.5

foreach x [list $X_INV1 $X_INV2] {
    set xs [expr {$x-0.22}]
    rect m1 [expr {$xs-0.115}] $Y_VSS2 [expr {$xs+0.115}] -38.4
    rect m1 [expr {$xs-0.115}] -40.4 [expr {$xs+0.115}] $Y_VDD_B
}
set X_QOB [expr {$X_INV1+0.22}]
set X_Q   [expr {$X_INV2+0.22}]
vwire m1 $X_QOB $Y_D3N $Y_D3P 0.23
hwire m1 $X_QOB $X_INV2 -39.365 0.23
via1v $X_Q -38.67
via1v $X_Q -40.59

# ISO from its strap, QIB down from the latch
hwire m3 0 $WIDTH $Y_ISO 0.3
stack13 $X_ISO_A $Y_ISO
vwire m2 $xm_b $Y_QIB3 $Y_D3PC 0.14
via1 $xm_b $Y_D3PC

hwire m1 0 $WIDTH $Y_VDD_B 0.3
rect nwell 0 -42.35 $WIDTH -39.44
tap n 0.3 [expr {$Y_VDD_B-0.085}] [expr {$WIDTH-0.3}] [expr {$Y_VDD_B+0.085}]
for {set x 0.5} {$x < $WIDTH-0.3} {set x [expr {$x+0.5}]} { mcon $x $Y_VDD_B }

# ---- local SAE driver (VDDP, nfets on top), far from XN and XP ----------------------------
set Y_VSS3   -42.6
set Y_D4N    -43.3
set Y_D4PC   -43.825
set Y_D4CH   -44.25
set Y_D4P    -45.0
set Y_VDDP_B2 -46.0
set X_MS1    2.0
set X_MS2A   3.1
set X_MS2B   4.26

hwire m1 0 $WIDTH $Y_VSS3 0.3
tap p 0.3 [expr {$Y_VSS3-0.085}] [expr {$WIDTH-0.3}] [expr {$Y_VSS3+0.085}]
for {set x 0.5} {$x < $WIDTH-0.3} {set x [expr {$x+0.5}]} { mcon $x $Y_VSS3 }

# first stage SAE to SAEB; its gate contact is brought out on interconnect
place xMS1N [device nfet_01v8 0.42 0.15 1 0 1 0] $X_MS1 -43.26
place xMS1P [device pfet_01v8 0.84 0.15 1 0 0 100] $X_MS1 -44.92
bridge $X_MS1 -44.4 -43.9
set x_sae_in 1.2
hwire li $x_sae_in [expr {$X_MS1+0.085}] -43.745 0.17
mcon $x_sae_in -43.745
stack13 $x_sae_in -43.745
set X_SAEB [expr {$X_MS1+0.22}]
via1v $X_SAEB -43.26
via1v $X_SAEB -44.92
vwire m2 $X_SAEB -44.92 -43.26 0.14
rect m1 [expr {$X_MS1-0.335}] $Y_VSS3 [expr {$X_MS1-0.105}] -43.1
rect m1 [expr {$X_MS1-0.335}] -45.2 [expr {$X_MS1-0.105}] $Y_VDDP_B2

# second stage SAEB to SAEI as two halves side by side, outputs inside
set ms2n [device nfet_01v8 0.5 0.15 1 0 1 100]
set ms2p [device pfet_01v8 1.0 0.15 1 0 0 100]
foreach x [list $X_MS2A $X_MS2B] dir {-1 1} {
    place xMS2N$dir $ms2n $x $Y_D4N
    place xMS2P$dir $ms2p $x $Y_D4P
    bridge $x -44.4 -43.9
    set xs [expr {$x+$dir*0.22}]
    rect m1 [expr {$xs-0.115}] $Y_VSS3 [expr {$xs+0.115}] -43.1
    rect m1 [expr {$xs-0.115}] -45.4 [expr {$xs+0.115}] $Y_VDDP_B2
    set xo [expr {$x-$dir*0.22}]
    via1v $xo $Y_D4N
    via1v $xo $Y_D4P
    vwire m2 $xo $Y_D4P $Y_D4N 0.14
}
# SAEB to both second-stage gates on metal1, SAEI from both halves to the axis line
hwire m1 $X_SAEB $X_MS2B $Y_D4PC 0.23
via1 $X_SAEB $Y_D4PC
hwire m2 [expr {$X_MS2A+0.22}] [expr {$X_MS2B-0.22}] $Y_D4N 0.14
vwire m2 $C $Y_SPC2 $Y_D4N 0.14

hwire m3 0 $WIDTH -43.745 0.3
hwire m1 0 $WIDTH $Y_VDDP_B2 0.3
rect nwell 0 -46.35 $WIDTH -44.1
tap n 0.3 [expr {$Y_VDDP_B2-0.085}] [expr {$WIDTH-0.3}] [expr {$Y_VDDP_B2+0.085}]
for {set x 0.5} {$x < $WIDTH-0.3} {set x [expr {$x+0.5}]} { mcon $x $Y_VDDP_B2 }
set Y_SAE -43.745
set Y_BOTTOM -46.4

# ---- supplies and the feed-through ----------------------------------------------------
# VSS: the neighbour's shields, the mirror line on the left, the rings and the straps
foreach x [list $X_SHL $X_SHR] { vwire m2 $x $Y_BOTTOM $Y_TOP 0.14 }
vwire m2 $X_RBLN $Y_BOTTOM $Y_TOP 0.14
vwire m2 $X_VSSL $Y_RING_B $Y_RING_T 0.14
foreach y [list $Y_RING_T $Y_RING_B] {
    hwire m1 $X_VSSL $X_RING_L $y 0.23
    hwire m1 $X_RING_R $X_SHL $y 0.23
    mcon $X_RING_L $y
    mcon $X_RING_R $y
    via1 $X_VSSL $y
    via1 $X_SHL $y
}
foreach y [list $Y_VSS1 $Y_VSS2 $Y_VSS3] {
    via1 $X_SHL $y
    via1 $X_SHR $y
}

# VDD: the bottom strap up to the capacitor plate; VDDP: the two latch straps
set X_VDD_LINE  0.3
set X_VDDP_LINE 0.7
rect m3 0 -26.3 0.7 -25.85
vwire m2 $X_VDD_LINE $Y_VDD_B -26.05 0.14
via1 $X_VDD_LINE $Y_VDD_B
via2 $X_VDD_LINE -26.05
vwire m2 $X_VDDP_LINE $Y_VDDP_B2 $Y_VDDP_T 0.14
via1 $X_VDDP_LINE $Y_VDDP_T
via1 $X_VDDP_LINE $Y_VDDP_B
via1 $X_VDDP_LINE $Y_VDDP_B2

# Q leaves at the bottom edge
vwire m2 $X_Q $Y_BOTTOM -38.67 0.14

# ---- move to the first quadrant, label the ports, write -----------------------------------
set HEIGHT [expr {$Y_TOP-$Y_BOTTOM}]
box values [um -1] [um [expr {$Y_BOTTOM-1}]] [um [expr {$WIDTH+1}]] [um [expr {$Y_TOP+1}]]
select area
move n [um [expr {-$Y_BOTTOM}]]
select clear
property FIXED_BBOX "0 0 [expr {round($WIDTH*200)}] [expr {round($HEIGHT*200)}]"

proc port_label {name layer x y index} {
    global Y_BOTTOM
    set y [expr {$y - $Y_BOTTOM}]
    box values [um [expr {$x-0.05}]] [um [expr {$y-0.05}]] [um [expr {$x+0.05}]] [um [expr {$y+0.05}]]
    label $name c $layer
    select area label
    if {$index > 0} { port make $index }
    select clear
}
# RREF is labelled at the right end of the top row's drain strap, where a second-row cell's
# RBLN track is tied to it by metal1 under the shield
port_label PRE_B m1 0.5        $Y_PREB    1
port_label VREF  m3 0.5        $Y_VREF    2
port_label RBL   m2 $X_RBL     [expr {$Y_TOP-0.3}] 3
port_label RBLN  m2 $X_RBLN    [expr {$Y_TOP-0.3}] 4
port_label RREF  m1 [expr {$X_RR_END-0.15}] $Y_RREF_TOP 5
port_label SAE   m3 0.5        $Y_SAE     6
port_label ISO   m3 0.5        $Y_ISO     7
port_label Q     m2 $X_Q       [expr {$Y_BOTTOM+0.3}] 8
port_label VDDP  m1 0.5        $Y_VDDP_T  9
port_label VDD   m1 0.5        $Y_VDDT    10
port_label VSS   m1 0.5        $Y_VSS1    11

catch {cellname delete (UNNAMED)}
cd $out_dir
writeall force
gds write sense_col.gds
puts "sense_col: [format %.2f $WIDTH] x [format %.2f $HEIGHT] um"
quit -noprompt
