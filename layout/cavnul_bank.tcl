# ----------------------------------------------------------------------------
# cavnul_bank.tcl : the drawn sampling bank, both halves, in Magic
# ----------------------------------------------------------------------------
# make layout: runs Magic in an empty build/layout, which gets every cell
# (cavnul_bank.mag, cavnul_sc8.mag, the device cells).
#
# Kit generators place the devices; everything else is straight wires.
# Units are um. One cell is 9.7 x 15: switches in a strip at the bottom, the
# MIM above. metal3 is one vss plane over the whole array (the MIM bottom
# plates are part of it), so every x node (metal4 top plate) sees vss below it
# and samp, rbus and the gate lines run on metal1/2 under that plane.

snap internal
set PX 9.7    ;# the MIM's own bottom-plate strip reaches 0.6 into the next cell
set PY 15.0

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
set CX1 2.2            ;# sampling switch column
set CX2 3.6            ;# read (top) and reset (bottom) column
set YB0 2.1            ;# diffusion bottom of the sampling and reset switches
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
    in   [expr {$CX1-0.72}]  s    [expr {$CX1+0.405}] \
    r    [expr {$CX2-0.405}] rbus [expr {$CX2+0.72}] \
    vrst [expr {$CX2+1.235}] z    [expr {$CX2+1.755}]]
array set STUBY [list \
    in   [expr {$C1+0.5}]    s    [expr {$GT1+0.4}] \
    r    [expr {$GT2+0.4}]   rbus [expr {$C2+0.35}] \
    vrst [expr {$C3+0.22}]   z    [expr {$GB3+0.69}]]

# The x node stack: x strip (metal1) -> via1 -> via2 -> metal3 island -> via3 ->
# metal4 to the MIM top plate. The island is the only hole in the vss plane.
set XS [expr {$CX2-0.22}] ; set XY 1.1

# Contacts cover the middle 30 % of each side: full-width li strips facing each
# other across the gate put 0.2 fF between x and samp on the W 3 switch (0.16 %
# of C0/8); at 30 % it is 0.07 fF. The generator puts its vias on the whole
# width, off such a contact, so the mcons are drawn here.
set SWP {l 0.15 nf 1 guard 0 viagate 0 viadrn 0 viasrc 0 diffcov 30}
devcell sw3 sky130_fd_pr__nfet_01v8 [concat $SWP {w 3 topc 1 botc 0}]
devcell sw2 sky130_fd_pr__nfet_01v8 [concat $SWP {w 2 topc 1 botc 0}]
devcell sw1 sky130_fd_pr__nfet_01v8 [concat $SWP {w 1 topc 0 botc 1}]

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
set CMX 5.5 ; set CMY 9.2

proc plane {} {
    global PX PY
    R metal3 0 0 $PX $PY
}

# ---- cavnul_sc8: one eighth cell ----------------------------------------------
proc draw_sc8 {} {
    global PX PY CX1 CX2 OY1 OY2 OY3 C1 C2 C3 GT1 GT2 GB3 XS XY CMX CMY STUBX STUBY
    load cavnul_sc8 -force
    place sw3 $CX1 $OY1
    place sw2 $CX2 $OY2
    place sw1 $CX2 $OY3
    # gates
    gate_jog $CX1 $GT1 1
    gate_jog $CX2 $GT2 -1
    # reset gate pad is below: li right, under the vrst stub, to the z stub
    R li $CX2 [expr {$GB3+0.08}] [expr {$CX2+1.9}] [expr {$GB3+0.25}]
    R li [expr {$CX2+1.61}] [expr {$GB3+0.08}] [expr {$CX2+1.9}] [expr {$GB3+0.8}]
    mc [expr {$CX2+1.755}] [expr {$GB3+0.55}]
    # x: sampling drain (right), read and reset drains (left) on one strip;
    # drain mcons at the bottom of their contacts, source mcons at the top
    mc [expr {$CX1+0.22}] [expr {$C1-0.345}]
    mc [expr {$CX2-0.22}] [expr {$C2-0.195}]
    mc [expr {$CX2-0.22}] [expr {$C3-0.045}]
    R metal1 [expr {$CX1+0.105}] [expr {$C1-0.49}] [expr {$CX2-0.105}] [expr {$C1-0.2}]
    R metal1 [expr {$CX2-0.335}] [expr {$XY-0.15}] [expr {$CX2-0.105}] [expr {$C2}]
    # sources
    mc [expr {$CX1-0.22}] [expr {$C1+0.345}]
    mc [expr {$CX2+0.22}] [expr {$C2+0.195}]
    mc [expr {$CX2+0.22}] [expr {$C3+0.045}]
    R metal1 [expr {$CX1-0.835}] [expr {$C1+0.2}] [expr {$CX1-0.105}] [expr {$C1+0.49}]
    R metal1 [expr {$CX2+0.105}] [expr {$C2+0.05}] [expr {$CX2+0.835}] [expr {$C2+0.34}]
    R metal1 [expr {$CX2+0.105}] [expr {$C3-0.1}] [expr {$CX2+1.35}] [expr {$C3+0.19}]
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
    set tx 6.5 ; set ty 1.7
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

# Row lines (metal2, under the MIMs), y within the cell, and width. All lie
# above the switches: a line over a drain diffusion couples to x through it.
# vss shields (and the quiet vrst) keep samp_p, samp_n, rbus_p and rbus_n
# apart: side by side they coupled 75 fF a pair, read bus into samp included. A gate
# line keeps one slot in every row it serves, so its stubs are equal.
array set LY {
    samp_p {6.95 0.20}  samp_n {8.05 0.20}  vrst {8.60 0.30}
    rbus_p {9.15 0.20}  rbus_n {10.25 0.20}
    rd     {11.35 0.30} rs     {11.90 0.30}
    s1     {12.65 0.70} s2_8   {13.60 0.70} s3     {14.55 0.70}
    s2_4   {12.65 0.70} s2_2   {13.60 0.70} s2_1   {14.55 0.70}
}
# vss shields: below samp_p, between the halves, and between samp, rbus and rd
set SHIELDS {6.40 7.50 9.70 10.80}
set GATES {s1 s2_8 s2_4 s2_2 s2_1 s3 rd rs}
set FILL {0 s2_1 7 s2_1 1 s2_2 6 s2_2 2 s2_4 5 s2_4}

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

# Spines: left of the ring for the gate lines and vrst, right for samp, rbus.
set XL0 [expr {-$PX - 1.0}]
set XR0 [expr {($NC+1)*$PX + 1.0}]
array set SW {s1 1.5 s2_8 1.5 s2_4 1.5 s2_2 1.5 s2_1 1.5 s3 1.5 rd 1.0 rs 1.0 vrst 1.0
              samp_p 1.0 samp_n 1.0 rbus_p 1.0 rbus_n 1.0}
set SX {}
set x $XL0
foreach n {vrst rs rd s3 s2_1 s2_2 s2_4 s2_8 s1} {
    set x [expr {$x - $SW($n)}]
    dict set SX $n $x
    set x [expr {$x - 0.6}]
}
set XLEFT $x
set x $XR0
foreach n {samp_p samp_n rbus_p rbus_n} {
    dict set SX $n $x
    set x [expr {$x + $SW($n) + 0.6}]
}
set XRIGHT $x
set YB [expr {0.0}]
set YT [expr {$NR*$PY}]
dict for {n x} $SX {
    R metal1 $x $YB [expr {$x+$SW($n)}] $YT
}

proc spine_mid {n} { global SX SW ; return [expr {[dict get $SX $n] + $SW($n)/2.0}] }

# Row lines and stubs
for {set r 0} {$r < $NR} {incr r} {
    set y0 [expr {$r*$PY}]
    set used {}
    foreach e [lindex $MAP $r] { if {$e ne "dum"} { lappend used [lindex [split $e :] 0] } }
    set used [lsort -unique $used]
    # s2_4, s2_2 and s2_1 serve rows 3 and 4 only; each also runs the free
    # slot of two more rows, so all six sampling lines have four row lines
    # and the same wire load
    if {[dict exists $FILL $r]} { lappend used [dict get $FILL $r] }
    # vss shields, tied up to the plane in every cell
    foreach ly $SHIELDS {
        R metal2 0 [expr {$y0+$ly-0.15}] [expr {$NC*$PX}] [expr {$y0+$ly+0.15}]
        for {set c 0} {$c < $NC} {incr c} { v2 [expr {$c*$PX+0.6}] [expr {$y0+$ly}] }
    }
    set lines [concat {samp_p samp_n rbus_p rbus_n vrst rd rs} $used]
    foreach n $lines {
        lassign $LY($n) ly lw
        set yc [expr {$y0+$ly}]
        if {[lsearch {samp_p samp_n rbus_p rbus_n} $n] >= 0} {
            # from the row's first cell of this half: samp and rbus wire is
            # load on the shared nodes
            set h [string index $n end]
            for {set c 0} {$c < $NC} {incr c} {
                if {[string match "*:$h" [lindex [lindex $MAP $r] $c]]} break
            }
            set t [expr {[string match samp* $n] ? "in" : "rbus"}]
            set xa [expr {$c*$PX + $STUBX($t) - 0.3}] ; set xb [expr {[spine_mid $n]+0.3}]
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
            set yc [expr {$y0 + [lindex $LY($n) 0]}]
            R metal1 [expr {$sx-0.115}] [expr {$y0+$STUBY($t)-0.3}] [expr {$sx+0.115}] [expr {$yc+0.1}]
            v1 $sx $yc
        }
    }
}

# ---- line padding, beside the gate spines ------------------------------------
# Two dummy gates a line (one a half in the schematic), source and drain on
# vrst. Each sits in a row's free band (no row lines), left of the spines;
# metal2 jumpers cross the spines to vrst and to its line.
set r 0
foreach {n nf} {s2_4 4 s2_4 4 s2_2 6 s2_2 6 s2_1 7 s2_1 7} {
    set pyc [expr {$r*$PY + 2.2}]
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
set XLEFT [expr {$XLEFT - 9.0}]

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
