# ----------------------------------------------------------------------------
# cavnul_bank.tcl : the drawn sampling bank, both halves, in Magic
# ----------------------------------------------------------------------------
# make layout: runs Magic in an empty build/layout, which gets every cell
# (cavnul_bank.mag, cavnul_sc8.mag, the device cells).
#
# Kit generators place the MIMs and the padding gates; the switches are drawn
# here on the generator's geometry; everything else is straight wires.
# Units are um. One cell is 9.7 x 17: from the bottom, the samp lines, the
# switch strip, then rbus, vrst, rd, rs and the sampling lines, the MIM over
# it all. metal3 is one vss plane over the whole array and the spines (the
# MIM bottom plates are part of it), so every x node (metal4 top plate) sees
# vss below it and samp, rbus and the gate lines run on metal1/2 under it.

snap internal
set PX 9.7    ;# the MIM's own bottom-plate strip reaches 0.6 into the next cell
set PY 17.0

proc R {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc E {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}
proc at {x y} { box values ${x}um ${y}um ${x}um ${y}um }
# The generators draw at the origin of the edit cell, so each device is a cell
# of its own, placed by its origin.
proc devcell {name gen pars} {
    load $name -force
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $pars]
    save $name
}
proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}
devcell mim sky130_fd_pr__cap_mim_m3_1 {w 7.76 l 7.76 nx 1 ny 1}
# line padding: 3 um fingers, gate contacts alternate top and bottom
foreach nf {4 6 7} {
    devcell pad$nf sky130_fd_pr__nfet_01v8 [list w 3 l 0.15 nf $nf guard 0 topc 1 botc 0 viagate 0 viadrn 100 viasrc 100]
}

# via1 / via2 / via3 centred on (x, y)
proc v1 {x y} { box values [expr {$x-0.13}]um [expr {$y-0.13}]um [expr {$x+0.13}]um [expr {$y+0.13}]um; sky130::via1_draw }
# via1 with its metal1 end caps along y, for vertical strips
proc v1v {x y} {
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    R metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    R metal2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
}
proc v2 {x y} { box values [expr {$x-0.16}]um [expr {$y-0.16}]um [expr {$x+0.16}]um [expr {$y+0.16}]um; sky130::via2_draw }
proc v3 {x y} { box values [expr {$x-0.19}]um [expr {$y-0.19}]um [expr {$x+0.19}]um [expr {$y+0.19}]um; sky130::via3_draw }
proc mc {x y} { box values [expr {$x-0.085}]um [expr {$y-0.085}]um [expr {$x+0.085}]um [expr {$y+0.085}]um; sky130::mcon_draw vert }

# ---- eighth cell: geometry shared by the cell and the bank --------------------
# The three switches share x on the inside: the sampling switch (W 3) has x on
# its right, the read (W 2) and reset (W 1) switches, stacked in one column,
# have it on their left. So no metal of x runs beside a source; what remains
# is the contacts facing each other across each gate.
if {![info exists DD]} { set DD 0.30 }   ;# diffusion contacts this much further from the gate (below)
set CX1 2.2            ;# sampling switch column
set CX2 [expr {3.6+2*$DD}]  ;# read (top) and reset (bottom) column
set YB0 3.0            ;# diffusion bottom of the sampling and reset switches (samp lines below)
# generator origins: diffusion spans origin-1.655 .. +1.345 (W 3, gate contact
# on top), -1.155 .. +0.845 (W 2), -0.345 .. +0.655 (W 1, gate contact below)
set OY1 [expr {$YB0+1.655}]
set OY2 [expr {$YB0+1.5+1.155}]
set OY3 [expr {$YB0+0.345}]
# contact centres
set C1 [expr {$OY1-0.155}]
set C2 [expr {$OY2-0.155}]
set C3 [expr {$OY3+0.155}]
# gate contact pads: top of the pad (W 3, W 2), bottom of the pad (W 1)
set GT1 [expr {$OY1+1.785}]
set GT2 [expr {$OY2+1.285}]
set GB3 [expr {$OY3-0.785}]
# stub centres and feet (0.3 above a stub's lowest point); source stubs jog off
# their diffusion, since metal1 over a source fringes to the drain beside it
array set STUBX [list \
    in   0.35  s    [expr {$CX1+0.405}] \
    r    [expr {$CX2-0.405}] rbus [expr {$CX2+0.72+$DD}] \
    vrst [expr {$CX2+1.235+$DD}] z    [expr {$CX2+1.755+$DD}]]
array set STUBY [list \
    in   [expr {$C1+0.5}]    s    [expr {$GT1+0.4}] \
    r    [expr {$GT2+0.4}]   rbus [expr {$C2+0.35}] \
    vrst [expr {$C3+0.22}]   z    [expr {$GB3+0.69}]]

# The x node stack: x strip (metal1) -> via1 -> via2 -> metal3 island -> via3 ->
# metal4 to the MIM top plate. The island is the only hole in the vss plane.
set XS [expr {$CX2-0.22-$DD}] ; set XY [expr {$YB0+1.25}]

# The switches are drawn here, on the generator's geometry (gate contact head,
# 30 % contacts centred on each side) except that each diffusion contact sits
# DD further from the gate. The x node's contact and the samp or rbus contact
# face each other across the gate on li; at the generator's 0.06 um from the
# gate they coupled 0.07 fF (W 3) and 0.05 fF (W 2), 0.05 % and 0.04 % of a
# held x node. The extra diffusion adds DD of n+ in series over the whole
# width (about 0.04 squares a side on W 3), which the C-only extraction does
# not hold. Contacts cover 30 % (0.3 w - 0.04), mcons drawn by the cell.
if {![info exists DD]} { set DD 0.30 }
proc devsw {name w top} {
    global DD
    load $name -force
    set h [expr {$w/2.0}]
    if {$top} {
        set ylo [expr {-$h-0.155}] ; set yhi [expr {$h-0.155}] ; set yc -0.155
    } else {
        set ylo [expr {-$h+0.155}] ; set yhi [expr {$h+0.155}] ; set yc 0.155
    }
    set cl [expr {0.3*$w-0.04}]
    set de [expr {0.365+$DD}] ; set c0 [expr {0.135+$DD}] ; set c1 [expr {0.305+$DD}]
    R ndiff -$de $ylo $de $yhi
    R nmos -0.075 $ylo 0.075 $yhi
    foreach sg {-1 1} {
        set a [expr {$sg*$c0}] ; set b [expr {$sg*$c1}]
        R ndiffc [expr {min($a,$b)}] [expr {$yc-$cl/2}] [expr {max($a,$b)}] [expr {$yc+$cl/2}]
        R li [expr {min($a,$b)}] [expr {$yc-$cl/2-0.08}] [expr {max($a,$b)}] [expr {$yc+$cl/2+0.08}]
    }
    # gate: 0.11 neck and a 0.33 head with its contact on one end, 0.13 past
    # the diffusion on the other
    if {$top} {
        R poly -0.075 $yhi 0.075 [expr {$yhi+0.11}]
        R poly -0.165 [expr {$yhi+0.11}] 0.165 [expr {$yhi+0.44}]
        R polycont -0.085 [expr {$yhi+0.19}] 0.085 [expr {$yhi+0.36}]
        R li -0.165 [expr {$yhi+0.19}] 0.165 [expr {$yhi+0.36}]
        R poly -0.075 [expr {$ylo-0.13}] 0.075 $ylo
    } else {
        R poly -0.075 [expr {$ylo-0.11}] 0.075 $ylo
        R poly -0.165 [expr {$ylo-0.44}] 0.165 [expr {$ylo-0.11}]
        R polycont -0.085 [expr {$ylo-0.36}] 0.085 [expr {$ylo-0.19}]
        R li -0.165 [expr {$ylo-0.36}] 0.165 [expr {$ylo-0.19}]
        R poly -0.075 $yhi 0.075 [expr {$yhi+0.13}]
    }
    save $name
}
devsw sw3 3 1
devsw sw2 2 1
devsw sw1 1 0

# gate pad (li, cx +-0.165) to an mcon 0.405 to one side (dir -1 left, +1 right)
proc gate_jog {cx gt dir} {
    set a [expr {$cx+$dir*0.55}] ; set b [expr {$cx+$dir*0.26}]
    R li [expr {min($cx,$a)}] [expr {$gt-0.25}] [expr {max($cx,$a)}] [expr {$gt-0.08}]
    R li [expr {min($a,$b)}] [expr {$gt-0.25}] [expr {max($a,$b)}] [expr {$gt+0.52}]
    mc [expr {$cx+$dir*0.405}] [expr {$gt+0.35}]
}

proc ptap {x y} {
    R psubdiff [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    R psubdiffcont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R li [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}

# MIM origin in the cell; its top plate (metal4) spans x CMX-4.415 .. CMX+2.955
set CMX 5.5 ; set CMY 10.1

proc plane {} {
    global PX PY
    R metal3 0 0 $PX $PY
}

# ---- cavnul_sc8: one eighth cell ----------------------------------------------
proc draw_sc8 {} {
    global DD YB0 PX PY CX1 CX2 OY1 OY2 OY3 C1 C2 C3 GT1 GT2 GB3 XS XY CMX CMY STUBX STUBY
    load cavnul_sc8 -force
    place sw3 $CX1 $OY1
    place sw2 $CX2 $OY2
    place sw1 $CX2 $OY3
    # gates
    gate_jog $CX1 $GT1 1
    gate_jog $CX2 $GT2 -1
    # reset gate pad is below: li right, under the vrst stub, to the z stub
    R li $CX2 [expr {$GB3+0.08}] [expr {$CX2+1.9+$DD}] [expr {$GB3+0.25}]
    R li [expr {$CX2+1.61+$DD}] [expr {$GB3+0.08}] [expr {$CX2+1.9+$DD}] [expr {$GB3+0.8}]
    mc [expr {$CX2+1.755+$DD}] [expr {$GB3+0.55}]
    # x: sampling drain (right), read and reset drains (left) on one strip;
    # drain mcons at the bottom of their contacts, source mcons at the top
    mc [expr {$CX1+0.22+$DD}] [expr {$C1-0.345}]
    mc [expr {$CX2-0.22-$DD}] [expr {$C2-0.195}]
    mc [expr {$CX2-0.22-$DD}] [expr {$C3-0.045}]
    R metal1 [expr {$CX1+0.105+$DD}] [expr {$C1-0.49}] [expr {$CX2-0.105-$DD}] [expr {$C1-0.2}]
    R metal1 [expr {$CX2-0.335-$DD}] [expr {$C3-0.2}] [expr {$CX2-0.105-$DD}] [expr {$C2}]
    # sources
    mc [expr {$CX1-0.22-$DD}] [expr {$C1+0.345}]
    mc [expr {$CX2+0.22+$DD}] [expr {$C2+0.195}]
    mc [expr {$CX2+0.22+$DD}] [expr {$C3+0.045}]
    R metal1 [expr {$STUBX(in)-0.115}] [expr {$C1+0.2}] [expr {$CX1-0.105-$DD}] [expr {$C1+0.49}]
    R metal1 [expr {$CX2+0.105+$DD}] [expr {$C2+0.05}] [expr {$CX2+0.835+$DD}] [expr {$C2+0.34}]
    R metal1 [expr {$CX2+0.105+$DD}] [expr {$C3-0.1}] [expr {$CX2+1.35+$DD}] [expr {$C3+0.19}]
    # stub feet, big enough alone (met1.6)
    foreach t {s in r rbus z vrst} {
        R metal1 [expr {$STUBX($t)-0.115}] [expr {$STUBY($t)-0.3}] [expr {$STUBX($t)+0.115}] [expr {$STUBY($t)+0.15}]
    }
    # x stack to metal4
    # (plane and hole first: erasing metal3 would take a via2 with it)
    plane
    # island 0.6 square (met3.6), 0.4 clear of the wide plane (met3.3d)
    E metal3 [expr {$XS-0.75}] [expr {$XY-0.75}] [expr {$XS+0.75}] [expr {$XY+0.75}]
    R metal3 [expr {$XS-0.3}] [expr {$XY-0.3}] [expr {$XS+0.3}] [expr {$XY+0.3}]
    v1 $XS $XY
    v2 $XS $XY
    R metal2 [expr {$XS-0.22}] [expr {$XY-0.22}] [expr {$XS+0.22}] [expr {$XY+0.22}]
    v3 $XS $XY
    R metal4 [expr {$XS-0.3}] [expr {$XY-0.3}] [expr {$XS+0.3}] [expr {$CMY-2.0}]
    # substrate tap to the vss plane
    set tx [expr {6.5+3*$DD}] ; set ty [expr {$YB0+0.5}]
    ptap $tx $ty
    mc $tx $ty
    v1 $tx $ty
    v2 $tx $ty
    # vss bar on metal4 at the top: the x stub of the cell above faces this
    # cell's top plate across it (0.11 fF without it)
    R metal4 0 [expr {$PY-0.45}] $PX $PY
    foreach x [list 0.6 [expr {$PX/2}] [expr {$PX-0.6}]] { v3 $x [expr {$PY-0.225}] }
    # sampling capacitor, C0/8
    place mim $CMX $CMY
    save cavnul_sc8
}

# ---- cavnul_sc8d: dummy cell, MIM with both plates on vss ----------------------
proc draw_sc8d {} {
    global PX PY CMX CMY
    load cavnul_sc8d -force
    plane
    place mim $CMX $CMY
    # top plate to the generator's bottom-plate strip (metal4, right)
    R metal4 [expr {$CMX+2.5}] [expr {$CMY-1.0}] [expr {$CMX+4.4}] [expr {$CMY+1.0}]
    save cavnul_sc8d
}

draw_sc8
draw_sc8d

# ---- the bank ---------------------------------------------------------------
# Map, row 0 at the bottom, column 0 at the left; p/n is the half.
# Rows 0-2 and 5-7 hold two of the 8-cell groups (s1, s2_8, s3), each group's
# halves mirrored about the centre column; row pairs (0,7) (1,6) (2,5) swap
# the groups' columns, so every group of each half has its centroid at the
# array centre (3.5, 3.5). Rows 3 and 4 hold s2_4, s2_2, s2_1 and the two
# dummies: u2_1 p and n on the centre diagonal (3,3) (4,4), dummies on
# (4,3) (3,4) - each u2_1 lies half a pitch off the centre in x and y, the
# map's only exception (finding R5).
set MAP {
    {s1:p  s1:n  s2_8:p s2_8:n s2_8:n s2_8:p s1:n  s1:p}
    {s3:p  s3:n  s1:p   s1:n   s1:n   s1:p   s3:n  s3:p}
    {s2_8:p s2_8:n s3:p s3:n   s3:n   s3:p   s2_8:n s2_8:p}
    {s2_4:n s2_2:p s2_4:p s2_1:p dum  s2_4:p s2_2:n s2_4:n}
    {s2_4:p s2_2:n s2_4:n dum  s2_1:n s2_4:n s2_2:p s2_4:p}
    {s3:p  s3:n  s2_8:p s2_8:n s2_8:n s2_8:p s3:n  s3:p}
    {s1:p  s1:n  s3:p   s3:n   s3:n   s3:p   s1:n  s1:p}
    {s2_8:p s2_8:n s1:p s1:n   s1:n   s1:p   s2_8:n s2_8:p}
}


# Rows of lines (metal2, under the vss plane), y within the cell, between
# metal2 vss shields. Two stacks, one either side of the switch strip, so that
# no stub of one bus passes under the other: samp below the switches, its
# stubs going down; rbus, vrst, rd, rs and the sampling lines above. (Side by
# side in one stack the drawn bank coupled 12.2 fF samp_n-rbus_p through the
# spines and about 2.5 fF a pair through rbus stubs crossing the samp lines.)
# The p and n lines swap tracks from row to row, so each half has 15 cells on
# the near track and 16 on the far one. Sampling lines take three tracks,
# each between shields; track B is midway, so a line with half its stubs on
# A and half on C carries as much stub as one with all on B.
array set TRK {
    samp_lo {0.80 0.20}  samp_hi {1.90 0.20}
    rbus_lo {7.85 0.20}  rbus_hi {8.95 0.20}
    vrst {10.05 0.30} rd {10.60 0.30} rs {11.15 0.30}
    A {12.55 0.40} B {14.15 0.40} C {15.75 0.40}
}
set SHIELDS {0.25 1.35 2.45 7.30 8.40 9.50 11.75 13.35 14.95 16.55}
# the sampling lines' track in each row: s1, s2_8 and s3 half on A, half on
# C; s2_4 and s2_2 half on A, half on C in rows 3 and 4; s2_1 on B, and each
# line's free-slot rows on B (their stubs are dummies, below)
set TRACKS {
    {s1 A s2_8 C s2_1 B}
    {s3 A s1 C s2_2 B}
    {s2_8 A s3 C s2_4 B}
    {s2_4 A s2_1 B s2_2 C}
    {s2_4 C s2_1 B s2_2 A}
    {s3 A s2_8 C s2_4 B}
    {s3 C s1 A s2_2 B}
    {s2_8 A s1 C s2_1 B}
}
# Dummy stubs (metal1, open at the foot) in a free-slot row bring s2_4, s2_2
# and s2_1 to sixteen stubs of track-B length, as s1, s2_8 and s3 carry: the
# columns that get one
set DUMMY {0 {0 2 5 7} 1 {0 2 5 7} 2 {0 2 5} 5 {2 5} 6 {0 2 5 7} 7 {0 2 5 7}}
set GATES {s1 s2_8 s2_4 s2_2 s2_1 s3}

# y and width of line n in row r
proc line_at {n r} {
    global TRK TRACKS
    if {[regexp {^(samp|rbus)_([pn])$} $n -> bus h]} {
        set lo [expr {($r % 2 == 0) == ($h eq "p")}]
        return $TRK(${bus}_[expr {$lo ? "lo" : "hi"}])
    }
    set row [lindex $TRACKS $r]
    if {[dict exists $row $n]} { return $TRK([dict get $row $n]) }
    return $TRK($n)
}

load cavnul_bank -force
# Array and its ring: grid columns and rows -1 .. 8
set NC 8 ; set NR 8
set id 0
for {set r -1} {$r <= $NR} {incr r} {
    for {set c -1} {$c <= $NC} {incr c} {
        set x [expr {$c*$PX}] ; set y [expr {$r*$PY}]
        if {$r < 0 || $r >= $NR || $c < 0 || $c >= $NC} {
            set cell cavnul_sc8d
        } else {
            set e [lindex [lindex $MAP $r] $c]
            set cell [expr {$e eq "dum" ? "cavnul_sc8d" : "cavnul_sc8"}]
        }
        place $cell $x $y
    }
}

# Spines (metal1), each between vss strips where it carries a bus or a
# sampling line: left of the ring rbus, then vrst, rs, rd and the sampling
# lines; right of it samp. Outward from the array.
set XL0 [expr {-$PX - 1.0}]
set XR0 [expr {($NC+1)*$PX + 1.0}]
set SHW 0.4 ; set GAP 0.6
array set SW {s1 1.0 s2_8 1.0 s2_4 1.0 s2_2 1.0 s2_1 1.0 s3 1.0 rd 1.0 rs 1.0 vrst 1.0
              samp_p 1.0 samp_n 1.0 rbus_p 1.0 rbus_n 1.0 vss 0.4}
set LEFT  {vss rbus_p vss rbus_n vss vrst rs rd vss s3 vss s2_1 vss s2_2 vss s2_4 vss s2_8 vss s1 vss}
set RIGHT {vss samp_p vss samp_n vss}
set SX {} ; set VSSX {}
set x $XL0
foreach n $LEFT {
    set x [expr {$x - $SW($n)}]
    if {$n eq "vss"} { lappend VSSX $x } else { dict set SX $n $x }
    set x [expr {$x - $GAP}]
}
set XLEFT [expr {$x + $GAP}]
set x $XR0
foreach n $RIGHT {
    if {$n eq "vss"} { lappend VSSX $x } else { dict set SX $n $x }
    set x [expr {$x + $SW($n) + $GAP}]
}
set XRIGHT [expr {$x - $GAP}]
set YB [expr {0.0}]
set YT [expr {$NR*$PY}]
dict for {n x} $SX {
    R metal1 $x $YB [expr {$x+$SW($n)}] $YT
}
# vss strips tied to every row's vss shields (metal2, below), which cross
# them; no plane over the spines, which would add to the lines' load
foreach x $VSSX {
    R metal1 $x $YB [expr {$x+$SHW}] $YT
    for {set r 0} {$r < $NR} {incr r} {
        foreach ly {2.45 7.30} { v1 [expr {$x+$SHW/2}] [expr {$r*$PY + $ly}] }
    }
}

proc spine_mid {n} { global SX SW ; return [expr {[dict get $SX $n] + $SW($n)/2.0}] }

# Row lines and stubs. Every line of a kind runs the same length: samp from
# column 0 to the outer samp spine, rbus from the outer rbus spine to column
# 7, the sampling lines from the outer sampling spine to the array's far side.
for {set r 0} {$r < $NR} {incr r} {
    set y0 [expr {$r*$PY}]
    # vss shields over the whole width, tied up to the plane in every cell
    foreach ly $SHIELDS {
        R metal2 $XLEFT [expr {$y0+$ly-0.15}] $XRIGHT [expr {$y0+$ly+0.15}]
        for {set c 0} {$c < $NC} {incr c} { v2 [expr {$c*$PX+0.6}] [expr {$y0+$ly}] }
    }
    set lines [concat {samp_p samp_n rbus_p rbus_n vrst rd rs} [dict keys [lindex $TRACKS $r]]]
    foreach n $lines {
        lassign [line_at $n $r] ly lw
        set yc [expr {$y0+$ly}]
        if {[string match samp* $n]} {
            set xa [expr {$STUBX(in) - 0.3}] ; set xb [expr {[spine_mid samp_n]+0.3}]
        } elseif {[string match rbus* $n]} {
            set xa [expr {[spine_mid rbus_n]-0.3}] ; set xb [expr {($NC-1)*$PX + $STUBX(rbus) + 0.3}]
        } elseif {[lsearch $GATES $n] >= 0} {
            set xa [expr {[spine_mid s1]-0.3}] ; set xb [expr {$NC*$PX + 1.0}]
        } else {
            set xa [expr {[spine_mid $n]-0.3}] ; set xb [expr {$NC*$PX + 1.0}]
        }
        R metal2 $xa [expr {$yc-$lw/2}] $xb [expr {$yc+$lw/2}]
        v1 [spine_mid $n] $yc
    }
    for {set c 0} {$c < $NC} {incr c} {
        set e [lindex [lindex $MAP $r] $c]
        if {$e eq "dum"} continue
        lassign [split $e :] g h
        set x0 [expr {$c*$PX}]
        foreach {t n} [list s $g in samp_$h r rd rbus rbus_$h z rs vrst vrst] {
            set sx [expr {$x0 + $STUBX($t)}]
            set yc [expr {$y0 + [lindex [line_at $n $r] 0]}]
            set yf [expr {$y0 + $STUBY($t)}]
            R metal1 [expr {$sx-0.115}] [expr {min($yf-0.3,$yc-0.1)}] [expr {$sx+0.115}] [expr {max($yf+0.15,$yc+0.1)}]
            v1 $sx $yc
        }
    }
    if {[dict exists $DUMMY $r]} {
        set n [lindex [lindex $TRACKS $r] 4]
        set yc [expr {$y0 + [lindex [line_at $n $r] 0]}]
        foreach c [dict get $DUMMY $r] {
            set sx [expr {$c*$PX + $STUBX(s) + 0.6}]
            R metal1 [expr {$sx-0.115}] [expr {$y0+$STUBY(s)-0.3}] [expr {$sx+0.115}] [expr {$yc+0.1}]
            v1 $sx $yc
        }
    }
}

# ---- line padding, beside the gate spines ------------------------------------
# Two dummy gates a line (one a half in the schematic), source and drain on
# vrst. Each sits in a row's free band (between the two stacks of row lines),
# left of the spines; metal2 jumpers cross the spines to vrst and to its line.
set r 0
foreach {n nf} {s2_4 4 s2_4 4 s2_2 6 s2_2 6 s2_1 7 s2_1 7} {
    set pyc [expr {$r*$PY + 4.6}]
    set hw [expr {$nf*0.24 + 0.12}]
    set pxc [expr {$XLEFT - 1.5 - $hw - 0.6}]
    place pad$nf $pxc $pyc
    # substrate tap within reach (LU.2); the substrate is vss
    ptap [expr {$pxc+$hw+0.8}] $pyc
    # gate contacts (li, alternately top and bottom) on li bars joined on the left
    R li [expr {$pxc-$hw-0.6}] [expr {$pyc+1.69}] [expr {$pxc+$hw}] [expr {$pyc+1.86}]
    R li [expr {$pxc-$hw-0.6}] [expr {$pyc-1.86}] [expr {$pxc+$hw}] [expr {$pyc-1.69}]
    R li [expr {$pxc-$hw-0.6}] [expr {$pyc-1.86}] [expr {$pxc-$hw-0.3}] [expr {$pyc+1.86}]
    mc [expr {$pxc-$hw-0.45}] [expr {$pyc+1.3}]
    R metal1 [expr {$pxc-$hw-0.6}] [expr {$pyc+1.1}] [expr {$pxc-$hw-0.3}] [expr {$pyc+1.95}]
    # source and drain strips to a metal2 bar, then to vrst
    for {set k 0} {$k <= $nf} {incr k} {
        v1v [expr {$pxc - $nf*0.24 + $k*0.48}] $pyc
    }
    R metal2 [expr {$pxc - $nf*0.24 - 0.13}] [expr {$pyc-0.18}] [expr {[spine_mid vrst]+0.3}] [expr {$pyc+0.18}]
    v1 [spine_mid vrst] $pyc
    # gate to its line
    set gy [expr {$pyc+1.775}]
    v1 [expr {$pxc-$hw-0.45}] $gy
    R metal2 [expr {$pxc-$hw-0.6}] [expr {$gy-0.18}] [expr {[spine_mid $n]+0.3}] [expr {$gy+0.18}]
    v1 [spine_mid $n] $gy
    incr r
}

# ---- ports ------------------------------------------------------------------
set ym [expr {$NR*$PY/2.0}]
set k 1
R metal3 47.5 55.5 48.5 56.5
box values 48um 56um 48um 56um
label vss c metal3
port make $k
foreach n {samp_p samp_n rbus_p rbus_n vrst s1 s2_8 s2_4 s2_2 s2_1 s3 rd rs} {
    set x [spine_mid $n]
    box values ${x}um ${ym}um ${x}um ${ym}um
    label $n c metal1
    port make [incr k]
}
save cavnul_bank
puts "cavnul_bank drawn"
quit -noprompt
