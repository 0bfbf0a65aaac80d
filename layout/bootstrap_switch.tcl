set root [pwd]

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# wires and vias in um, centred on x or y
proc vwire {layer x y0 y1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}
proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square v1 $x $y 0.26
}
proc via2 {x y} {
    square m2 $x $y 0.38
    square m3 $x $y 0.34
    square v2 $x $y 0.28
}
proc mcon {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    square mcon $x $y 0.17
}

# floor plan in um; the rings stay 0.33 um apart, because abutted rings of unequal
# height put their contacts out of step (licon.2) and leave GDS contact errors
set pitch 2.08
set first_x 2.2
set nfet_top 5.6
set pfet_bottom 9.2
set tracks {
    dis 1.0 cbb 1.6 vin 2.2 pwell 2.8
    g 6.4 pg 7.0 sample_b 7.6 sample 8.2 rejoin 8.8
    cbt 13.0 well 13.6
}
set vss_rail {0.0 0.5}
set vdd_rail {15.8 16.4}
set dnwell_x0 21.4
set capm_box [list [expr {$dnwell_x0 + 3.9}] 0.9 [expr {$dnwell_x0 + 17.9}] 14.9]
set dnwell_box [list $dnwell_x0 0.4 [expr {[lindex $capm_box 2] + 0.4}] 16.0]
proc column {index} {
    return [expr {$::first_x + $index * $::pitch}]
}

# nfets in the substrate, gate contact on top: name w column left right gate
set nfets {
    M10 1    0 vss      dis      sample_b
    M9  1    1 dis      jump:g   vdd
    M8  0.42 2 jump:pg  cbb      g
    M7  1    3 cbb      jump:pg  sample
    M3  1    4 cbb      vss      sample_b
    M2  1    5 cbb      vin      g
    M14 0.42 6 vin      pwell    g
    M15 0.42 7 pwell    vss      rejoin
}
# pfets half a pitch over, gate contact below, rings tied to the well track; M11 sits alone on a vdd well
set pfets {
    M11 1    -1 vdd     jump:dis sample_b
    M12 0.42 2  vdd     well     g
    M4  1    3  vdd     cbt      g
    M6  0.42 4  cbt     jump:pg  g
    M5  2    5  jump:g  cbt      pg
    M13 0.42 6  cbt     well     pg
}

load bootstrap_switch
snap internal
box values 0 0 0 0

proc place {name type w x y args} {
    if {$type eq "nfet"} {
        set half_y [expr {($w + 1.26) / 2.0}]
    } else {
        set half_y [expr {($w + 1.31) / 2.0}]
    }
    set half_x 0.79
    box values [grid [expr {$x - $half_x}]]um [grid [expr {$y - $half_y}]]um [grid [expr {$x - $half_x}]]um [grid [expr {$y - $half_y}]]um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l 0.15 nf 1 guard 1 {*}$args
    # the generator centres the device on its ring; check it against the offsets assumed above
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    if {abs([lindex $fixed 3] * 0.005 - $half_y) > 0.003 || abs([lindex $fixed 2] * 0.005 - $half_x) > 0.003} {
        error "$name ring is $fixed, not +-$half_x +-$half_y"
    }
}

# track x reach per net
set reach {}
proc reach {net x} {
    dict lappend ::reach $net $x
}

# nfet row: strips end 0.785 below the ring top and run w down, the gate pad sits 0.395 under the ring top
foreach {name w index left right gate} $nfets {
    set x [column $index]
    set ring_half [expr {($w + 1.26) / 2.0}]
    place $name nfet $w $x [expr {$nfet_top - $ring_half}] topc 1 botc 0
    set strip_top [expr {$nfet_top - 0.785}]
    set strip_bottom [expr {$strip_top - $w}]
    set ring_bottom [expr {$nfet_top - 2.0 * $ring_half}]
    foreach net [list $left $right] side {-0.22 0.22} {
        set sx [expr {$x + $side}]
        if {$net eq "vss"} {
            vwire m1 $sx [lindex $vss_rail 0] $strip_bottom
            mcon $sx $ring_bottom
        } elseif {[string match jump:* $net]} {
            set net [string range $net 5 end]
            vwire m1 $sx [expr {$strip_bottom - 0.36}] $strip_bottom
            via1 $sx [expr {$strip_bottom - 0.2}]
            via2 $sx [expr {$strip_bottom + 0.2}]
            vwire m2 $sx [expr {$strip_bottom - 0.39}] [expr {$strip_bottom + 0.39}] 0.38
            vwire m3 $sx [expr {$strip_bottom + 0.2}] [dict get $tracks $net] 0.3
            via2 $sx [dict get $tracks $net]
            reach $net $sx
        } else {
            set y [dict get $tracks $net]
            vwire m1 $sx $y $strip_bottom
            via1 $sx $y
            reach $net $sx
        }
    }
    set tie_x [expr {$x - 0.79}]
    mcon $tie_x $ring_bottom
    vwire m1 $tie_x [lindex $vss_rail 0] $ring_bottom
    set pad_top [expr {$nfet_top - 0.395}]
    if {$gate eq "vdd"} {
        vwire m1 $x [expr {$pad_top - 0.2}] [lindex $vdd_rail 1] 0.32
    } else {
        set y [dict get $tracks $gate]
        vwire m1 $x [expr {$pad_top - 0.2}] $y 0.32
        via1 $x $y
        reach $gate $x
    }
}

# pfet row: strips start 0.835 above the ring bottom, the gate pad 0.4 above it
foreach {name w index left right gate} $pfets {
    set x [expr {[column $index] + $pitch / 2.0}]
    set ring_half [expr {($w + 1.31) / 2.0}]
    place $name pfet $w $x [expr {$pfet_bottom + $ring_half}] topc 0 botc 1
    set strip_bottom [expr {$pfet_bottom + 0.835}]
    set strip_top [expr {$strip_bottom + $w}]
    set ring_top [expr {$pfet_bottom + 2.0 * $ring_half}]
    foreach net [list $left $right] side {-0.22 0.22} {
        set sx [expr {$x + $side}]
        if {$net eq "vdd"} {
            vwire m1 $sx $strip_top [lindex $vdd_rail 1]
            if {$name eq "M11"} {
                mcon $sx $ring_top
            }
        } elseif {$net eq "well"} {
            vwire m1 $sx $strip_top [expr {$ring_top + 0.145}]
            mcon $sx $ring_top
        } elseif {[string match jump:* $net]} {
            set net [string range $net 5 end]
            vwire m1 $sx $strip_top [expr {$strip_top + 0.36}]
            via1 $sx [expr {$strip_top + 0.2}]
            via2 $sx [expr {$strip_top - 0.2}]
            vwire m2 $sx [expr {$strip_top - 0.39}] [expr {$strip_top + 0.39}] 0.38
            vwire m3 $sx [expr {$strip_top - 0.2}] [dict get $tracks $net] 0.3
            via2 $sx [dict get $tracks $net]
            reach $net $sx
        } else {
            set y [dict get $tracks $net]
            vwire m1 $sx $strip_top $y
            via1 $sx $y
            reach $net $sx
        }
    }
    if {$name ne "M11"} {
        set tie_x [expr {$x - 0.79}]
        mcon $tie_x $ring_top
        vwire m1 $tie_x $ring_top [dict get $tracks well]
        via1 $tie_x [dict get $tracks well]
        reach well $tie_x
    }
    set pad_bottom [expr {$pfet_bottom + 0.4}]
    set y [dict get $tracks $gate]
    vwire m1 $x [expr {$pad_bottom + 0.2}] $y 0.26
    via1 $x $y
    reach $gate $x
}

# one n-well over the bootstrapped group, so that the rings of unequal height leave no notch
rect nwell [expr {[column 2] + $pitch / 2.0 - 1.055}] [expr {$pfet_bottom - 0.265}] \
    [expr {[column 6] + $pitch / 2.0 + 1.055}] [expr {$pfet_bottom + 3.31 + 0.265}]

# deep n-well on vdd; its inside is n-well too except a window around M1, which keeps
# the isolated p-well and its junction to the deep n-well small
lassign $dnwell_box dnwell_x0 dnwell_y0 dnwell_x1 dnwell_y1
box values ${dnwell_x0}um ${dnwell_y0}um ${dnwell_x1}um ${dnwell_y1}um
sky130::deep_nwell_draw
rect nwell $dnwell_x0 $dnwell_y0 $dnwell_x1 $dnwell_y1

# sampling device in the window, drain down to the bottom edge
set switch_w 2.75
set switch_half [expr {($switch_w + 1.26) / 2.0}]
set switch_x [expr {$dnwell_x0 + 1.03 + 0.6 + 0.875 + 0.1}]
set switch_ring_bottom 2.15
set window_margin [expr {0.875 - 0.79 + 0.6}]
set window [list [expr {$switch_x - 0.79 - $window_margin}] [expr {$switch_ring_bottom - $window_margin}] \
    [expr {$switch_x + 0.79 + $window_margin}] [expr {$switch_ring_bottom + 2.0 * $switch_half + $window_margin}]]
box values [grid [lindex $window 0]]um [grid [lindex $window 1]]um [grid [lindex $window 2]]um [grid [lindex $window 3]]um
erase nwell
place M1 nfet $switch_w $switch_x [expr {$switch_ring_bottom + $switch_half}] topc 1 botc 0
set strip_bottom [expr {$switch_ring_bottom + 0.475}]
set pad_top [expr {$switch_ring_bottom + 2.0 * $switch_half - 0.395}]
set source_x [expr {$switch_x - 0.22}]
set drain_x [expr {$switch_x + 0.22}]
vwire m1 $source_x [dict get $tracks vin] $strip_bottom
square m1 [expr {$source_x - 0.05}] [dict get $tracks vin] 0.32
via1 [expr {$source_x - 0.05}] [dict get $tracks vin]
reach vin [expr {$source_x - 0.05}]
vwire m1 $drain_x 0 $strip_bottom
set vout_label [list [expr {$drain_x - 0.115}] 0 [expr {$drain_x + 0.115}] 0.4]
vwire m1 $switch_x [expr {$pad_top - 0.2}] [dict get $tracks g] 0.32
via1 $switch_x [dict get $tracks g]
reach g $switch_x
set tie_x [expr {$switch_x - 0.79}]
via1 $tie_x [dict get $tracks pwell]
mcon $tie_x [expr {[dict get $tracks pwell] + 0.3}]
vwire m1 $tie_x [dict get $tracks pwell] [expr {[dict get $tracks pwell] + 0.3}] 0.32
reach pwell $tie_x

# bootstrap capacitor: plate cbb on met3, top cbt on met4
lassign $capm_box capm_x0 capm_y0 capm_x1 capm_y1
rect m3 [expr {$capm_x0 - 0.2}] [expr {$capm_y0 - 0.2}] [expr {$capm_x1 + 0.2}] [expr {$capm_y1 + 0.2}]
rect capm $capm_x0 $capm_y0 $capm_x1 $capm_y1
rect m4 [expr {$capm_x0 + 0.1}] [expr {$capm_y0 + 0.1}] [expr {$capm_x1 - 0.1}] [expr {$capm_y1 - 0.1}]
rect mimcc [expr {$capm_x0 + 0.2}] [expr {$capm_y0 + 0.2}] [expr {$capm_x1 - 0.2}] [expr {$capm_y1 - 0.2}]

# plate tab down onto the cbb track, 0.3 um clear of the capm
set cbb_y [dict get $tracks cbb]
set tab_x [expr {$capm_x0 - 0.55}]
rect m3 [expr {$tab_x - 0.3}] [expr {$cbb_y - 0.3}] $capm_x0 [expr {$cbb_y + 0.3}]
via2 $tab_x $cbb_y
reach cbb $tab_x

# top plate out on met4 to a met3 island 1.34 um or more from the capm
set cbt_y [dict get $tracks cbt]
set island_x1 [expr {$capm_x0 - 1.5}]
set island_x0 [expr {$island_x1 - 1.0}]
rect m3 $island_x0 [expr {$cbt_y - 0.3}] $island_x1 [expr {$cbt_y + 0.3}]
via2 [expr {$island_x0 + 0.3}] $cbt_y
rect m4 [expr {$island_x1 - 0.6}] [expr {$cbt_y - 0.3}] [expr {$capm_x0 + 0.2}] [expr {$cbt_y + 0.3}]
square v3 [expr {$island_x1 - 0.3}] $cbt_y 0.32
reach cbt [expr {$island_x0 + 0.3}]

# ports on the left edge
foreach net {vin sample sample_b rejoin} {
    reach $net 0.0
}

# tracks on met2
dict for {net xs} $reach {
    set y [dict get $tracks $net]
    hwire m2 $y [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - 0.16)}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
}

# rails; the deep n-well ring is tied along the top
set block_x1 [expr {$dnwell_x1 + 0.4}]
rect m1 0 [lindex $vss_rail 0] [expr {$dnwell_x0 - 1.0}] [lindex $vss_rail 1]
rect m1 0 [lindex $vdd_rail 0] $block_x1 [lindex $vdd_rail 1]
for {set x [expr {$dnwell_x0 + 0.5}]} {$x < $dnwell_x1 - 0.3} {set x [expr {$x + 1.0}]} {
    square mcon $x [expr {$dnwell_y1 + 0.03}] 0.17
}

# labels
proc track_label {net x0 x1} {
    set y [dict get $::tracks $net]
    box values [grid $x0]um [grid [expr {$y - 0.15}]]um [grid $x1]um [grid [expr {$y + 0.15}]]um
}
set ports {vin vout sample sample_b rejoin pwell vdd vss}
set number 0
foreach net $ports {
    incr number
    switch $net {
        vout {
            lassign $vout_label x0 y0 x1 y1
            box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
            label $net c m1
        }
        vdd - vss {
            set rail [set ${net}_rail]
            box values 0um [grid [lindex $rail 0]]um 1um [grid [lindex $rail 1]]um
            label $net c m1
        }
        pwell {
            track_label $net [expr {$tie_x - 1.0}] $tie_x
            label $net c m2
        }
        default {
            track_label $net 0 0.5
            label $net c m2
        }
    }
    port make $number
}
foreach net {g pg cbt cbb dis well} {
    set xs [dict get $reach $net]
    set x [tcl::mathfunc::min {*}$xs]
    track_label $net $x [expr {$x + 0.3}]
    label $net c m2
}

# the isolated p-well is the window; the level above sizes its junction from these
set window_w [expr {[lindex $window 2] - [lindex $window 0]}]
set window_h [expr {[lindex $window 3] - [lindex $window 1]}]
puts "isolated p-well [format %.3f $window_w] x [format %.3f $window_h] um, area [format %.3f [expr {$window_w * $window_h}]] um2, perimeter [format %.3f [expr {2.0 * ($window_w + $window_h)}]] um"

box values 0 0 0 0
select top cell
puts "bootstrap_switch bounding box [box values]"
file mkdir $root/build/gds
cd $root/build/gds
gds write bootstrap_switch.gds
cd $root
quit -noprompt
