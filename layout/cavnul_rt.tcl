# ----------------------------------------------------------------------------
# cavnul_rt.tcl : the drawn retiming latch, in Magic
# ----------------------------------------------------------------------------
# make layout: runs Magic in build/layout, which gets cavnul_rt.mag and its
# device cells (rt_*).
#
# Columns left to right, as in xschem/cavnul_rt.sch: input stack on d (M1,
# M4), input stack on the clocks (M2, M3), keeper on the clocks (M8, M9),
# keeper on q (M7, M10), output inverter (M5, M6), clear and set (M12, M11).
# The stacks' middle nodes join their neighbours on metal1 inside the rows.
# The channel has three tracks: NMOS-only gate contacts, shared gates and q,
# PMOS-only gate contacts. ckb is one poly run between the two clocked
# columns; ck joins them on metal2, and x reaches the output inverter's gate
# and the set and clear drains on metal2 over the NMOS. Units are um.

source [file join [file dirname [info script]] cell_rows.tcl]

# ---- columns ----------------------------------------------------------------
# strip 0 of each column; P and N widths
array set S {a 0.60 b 1.88 c 3.32 d 4.76 e 6.04 f 7.32}
set width 8.4
set sizes {a 0.84 2.5  b 0.84 2.5  c 0.42 0.42  d 0.42 0.42  e 1.5 0.5  f 0.84 0.42}
foreach {col wp wn} $sizes { set W(p$col) $wp ; set W(n$col) $wn }

# ---- rows -------------------------------------------------------------------
# The widest NMOS hangs 1.0 above the cell's foot, the widest PMOS stands 0.95
# below its top.
set wn_max [tcl::mathfunc::max {*}[lmap {c p n} $sizes {set n}]]
set wp_max [tcl::mathfunc::max {*}[lmap {c p n} $sizes {set p}]]
set n_top    [expr {1.0+$wn_max}]
set x_y      [expr {$n_top-0.21}]   ;# x on metal2, over the NMOS
set low_y    [expr {$n_top+0.45}]   ;# gates of NMOS only
set gate_y   [expr {$n_top+0.95}]   ;# shared gates, ckb and q
set high_y   [expr {$n_top+1.45}]   ;# gates of PMOS only
set p_bottom [expr {$n_top+1.9}]
set top      [expr {$p_bottom+$wp_max+0.95}]

set placed {}
foreach {col wp wn} $sizes {
    lappend placed [device p rt_p$col $wp 1 $S($col)] [device n rt_n$col $wn 1 $S($col)]
}

load cavnul_rt -force
foreach d $placed { place {*}$d }
rails $width $top $p_bottom

proc s0 {col} { global S ; return $S($col) }
proc s1 {col} { global S PITCH ; return [expr {$S($col)+$PITCH}] }
proc f0 {col} { return [finger [s0 $col] 0] }
proc stub {x y1 y2} { R metal2 [expr {$x-0.13}] [expr {min($y1,$y2)}] [expr {$x+0.13}] [expr {max($y1,$y2)}] }
# metal1 across the rows' strips, inside the NMOS (n) or PMOS (p) row
proc row_bus {type x1 x2 w} {
    global n_top p_bottom
    if {$type eq "n"} { set y [expr {$n_top-$w/2.0}] } else { set y [expr {$p_bottom+$w/2.0}] }
    R metal1 [expr {$x1-0.115}] [expr {$y-0.15}] [expr {$x2+0.115}] [expr {$y+0.15}]
}

# ---- rails ------------------------------------------------------------------
foreach {col strip} {a 0 d 1 e 0 f 0} {
    set x [expr {$strip ? [s1 $col] : [s0 $col]}]
    to_rail n $x $W(n$col)
    to_rail p $x $W(p$col)
}

# ---- stacks' middle nodes: pm, nm (input), kp, kn (keeper) ---------------------
row_bus p [s1 a] [s0 b] $W(pa)
row_bus n [s1 a] [s0 b] $W(na)
row_bus p [s1 c] [s0 d] $W(pc)
row_bus n [s1 c] [s0 d] $W(nc)

# ---- shared gates: d, q, x ----------------------------------------------------
shared_gate $S(a) 1 $gate_y
shared_gate $S(d) 1 $gate_y
shared_gate $S(e) 1 $low_y

# ---- clocked columns ------------------------------------------------------------
# Input N (ck) to a contact left of its column, keeper P (ck) to one right of
# its column; input P and keeper N join in one ckb run with its contact
# between the columns.
set g_ck_n [expr {[s0 b]-0.4}]
set g_ck_p [expr {[s1 c]+0.4}]
set g_ckb  [expr {([s1 b]+[s0 c])/2.0}]
set fb [f0 b]
set fc [f0 c]
R poly [expr {$fb-0.075}] $n_top [expr {$fb+0.075}] [expr {$low_y+0.1}]
R poly $g_ck_n [expr {$low_y-0.1}] $fb [expr {$low_y+0.1}]
gc $g_ck_n $low_y
R poly [expr {$fc-0.075}] [expr {$high_y-0.1}] [expr {$fc+0.075}] $p_bottom
R poly $fc [expr {$high_y-0.1}] $g_ck_p [expr {$high_y+0.1}]
gc $g_ck_p $high_y
R poly [expr {$fb-0.075}] [expr {$gate_y-0.075}] [expr {$fb+0.075}] $p_bottom
R poly [expr {$fc-0.075}] $n_top [expr {$fc+0.075}] [expr {$gate_y+0.075}]
R poly [expr {$fb-0.075}] [expr {$gate_y-0.075}] [expr {$fc+0.075}] [expr {$gate_y+0.075}]
gc $g_ckb $gate_y

# ck on metal2: along the NMOS-only track, up to the keeper's contact
v1 $g_ck_n $low_y
v1 $g_ck_p $high_y
R metal2 [expr {$g_ck_n-0.16}] [expr {$low_y-0.13}] [expr {$g_ck_p+0.13}] [expr {$low_y+0.13}]
stub $g_ck_p $low_y $high_y

# ---- set and clear --------------------------------------------------------------
split_gates $S(f) [s0 f] $low_y [s0 f] $high_y

# ---- x: input and keeper drains, output inverter's gate, set and clear drains ---
across [s1 b]
across [s0 c]
across [s1 f]
row_bus n [s1 b] [s0 c] $W(nc)
v1 [s0 c] $x_y
v1 [s1 f] $x_y
R metal2 [expr {[s0 c]-0.16}] [expr {$x_y-0.13}] [expr {[s1 f]+0.16}] [expr {$x_y+0.13}]
v1 [s0 e] $low_y
stub [s0 e] $x_y $low_y

# ---- q: output inverter's drain, keeper's gate ----------------------------------
across [s1 e]
bus [s0 d] [s1 e] $gate_y

# ---- ports ------------------------------------------------------------------
port_label vdd [expr {$width/2}] [expr {$top-0.1}] 1
port_label vss [expr {$width/2}] 0.1 2
port_label d     [s0 a] [expr {$gate_y+0.13}] 3
port_label ck    $g_ck_n [expr {$low_y-0.145}] 4
port_label ckb   $g_ckb [expr {$gate_y+0.13}] 5
port_label set   [s0 f] [expr {$low_y-0.13}] 6
port_label clr_n [s0 f] [expr {$high_y+0.13}] 7
port_label q     [s1 e] $gate_y 8
save cavnul_rt
puts "cavnul_rt drawn"
quit -noprompt
