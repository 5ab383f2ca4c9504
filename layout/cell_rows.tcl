# ----------------------------------------------------------------------------
# cell_rows.tcl : PMOS-over-NMOS row cells, shared drawing procedures
# ----------------------------------------------------------------------------
# Sourced by cavnul_drv.tcl and cavnul_rt.tcl. Units are um.
#
# A cell is one row of columns: vss rail and substrate tap at the bottom, the
# NMOS (tops aligned at n_top), a gate channel, the PMOS (bottoms aligned at
# p_bottom) in one n-well, then the n-well tap and the vdd rail at the top.
# Devices are single-row fingers of the kit generator; strip k of a device
# (k = 0 .. nf) lies at s0 + k*PITCH, finger j at s0 + (j+0.5)*PITCH. Even
# strips are sources. Gates meet in the channel; drains cross it on metal1.

snap internal
set PITCH 0.48

proc R {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# The generators draw at the origin of the edit cell, so each device is a cell
# of its own, placed by its centre.
proc devcell {name gen pars} {
    load $name -force
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $pars]
    save $name
}
proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

# ---- contacts ---------------------------------------------------------------
# via1 on a vertical metal1 strip: metal1 0.26 x 0.32, metal2 0.32 square
proc v1 {x y} {
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# gate contact: poly head, licon, li, mcon, metal1 pad 0.32 square
proc gc {x y} {
    R poly [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    R li [expr {$x-0.085}] [expr {$y-0.2}] [expr {$x+0.085}] [expr {$y+0.2}]
    R polycont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# ---- rails, taps and well ---------------------------------------------------
# Rails 0.48 on metal1 over tap strips, one contact every 0.5.
proc tap_strip {diff cont x1 x2 yc} {
    R $diff [expr {$x1}] [expr {$yc-0.205}] [expr {$x2}] [expr {$yc+0.205}]
    R li [expr {$x1+0.05}] [expr {$yc-0.17}] [expr {$x2-0.05}] [expr {$yc+0.17}]
    for {set x [expr {$x1+0.3}]} {$x < $x2-0.25} {set x [expr {$x+0.5}]} {
        R $cont [expr {$x-0.085}] [expr {$yc-0.085}] [expr {$x+0.085}] [expr {$yc+0.085}]
        R mcon [expr {$x-0.085}] [expr {$yc-0.085}] [expr {$x+0.085}] [expr {$yc+0.085}]
    }
}
proc rails {width top p_bottom} {
    R metal1 0 0 $width 0.48
    tap_strip psubdiff psubdiffcont 0.2 [expr {$width-0.2}] 0.24
    R metal1 0 [expr {$top-0.48}] $width $top
    tap_strip nsubdiff nsubdiffcont 0.2 [expr {$width-0.2}] [expr {$top-0.24}]
    # n-well: 0.2 past the tap, 0.55 below the PMOS (the generator's own
    # well reaches 0.5 below a PMOS whose gate heads alternate)
    R nwell 0 [expr {$p_bottom-0.55}] $width [expr {$top+0.2}]
    box values 0um 0um 0um 0um
}

# ---- devices and strips -----------------------------------------------------
# A device of nf fingers of width w (and length l, 0.15 unless given), strip 0
# at s0. NMOS hang from n_top, PMOS stand on p_bottom. Gate contacts are left
# to the channel. It draws the device's cell, which becomes the edit cell: call
# it before loading the top.
proc device {type name w nf s0 {l 0.15}} {
    global PITCH n_top p_bottom
    if {$type eq "n"} {
        set gen sky130_fd_pr__nfet_01v8 ; set yc [expr {$n_top-$w/2.0}]
    } else {
        set gen sky130_fd_pr__pfet_01v8 ; set yc [expr {$p_bottom+$w/2.0}]
    }
    devcell $name $gen [list w $w l $l nf $nf guard 0 topc 0 botc 0 viagate 0 viasrc 100 viadrn 100]
    return [list $name [expr {$s0+$nf*[pitch $l]/2.0}] $yc]
}
# strip pitch of a device of length l: a longer gate widens it by the difference
proc pitch {l} { global PITCH ; return [expr {$PITCH-0.15+$l}] }
proc strip {s0 k} { global PITCH ; return [expr {$s0+$k*$PITCH}] }
proc finger {s0 j} { global PITCH ; return [expr {$s0+($j+0.5)*$PITCH}] }
# source strip to its rail
proc to_rail {type x w} {
    global n_top p_bottom top
    if {$type eq "n"} {
        R metal1 [expr {$x-0.115}] 0.3 [expr {$x+0.115}] [expr {$n_top-$w+0.1}]
    } else {
        R metal1 [expr {$x-0.115}] [expr {$p_bottom+$w-0.1}] [expr {$x+0.115}] [expr {$top-0.3}]
    }
}
# strip of the NMOS to the strip of the PMOS above it, across the channel
proc across {x} {
    global n_top p_bottom
    R metal1 [expr {$x-0.115}] [expr {$n_top-0.1}] [expr {$x+0.115}] [expr {$p_bottom+0.1}]
}
# horizontal metal1 in the channel
proc bus {x1 x2 y} {
    R metal1 [expr {$x1-0.115}] [expr {$y-0.15}] [expr {$x2+0.115}] [expr {$y+0.15}]
}
# Shared gate of an inverter column: one poly plate over the channel (it also
# covers the heads that a multi-finger generator puts on alternate fingers),
# contact above strip 0, whose source stays out of the channel.
proc shared_gate {s0 nf y} {
    global n_top p_bottom
    R poly [expr {$s0-0.165}] [expr {$n_top+0.1}] [expr {[finger $s0 [expr {$nf-1}]]+0.165}] [expr {$p_bottom-0.1}]
    gc $s0 $y
}
# Separate gates (nf = 1): the NMOS finger runs up to y_n and the PMOS finger
# down to y_p, each in a poly jog to its contact at x_n or x_p.
proc split_gates {s0 x_n y_n x_p y_p} {
    global n_top p_bottom
    set f [finger $s0 0]
    R poly [expr {$f-0.075}] $n_top [expr {$f+0.075}] [expr {$y_n+0.1}]
    R poly [expr {min($x_n,$f)}] [expr {$y_n-0.1}] [expr {max($x_n,$f)}] [expr {$y_n+0.1}]
    gc $x_n $y_n
    R poly [expr {$f-0.075}] [expr {$y_p-0.1}] [expr {$f+0.075}] $p_bottom
    R poly [expr {min($x_p,$f)}] [expr {$y_p-0.1}] [expr {max($x_p,$f)}] [expr {$y_p+0.1}]
    gc $x_p $y_p
}
# a port label on metal1 at a point
proc port_label {name x y k} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c metal1
    port make $k
}
