# ----------------------------------------------------------------------------
# cavnul_rt.tcl : the drawn retiming latch, in Magic
# ----------------------------------------------------------------------------
# make layout: runs Magic in build/layout, which gets cavnul_rt.mag and its
# device cells (rt_*).
#
# Columns left to right: gate (M1, M2), x inverter (M3, M4), keeper (M5, M6,
# 2 um long), set and clear (M9, M10), output inverter (M7, M8), as in
# xschem/cavnul_rt.sch. The channel has three tracks: NMOS-only gates, the
# data path, PMOS-only gates. x joins its two groups on metal2 over the NMOS,
# xb reaches the output inverter on metal2 over the PMOS. Units are um.

source [file join [file dirname [info script]] cell_rows.tcl]

# ---- rows -------------------------------------------------------------------
set n_top    2.2    ;# widest NMOS 1.2 um over 1.0 of tap
set x_y      2.0    ;# x on metal2, over the NMOS
set low_y    2.65   ;# gates of NMOS only
set gate_y   3.15   ;# shared gates and the data path
set high_y   3.65   ;# gates of PMOS only
set p_bottom 4.1
set xb_y     4.3    ;# xb on metal2, over the PMOS
set top      6.05
set width    9.1

# column strip 0; the gate's contacts (g_gate) sit left of its column
array set S {a 1.05 b 2.33 c 3.61 d 6.74 e 8.02}
set g_gate 0.60

# column: P and N widths, length
set placed {}
foreach {col wp wn l} {a 1.0 0.42 0.15  b 1.0 0.42 0.15  c 0.42 0.42 2
                       d 0.42 0.42 0.15  e 0.74 1.2 0.15} {
    set W(p$col) $wp ; set W(n$col) $wn ; set L($col) $l
    lappend placed [device p rt_p$col $wp 1 $S($col) $l] [device n rt_n$col $wn 1 $S($col) $l]
}

load cavnul_rt -force
foreach d $placed { place {*}$d }
rails $width $top $p_bottom

proc s0 {col} { global S ; return $S($col) }
proc s1 {col} { global S L ; return [expr {$S($col)+[pitch $L($col)]}] }
proc stub {x y1 y2} { R metal2 [expr {$x-0.13}] [expr {min($y1,$y2)}] [expr {$x+0.13}] [expr {max($y1,$y2)}] }

# ---- inverters, keeper, set/clear: sources to the rails, drains across -------
foreach col {b c d e} {
    to_rail n [s0 $col] $W(n$col)
    to_rail p [s0 $col] $W(p$col)
    across [s1 $col]
}
foreach col {b e} { shared_gate $S($col) 1 $gate_y }
# the keeper's 2 um gate: one poly plate over the channel, contact above strip 0
R poly [expr {[s0 c]-0.165}] [expr {$n_top+0.1}] [expr {[s0 c]+[pitch $L(c)]/2.0+$L(c)/2.0}] [expr {$p_bottom-0.1}]
gc [s0 c] $gate_y
# the gate: both strips cross
across [s0 a] ; across [s1 a]

# ---- gate: d -> x, N on ck, P on ckb -------------------------------------------
split_gates $S(a) $g_gate $low_y $g_gate $high_y

# ---- x: gate drain, x inverter's gate; keeper and set/clear drains ----------
bus [s1 a] [s0 b] $gate_y
bus [s1 c] [s1 d] $gate_y
v1 [s1 a] $x_y
v1 [s1 c] $x_y
R metal2 [expr {[s1 a]-0.16}] [expr {$x_y-0.13}] [expr {[s1 c]+0.16}] [expr {$x_y+0.13}]

# ---- xb: x inverter's drain, keeper's gate, output inverter's gate -------------
bus [s1 b] [s0 c] $gate_y
v1 [s1 b] $xb_y
v1 [s0 e] $gate_y
R metal2 [expr {[s1 b]-0.16}] [expr {$xb_y-0.13}] [expr {[s0 e]+0.16}] [expr {$xb_y+0.13}]
stub [s0 e] $gate_y $xb_y

# ---- set (P) and clear (N) gates -------------------------------------------------
split_gates $S(d) [s0 d] $low_y [s0 d] $high_y

# ---- ports ------------------------------------------------------------------
port_label vdd [expr {$width/2}] [expr {$top-0.1}] 1
port_label vss [expr {$width/2}] 0.1 2
port_label d     [s0 a] $gate_y 3
port_label ck    $g_gate [expr {$low_y-0.13}] 4
port_label ckb   $g_gate [expr {$high_y+0.13}] 5
port_label set_n [s0 d] [expr {$high_y+0.13}] 6
port_label clr   [s0 d] [expr {$low_y-0.13}] 7
port_label q     [s1 e] $gate_y 8
save cavnul_rt
puts "cavnul_rt drawn"
quit -noprompt
