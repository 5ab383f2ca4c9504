# ----------------------------------------------------------------------------
# cavnul_drv.tcl : the drawn switch-line driver, in Magic
# ----------------------------------------------------------------------------
# make layout: runs Magic in build/layout, which gets cavnul_drv.mag and its
# device cells (drv_*).
#
# Four inverters left to right, as in xschem/cavnul_drv.sch; each stage's
# drains meet on one metal1 track in the channel that runs on to the next
# stage's gate contact. Units are um.

source [file join [file dirname [info script]] cell_rows.tcl]

# ---- rows -------------------------------------------------------------------
set n_top    5.1    ;# NMOS tops: widest NMOS 4 um over 1.1 of tap
set gate_y   5.9    ;# channel track: gate contacts and drain buses
set p_bottom 6.7    ;# PMOS bottoms: channel 1.6 leaves the heads apart
set top      16.9   ;# widest PMOS 9 um, 0.7 to the n-well tap
set width    7.6

# stage (M1/M2 to M7/M8): PMOS and NMOS width a finger, fingers, strip 0;
# the schematic's W is the finger width times the fingers
set STAGES {
    1 1.0 0.5 1 0.60
    2 2.0 2.0 1 1.88
    3 4.0 2.0 2 3.16
    4 9.0 4.0 4 4.92
}

set placed {}
foreach {k wp wn nf s0} $STAGES {
    lappend placed [device p drv_p$k $wp $nf $s0] [device n drv_n$k $wn $nf $s0]
}

load cavnul_drv -force
foreach d $placed { place {*}$d }
rails $width $top $p_bottom

set starts [lmap {k wp wn nf s0} $STAGES {set s0}]
set ends   [concat [lrange $starts 1 end] [expr {$width-0.4}]]
set i 0
foreach {k wp wn nf s0} $STAGES {
    # sources to the rails
    for {set j 0} {$j <= $nf} {incr j 2} {
        to_rail n [strip $s0 $j] $wn
        to_rail p [strip $s0 $j] $wp
    }
    # drains across the channel, on to the next gate (or out)
    for {set j 1} {$j <= $nf} {incr j 2} { across [strip $s0 $j] }
    bus [strip $s0 1] [lindex $ends $i] $gate_y
    shared_gate $s0 $nf $gate_y
    incr i
}

# ---- ports ------------------------------------------------------------------
port_label vdd [expr {$width/2}] [expr {$top-0.1}] 1
port_label vss [expr {$width/2}] 0.1 2
port_label in  0.60 [expr {$gate_y+0.13}] 3
port_label out [expr {$width-0.4}] $gate_y 4
save cavnul_drv
puts "cavnul_drv drawn"
quit -noprompt
