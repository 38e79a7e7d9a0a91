# vco_core layout: the oscillator core of xschem/vco_core.sch drawn in Magic (batch, kit magicrc).
# Read top to bottom as a floorplan. Devices are the kit's generators (sky130::*_draw through
# magic::gencell); placement is by hand, in um; routes are painted boxes and vias.
#   make layout  ->  build/layout/vco_core.gds (not committed)
# xp is the left half, xn the right half, mirrored about x = 0; the coil (not drawn) meets xp, xn
# and p at the metal-4 ports on the top edge.

# ---- the sizes a re-centring of the tank changes; each must equal the schematic's (LVS) ----
set cw0 3.73 ;# bank MIM unit width (um), bit 0, 1 unit a side (XCP0/XCN0)
set cw1 3.44 ;# bit 1, 2 units (XCP1/XCN1)
set cw2 3.30 ;# bit 2, 4 units (XCP2/XCN2)
set cw3 3.22 ;# bit 3, 8 units (XCP3/XCN3)
set cl  2.87 ;# unit length (um), every bit
set mcw 4.75 ;# fixed MOS capacitance XMC1/XMC2: finger width (um) at L = 1
set mcnf 23  ;# and its fingers a side (its m; up to 23 fit)
set vw0 4.4  ;# varactor finger widths (um), two fingers of L = 0.5 each: XMV0p/n (anode ah)
set vw1 2.05 ;# XMV1p/n (anode a)
set vw2 2.4  ;# XMV2p/n (anode am)
set vw3 4.0  ;# XMV3p/n (anode a2)
set mp0w 30  ;# PMOS network at p: XMP0 (gate vss) width (um) at L = 0.15
set mp1w 12  ;# XMP1 (gate a) width (um) at L = 0.3
set r0l 12   ;# level-shift resistor XR0 (a to ah), drawn as two halves of this length (um)

drc off
snap internal
load vco_core -silent

# ---- painting: a box on a layer, and via stacks with their landing pads ----
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# vias are queued and cut last, since metal painted over a contact in Magic replaces it
set VIAS {}
proc cut {layer x1 y1 x2 y2} { global VIAS; lappend VIAS [list $layer $x1 $y1 $x2 $y2] }
proc v1 {x y} { r m1 [- $x .16] [- $y .16] [+ $x .16] [+ $y .16]
                r m2 [- $x .16] [- $y .16] [+ $x .16] [+ $y .16]
                cut via1 [- $x .13] [- $y .13] [+ $x .13] [+ $y .13] }
proc v2 {x y} { r m2 [- $x .19] [- $y .19] [+ $x .19] [+ $y .19]
                r m3 [- $x .19] [- $y .19] [+ $x .19] [+ $y .19]
                cut via2 [- $x .14] [- $y .14] [+ $x .14] [+ $y .14] }
proc v3 {x y} { r m3 [- $x .19] [- $y .19] [+ $x .19] [+ $y .19]
                r m4 [- $x .19] [- $y .19] [+ $x .19] [+ $y .19]
                cut via3 [- $x .16] [- $y .16] [+ $x .16] [+ $y .16] }
proc - {a b} { expr {$a - $b} }
proc + {a b} { expr {$a + $b} }
# wires: horizontal (x1 x2 at y) and vertical (y1 y2 at x), width w
proc wh {layer x1 x2 y {w .3}} { r $layer $x1 [- $y [/ $w 2]] $x2 [+ $y [/ $w 2]] }
proc wv {layer y1 y2 x {w .3}} { r $layer [- $x [/ $w 2]] $y1 [+ $x [/ $w 2]] $y2 }
proc / {a b} { expr {double($a) / $b} }

# ---- one transistor: the kit's generator with its guard ring (metal 1 on the ring's bottom
# side), placed with its lower-left corner at (x, y); then its fingers strapped: gate pads by a
# metal-1 bar on top (and bottom, joined on the left, where the kit alternates the pads at
# L = 0.15), sources (even stripes) and drains (odd stripes) by metal-2 bars through via1.
# D(name,s|d) = {x1 x2 y} of the metal-2 bars, D(name,g) = {x1 x2 y} of the gate via row,
# D(name,ring) = y of the ring's metal 1, D(name,box) = the cell's corners.
proc mos {name model w l nf x y} {
    global D
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf viagb 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [g [expr {$x - ($x2 - $x1) / 400.0}]]um [g $y]um
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set x1 [expr {$x1 / 200.0}]; set y1 [expr {$y1 / 200.0}]
    set x2 [expr {$x2 / 200.0}]; set y2 [expr {$y2 / 200.0}]
    select clear
    set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
    set pch [expr {$l + 0.29}]
    if {$nf > 1 && $pch < 0.48} { set pch 0.48 }
    set pfet [string match pfet* $model]
    set gof [expr {$pfet ? 0.32 : 0.275}]
    set D($name,box) [list $x1 $y1 $x2 $y2]
    set D($name,ring) [expr {$y1 + ($pfet ? 0.265 : 0.21)}]
    # stripes
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$cx + ($i - $nf / 2.0) * $pch}] }
    set padw [expr {$l - 0.04 < 0.29 ? 0.29 : $l - 0.04}]
    set xg0 [expr {[lindex $xs 0] + $pch / 2.0 - $padw / 2.0}]
    set xg1 [expr {[lindex $xs end] - $pch / 2.0 + $padw / 2.0}]
    set ygt [expr {$cy + $w / 2.0 + $gof}]
    set ygb [expr {$cy - $w / 2.0 - $gof}]
    if {$nf == 1 && $l < 0.45} {
        r m1 [- $cx .2] [- $ygt .115] [+ $cx .2] [+ $ygt .115]
        r m1 [- $cx .2] [- $ygb .115] [+ $cx .2] [+ $ygb .115]
        set gx1 [- $cx .2]; set xg1 [+ $cx .2]
    } elseif {$l < 0.45} {
        set xl [expr {[lindex $xs 0] - 0.42}]
        r m1 [- $xl .115] [- $ygt .115] $xg1 [+ $ygt .115]
        r m1 [- $xl .115] [- $ygb .115] $xg1 [+ $ygb .115]
        r m1 [- $xl .115] [- $ygb .115] [+ $xl .115] [+ $ygt .115]
        set gx1 $xl
    } else {
        r m1 $xg0 [- $ygt .115] $xg1 [+ $ygt .115]
        set gx1 $xg0
    }
    set D($name,g) [list [+ $gx1 .16] [- $xg1 .16] [+ $ygt .1]]
    if {$nf == 1} {
        set o [expr {$l < 0.3 ? 0.07 : 0}]
        set xa [expr {[lindex $xs 0] - $o}]; set xb [expr {[lindex $xs 1] + $o}]
        if {$o > 0} {
            r m1 [- $xa .18] [- $cy .16] [+ $xa .185] [+ $cy .16]
            r m1 [- $xb .185] [- $cy .16] [+ $xb .18] [+ $cy .16]
        }
        v1 $xa $cy; v1 $xb $cy
        if {$w >= 10 && $l < 1} {
            # a tall single finger: vias every 2 um up both stripes into metal-2 straps over them
            set yvs {}
            for {set dy 1.0} {$dy < $w / 2.0 - 0.3} {set dy [+ $dy 2.0]} {
                lappend yvs [+ $cy $dy] [- $cy $dy]
            }
            foreach yv $yvs {
                if {$o > 0} {
                    r m1 [- $xa .18] [- $yv .16] [+ $xa .185] [+ $yv .16]
                    r m1 [- $xb .185] [- $yv .16] [+ $xb .18] [+ $yv .16]
                }
                v1 $xa $yv; v1 $xb $yv
            }
            wv m2 [expr {$cy - $w / 2.0 + 0.24}] [expr {$cy + $w / 2.0 - 0.24}] $xa .32
            wv m2 [expr {$cy - $w / 2.0 + 0.24}] [expr {$cy + $w / 2.0 - 0.24}] $xb .32
        }
        set D($name,s) [list $xa $xa $cy]
        set D($name,d) [list $xb $xb $cy]
    } else {
        set ys [expr {$cy - $w / 2.0 + 0.2}]; set yd [expr {$cy + $w / 2.0 - 0.2}]
        set i 0
        foreach xi $xs {
            if {$i % 2 == 0} { v1 $xi $ys } else { v1 $xi $yd }
            incr i
        }
        wh m2 [lindex $xs 0] [lindex $xs end] $ys .4
        wh m2 [lindex $xs 0] [lindex $xs end] $yd .4
        set D($name,s) [list [lindex $xs 0] [lindex $xs end] $ys]
        set D($name,d) [list [lindex $xs 0] [lindex $xs end] $yd]
    }
}

# ---- one MIM column: ny units of w x l (kit generator), tops joined in metal 4 up the column,
# bottoms by the metal-4 bar on the column's side (right, or left when flipped); centre x, bottom y.
# M(name) = {x1 y1 x2 y2 xtop xbot}: the cell's corners, the top-plate link's and bottom bar's x.
proc mim {name w l ny x y {flip 0}} {
    global M
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx 1 ny $ny \
        wmax 45 lmax 45
    select cell $name
    if {$flip} { sideways }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [g [expr {$x - ($x2 - $x1) / 400.0}]]um [g $y]um
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    foreach v {x1 y1 x2 y2} { set $v [expr {[set $v] / 200.0}] }
    set hw [expr {($x2 - $x1) / 2.0}]; set cx [expr {($x1 + $x2) / 2.0}]
    set ct [expr {-$hw + 0.2 + $w / 2.0}]
    set cb [expr {$hw - 0.26}]
    if {$flip} { set ct [expr {-$ct}]; set cb [expr {-$cb}] }
    set M($name) [list $x1 $y1 $x2 $y2 [+ $cx $ct] [+ $cx $cb]]
}

# ================================ placement ================================
# rows, bottom up: R5 bias, followers, tail filter and start-up (with the filter MIM CF);
# R4 the bank; R3 the tail mirror; R2 varactors | pair | varactors; R1 MOS caps and the PMOS
# network at p. The routing channels are named by the rows they join (C12 between R1 and R2, C23
# between R2 and R3); in R5, C4 lies between its rows L2 and L3 and C5 above L3. Row bottoms:
set yR5 0.0
set yR4 47.0
set yR3 95.0
set yR2 113.0
set yR1 125.0

# R1: fixed MOS capacitance MC1/MC2 ($mcnf fingers $mcw/1 a side) outside, PMOS triode network and
# clamp at p in the centre under the p port.
mos MC1 nfet_01v8 $mcw 1 $mcnf -46 $yR1
mos MC2 nfet_01v8 $mcw 1 $mcnf  46 $yR1
# single fingers as the schematic draws them (the models' width bins: split into fingers the
# network moved Kvco by 6-8 % at tt: the note "layout: fingers narrower than the schematic's
# move the simulated core")
mos MP0 pfet_01v8 $mp0w 0.15 1 -9 $yR1  ;# $mp0w/0.15, gate at vss: always-on triode part
mos MCL nfet_01v8_lvt 20 0.15 1 0 $yR1  ;# 20/0.15 lvt clamp, drain and gate at vdd
mos MP1 pfet_01v8 $mp1w 0.3 1 9 $yR1    ;# $mp1w/0.3, gate at a

# R2: the pair in one common-centroid row (dummy A B B A B A A B dummy), units 2 x 3/0.15;
# A = M1 (drain xp, gate xn), B = M2 (drain xn, gate xp); varactor groups outside, mirrored.
set pairrow {DL A1 B1 B2 A2 B3 A3 A4 B4 DR}
set i 0
foreach u $pairrow {
    mos P$u nfet_01v8 3 0.15 2 [expr {($i - 4.5) * 3.2}] $yR2
    incr i
}
foreach k {0 1 2 3} {
    mos MV${k}p nfet_01v8 [set vw$k] 0.5 2 [expr {-19 - 4 * $k}] $yR2
    mos MV${k}n nfet_01v8 [set vw$k] 0.5 2 [expr { 19 + 4 * $k}] $yR2
}

# R3: the tail, 130 x 4/0.5 in four multi-finger devices of 4 um fingers (the reference MB0's
# finger: the mirror ratio holds in the extracted netlist too), two each side of the second tail
# device MT2 and the reference MB0.
foreach {n nf x} {MT1a 33 -47.62 MT1b 32 -19.475 MT1c 32 19.475 MT1d 33 47.62} {
    mos $n nfet_01v8 4 0.5 $nf $x $yR3
}
mos MT2 nfet_01v8 4 0.5 2 -4 $yR3
mos MB0 nfet_01v8 4 0.5 1  4 $yR3

# R4: the 4-bit bank. Switches MSW0..3 stacked in the centre (sources bp on the left, drains bn
# on the right); MIM columns of each bit mirrored outside them, largest bit innermost, top plates
# (first terminal) on xp/xn, bottom plates (metal 3, the larger parasitic) towards the switch.
# Under the columns: the bp/bn lines (metal 4), the band lines (metal 2), then the pull-down and
# pull-up devices of each bit.
set ycol [expr {$yR4 + 9.0}]            ;# column bottoms
set ysw $ycol                           ;# switch stack bottom
set y $ysw
foreach k {0 1 2 3} nf {2 4 8 16} {
    mos MSW$k nfet_01v8 3.4 0.15 $nf 0 $y   ;# 3.4/0.15 x 2^(k+1): on-resistance scales with the bit
    set y [expr {[lindex $D(MSW$k,box) 3] + 0.6}]
}
set xc [expr {[lindex $D(MSW3,box) 2] + 4.0}]  ;# inner edge of the innermost columns
foreach k {3 2 1 0} {
    set ny [expr {1 << $k}]
    set w [set cw$k]
    set wc [expr {$w + 1.86}]
    mim CP$k $w $cl $ny [expr {-$xc - $wc / 2.0}] $ycol 0
    mim CN$k $w $cl $ny [expr { $xc + $wc / 2.0}] $ycol 1
    set xc [expr {$xc + $wc + 1.2}]
}
set xbank $xc                           ;# outer edge of the bank
# pull-ups (pfet 0.42/4) of each plate in a row under the lines, each under its own column's
# span (so a line never passes under an outer column's bottom bar), clear of the switches' bp/bn
# stubs; the pull-downs (nfet 0.42/0.5)
# in a row below, each drain stub sharing its pull-up's drain stub
set ypull [expr {$yR4 + 0.0}] ; set ypd [expr {$yR4 - 3.8}]
foreach k {0 1 2 3} {
    set x [expr {-8.2 - 5.9 * (3 - $k)}]   ;# pitch under the box width: the n-wells merge
    mos MUP$k pfet_01v8 0.42 4 1 $x $ypull
    mos MUN$k pfet_01v8 0.42 4 1 [expr {-$x}] $ypull
    mos MDP$k nfet_01v8 0.42 0.5 1 [expr {$x + 1.0}] $ypd
    mos MDN$k nfet_01v8 0.42 0.5 1 [expr {-$x + 1.0}] $ypd
}

# R5 (bottom left; the filter MIM CF to its right, under the bank): three rows with channels.
#   L1: the tail-gate filter, four triode nfets 0.42/10 in series (ib -> rf1 -> rf2 -> rf3 -> ibf),
#       gates at vdd, into the 3.6 pF MIM CF (top plate ibf, bottom vss)
#   L2: the self-timed start-up bypass (sb, bon, the timer tm and its inverters, the bypass SBY
#       and its charge-cancelling dummy SBX)
#   L3: the varactor-anode followers MFA/MFB, their sinks MSA/MSB, the level-shift resistors R1
#       and R0 (R0 as two halves of $r0l um in series), the pull-up mirror MNU/MPU0/MPU1, and CT
mim CF 42 42 1 38.0 $yR5 0
set yL1 [expr {$yR5 + 0.5}] ; set yL2 [expr {$yR5 + 9.0}] ; set yL3 [expr {$yR5 + 19.0}]
foreach n {RF1 RF2 RF3 RF4} x {-55 -42 -29 -16} { mos $n nfet_01v8 0.42 10 1 $x $yL1 }
foreach {n m w l x} {STM nfet_01v8 0.42 10 -52  SUp pfet_01v8 0.42 10 -38.5
                     SUn nfet_01v8 1 0.5 -29.5  SOn nfet_01v8 0.42 0.15 -26
                     SOp pfet_01v8 0.84 0.15 -22.5  SPC pfet_01v8 0.42 0.15 -19
                     SQ1n nfet_01v8 0.42 0.15 -15.5  SQ1p pfet_01v8 0.84 0.15 -12
                     SQ2n nfet_01v8 0.42 0.15 -8.5  SQ2p pfet_01v8 0.84 0.15 -5
                     SBY nfet_01v8_lvt 0.42 0.15 -1.5  SBX nfet_01v8_lvt 0.42 0.15 2.0} {
    mos $n $m $w $l 1 $x $yL2
}
foreach {n m w l nf x} {MFA nfet_03v3_nvt 4 0.5 1 -38  MFB nfet_01v8_lvt 14 0.5 1 -32.5
                        MSA nfet_01v8 4 0.5 2 -27  MSB nfet_01v8 4 0.5 1 -22.5
                        MNU nfet_01v8 4 0.5 1 -18.5  MPU0 pfet_01v8 4 0.5 1 -14
                        MPU1 pfet_01v8 4 0.5 1 -9.5  CT nfet_01v8 10 10 1 8} {
    mos $n $m $w $l $nf $x $yL3
}
# the level-shift resistors (res_high_po_0p35, vertical): R1 am-a 7 um; R0 a-ah as 2 x $r0l
foreach {n l x} [list R1 7 -5 R0a $r0l -2.5 R0b $r0l 0] {
    box ${x}um ${yL3}um ${x}um ${yL3}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $n w 0.35 l $l
    select cell $n
    lassign [box values] x1 y1 x2 y2
    move to [g [expr {$x - ($x2 - $x1) / 400.0}]]um [g $yL3]um
    select cell $n
    set D($n,box) [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    # its two heads: metal 1, 2.1 um long, 0.8 um in from each end
    set D($n,bot) [expr {$yL3 + 1.91}]
    set D($n,top) [expr {$yL3 + $l + 3.91}]
}

# ================================ routing ================================
# Terminals leave their devices on metal-3 stubs to metal-2 tracks in the channels between rows
# (via2 at the crossing); long runs between rows are metal 4. Supplies: metal-1 rails on the
# guard rings (vss) and metal-2 rails (vdd) into metal-3 trunks at both edges.
proc v23 {x y} { v2 $x $y; v3 $x $y; r m3 [- $x .25] [- $y .25] [+ $x .25] [+ $y .25] }
# from the source or drain bar of n at x (optionally along metal 2 to xv first), metal 3 to y
proc sd3 {n t x y {xv ""}} {
    global D
    set yb [lindex $D($n,$t) 2]
    if {$xv ne ""} { wh m2 $x $xv $yb .32; set x $xv }
    v2 $x $yb
    wv m3 $yb $y $x .38
}
# from the gate row of n at x, via1 and via2, metal 3 to y
proc g3 {n x y} {
    global D
    set yg [lindex $D($n,g) 2]
    v1 $x $yg; v2 $x $yg
    wv m3 $yg $y $x .38
}
# source to the guard ring at x (metal 2 down to a via1 on the ring's metal 1); on down to y
proc tie {n x {y ""}} {
    global D
    set ys [lindex $D($n,s) 2]; set yr $D($n,ring)
    if {$y eq ""} { set y $yr }
    wv m2 $ys $y $x .32
    v1 $x $yr
}
# source and drain bars joined in metal 2 at x (capacitors, varactors)
proc sdjoin {n x} {
    global D
    wv m2 [lindex $D($n,s) 2] [lindex $D($n,d) 2] $x .32
}
# gate row of n down its left metal-1 link to the ring (dummies, vss-gated devices)
proc gring {n} {
    global D
    lassign $D($n,g) x1 x2 yg
    set xl [- $x1 .16]
    wv m1 $D($n,ring) $yg $xl .23
}

# nf = 1 devices: left stripe "s", right stripe "d"; their stubs jog 0.6 um outwards first
proc up {n t y {jog 0.6}} {
    global D
    set x [lindex $D($n,$t) 0]
    set xv [expr {$t eq "s" ? $x - $jog : $x + $jog}]
    if {$jog == 0} { set xv $x }
    sd3 $n $t $x $y $xv ; v2 $xv $y
}
proc gup {n y} {
    global D
    set xg [expr {([lindex $D($n,g) 0] + [lindex $D($n,g) 1]) / 2}]
    g3 $n $xg $y ; v2 $xg $y
}

# an nfet's ring down to the vss rail below it (metal 1)
proc ring2rail {n y} {
    global D
    lassign $D($n,box) x1 y1 x2
    r m1 [+ $x1 .3] [- $y .1] [- $x2 .3] [+ $D($n,ring) .1]
}

# ---- supplies: trunks at both edges, the top lines ----
set yR1top [tcl::mathfunc::max {*}[lmap n {MC1 MP0 MCL MP1} {lindex $D($n,box) 3}]]
set yp [expr {$yR1top + 0.8}] ; set yvdd [expr {$yR1top + 1.6}] ; set yvss [expr {$yR1top + 2.4}]
set ytop [expr {$yR1top + 4.2}]
set xvss 64.0 ; set xvdd 66.5
foreach sd {-1 1} {
    wv m3 0 $ytop [expr {$sd * $xvss}] 1.5
    wv m3 0 $ytop [expr {$sd * $xvdd}] 1.5
}
set yxp [expr {$yR2 + 8.0}] ; set yxn [expr {$yR2 + 9.2}]        ;# C12 tracks
set ys [expr {$yR2 - 1.25}]                                     ;# C23: the tail node s
foreach {net dy} {ib 0 ibf 0.7 a2 1.4 am 2.1 a 2.8 ah 3.5} { set ytr($net) [expr {$yR3 + 12.35 + $dy}] }
set ybus [expr {$yR3 - 2.0}]                                    ;# xp/xn buses over the bank
wh m2 -$xvdd $xvdd $yvdd .6
wh m2 -$xvss $xvss $yvss .6
foreach sd {-1 1} {
    v2 [expr {$sd * $xvdd}] $yvdd; v2 [expr {$sd * $xvss}] $yvss
}
wh m2 -8.5 10.5 $yp .4
# a vss rail (metal 1 on the rings of an all-nfet row) into both vss trunks
proc vssrail {y x1 x2} {
    global xvss
    wh m1 $x1 $x2 $y .23
}
proc vsstrunk {y sd} { global xvss; set x [expr {$sd * $xvss}]; v1 $x $y; v2 $x $y }

# ---- R1: MOS capacitors, PMOS triode network, clamp; p, vdd, vss lines on top ----
foreach n {MC1 MC2} sd {-1 1} {
    lassign $D($n,s) x1 x2
    sdjoin $n $x1; sdjoin $n $x2
    tie $n $x1; tie $n $x2; tie $n [expr {($x1 + $x2) / 2}]
    set yr $D($n,ring)
    wh m1 [expr {$sd * $xvss}] [expr {$sd * 30.5}] $yr .23
    vsstrunk $yr $sd
    set yt [expr {$sd < 0 ? $yxp : $yxn}]
    set xg [expr {$sd * max(32.0, abs([lindex $D($n,g) [expr {$sd < 0 ? 1 : 0}]]) + 0.2)}]
    g3 $n $xg $yt ; v2 $xg $yt
}
# MP0: source vdd (and its ring), drain p, gate vss
tie MP0 [lindex $D(MP0,s) 0] ; up MP0 s $yvdd ; up MP0 d $yp ; gup MP0 $yvss
# MCL: drain and gate vdd, source p (the port p above it)
up MCL d $yvdd ; gup MCL $yvdd ; up MCL s $yp
set xpp [expr {[lindex $D(MCL,s) 0] - 0.6}]
v23 $xpp $yp ; wv m4 $yp $ytop $xpp 1.0
# MP1: source vdd (and its ring), drain p, gate a: over the lines, right, down to the a track
tie MP1 [lindex $D(MP1,s) 0] ; up MP1 s $yvdd ; up MP1 d $yp
set y [expr {$yvss + 0.8}] ; set x [lindex $D(MP1,g) 0]
g3 MP1 $x $y ; wh m3 [- $x .19] 34.69 $y .38 ; wv m3 $y $ytr(a) 34.5 .38 ; v2 34.5 $ytr(a)

# ---- C12: xp and xn tracks; the xp/xn spines (metal 4) from the top ports to the bank ----
wh m2 -32.3 12.0 $yxp .5
wh m2 -12.0 32.3 $yxn .5
v23 -28.0 $yxp ; v23 28.0 $yxn
wv m4 $ybus $ytop -28.0 1.0
wv m4 $ybus $ytop 28.0 1.0

# ---- R2: the pair (common centroid) and the varactors ----
set y $D(PDL,ring)
vssrail $y -66 66
vsstrunk $y -1 ; vsstrunk $y 1
foreach u $pairrow {
    set n P$u
    lassign $D($n,s) x1 x2
    set cx [expr {($x1 + $x2) / 2}]
    switch -glob $u {
        D* { tie $n $x1; sdjoin $n $x1; gring $n }
        A* { sd3 $n s $cx $ys; v2 $cx $ys
             sd3 $n d [+ $cx .4] $yxp; v2 [+ $cx .4] $yxp
             g3 $n [- $cx .6] $yxn; v2 [- $cx .6] $yxn }
        B* { sd3 $n s $cx $ys; v2 $cx $ys
             sd3 $n d [+ $cx .4] $yxn; v2 [+ $cx .4] $yxn
             g3 $n [- $cx .6] $yxp; v2 [- $cx .6] $yxp }
    }
}
# varactors: gates on xp/xn, source and drain (the anode) down to their track
foreach {k net xa} {0 ah -18.3  1 a -23.0  2 am -26.5  3 a2 -31.6} {
    foreach sd {-1 1} side {p n} yx [list $yxp $yxn] {
        set n MV$k$side
        lassign $D($n,s) x1 x2
        set cx [expr {($x1 + $x2) / 2}]
        sdjoin $n [expr {$sd < 0 ? $x1 : $x2}]
        g3 $n $cx $yx ; v2 $cx $yx
        sd3 $n s [expr {$sd * -$xa}] $ytr($net) ; v2 [expr {$sd * -$xa}] $ytr($net)
    }
}

# ---- C23: the tail node s and the bias tracks; the left bundle (metal 4) down to R5 ----
wh m2 -61.5 61.5 $ys .7
set xb(ib) -41.0 ; set xb(ibf) -42.0 ; set xb(a2) -43.0
set xb(am) -44.0 ; set xb(a) -45.0 ; set xb(ah) -46.0
foreach {net xr} {ib 5.4 ibf 61.5 a2 32.0 am 27.0 a 23.5 ah 19.0} {
    wh m2 $xb($net) $xr $ytr($net) .3
    v23 $xb($net) $ytr($net)
}
wh m2 -61.5 $xb(ibf) $ytr(ibf) .3
wh m2 23.0 34.7 $ytr(a) .3

# ---- R3: tail mirror MT1 (4 x 13 fingers), MT2, reference MB0 ----
set y $D(MT1a,ring)
vssrail $y -66 66
vsstrunk $y -1 ; vsstrunk $y 1
# drain stubs every 3 um up to s, gate stubs every 6 um up to ibf, clear (0.8 um) of the stubs
# and bundle vias that cross this channel: the bundle, the varactor anodes, MP1's gate route
set xavoid {-46 -45 -44 -43 -42 -41 -31.6 -26.5 -23.0 -18.3 18.3 23.0 26.5 31.6 34.5
             -11.2 -8.0 -4.8 -1.6 1.6 4.8 8.0 11.2}
# (and the pair's source stubs landing on s from above)
proc clear {x xs} { foreach f $xs { if {abs($x - $f) < 0.8} { return 0 } }; return 1 }
foreach n {MT1a MT1b MT1c MT1d} {
    lassign $D($n,s) x1 x2
    tie $n $x1; tie $n $x2; tie $n [expr {($x1 + $x2) / 2}]
    set used {}
    for {set x [+ $x1 0.6]} {$x < $x2 - 0.3} {set x [+ $x 3.0]} {
        if {[clear $x $xavoid]} { sd3 $n d $x $ys; v2 $x $ys; lappend used $x }
    }
    lassign $D($n,g) g1 g2
    for {set x [+ $g1 2.0]} {$x < $g2} {set x [+ $x 6.0]} {
        if {[clear $x [concat $used -41]]} { g3 $n $x $ytr(ibf); v2 $x $ytr(ibf) }
    }
}
tie MT2 -4.79
sd3 MT2 d -3.3 $ys ; v2 -3.3 $ys
g3 MT2 -4.4 $ytr(a2) ; v2 -4.4 $ytr(a2)
tie MB0 3.605
sd3 MB0 d 4.395 $ytr(ib) 5.2 ; v2 5.2 $ytr(ib)
g3 MB0 4.0 $ytr(ib) ; v2 4.0 $ytr(ib)

# ---- R4: the bank ----
# xp/xn buses (metal 4) over the columns, fed by the spines; each column's top link up to them
set x1 [lindex $M(CP0) 4] ; set x2 [lindex $M(CP3) 4]
wh m4 [- $x1 .3] [+ $x2 .3] $ybus .6
wh m4 [- 0 $x2] [+ [- 0 $x1] .3] $ybus .6
foreach k {0 1 2 3} {
    foreach c [list CP$k CN$k] {
        lassign $M($c) x1 y1 x2 y2 xt xbt
        wv m4 [- $y2 .6] $ybus $xt .52
    }
}
# bp/bn lines (metal 4) under the columns, inner bits higher; each switch's source bar (bp) out
# to the left at xk and its drain bar (bn) to the right, down to its line
foreach k {0 1 2 3} { set ybandy($k) [expr {$yR4 + 2.5 + 0.7 * $k}] }
foreach k {0 1 2 3} {
    set yk [expr {$yR4 + 5.3 + 0.7 * $k}]  ;# metal 3 kept 1.34 um under the MIMs (capm.11)
    set xk [expr {-3.2 - 0.7 * (3 - $k)}]
    set BK($k) [list $xk $yk]               ;# where bp/bn of bit k land on their lines
    set xg [lindex {-0.6 0.3 1.4 2.5} $k]
    # switch: gate down to its band line
    g3 MSW$k $xg $ybandy($k) ; v2 $xg $ybandy($k)
    foreach sd {-1 1} c [list CP$k CN$k] t {s d} pu [list MUP$k MUN$k] pd [list MDP$k MDN$k] {
        set x [expr {$sd * -$xk}]
        lassign $D(MSW$k,$t) bx1 bx2
        if {abs($x) < $bx2} { sd3 MSW$k $t $x $yk } else {
            sd3 MSW$k $t [expr {$sd < 0 ? $bx1 : $bx2}] $yk $x }
        v3 $x $yk
        # column bottom bar down to the line
        lassign $M($c) x1 y1 x2 y2 xt xbt
        wv m4 [+ $y1 .1] $yk $xbt .52
        # pull-down and pull-up drains up to the line, their gates to the band line
        set xd [lindex $D($pu,d) 0]
        sd3 $pd d [lindex $D($pd,d) 0] $yk $xd
        set xu [lindex $D($pu,d) 0]
        sd3 $pu d $xu $yk ; v3 $xu $yk
        foreach dv [list $pd $pu] {
            set xgd [expr {([lindex $D($dv,g) 0] + [lindex $D($dv,g) 1]) / 2}]
            g3 $dv $xgd $ybandy($k) ; v2 $xgd $ybandy($k)
        }
        set xs [list $x $xbt $xd $xu]
        wh m4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yk .4
        # sources: pull-down to vss (ring and the rail below), pull-up to the vdd rail
        tie $pd [lindex $D($pd,s) 0]
        ring2rail $pd [- $ypd .4]
        tie $pu [lindex $D($pu,s) 0] [- $yR4 1.15]
    }
}
foreach k {0 1 2 3} { wh m2 -62.0 48.0 $ybandy($k) .3 }
set y [- $ypd .4]
wh m1 -$xvss $xvss $y .3 ; vsstrunk $y -1 ; vsstrunk $y 1
set y [- $yR4 1.0]
wh m2 -$xvdd $xvdd $y .3 ; v2 -$xvdd $y ; v2 $xvdd $y

# ---- R5: filter, start-up, followers ----
# C5 tracks (above L3), where the bundle from C23 ends; C4 tracks (between L2 and L3)
foreach {net y} {ib 37.0 ibf 37.7 a2 38.4 am 39.1 a 39.8 ah 40.5 vctrl 41.2 pu 41.9} { set y5($net) $y }
# ibf (the filtered tail gate, 3.6 pF) on the track farthest from the switching byp and tm
foreach {net y} {ibf 13.2 ib 13.9 sb 14.6 bon 15.3 tm 16.0 tmb 16.7 byp 17.4} { set y4($net) $y }
foreach net {ib ibf a2 am a ah} {
    wv m4 $ytr($net) $y5($net) $xb($net) .4
    v23 $xb($net) $y5($net)
}
foreach {net x1 x2} {ib -62.0 -41.0  ibf -42.0 14.5  a2 -43.0 -21.0  am -44.0 -5.0  a -45.0 0.9
                     ah -46.0 1.0  vctrl -62.0 -32.0  pu -19.3 -9.5} {
    wh m2 $x1 $x2 $y5($net) .3
}
foreach {net x1 x2} {ib -60.2 -0.6  sb -33.4 -22.5  bon -25.1 -19.0  tm -46.9 8.0  tmb -15.5 2.4
                     byp -8.5 -1.5  ibf -2.4 14.5} {
    wh m2 $x1 $x2 $y4($net) .3
}
# rails: L1 vss on its rings; under L2 the vdd (metal 2) and vss (metal 1) rails; under L3 the same
set yv2 8.2 ; set yg2 8.7 ; set yv3 18.0 ; set yg3 18.6
wh m1 -$xvss -9.0 $D(RF1,ring) .23 ; vsstrunk $D(RF1,ring) -1
wh m2 -$xvdd 0.0 $yv2 .3 ; v2 -$xvdd $yv2
wh m1 -$xvss 4.0 $yg2 .3 ; vsstrunk $yg2 -1
wh m2 -$xvdd 14.0 $yv3 .3 ; v2 -$xvdd $yv3
wh m1 -$xvss 14.0 $yg3 .3 ; vsstrunk $yg3 -1
# nfet rings down to the vss rail below them, pfet sources (with their ring) to the vdd rail
# L1: the filter chain, gates to the vdd rail over it; ib up the left, ibf right into CF
foreach n {RF1 RF2 RF3 RF4} {
    set xg [expr {([lindex $D($n,g) 0] + [lindex $D($n,g) 1]) / 2}]
    g3 $n $xg $yv2 ; v2 $xg $yv2
}
foreach {n1 n2} {RF1 RF2 RF2 RF3 RF3 RF4} {
    wh m2 [lindex $D($n1,d) 0] [lindex $D($n2,s) 0] [lindex $D($n1,d) 2] .32
}
set xib [lindex $D(RF1,s) 0]
sd3 RF1 s $xib $y5(ib) ; v2 $xib $y4(ib) ; v2 $xib $y5(ib)
set yf [lindex $D(RF4,d) 2]
wh m2 [lindex $D(RF4,d) 0] 14.5 $yf .32
v23 14.5 $yf
wh m4 14.3 18.0 $yf .6                   ;# into CF's top plate (metal 4)
wv m4 $yf $y5(ibf) 14.5 .6
v23 14.5 $y4(ibf) ; v23 14.5 $y5(ibf)
# CF's bottom plate (metal 3) straight into the right vss trunk
r m3 59.8 2.0 [+ $xvss .75] 6.0
# L2: start-up
proc vddtie {n y} { global D; tie $n [lindex $D($n,s) 0] $y }
foreach {n g d s} {STM ib tm vss  SUp ib sb vdd  SUn ib sb vss  SOn sb bon vss  SOp sb bon vdd
                   SPC bon tm vdd  SQ1n tm tmb vss  SQ1p tm tmb vdd  SQ2n tmb byp vss
                   SQ2p tmb byp vdd} {
    gup $n $y4($g)
    up $n d $y4($d)
    if {$s eq "vss"} { tie $n [lindex $D($n,s) 0]; ring2rail $n $yg2 } else { vddtie $n $yv2 }
}
gup SBY $y4(byp) ; up SBY d $y4(ib) ; up SBY s $y4(ibf)
ring2rail SBY $yg2
# SBX: gate on tmb, source and drain on ibf (the dummy's charge against byp's and tm's kick)
gup SBX $y4(tmb) ; up SBX s $y4(ibf) ; up SBX d $y4(ibf)
ring2rail SBX $yg2
# L3: followers, sinks, mirror, resistors, CT
gup MFA $y5(vctrl) ; up MFA s $y5(a) ; up MFA d $yv3 ; ring2rail MFA $yg3
gup MFB $y5(vctrl) ; up MFB s $y5(a2) ; up MFB d $yv3 ; ring2rail MFB $yg3
lassign $D(MSA,s) x1 x2 ; set cx [expr {($x1 + $x2) / 2}]
tie MSA $x1 ; tie MSA $x2 ; ring2rail MSA $yg3
g3 MSA [- $cx .3] $y5(ibf) ; v2 [- $cx .3] $y5(ibf)
sd3 MSA d [+ $cx .7] $y5(am) ; v2 [+ $cx .7] $y5(am)
gup MSB $y5(ibf) ; up MSB d $y5(a2) ; tie MSB [lindex $D(MSB,s) 0] ; ring2rail MSB $yg3
gup MNU $y5(ibf) ; up MNU d $y5(pu) ; tie MNU [lindex $D(MNU,s) 0] ; ring2rail MNU $yg3
gup MPU0 $y5(pu) ; up MPU0 d $y5(pu) ; vddtie MPU0 $yv3
gup MPU1 $y5(pu) ; up MPU1 d $y5(ah) ; vddtie MPU1 $yv3
# resistors: R1 top am, bottoms of R1 and R0a joined (a), R0a and R0b tops joined, R0b bottom ah
proc rpin {n end y} {
    global D
    set x [expr {([lindex $D($n,box) 0] + [lindex $D($n,box) 2]) / 2}]
    v1 $x $D($n,$end) ; v2 $x $D($n,$end) ; wv m3 $D($n,$end) $y $x .38 ; v2 $x $y
}
rpin R1 top $y5(am)
set xr1 [expr {([lindex $D(R1,box) 0] + [lindex $D(R1,box) 2]) / 2}]
set xr0a [expr {([lindex $D(R0a,box) 0] + [lindex $D(R0a,box) 2]) / 2}]
set xr0b [expr {([lindex $D(R0b,box) 0] + [lindex $D(R0b,box) 2]) / 2}]
wh m1 $xr1 $xr0a $D(R1,bot) .3
wh m1 $xr0a $xr0b $D(R0a,top) .3
wh m1 $xr0b [+ $xr0b 1.0] [- $D(R0b,bot) .6] .3
wv m1 [- $D(R0b,bot) .6] $D(R0b,bot) $xr0b .25
set x [+ $xr0b 1.0] ; set y [- $D(R0b,bot) .6]
v1 $x $y ; v2 $x $y ; wv m3 $y $y5(ah) $x .38 ; v2 $x $y5(ah)
wh m1 $xr1 [- $xr1 1.0] [+ $D(R1,bot) .6] .3
wv m1 $D(R1,bot) [+ $D(R1,bot) .6] $xr1 .25
set x [- $xr1 1.0] ; set y [+ $D(R1,bot) .6]
v1 $x $y ; v2 $x $y ; wv m3 $y $y5(a) $x .38 ; v2 $x $y5(a)
# CT: gate down to tm, source and drain joined to its ring
lassign $D(CT,s) xa ; lassign $D(CT,d) xd
wh m2 $xa $xd [lindex $D(CT,s) 2] .32
tie CT $xa ; ring2rail CT $yg3
set xg [expr {([lindex $D(CT,g) 0] + [lindex $D(CT,g) 1]) / 2}]
g3 CT $xg $y4(tm) ; v2 $xg $y4(tm)

# ---- the ready buffer: ready = NOT byp (SRn 0.42/0.15, SRp 0.84/0.15), in L2 right of SBX; its
# gates on the byp track, drains joined under the row on metal 3, where the ready port is labelled
# (inside the cell: pll_top is hand-written SPICE with no drawn top; a run down to the bottom edge
# crossed ibf's line from RF4 and doubled ready's coupling into ibf, 0.16 against 0.07 fF); the
# L2 rails run on to it
mos SRn nfet_01v8 0.42 0.15 1 5.5 $yL2
mos SRp pfet_01v8 0.84 0.15 1 9.0 $yL2
wh m2 0.0 10.6 $yv2 .3 ; wh m1 4.0 7.2 $yg2 .3
wh m2 -1.5 [lindex $D(SRp,g) 0] $y4(byp) .3
gup SRn $y4(byp) ; gup SRp $y4(byp)
tie SRn [lindex $D(SRn,s) 0] ; ring2rail SRn $yg2
vddtie SRp $yv2
# two dummy stubs from the tmb track across ibf's, as the gate stubs cross it: the byp stubs over
# ibf's track added 0.28 fF of byp into ibf, which the bypass dummy SBX's balance (tmb against byp)
# did not count; these add 0.18 fF of tmb (the note "layout: the ready buffer's kick into the
# tail filter")
wh m2 2.4 4.6 $y4(tmb) .3
foreach x {3.6 4.4} { v2 $x $y4(tmb) ; wv m3 [- $y4(ibf) .6] $y4(tmb) $x .38 }
set yrdy 5.0
up SRn d $yrdy ; up SRp d $yrdy
set xrdy [+ [lindex $D(SRn,d) 0] .6]
wh m3 $xrdy [+ [lindex $D(SRp,d) 0] .6] $yrdy .38

# ============================ internal nets ============================
# every inner net named on a track of its own (labels, not ports), so the extracted netlist keeps
# the schematic's names and the benches reach xcore.ibf, xcore.a, ... as on the schematic
set names [list s 0 $ys m2 \
    rf1 [expr {([lindex $D(RF1,d) 0] + [lindex $D(RF2,s) 0]) / 2}] [lindex $D(RF1,d) 2] m2 \
    rf2 [expr {([lindex $D(RF2,d) 0] + [lindex $D(RF3,s) 0]) / 2}] [lindex $D(RF2,d) 2] m2 \
    rf3 [expr {([lindex $D(RF3,d) 0] + [lindex $D(RF4,s) 0]) / 2}] [lindex $D(RF3,d) 2] m2 \
    pu -14.5 $y5(pu) m2]
foreach net {a2 am a ah} { lappend names $net -30.0 $y5($net) m2 }
foreach {net x} {ibf 5.0 sb -28.0 bon -22.0 tm -30.0 tmb -10.0 byp -5.0} {
    lappend names $net $x $y4($net) m2
}
foreach k {0 1 2 3} {
    lassign $BK($k) xk yk
    lappend names bp$k $xk $yk m4 bn$k [- 0 $xk] $yk m4
}
foreach {name x y layer} $names {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# ================================ ports ================================
# every port labelled on metal in the top cell, in the schematic's order; the coil (pi model,
# not drawn) meets xp, xn and p on metal 4 at the top edge
set i 0
foreach {name layer x1 y1 x2 y2 use} [list \
    vdd   m3 [- -$xvdd .75] [- $ytop 1] [+ -$xvdd .75] $ytop power \
    vss   m3 [- -$xvss .75] [- $ytop 1] [+ -$xvss .75] $ytop ground \
    xp    m4 -28.5 [- $ytop 1] -27.5 $ytop signal \
    xn    m4 27.5 [- $ytop 1] 28.5 $ytop signal \
    p     m4 [- $xpp .5] [- $ytop 1] [+ $xpp .5] $ytop signal \
    vctrl m2 -62.0 [- $y5(vctrl) .15] -61.0 [+ $y5(vctrl) .15] signal \
    band3 m2 -62.0 [- $ybandy(3) .15] -61.0 [+ $ybandy(3) .15] signal \
    band2 m2 -62.0 [- $ybandy(2) .15] -61.0 [+ $ybandy(2) .15] signal \
    band1 m2 -62.0 [- $ybandy(1) .15] -61.0 [+ $ybandy(1) .15] signal \
    band0 m2 -62.0 [- $ybandy(0) .15] -61.0 [+ $ybandy(0) .15] signal \
    ib    m2 -62.0 [- $y5(ib) .15] -61.0 [+ $y5(ib) .15] signal \
    ready m3 [- $xrdy .19] [- $yrdy .19] [+ $xrdy .19] [+ $yrdy .19] signal] {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make [incr i]
    port use $use
    port class inout
}

# ================================ finish ================================
foreach v $VIAS { r {*}$v }
select top cell
gds write vco_core.gds
puts "layout written"
if {![info exists stay]} { quit -noprompt }
