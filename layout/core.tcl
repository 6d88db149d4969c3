# core: the reference core of chebbiref and its five body switches, drawn for sky130A.
# From the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# writes build/layout/core.gds and core.mag (LAYOUT_OUT names another folder). It matches
# build/cells/core.spice, the netlist of cells/core.sch. Units are um; the origin is the cell's
# lower-left corner.
#
# Floorplan: the resistor array on the left (its 83 um bars set the cell's height); on the right,
# from the top, the VDD rail, the pfet mirror row, the deep n-well whose isolated p-well (VBODY)
# holds the nfet array, then the start-up and the five body switches over the VSS rail, with
# T0..T4 and SEL0..SEL4 on the bottom edge. Between the two halves a channel of metal3 lines
# carries C, VG, S, A and CG from the resistors to the devices. Layers: li on the devices,
# metal1 up and down the strips, metal2 along the rows, metal3 between rows and blocks.
namespace path {::tcl::mathop ::tcl::mathfunc}
drc off
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cellname rename (UNNAMED) core
load core

# --- Drawing helpers: rectangles in um on the 5 nm grid -------------------------------------
proc g {v} { expr {round($v * 200)} }
proc P {layers x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    foreach l $layers { paint $l }
}
proc h2 {x0 x1 y} { P m2 $x0 [- $y 0.185] $x1 [+ $y 0.185] }      ;# metal2 track
proc v3 {x y0 y1} { P m3 [- $x 0.17] $y0 [+ $x 0.17] $y1 }         ;# metal3 line
proc v1 {x y} {
    P via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
    P m1 [- $x 0.13] [- $y 0.16] [+ $x 0.13] [+ $y 0.16]
    P m2 [- $x 0.16] [- $y 0.13] [+ $x 0.16] [+ $y 0.13]
}
proc v2 {x y} {
    P via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
    P m2 [- $x 0.185] [- $y 0.14] [+ $x 0.185] [+ $y 0.14]
    P m3 [- $x 0.17] [- $y 0.17] [+ $x 0.17] [+ $y 0.17]
}
proc up {x y} { v1 $x $y; P m2 [- $x 0.16] $y [+ $x 0.16] [+ $y 0.6]; v2 $x [+ $y 0.6] }  ;# m1 to m3
proc mc {x y} {
    P mcon [- $x 0.085] [- $y 0.085] [+ $x 0.085] [+ $y 0.085]
    P m1 [- $x 0.115] [- $y 0.145] [+ $x 0.115] [+ $y 0.145]
}
# metal1 over the contact strip centred at x: mcon from ya to yb, metal1 stretched to y0 .. y1
proc stub {x ya yb {y0 {}} {y1 {}}} {
    P mcon [- $x 0.085] $ya [+ $x 0.085] $yb
    if {$y0 eq {} || $y0 > $ya - 0.06} { set y0 [- $ya 0.06] }
    if {$y1 eq {} || $y1 < $yb + 0.06} { set y1 [+ $yb 0.06] }
    P m1 [- $x 0.115] $y0 [+ $x 0.115] $y1
}
proc pcon {x0 x1 y {along x}} {                    ;# poly contact on drawn poly, with its li
    P pc $x0 [- $y 0.085] $x1 [+ $y 0.085]
    if {$along eq "x"} { P li [- $x0 0.08] [- $y 0.085] [+ $x1 0.08] [+ $y 0.085] } \
    else { P li $x0 [- $y 0.165] $x1 [+ $y 0.165] }
}
# fets: gates of lengths ls on one diffusion of type d (n or p), lower-left (x, y), width w.
# Outer strips are 0.265 um and inner ones 0.28 um wide: one contact column at the minimum
# distance from the gate, so every junction is as small as the rules allow. Gates run 0.13 um
# past the diffusion, or et / eb to reach a bar. Returns the strip centres; gates go to ::gx.
proc fets {d x y w ls {et 0.13} {eb 0.13}} {
    set xs {}; set ::gx {}; set n [llength $ls]
    set xe [+ $x 0.53 [* 0.28 [- $n 1]] {*}$ls]
    P ${d}diff $x $y $xe [+ $y $w]
    set x1 $x
    for {set i 0} {$i <= $n} {incr i} {
        set cx [expr {$i == 0 ? $x1 + 0.04 : $x1 + 0.055}]
        P ${d}dc $cx [+ $y 0.1] [+ $cx 0.17] [- [+ $y $w] 0.1]
        P li $cx [+ $y 0.02] [+ $cx 0.17] [- [+ $y $w] 0.02]
        lappend xs [+ $cx 0.085]
        set x1 [+ $x1 [expr {$i == 0 || $i == $n ? 0.265 : 0.28}]]
        if {$i < $n} {
            set l [lindex $ls $i]
            lappend ::gx [list $x1 [+ $x1 $l]]
            P poly $x1 [- $y $eb] [+ $x1 $l] [+ $y $w $et]
            set x1 [+ $x1 $l]
        }
    }
    return $xs
}
proc gx {i {e 0}} { lindex $::gx $i $e }
# gate bar from gate i to gate j, 0.35 um of poly from y0, with a contact over every gate
proc gbar {i j y0} {
    P poly [gx $i] $y0 [gx $j 1] [+ $y0 0.35]
    for {set k $i} {$k <= $j} {incr k} { pcon [+ [gx $k] 0.1] [- [gx $k 1] 0.1] [+ $y0 0.175] }
}
# tap frame of diffusion d with contact c, 0.41 um wide, outer corners (x0, y0) (x1, y1)
proc frame {d c x0 y0 x1 y1} {
    foreach {a b e f} [list $x0 $y0 $x1 [+ $y0 0.41] $x0 [- $y1 0.41] $x1 $y1 \
                            $x0 $y0 [+ $x0 0.41] $y1 [- $x1 0.41] $y0 $x1 $y1] {
        P $d $a $b $e $f
        P $c [+ $a 0.12] [+ $b 0.12] [- $e 0.12] [- $f 0.12]
        if {$e - $a > $f - $b} { P li [+ $a 0.04] [+ $b 0.12] [- $e 0.04] [- $f 0.12] } \
        else { P li [+ $a 0.12] [+ $b 0.04] [- $e 0.12] [- $f 0.04] }
    }
}
proc pin {name layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $name c $layer
    port make
}

# --- Resistor array ---------------------------------------------------------------------------
# R1 (19 units, the CTAT current), R2 (2, the PTAT current) and R3 (12, VG = I R3) from one
# res_high_po unit, 0.69 x 78 um, interdigitated over 33 bars so that each resistor's centroid is
# the array's centre bar: their ratios, which the design rests on, then see no linear gradient.
# A dummy bar at each end (both ends on VSS) gives the outer units the neighbours of the inner
# ones. The kit's generator draws the bars and their p+ guard ring, which is on VSS.
sky130::sky130_fd_pr__res_high_po_0p69_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {l 78 nx 35 guard 1}]
set XRc 21.01; set YRc 42.93                    ;# array centre: its ring spans +-20.885, +-41.73
box values -5000 -9000 5000 9000
select area; move e ${XRc}um; move n ${YRc}um; select clear
set RXR [+ $XRc 20.885]
proc rx {d} { expr {$::XRc + 1.17 * $d} }       ;# centre of bar d, d = -17 .. 17
set rtop [+ $YRc 39.99]; set rbot [- $YRc 39.99] ;# middles of the bars' end pads
# Bar d is R3 for |d| = 1 4 7 10 13 16, R2 for |d| = 8, R1 otherwise; +-17 are the dummies. Each
# chain starts at its bar nearest the channel (the right) and alternates ends, link j at the
# bottom for even j, at the top for odd j, so series links never cross within one resistor.
set R1 {15 14 12 11 9 6 5 3 2 0 -2 -3 -5 -6 -9 -11 -12 -14 -15}
set R3 {16 13 10 7 4 1 -1 -4 -7 -10 -13 -16}
set R2 {8 -8}
proc links {chain ytop ybot} {
    for {set j 0} {$j < [llength $chain] - 1} {incr j} {
        set a [rx [lindex $chain $j]]; set b [rx [lindex $chain [+ $j 1]]]
        set y [expr {$j % 2 ? $ytop : $ybot}]
        h2 [- $b 0.16] [+ $a 0.16] $y; v1 $a $y; v1 $b $y
    }
}
links $R1 [- $rtop 0.6] [- $rbot 0.6]
links $R3 $rtop $rbot
links $R2 {} [+ $rbot 0.6]
# ends on VSS: the pad's metal1 runs onto the ring (the right dummy's also down to the VSS rail)
foreach {d s} {-8 1 -16 1 -17 1 17 1 -17 -1 17 -1} {
    set x [rx $d]; set y [expr {$YRc + $s * 41.645}]
    P m1 [- $x 0.15] [expr {min($y, $YRc + $s * 39)}] [+ $x 0.15] [expr {max($y, $YRc + $s * 39)}]
    mc $x $y
}
P m1 [- [rx 17] 0.15] 0 [+ [rx 17] 0.15] 1.3

# --- Grid of the right half -------------------------------------------------------------------
set X0 [+ $RXR 2.71]            ;# left edge of the nfet array's diffusion
set XW 54.73                    ;# two dummies and five units of 8.81 um, 0.27 um apart
set XR [+ $X0 $XW]; set Xc [+ $X0 [/ $XW 2.0]]
set ybp 4.35                    ;# bottom of the start-up and switch pfets
set ytn [- $ybp 2.45]           ;# top of the start-up and switch nfets
set yB [+ $ybp 3.6]             ;# row B, the lower main row
set yM [+ $yB 21.9]             ;# middle row
set yA [+ $yM 11.4]             ;# row A, the upper main row
set yP [+ $yA 23.0]             ;# pfet mirror row
set LP 4; set WP 40             ;# its devices: the PG unit of cells/core.sch is two W = 40, L = 4 in series
set gp 1.0                      ;# gap between its diffusions, which holds an n+ tap column
set WX 20                       ;# MPX, the PX diode: one W = 20 um, L = 4 um pfet
set RW [+ 65.45 [* 4 $gp]]      ;# the row: fifteen gates in five diffusions
set xp $X0                      ;# its left end, over the channel's end
set xq1 [+ $xp $RW 1.0]         ;# outer right edge of the row's n+ ring
set ytop [+ $yP $WP 1.5]
set xL [- $X0 2.31]; set xRR [+ $XR 2.31]       ;# outer edges of the n-well below the row
set xRq [+ $xq1 0.79]                           ;# and beside the row

# --- Wells, guard rings and rails ---------------------------------------------------------------
# One n-well (VDD) holds the pfet mirror, rings the deep n-well and holds the switch pfets; the
# deep n-well's edge lies 1.06 um inside the ring's inner edge and 0.44 um inside its outer one.
# The isolated p-well is VBODY, tapped by its p+ ring; the substrate's only taps are the VSS rings.
P nwell $xL [- $ybp 1.28] $xRR [+ $yA 22.5]
P nwell $xL [+ $yA 21.0] $xRq $ytop
box values [g [- $X0 0.81]] [g [- $yB 1.19]] [g [+ $XR 0.81]] [g [+ $yA 21.19]]; erase nwell
P dnwell [- $X0 1.87] [- $yB 2.25] [+ $XR 1.87] [+ $yA 22.25]
frame psd psc [- $X0 0.68] [- $yB 1.06] [+ $XR 0.68] [+ $yA 21.06]
# n+ taps (VDD) as a ladder: rows under the VDD rail, on both sides of the p-well and under the
# switch pfets, joined by two columns, so that every pfet sits inside a ring.
set nx0 [- $X0 1.52]; set nx1 [+ $XR 1.52]
frame nsd nsc $nx0 [- $ybp 1.1] $nx1 [+ $yA 22.01]
frame nsd nsc $nx0 [+ $yA 21.6] $xq1 [+ $yP $WP 1.16]  ;# the pfet row's own ring, on the top row
foreach y0 [list [+ $yA 21.6] [- $yB 1.85]] {
    P nsd $nx0 $y0 $nx1 [+ $y0 0.41]; P nsc [+ $nx0 0.12] [+ $y0 0.12] [- $nx1 0.12] [+ $y0 0.29]
    P li [+ $nx0 0.04] [+ $y0 0.12] [- $nx1 0.04] [+ $y0 0.29]
}
frame psd psc [+ $RXR 0.4] 0.22 $xRR [- $ybp 1.41]     ;# p+ ring (VSS) round the small nfets
P m1 $xL [+ $yP $WP 0.7] $xRq $ytop                     ;# VDD rail on the top tap row
for {set x [+ $nx0 0.5]} {$x < $xq1 - 0.4} {set x [+ $x 1.0]} { mc $x [+ $yP $WP 0.955] }
P m1 [- $RXR 1.5] 0 $xRR 0.75                           ;# VSS rail on the bottom tap row
for {set x [+ $RXR 1.0]} {$x < $xRR - 0.4} {set x [+ $x 1.0]} { mc $x 0.425 }
# VDD also runs down the ring's right column to the switch pfets, on metal1 over the taps
# and up the pfet row's ring: its right column and the tap row under the row
P m1 [+ $XR 1.165] [- $yB 1.8] [+ $XR 1.465] [+ $yA 21.96]
for {set y [- $yB 1.645]} {$y < $yA + 21.2} {set y [+ $y 2.0]} { mc [+ $XR 1.315] $y }
P m1 [+ $XR 1.165] [+ $yA 21.65] [- $xq1 0.075] [+ $yA 21.96]
for {set x [+ $XR 1.315]} {$x < $xq1 - 0.4} {set x [+ $x 1.0]} { mc $x [+ $yA 21.805] }
P m1 [- $xq1 0.335] [+ $yA 21.65] [- $xq1 0.075] [+ $yP $WP 0.8]
for {set y [+ $yA 22.9]} {$y < $yP + $WP} {set y [+ $y 2.0]} { mc [- $xq1 0.205] $y }
pin VDD m1 $xL [+ $yP $WP 0.7] $xRq $ytop
pin VSS m1 [- $RXR 1.5] 0 $xRR 0.75
set xV [+ $XR 1.315]                                    ;# VSS metal3 line down the right side
v3 $xV 0.2 [+ $yA 19.2]; v2 $xV 0.375; h2 [- $xV 0.8] $xV 0.375; v1 [- $xV 0.65] 0.375

# --- Metal3 channel between the resistors and the devices ---------------------------------------
set xC [- $X0 0.55]; set xVG [- $X0 1.25]; set xS [- $X0 1.95]; set xA [- $X0 2.65]; set xCG [- $X0 3.35]
# C, VG and S leave the top pads on the link tracks (their chains' first bars are the right-most),
# A and CG leave the bottom pads under the array.
h2 [- [rx 15] 0.16] [+ $xC 0.2] [- $rtop 0.6];  v1 [rx 15] [- $rtop 0.6]; v2 $xC [- $rtop 0.6]
h2 [- [rx 16] 0.16] [+ $xVG 0.2] $rtop;         v1 [rx 16] $rtop; v2 $xVG $rtop
h2 [- [rx 8] 0.16] [+ $xS 0.2] [+ $rtop 0.6];  v1 [rx 8] [+ $rtop 0.6]; v2 $xS [+ $rtop 0.6]
foreach {d x y} [list -15 $xA 0.3 -5 $xCG 0.85] {
    P m1 [- [rx $d] 0.15] [- $y 0.16] [+ [rx $d] 0.15] [- $YRc 39]
    v1 [rx $d] $y; h2 [- [rx $d] 0.16] [+ $x 0.2] $y; v2 $x $y
}
v3 $xC [- $ybp 1.2] [- $rtop 0.4]; v3 $xVG [+ $yM 8.0] [+ $rtop 0.2]; v3 $xS [+ $yB 0.8] [+ $rtop 0.8]
v3 $xA 0.1 [+ $yB 20.5]; v3 $xCG 0.65 [- $yM 0.3]

# --- Main rows A and B in the isolated p-well ---------------------------------------------------
# M1 (row A) and M4 (row B) stand at the array's centre and the eight M2 units symmetric about
# them, so the M2 group's centroid is the centre too. Each unit, W = 2 x 20 um, L = 4 um, has its
# own diffusion, so all see the same diffusion length; its inner strip is the source (VSS for M1
# and M4, S for M2), the only n+ of those nodes in the well: the junction that forward-biases when
# VBODY rises is one strip per unit. Sources go to tracks near the ring, drains to tracks near the
# middle row, where the cascodes are. A dummy gate closes each row end: its gate and both strips
# are on VBODY, so its n+ carries no bias.
set units(A) {M2 M2 M1 M2 M2}; set units(B) {M2 M2 M4 M2 M2}
foreach row {A B} {
    set y [set y$row]
    if {$row eq "A"} {
        set ybar [- $y 0.5]; set ydum [+ $y 20.15]; set et 0.13; set eb 0.5; set yl [+ $y 20.77]
        set tr {D2 1.0 D1 1.6 S 18.4 VSS 19.0}
    } else {
        set ybar [+ $y 20.15]; set ydum [- $y 0.5]; set et 0.5; set eb 0.13; set yl [- $y 0.77]
        set tr {D2 19.0 D4 18.4 S 1.0 VSS 1.6}
    }
    foreach xd [list $X0 [- $XR 4.53]] {
        set xs [fets n $xd $y 20 {4} [expr {$row eq "A" ? 0.5 : 0.13}] [expr {$row eq "A" ? 0.13 : 0.5}]]
        gbar 0 0 $ydum
        P li [- [lindex $xs 0] 0.085] [+ $ydum 0.09] [+ [lindex $xs 1] 0.085] [+ $ydum 0.26]
        foreach x $xs { P li [- $x 0.085] [expr {min($yl, $y + 10)}] [+ $x 0.085] [expr {max($yl, $y + 10)}] }
    }
    set x [+ $X0 4.8]
    foreach u $units($row) {
        set xs [fets n $x $y 20 {4 4} $et $eb]
        foreach s $xs { stub $s [+ $y 0.1] [+ $y 19.9] }
        set dn [dict get {M2 D2 M1 D1 M4 D4} $u]
        v1 [lindex $xs 0] [+ $y [dict get $tr $dn]]; v1 [lindex $xs 2] [+ $y [dict get $tr $dn]]
        v1 [lindex $xs 1] [+ $y [dict get $tr [expr {$u eq "M2" ? "S" : "VSS"}]]]
        set x [+ $x 9.08]
    }
    # gate bar A over all ten gates, facing the middle row
    P poly [+ $X0 5.065] $ybar [- $XR 5.065] [+ $ybar 0.35]
    P li [+ $X0 5.085] [+ $ybar 0.09] [- $XR 5.085] [+ $ybar 0.26]
    for {set k 0} {$k < 10} {incr k} {
        set x [+ $X0 5.065 [* [/ $k 2] 9.08] [* [% $k 2] 4.28]]
        P pc [+ $x 0.1] [+ $ybar 0.09] [+ $x 3.9] [+ $ybar 0.26]
    }
    h2 [+ $X0 4.8] [- $XR 4.8] [+ $y [dict get $tr D2]]
    h2 [- $xS 0.2] [- $XR 4.8] [+ $y [dict get $tr S]]; v2 $xS [+ $y [dict get $tr S]]
    h2 [+ $X0 4.8] [+ $xV 0.2] [+ $y [dict get $tr VSS]]; v2 $xV [+ $y [dict get $tr VSS]]
}
h2 [- $Xc 6.3] [+ $Xc 4.5] [+ $yA 1.6]                  ;# D1, out to its metal3 line
h2 [- $Xc 4.5] [+ $Xc 7.05] [+ $yB 18.4]                ;# D4
# A leaves row B's gate bar for the channel
mc [+ $X0 5.565] [+ $yB 20.325]; v1 [+ $X0 5.565] [+ $yB 20.325]
h2 [- $xA 0.2] [+ $X0 5.7] [+ $yB 20.325]; v2 $xA [+ $yB 20.325]

# --- Middle row -----------------------------------------------------------------------------------
# Left to right: the CTAT stack M3A/M3B, four M2 cascodes, MC1, the trim copy MT at the array's
# centre (its centroid on those of M1, M4 and the M2 group), MCT, MC4 with four M2 cascodes, MX
# and MCX. The cascodes stand between the two rows, beside their units' drain tracks; all their
# gates hang from one poly bar (CG) under the row. The eight M2 cascodes join one D2 and one PG,
# so they act as one device and share strips (five D2 strips for eight gates); MT and MCT, MX and
# MCX butt their strips and join them with one li piece. Both keep the n+ of those nodes small.
set tm {PG 5.8 D2 6.4 VSS 7.0 C 7.6 VG 8.2}
proc tm {n} { expr {$::yM + [dict get $::tm $n]} }
set xG4 [- $Xc 4.405]
set xG3 [- $xG4 1.8]; set xG2 [- $xG3 5.87]; set xG1 [- $xG2 9.87]
set xG5 [+ $xG4 9.08]; set xG6 [+ $xG5 2.03]; set xG7 [+ $xG6 7.15]; set xG8 [+ $xG7 4.8]
# M3A (gate C, inner strip C) and M3B (gate MID, inner strip VSS) share a MID strip; each is
# diode-connected by li from a strip into its gate bar, and the MID strips meet under the stack.
set s [fets n $xG1 $yM 5 {2 2 2 2} 0.5]
foreach {i j} {0 1 2 3} {
    P poly [gx $i] [+ $yM 5.15] [gx $j 1] [+ $yM 5.5]; pcon [+ [gx $i] 0.1] [- [gx $j 1] 0.1] [+ $yM 5.325]
}
P li [- [lindex $s 1] 0.085] [+ $yM 4.9] [+ [lindex $s 1] 0.085] [+ $yM 5.41]
P li [- [gx 3 1] 0.1] [+ $yM 5.24] [+ [lindex $s 4] 0.085] [+ $yM 5.41]
P li [- [lindex $s 4] 0.085] [+ $yM 4.9] [+ [lindex $s 4] 0.085] [+ $yM 5.41]
foreach i {0 2 4} { stub [lindex $s $i] [+ $yM 0.1] [+ $yM 4.9] [- $yM 0.55] }
P m1 [- [lindex $s 0] 0.115] [- $yM 0.55] [+ [lindex $s 4] 0.115] [- $yM 0.32]
stub [lindex $s 1] [+ $yM 0.1] [+ $yM 4.9] {} [+ [tm C] 0.2]; v1 [lindex $s 1] [tm C]
stub [lindex $s 3] [+ $yM 0.1] [+ $yM 4.9] {} [+ [tm VSS] 0.2]; v1 [lindex $s 3] [tm VSS]
h2 [- $xC 0.2] [+ [lindex $s 1] 0.2] [tm C]; v2 $xC [tm C]
# four M2 cascodes: drains PG, sources D2
set s2 [fets n $xG2 $yM 10 {1 1 1 1} 0.13 0.65]
foreach i {0 1 2 3 4} n {D2 PG D2 PG D2} { stub [lindex $s2 $i] [+ $yM 0.1] [+ $yM 9.9]; v1 [lindex $s2 $i] [tm $n] }
set xD2 [+ [lindex $s2 2] 0.64]
v3 $xD2 [+ $yB 18.8] [+ $yA 1.2]; foreach y [list [+ $yB 19.0] [tm D2] [+ $yA 1.0]] { v2 $xD2 $y }
# MC1: source D1 (metal3 up to row A's D1 track), drain A. The drain strip's li runs up to row A's
# gate bar and down to row B's, so A reaches all twenty main gates and MT's without metal.
set s [fets n $xG3 $yM 10 {1} 0.13 0.65]
stub [lindex $s 0] [+ $yM 0.1] [+ $yM 9.9]; up [lindex $s 0] [+ $yM 1.0]
v3 [lindex $s 0] [+ $yM 1.4] [+ $yA 1.8]; v2 [lindex $s 0] [+ $yA 1.6]
set xA3 [lindex $s 1]
P li [- $xA3 0.085] [+ $yB 20.24] [+ $xA3 0.085] [- $yA 0.24]
# Two more VBODY tap rows, across the p-well between the main rows and the middle row, keep
# every n+ of the array within 11 um of a well tap (latch-up, LU.2.1); their li parts where A
# passes.
foreach y0 [list [+ $yB 20.65] [+ $yM 10.3]] {
    P psd [- $X0 0.68] $y0 [+ $XR 0.68] [+ $y0 0.41]
    foreach {a e} [list [- $X0 0.56] [- $xA3 0.4] [+ $xA3 0.4] [+ $XR 0.56]] {
        P psc [+ $a 0.08] [+ $y0 0.12] [- $e 0.08] [+ $y0 0.29]; P li $a [+ $y0 0.12] $e [+ $y0 0.29]
    }
}
# MT: outer strips DT joined under the device, inner strip VSS, gate bar A; two fingers of WT =
# 4.5 um (W = 9). It stands 4.75 - WT / 2 um up the row, so its centre is the array's centre in both
# directions (midway between M1 and M4).
set WT 4.5
set yT [+ $yM 4.75 [- [/ $WT 2.0]]]
set s [fets n $xG4 $yT $WT {4 4} 0.5]
gbar 0 1 [+ $yT $WT 0.15]
P li $xA3 [+ $yT $WT 0.24] [+ [gx 0] 0.1] [+ $yT $WT 0.41]
foreach i {0 2} { stub [lindex $s $i] [+ $yT 0.1] [+ $yT $WT -0.1] [- $yT 0.55] }
P m1 [- [lindex $s 0] 0.115] [- $yT 0.55] [+ [lindex $s 2] 0.115] [- $yT 0.32]
stub [lindex $s 1] [+ $yT 0.1] [+ $yT $WT -0.1] {} [+ [tm VSS] 0.2]; v1 [lindex $s 1] [tm VSS]
set xDT [lindex $s 2]
# MCT: source DT (li from MT's strip), drain PT (metal3 up to the pfet row)
set s [fets n $xG5 $yM 10 {1} 0.13 0.65]
P li $xDT [+ $yT 1.0] [lindex $s 0] [+ $yT 1.3]
stub [lindex $s 1] [+ $yM 0.1] [+ $yM 9.9]; up [lindex $s 1] [+ $yM 1.0]
set xPT [lindex $s 1]
# MC4 (source D4, metal3 down to row B's D4 track) and four M2 cascodes, drains PG
set s [fets n $xG6 $yM 10 {1 1 1 1 1} 0.13 0.65]
foreach i {1 2 3 4 5} n {PG D2 PG D2 PG} { stub [lindex $s $i] [+ $yM 0.1] [+ $yM 9.9]; v1 [lindex $s $i] [tm $n] }
stub [lindex $s 0] [+ $yM 0.1] [+ $yM 9.9]; up [lindex $s 0] [+ $yM 1.0]
v3 [lindex $s 0] [+ $yB 18.2] [+ $yM 1.8]; v2 [lindex $s 0] [+ $yB 18.4]
set xPG [+ [lindex $s 1] 0.64]
h2 [- [lindex $s2 1] 0.2] [+ [lindex $s 5] 0.2] [tm PG]; v2 $xPG [tm PG]
h2 [- [lindex $s2 0] 0.2] [+ [lindex $s 4] 0.2] [tm D2]
# MX: source VSS, drain DX butted by li to MCX's source, gate bar VG
set s [fets n $xG7 $yM 2 {4} 0.5]
gbar 0 0 [+ $yM 2.15]
stub [lindex $s 0] [+ $yM 0.1] [+ $yM 1.9] {} [+ [tm VSS] 0.2]; v1 [lindex $s 0] [tm VSS]
set x [+ [gx 0] 2.0]; mc $x [+ $yM 2.325]; P m1 [- $x 0.115] [+ $yM 2.3] [+ $x 0.115] [+ [tm VG] 0.2]
v1 $x [tm VG]; h2 [- $xVG 0.2] [+ $x 0.2] [tm VG]; v2 $xVG [tm VG]
set xDX [lindex $s 1]
h2 $xG1 [+ $xV 0.2] [tm VSS]; v2 $xV [tm VSS]
# MCX: drain PX (metal3 up to the pfet row)
set s [fets n $xG8 $yM 10 {1} 0.13 0.65]
P li $xDX [+ $yM 0.5] [lindex $s 0] [+ $yM 0.8]
stub [lindex $s 1] [+ $yM 0.1] [+ $yM 9.9]; up [lindex $s 1] [+ $yM 1.0]
set xPX [lindex $s 1]
set cgx1 [gx 0 1]
# CG: the cascodes' gate bar, contacted at its left end and led to the channel
P poly [- $xG2 0.3] [- $yM 0.65] $cgx1 [- $yM 0.35]
set x [- $xG2 0.1]
P pc [- $x 0.085] [- $yM 0.585] [+ $x 0.085] [- $yM 0.415]
P li [- $x 0.165] [- $yM 0.585] [+ $x 0.165] [- $yM 0.415]
mc $x [- $yM 0.5]; v1 $x [- $yM 0.5]; h2 [- $xCG 0.2] [+ $x 0.16] [- $yM 0.5]; v2 $xCG [- $yM 0.5]

# --- pfet mirror row --------------------------------------------------------------------------------
# Every PG unit is two pfets W = 40 um, L = 4 um in series (source side _0, drain side _1), drawn
# as two gates on one diffusion with their middle strip between them; the PX diode MPX is one W =
# 20 um, L = 4 um pfet on a diffusion of its own height. MP1A MP2A MR3 MP2B MP1B stand about the
# centre, MPX and MPT beside them, a dummy gate at each end (gate and strips on VDD): the C and PG
# pairs are common-centroid about MR3. Pairs share their VDD strip. Gates PG,
# PX and PT have bars under the row, the dummies' over it. The row is wider than the p-well under
# it: it starts over the channel's end and runs past the array's right side.
set l3 [list $LP $LP $LP]; set l4 [list $LP $LP $LP $LP]
set I1 [fets p $xp $yP $WX [list $LP $LP] 0.5 0.5]               ;# strips VDD VDD PX
gbar 0 0 [+ $yP $WX 0.15]; gbar 1 1 [- $yP 0.5]; set gpx [gx 1 1]
set xg2 [+ $xp 8.81 $gp]; set xg3 [+ $xg2 17.37 $gp]; set xg4 [+ $xg3 8.81 $gp]; set xg5 [+ $xg4 17.37 $gp]
set I2 [fets p $xg2 $yP $WP $l4 0.13 0.5]; set gpg0 [gx 0]      ;# C M VDD M PG
set I3 [fets p $xg3 $yP $WP [list $LP $LP] 0.13 0.5]           ;# VG M VDD
set I4 [fets p $xg4 $yP $WP $l4 0.13 0.5]; set gpg1 [gx 3 1]    ;# PG M VDD M C
set I5 [fets p $xg5 $yP $WP $l3 0.5 0.5]                       ;# PT M VDD VDD
# n+ tap columns (VDD) in the gaps, so that no p+ of the 40 um tall row lies 15 um or more from a
# tap (LU.3); metal1 takes each up into the VDD rail
foreach xt [list $xg2 $xg3 $xg4 $xg5] {
    set xc [- $xt [/ $gp 2.0]]
    P nsd [- $xc 0.205] $yP [+ $xc 0.205] [+ $yP $WP]
    P nsc [- $xc 0.085] [+ $yP 0.12] [+ $xc 0.085] [+ $yP $WP -0.12]
    P li [- $xc 0.085] [+ $yP 0.04] [+ $xc 0.085] [+ $yP $WP -0.04]
    stub $xc [+ $yP 4.0] [+ $yP $WP -0.2] {} [+ $yP $WP 0.8]
}
gbar 0 1 [- $yP 0.5]; gbar 2 2 [+ $yP $WP 0.15]; set gpt [gx 0]
P poly $gpg0 [- $yP 0.5] $gpg1 [- $yP 0.15]
foreach xg [list $I2 $I3 $I4] n {4 2 4} {
    for {set k 0} {$k < $n} {incr k} {
        set x [+ [lindex $xg $k] 0.14]               ;# gate k starts 0.14 um past strip k's centre
        pcon [+ $x 0.1] [- [+ $x $LP] 0.1] [- $yP 0.325]
    }
}
P li [+ $gpg0 0.02] [- $yP 0.41] [- $gpg1 0.02] [- $yP 0.24]
# diode connections and dummies by li: strip into its bar
set yd [+ $yP $WP -1]; set yd1 [+ $yP $WP 0.41]; set yx [+ $yP $WX -1]; set yx1 [+ $yP $WX 0.41]
foreach {x y0 y1} [list [lindex $I2 4] [- $yP 0.41] [+ $yP 1] [lindex $I4 0] [- $yP 0.41] [+ $yP 1] \
        [lindex $I1 2] [- $yP 0.41] [+ $yP 1] [lindex $I5 0] [- $yP 0.41] [+ $yP 1] \
        [lindex $I1 0] $yx $yx1 [lindex $I1 1] $yx $yx1 [lindex $I5 2] $yd $yd1 [lindex $I5 3] $yd $yd1] {
    P li [- $x 0.085] $y0 [+ $x 0.085] $y1
}
P li [lindex $I1 0] [+ $yP $WX 0.24] [lindex $I1 1] $yx1
P li [lindex $I5 2] [+ $yP $WP 0.24] [lindex $I5 3] $yd1
P li [- $gpx 0.3] [- $yP 0.41] [+ [lindex $I1 2] 0.085] [- $yP 0.24]   ;# MPX's gate to PX
P li [- [lindex $I5 0] 0.085] [- $yP 0.41] [+ $gpt 0.3] [- $yP 0.24]   ;# MPT's gates to PT
# drains to tracks under the row, sources up into the VDD rail; middle strips (M) stay on li
set tp {C 0.8 PG 1.4 VG 2.0 PX 2.6 PT 3.2}
foreach {I nets h} [list $I1 {VDD VDD PX} $WX $I2 {C M VDD M PG} $WP $I3 {VG M VDD} $WP \
        $I4 {PG M VDD M C} $WP $I5 {PT M VDD VDD} $WP] {
    foreach x $I n $nets {
        if {$n eq "VDD"} { stub $x [+ $yP 0.1] [- [+ $yP $h] 0.1] {} [+ $yP $WP 0.8] } \
        elseif {$n ne "M"} { stub $x [+ $yP 0.1] [- [+ $yP $h] 0.1]; v1 $x [+ $yP [dict get $tp $n]] }
    }
}
proc track {y args} { h2 [- [min {*}$args] 0.2] [+ [max {*}$args] 0.2] $y }   ;# m2 track over its ends
track [+ $yP 0.8] $xC [lindex $I2 0] [lindex $I4 4]; v2 $xC [+ $yP 0.8]
track [+ $yP 1.4] [lindex $I2 4] [lindex $I4 0] $xPG; v2 $xPG [+ $yP 1.4]
track [+ $yP 2.0] $xVG [lindex $I3 0]; v2 $xVG [+ $yP 2.0]
track [+ $yP 2.6] [lindex $I1 2] $xPX; v2 $xPX [+ $yP 2.6]
track [+ $yP 3.2] $xPT [lindex $I5 0]; v2 $xPT [+ $yP 3.2]
# PG, PX and PT leave on metal3 at the top edge, over the VDD rail
v3 $xPG [+ $ybp 0.2] $ytop; v3 $xPT [+ $yM 1.4] $ytop; v3 $xPX [+ $yM 1.4] $ytop
foreach {n x} [list PG $xPG PT $xPT PX $xPX] { pin $n m3 [- $x 0.17] [- $ytop 0.5] [+ $x 0.17] $ytop }

# --- Start-up and body switches, between the p-well and the VSS rail ---------------------------
# The pfets sit in the ring's lower band, inside the n+ ladder; the nfets in a p+ ring (VSS) of
# their own. Poly contacts face the gap between them; gates of the two rows meet on metal1.
set xs [+ $X0 0.5]
# MS1 (W 0.5, L 20) over MS2 and MS3 (W 1, L 1): X, the start-up's inverter output, on the left
set p [fets p $xs $ybp 0.5 {20} 0.13 0.505]
set n [fets n $xs [- $ytn 1] 1 {1 1} 0.45 0.13]
pcon [+ $xs 0.68] [+ $xs 0.85] [- $ybp 0.34]
pcon [+ $xs 0.68] [+ $xs 0.85] [+ $ytn 0.285]
pcon [+ $xs 1.96] [+ $xs 2.13] [+ $ytn 0.285]
P m1 [+ $xs 0.65] [+ $ytn 0.14] [+ $xs 0.88] [- $ybp 0.195]         ;# C, gates of MS1 and MS2
mc [+ $xs 0.765] [- $ybp 0.34]; mc [+ $xs 0.765] [+ $ytn 0.285]
v1 [+ $xs 0.765] [- $ybp 1.0]; h2 [- $xC 0.2] [+ $xs 0.9] [- $ybp 1.0]; v2 $xC [- $ybp 1.0]
stub [lindex $p 0] [+ $ybp 0.1] [+ $ybp 0.4] [- $ytn 0.9]            ;# X
stub [lindex $n 0] [- $ytn 0.9] [- $ytn 0.1]
mc [+ $xs 2.045] [+ $ytn 0.285]; v1 [+ $xs 2.045] [+ $ytn 0.285]; v1 [lindex $n 0] [+ $ytn 0.285]
h2 [lindex $n 0] [+ $xs 2.2] [+ $ytn 0.285]
stub [lindex $p 1] [+ $ybp 0.1] [+ $ybp 0.4] {} [- $yB 1.5]; mc [lindex $p 1] [- $yB 1.645]   ;# VDD
stub [lindex $n 1] [- $ytn 0.9] [- $ytn 0.1] 0.4                    ;# VSS
stub [lindex $n 2] [- $ytn 0.9] [- $ytn 0.1] {} [+ $ybp 0.56]; v1 [lindex $n 2] [+ $ybp 0.4]  ;# PG
h2 [- [lindex $n 2] 0.2] [+ $xPG 0.2] [+ $ybp 0.4]; v2 $xPG [+ $ybp 0.4]
# switch k: inverter MIP/MIN (SEL to SELB) and the transmission gate MN (gate SEL) and MP (gate
# SELB) between Tk and VBODY. Strips line up between the rows so that each node is one metal1 line.
for {set k 0} {$k < 5} {incr k} {
    set x [+ $xs 21.5 [* 3.0 $k]]
    set ip [fets p $x $ybp 0.84 {0.5} 0.13 0.505]
    set mp [fets p [+ $x 1.3] $ybp 1 {0.5} 0.13 0.505]
    set in [fets n $x [- $ytn 0.42] 0.42 {0.5} 0.45 0.13]
    set mn [fets n [+ $x 1.3] [- $ytn 1] 1 {0.5} 0.45 0.13]
    pcon [+ $x 0.43] [+ $x 0.6] [- $ybp 0.34] y; pcon [+ $x 1.73] [+ $x 1.9] [- $ybp 0.34]
    pcon [+ $x 0.43] [+ $x 0.6] [+ $ytn 0.285]; pcon [+ $x 1.73] [+ $x 1.9] [+ $ytn 0.285]
    P li [+ $x 0.35] [+ $ytn 0.2] [+ $x 1.98] [+ $ytn 0.37]            ;# SEL to MN's gate
    P li [+ $x 0.82] [- $ybp 0.425] [+ $x 1.98] [- $ybp 0.255]          ;# SELB to MP's gate
    stub [lindex $ip 0] [+ $ybp 0.1] [+ $ybp 0.74] {} [- $yB 1.5]; mc [lindex $ip 0] [- $yB 1.645]
    stub [lindex $in 0] [- $ytn 0.32] [- $ytn 0.1] 0.4
    P m1 [+ $x 0.4] [+ $ytn 0.14] [+ $x 0.63] [- $ybp 0.195]           ;# SEL
    mc [+ $x 0.515] [- $ybp 0.34]; mc [+ $x 0.515] [+ $ytn 0.285]
    stub [lindex $ip 1] [+ $ybp 0.1] [+ $ybp 0.74] [- $ytn 0.4]          ;# SELB
    stub [lindex $in 1] [- $ytn 0.32] [- $ytn 0.1]; mc [lindex $ip 1] [- $ybp 0.34]
    stub [lindex $mp 0] [+ $ybp 0.1] [+ $ybp 0.9] [- $ytn 0.9] [- $yB 0.7]   ;# VBODY
    stub [lindex $mn 0] [- $ytn 0.9] [- $ytn 0.1]; mc [lindex $mp 0] [- $yB 0.855]
    stub [lindex $mp 1] [+ $ybp 0.1] [+ $ybp 0.9] [- $ytn 0.9]           ;# Tk
    stub [lindex $mn 1] [- $ytn 0.9] [- $ytn 0.1]
    # SELk and Tk (and VBODY, from the first switch) go down to the bottom edge on metal2
    foreach {nm xp2} [list SEL$k [+ $x 0.515] T$k [lindex $mp 1] VBODY [lindex $mp 0]] {
        if {$nm eq "VBODY" && $k > 0} continue
        v1 $xp2 [- $ybp 1.6]; P m2 [- $xp2 0.16] 0 [+ $xp2 0.16] [- $ybp 1.6]
        pin $nm m2 [- $xp2 0.16] 0 [+ $xp2 0.16] 0.5
    }
}

# --- Write ------------------------------------------------------------------------------------------
property FIXED_BBOX {}                  ;# the resistor generator's bounding box is not the cell's
select top cell
cd $out
save core
gds write core.gds
puts "core: [box values] (internal units of 5 nm)"
# The isolated p-well (the n-well's hole inside the deep n-well, drawn above): its size for the
# well junction's model beside the core (spice/chebbiref_ana.spice, benches/coredrift.py).
set pw_w [expr {$XR - $X0 + 1.62}]; set pw_h [expr {$yA + 21.19 - $yB + 1.19}]
puts [format "isolated p-well: %.2f x %.2f um, area %.1f um2, perimeter %.2f um" \
    $pw_w $pw_h [expr {$pw_w * $pw_h}] [expr {2 * ($pw_w + $pw_h)}]]
quit -noprompt
