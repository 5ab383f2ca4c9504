# ----------------------------------------------------------------------------
# cavnul_rt.tcl : the drawn retiming flip-flop, in Magic
# ----------------------------------------------------------------------------
# make layout: runs Magic in build/layout, which gets cavnul_rt.mag and its
# device cells (rt_*).
#
# Columns left to right, as in xschem/cavnul_rt.sch: clock inverters (M1-M4),
# master gate (M5, M6), master inverter (M7, M8), slave gate (M9, M10), set
# and clear (M13, M14), output inverter (M11, M12). The channel has three
# tracks: NMOS-only gates, the data path, PMOS-only gates. ckb and ckp run on
# metal2 over the NMOS and the PMOS. Units are um.

source [file join [file dirname [info script]] cell_rows.tcl]

# ---- rows -------------------------------------------------------------------
set n_top    1.75   ;# widest NMOS 0.75 um over 1.0 of tap
set ckb_y    1.55   ;# ckb on metal2, over the NMOS
set low_y    2.2    ;# gates of NMOS only
set gate_y   2.7    ;# shared gates and the data path
set high_y   3.2    ;# gates of PMOS only
set p_bottom 3.65
set ckp_y    3.85   ;# ckp on metal2, over the PMOS
set top      5.6
set width    10.1

# column strip 0; gate contacts of the master gate (c_gate) and of the slave
# gate (n_gate, p_gate) sit left of their columns, whose strips both cross
array set S {a 0.60 b 1.88 c 3.26 d 4.54 e 6.42 f 7.70 g 8.98}
set c_gate 2.81
set n_gate 5.47
set p_gate 5.97

# column: P and N widths
set placed {}
foreach {col wp wn} {a 0.84 0.42  b 0.84 0.42  c 0.42 0.42  d 0.84 0.42
                     e 0.42 0.42  f 0.42 0.42  g 0.84 0.75} {
    set W(p$col) $wp ; set W(n$col) $wn
    lappend placed [device p rt_p$col $wp 1 $S($col)] [device n rt_n$col $wn 1 $S($col)]
}

load cavnul_rt -force
foreach d $placed { place {*}$d }
rails $width $top $p_bottom

proc s0 {col} { global S ; return [strip $S($col) 0] }
proc s1 {col} { global S ; return [strip $S($col) 1] }
proc stub {x y1 y2} { R metal2 [expr {$x-0.13}] [expr {min($y1,$y2)}] [expr {$x+0.13}] [expr {max($y1,$y2)}] }

# ---- inverters and set/clear: sources to the rails, drains across ------------
foreach col {a b d f g} {
    to_rail n [s0 $col] $W(n$col)
    to_rail p [s0 $col] $W(p$col)
    across [s1 $col]
}
foreach col {a b d g} { shared_gate $S($col) 1 $gate_y }
# transmission gates: both strips cross
foreach col {c e} { across [s0 $col] ; across [s1 $col] }

# ---- clock ------------------------------------------------------------------
# ck -> ckb (a) -> ckp (b); ckb by metal1 to b, ckp and ckb on metal2 tracks
bus [s1 a] [s0 b] $gate_y
v1 [s1 a] $ckb_y
v1 [s1 b] $ckp_y
R metal2 [expr {[s1 a]-0.16}] [expr {$ckb_y-0.13}] [expr {$p_gate+0.16}] [expr {$ckb_y+0.13}]
R metal2 [expr {[s1 b]-0.16}] [expr {$ckp_y-0.13}] [expr {$n_gate+0.16}] [expr {$ckp_y+0.13}]

# ---- master gate: d -> m, N on ckb, P on ckp ---------------------------------
split_gates $S(c) $c_gate $low_y $c_gate $high_y
v1 $c_gate $low_y  ; stub $c_gate $low_y $ckb_y
v1 $c_gate $high_y ; stub $c_gate $high_y $ckp_y
bus [s1 c] [s0 d] $gate_y

# ---- master inverter m -> mb, slave gate: mb -> s, N on ckp, P on ckb --------
bus [s1 d] [s0 e] $gate_y
split_gates $S(e) $n_gate $low_y $p_gate $high_y
v1 $n_gate $low_y  ; stub $n_gate $low_y $ckp_y
v1 $p_gate $high_y ; stub $p_gate $high_y $ckb_y

# ---- s: slave gate, set (N) and clear (P) drains, output inverter ------------
split_gates $S(f) [s0 f] $low_y [s0 f] $high_y
bus [s1 e] [s0 g] $gate_y

# ---- ports ------------------------------------------------------------------
port_label vdd [expr {$width/2}] [expr {$top-0.1}] 1
port_label vss [expr {$width/2}] 0.1 2
port_label d     [s0 c] $gate_y 3
port_label ck    [s0 a] [expr {$gate_y+0.13}] 4
port_label set   [s0 f] [expr {$low_y-0.13}] 5
port_label clr_n [s0 f] [expr {$high_y+0.13}] 6
port_label q     [s1 g] $gate_y 7
save cavnul_rt
puts "cavnul_rt drawn"
quit -noprompt
