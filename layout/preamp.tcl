set root [pwd]

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc hline {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc vline {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# narrow in x, so that two of them fit on neighbouring strips of a minimum device
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# mirrored twins about the pair's axis x = 0
proc both {command args} {
    switch $command {
        rect {
            lassign $args layer x0 y0 x1 y1
            rect $layer $x0 $y0 $x1 $y1
            rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
        }
        hline {
            lassign $args layer y x0 x1
            hline $layer $y $x0 $x1 {*}[lrange $args 4 end]
            hline $layer $y [expr {-$x0}] [expr {-$x1}] {*}[lrange $args 4 end]
        }
        vline {
            lassign $args layer x y0 y1
            vline $layer $x $y0 $y1 {*}[lrange $args 4 end]
            vline $layer [expr {-$x}] $y0 $y1 {*}[lrange $args 4 end]
        }
        default {
            lassign $args x y
            $command $x $y
            $command [expr {-$x}] $y
        }
    }
}

# device placement: gencell, then move it so that its diffusion is centred on x y
set devices {}
proc device {name model x y w l nf args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    set cell_box [box values]
    box values -100000 -100000 100000 100000
    select clear
    select area [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
    set diff_box [select bbox]
    select clear
    load preamp
    set dx [expr {($x - ([lindex $diff_box 0] + [lindex $diff_box 2]) / 400.0 + [lindex $cell_box 0] / 200.0)}]
    set dy [expr {($y - ([lindex $diff_box 1] + [lindex $diff_box 3]) / 400.0 + [lindex $cell_box 1] / 200.0)}]
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [grid [expr {abs($dx)}]]um
    move [expr {$dy < 0 ? "s" : "n"}] [grid [expr {abs($dy)}]]um
    select clear
    set half_x [expr {([lindex $diff_box 2] - [lindex $diff_box 0]) / 400.0}]
    set half_y [expr {([lindex $diff_box 3] - [lindex $diff_box 1]) / 400.0}]
    set x0 [expr {$x - $half_x}]
    dict set ::devices $name [dict create x0 $x0 y0 [expr {$y - $half_y}] y1 [expr {$y + $half_y}] \
        pitch [expr {(2.0 * $half_x - 0.29) / $nf}]]
}

# turn a placed device about its own centre, which is its diffusion's centre when it has
# gate contacts at both ends
proc turn {name how} {
    select cell $name
    set before [box values]
    $how
    set after [box values]
    set dx [expr {(([lindex $before 0] + [lindex $before 2]) - ([lindex $after 0] + [lindex $after 2])) / 400.0}]
    set dy [expr {(([lindex $before 1] + [lindex $before 3]) - ([lindex $after 1] + [lindex $after 3])) / 400.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [grid [expr {abs($dx)}]]um
    move [expr {$dy < 0 ? "s" : "n"}] [grid [expr {abs($dy)}]]um
    select clear
}

proc strip {name k} {
    dict with ::devices $name {
        return [expr {$x0 + 0.145 + $k * $pitch}]
    }
}
proc finger {name k} {
    dict with ::devices $name {
        return [expr {$x0 + 0.145 + ($k + 0.5) * $pitch}]
    }
}
proc top {name} {
    return [dict get $::devices $name y1]
}
proc bottom {name} {
    return [dict get $::devices $name y0]
}
proc middle {name} {
    return [expr {([top $name] + [bottom $name]) / 2.0}]
}

# a diffusion strip carried on met1 past the end of its device to y, with a via there
proc extend {name k y {via 1}} {
    set x [strip $name $k]
    if {$y > [top $name]} {
        vline m1 $x [expr {[top $name] - 0.1}] [expr {$y + 0.18}] 0.23
    } else {
        vline m1 $x [expr {[bottom $name] + 0.1}] [expr {$y - 0.18}] 0.23
    }
    if {$via} {
        via1 $x $y
    }
}

# a gate contact carried on met1 from its pad to y, with a via there
proc gate {name k y {via 1}} {
    set x [finger $name $k]
    if {$y > [top $name]} {
        vline m1 $x [expr {[top $name] + 0.2}] [expr {$y + 0.18}]
    } else {
        vline m1 $x [expr {[bottom $name] - 0.2}] [expr {$y - 0.18}]
    }
    if {$via} {
        via1 $x $y
    }
}

proc ptap {x y0 y1} {
    box values [grid [expr {$x - 0.085}]]um [grid $y0]um [grid [expr {$x + 0.085}]]um [grid $y1]um
    sky130::subconn_draw
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$y1 - 0.1}]
}

proc ptap_h {x0 x1 y} {
    box values [grid $x0]um [grid [expr {$y - 0.085}]]um [grid $x1]um [grid [expr {$y + 0.085}]]um
    sky130::subconn_draw
    rect mcon [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
}

proc ntap_h {x0 x1 y} {
    rect nsd [expr {$x0 - 0.12}] [expr {$y - 0.085}] [expr {$x1 + 0.12}] [expr {$y + 0.085}]
    rect nsc $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
}

load preamp
snap internal

# outline, rails and the nwell edge
set edge 9.2
set height 32.6
set vss_y 0.3
set vdd_y 31.8
set spine_x 8.85
set well_y 25.6

# input pair as a cross-coupled quad of half rows, M1 at upper left and lower right, with a
# dummy finger at each outer end. The lower row is flipped so that its even fingers face the upper row's.
set upper_y 17.3
set lower_y 13.0
set half_x 1.495
foreach {name x y} [list pair_ul -$half_x $upper_y pair_ur $half_x $upper_y \
        pair_ll -$half_x $lower_y pair_lr $half_x $lower_y] {
    device $name sky130_fd_pr__nfet_01v8_lvt $x $y 3 0.18 5
}
turn pair_ll upsidedown
turn pair_lr upsidedown

# strip nets of each half row, left to right
set strip_nets {
    pair_ul {tail tail outn tail outn tail}
    pair_ll {tail tail outp tail outp tail}
    pair_ur {tail outp tail outp tail tail}
    pair_lr {tail outn tail outn tail tail}
}
set drain_y [dict create pair_ul [expr {$upper_y + 0.6}] pair_ur [expr {$upper_y + 0.6}] \
    pair_ll [expr {$lower_y + 0.6}] pair_lr [expr {$lower_y + 0.6}]]
set tail_y [dict create pair_ul [expr {$upper_y - 0.6}] pair_ur [expr {$upper_y - 0.6}] \
    pair_ll [expr {$lower_y - 0.6}] pair_lr [expr {$lower_y - 0.6}]]
foreach {row nets} $strip_nets {
    set drains {}
    for {set k 0} {$k <= 5} {incr k} {
        if {[lindex $nets $k] eq "tail"} {
            via1 [strip $row $k] [dict get $tail_y $row]
        } else {
            via1 [strip $row $k] [dict get $drain_y $row]
            lappend drains [strip $row $k]
        }
    }
    hline m2 [dict get $drain_y $row] [tcl::mathfunc::min {*}$drains] [tcl::mathfunc::max {*}$drains] 0.32
}
foreach y [list [expr {$upper_y - 0.6}] [expr {$lower_y - 0.6}]] {
    hline m2 $y [strip pair_ul 0] [strip pair_ur 5] 0.32
}

# dummy fingers and the outer tail strips of both rows joined across the middle gap
both rect m1 [expr {[strip pair_ul 0] - 0.115}] [expr {$lower_y + 1.3}] \
    [expr {[strip pair_ul 1] + 0.115}] [expr {$upper_y - 1.3}]

# gate tracks: top gap, the two sides of the middle gap, bottom gap
set top_gap [expr {$upper_y + 1.85}]
set upper_gap [expr {$upper_y - 1.85}]
set lower_gap [expr {$lower_y + 1.85}]
set bottom_gap [expr {$lower_y - 1.85}]
set jumper_x 3.25
foreach k {1 3} {
    both via1 [finger pair_ul $k] $top_gap
    both via1 [finger pair_ll $k] $bottom_gap
}
foreach k {2 4} {
    both via1 [finger pair_ul $k] $upper_gap
    both via1 [finger pair_ll $k] $lower_gap
}
both hline m2 $top_gap -$jumper_x [finger pair_ul 3] 0.32
both hline m2 $bottom_gap -$jumper_x [finger pair_ll 3] 0.32
both vline m2 -$jumper_x $upper_gap $top_gap
both vline m2 -$jumper_x $bottom_gap $lower_gap

# gate crossing, gate_p on met2 and gate_n above it on met3
hline m2 $upper_gap -$jumper_x 0.15 0.32
vline m2 0 $lower_gap $upper_gap
hline m2 $lower_gap -0.15 $jumper_x 0.32
hline m2 $upper_gap [finger pair_ur 0] $jumper_x 0.32
hline m2 $lower_gap -$jumper_x [finger pair_ll 4] 0.32
via2 [finger pair_ur 0] $upper_gap
via2 [finger pair_ll 4] $lower_gap
hline m3 $upper_gap -0.19 [finger pair_ur 0] 0.38
vline m3 0 $lower_gap $upper_gap 0.38
hline m3 $lower_gap [finger pair_ll 4] 0.19 0.38

# output trunks from the lower and the upper row
set outer_trunk [strip pair_ll 2]
set inner_trunk [strip pair_ul 4]
set trunk_top 29.3
both via2 $outer_trunk [expr {$lower_y + 0.6}]
both vline m3 $outer_trunk [expr {$lower_y + 0.6}] $trunk_top
both via2 $inner_trunk [expr {$upper_y + 0.6}]
both vline m3 $inner_trunk [expr {$upper_y + 0.6}] $trunk_top

# output crossing, outp on met2 and outn below it on met1
set cross_low 19.75
set cross_high 20.45
via2 [expr {-$inner_trunk}] $cross_low
hline m2 $cross_low [expr {-$inner_trunk}] 0
vline m2 0 $cross_low $cross_high
hline m2 $cross_high 0 $outer_trunk
via2 $outer_trunk $cross_high
stack $inner_trunk $cross_low
hline m1 $cross_low $inner_trunk 0
vline m1 0 $cross_low $cross_high
hline m1 $cross_high 0 [expr {-$outer_trunk}]
stack [expr {-$outer_trunk}] $cross_high

# tail switch M22 turned on its side under the pair, tail_on at both ends
set switch_y 10.2
device M22 sky130_fd_pr__nfet_01v8 0 $switch_y 4 0.15 1
turn M22 clockwise
rect m1 -0.41 [expr {$lower_y - 1.62}] 0.41 [expr {$lower_y - 1.35}]
vline m1 0 [expr {$switch_y + 0.2}] [expr {$lower_y - 1.5}] 0.23

# mirror M7 and diode M8 in one row, gates joined over the top
set mirror_x0 -7.0
set mirror_bottom 1.3
set mirror_width 7.5
set mirror_pitch 1.29
set m7_width [expr {8 * $mirror_pitch + 0.29}]
set m8_x0 [expr {$mirror_x0 + $m7_width + 0.4}]
set mirror_centre [expr {$mirror_bottom + $mirror_width / 2.0}]
device M7 sky130_fd_pr__nfet_01v8 [expr {$mirror_x0 + $m7_width / 2.0}] $mirror_centre $mirror_width 1 8 botc 0
device M8 sky130_fd_pr__nfet_01v8 [expr {$m8_x0 + (2 * $mirror_pitch + 0.29) / 2.0}] $mirror_centre $mirror_width 1 2 botc 0
set mirror_y 5.0
set xs {}
for {set k 0} {$k <= 8} {incr k} {
    if {$k % 2 == 0} {
        extend M7 $k $vss_y 0
    } else {
        via1 [strip M7 $k] $mirror_y
        lappend xs [strip M7 $k]
    }
}
hline m2 $mirror_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.32
set mirror_x [strip M7 5]
vline m2 $mirror_x $mirror_y [expr {$switch_y - 0.22}]
via1 $mirror_x [expr {$switch_y - 0.22}]
extend M8 0 $vss_y 0
extend M8 2 $vss_y 0
set bar_y0 [expr {[top M7] + 0.2}]
set bar_y1 [expr {[top M7] + 0.56}]
set bar_x1 7.0
rect m1 [expr {[finger M7 0] - 0.2}] $bar_y0 $bar_x1 $bar_y1
via1 [strip M8 1] $mirror_y
vline m2 [strip M8 1] $mirror_y [expr {($bar_y0 + $bar_y1) / 2.0}]
via1 [strip M8 1] [expr {($bar_y0 + $bar_y1) / 2.0}]

# power-down M9 beside the tail switch, its drain down to the bar
device M9 sky130_fd_pr__nfet_01v8 6.5 10.8 1 0.15 1 botc 0
extend M9 0 $bar_y0 0
gate M9 0 [expr {[top M9] + 0.9}] 0
set m9_source [strip M9 1]
rect m1 [expr {$m9_source - 0.115}] [expr {[middle M9] - 0.15}] $spine_x [expr {[middle M9] + 0.15}]

# tail_on from both ends of M22 to lanes that pass the pair on either side
set lane_x 5.1
both hline m1 $switch_y 2.3 $lane_x 0.23
both stack $lane_x $switch_y

# gate switch columns, nmos below the well edge and pmos above
set switch_x 6.3
device M14 sky130_fd_pr__nfet_01v8_lvt -$switch_x 24.45 1.5 0.15 1 topc 0
device M16 sky130_fd_pr__nfet_01v8_lvt $switch_x 24.45 1.5 0.15 1 topc 0
device M15 sky130_fd_pr__pfet_01v8_lvt -$switch_x 26.75 1.5 0.35 1 botc 0
device M17 sky130_fd_pr__pfet_01v8_lvt $switch_x 26.75 1.5 0.35 1 botc 0

# sample short on the axis, nmos below the well edge and pmos above
device M18 sky130_fd_pr__nfet_01v8_lvt 0 24.95 0.5 0.15 1 topc 0
device M19 sky130_fd_pr__pfet_01v8_lvt 0 26.25 0.5 0.35 1 botc 0

# equalizers as mirrored halves, each net on one inner and one outer strip
set equalizer_x 1.25
device M10L sky130_fd_pr__nfet_01v8_lvt -$equalizer_x 23.7 3 0.15 1 topc 0
device M10R sky130_fd_pr__nfet_01v8_lvt $equalizer_x 23.7 3 0.15 1 topc 0
device M11L sky130_fd_pr__pfet_01v8_lvt -$equalizer_x 28.1 3 0.35 1 botc 0
device M11R sky130_fd_pr__pfet_01v8_lvt $equalizer_x 28.1 3 0.35 1 botc 0

# loads and pull-ups, mirrored, gates at the bottom
device M3 sky130_fd_pr__pfet_01v8_lvt -2.7 28.1 3 0.5 1 topc 0
device M4 sky130_fd_pr__pfet_01v8_lvt 2.7 28.1 3 0.5 1 topc 0
device M5 sky130_fd_pr__pfet_01v8_lvt -4.1 28.8 2 0.5 1 topc 0
device M6 sky130_fd_pr__pfet_01v8_lvt 4.1 28.8 2 0.5 1 topc 0
device M23 sky130_fd_pr__pfet_01v8_hvt -$lane_x 26.81 0.42 0.15 1 topc 0
device M24 sky130_fd_pr__pfet_01v8_hvt $lane_x 26.81 0.42 0.15 1 topc 0

# inverters at the outer edges: rejoin on the left, sample on the right
set inverter_x 8.0
device M20 sky130_fd_pr__nfet_01v8 -$inverter_x 24.69 0.42 0.15 1 botc 0
device M12 sky130_fd_pr__nfet_01v8 $inverter_x 24.69 0.42 0.15 1 botc 0
device M21 sky130_fd_pr__pfet_01v8_hvt -$inverter_x 26.72 0.84 0.15 1 topc 0
device M13 sky130_fd_pr__pfet_01v8_hvt $inverter_x 26.72 0.84 0.15 1 topc 0

# wells, taps and rails
rect nwell -$edge $well_y $edge $height
hline m1 $vdd_y -$edge $edge 0.8
ntap_h [expr {-$edge + 0.4}] [expr {$edge - 0.4}] $vdd_y
hline m1 $vss_y -$edge $edge 0.6
ptap_h [expr {-$edge + 0.4}] [expr {$edge - 0.4}] $vss_y
both vline m1 $spine_x $vss_y 25.1 0.4
ptap -$spine_x 1.0 24.9
ptap $spine_x 1.0 24.9

# control lines run the full width so that both halves see the same length
set rejoin_y 21.0
set sample_y 21.6
set sample_b_y 30.3
set rejoin_b_y 30.9
foreach y [list $rejoin_y $sample_y $sample_b_y $rejoin_b_y] {
    hline m2 $y [expr {-$edge + 0.3}] [expr {$edge - 0.3}] 0.32
}

# switch columns: strips joined across the well edge, inp outer, gate_p inner
set join_y $well_y
foreach {n_name p_name} {M14 M15 M16 M17} {
    foreach k {0 1} {
        set xn [strip $n_name $k]
        set xp [strip $p_name $k]
        vline m1 $xn [expr {[top $n_name] - 0.1}] [expr {$join_y + 0.115}] 0.23
        vline m1 $xp [expr {$join_y - 0.115}] [expr {[bottom $p_name] + 0.1}] 0.23
        hline m1 $join_y [expr {min($xn, $xp) - 0.115}] [expr {max($xn, $xp) + 0.115}] 0.23
    }
}
gate M14 0 $rejoin_y
gate M16 0 $rejoin_y
gate M15 0 $rejoin_b_y
gate M17 0 $rejoin_b_y
set gate_join [expr {($switch_x - 0.22 + $switch_x - 0.32) / 2.0}]
both via1 -$gate_join $join_y
set inp_x [expr {-($switch_x + 0.32)}]
both stack $inp_x [middle M15]
both vline m3 $inp_x [middle M15] $height

# sample short: strips joined across the well edge, gate_p and gate_n in from their sides
foreach k {0 1} {
    set xn [strip M18 $k]
    set xp [strip M19 $k]
    vline m1 $xn [expr {[top M18] - 0.1}] [expr {$join_y + 0.115}] 0.23
    vline m1 $xp [expr {$join_y - 0.115}] [expr {[bottom M19] + 0.1}] 0.23
    hline m1 $join_y [expr {min($xn, $xp) - 0.115}] [expr {max($xn, $xp) + 0.115}] 0.23
}
set short_join [expr {([strip M19 1] + [strip M18 1]) / 2.0}]
both via1 -$short_join $join_y
both hline m2 $join_y -$gate_join -$short_join 0.32
gate M18 0 $sample_y
gate M19 0 $sample_b_y

# gate_p and gate_n from the pair's jumpers up to the well edge on met3
both via2 -$jumper_x $top_gap
both vline m3 -$jumper_x $top_gap $join_y
both via2 -$jumper_x $join_y

# equalizers to the trunks
foreach {name y} [list M10L 23.2 M11L 28.6] {
    set outer [strip $name 0]
    set inner [strip $name 1]
    both via1 $outer $y
    both hline m2 $y $outer_trunk $outer 0.32
    both via2 $outer_trunk $y
    both via1 $inner [expr {$y + 0.8}]
    both hline m2 [expr {$y + 0.8}] $inner $inner_trunk 0.32
    both via2 $inner_trunk [expr {$y + 0.8}]
}
gate M10L 0 $sample_y
gate M10R 0 $sample_y
gate M11L 0 $sample_b_y
gate M11R 0 $sample_b_y

# loads: sources up to vdd, drains and gates to the trunks
set drain_track 28.4
set diode_gate_y 26.25
set cross_gate_y 26.95
foreach name {M3 M5} {
    extend $name 0 $vdd_y 0
    both via1 [strip $name 1] $drain_track
}
extend M23 0 $vdd_y 0
extend M23 1 $drain_track
extend M24 0 $drain_track
both hline m2 $drain_track [strip M23 1] $outer_trunk 0.32
both via2 $outer_trunk $drain_track
gate M3 0 $diode_gate_y
gate M4 0 $diode_gate_y
both hline m2 $diode_gate_y [finger M3 0] $outer_trunk 0.32
both via2 $outer_trunk $diode_gate_y
gate M5 0 $cross_gate_y
gate M6 0 $cross_gate_y
both hline m2 $cross_gate_y [finger M5 0] $inner_trunk 0.32
both via2 $inner_trunk $cross_gate_y
foreach name {M4 M6} {
    extend $name 1 $vdd_y 0
}
extend M24 1 $vdd_y 0

# tail_on lanes up to the pull-ups
both vline m3 $lane_x $switch_y [expr {[bottom M23] - 0.45}]
gate M23 0 [expr {[bottom M23] - 0.45}] 0
gate M24 0 [expr {[bottom M24] - 0.45}] 0
both stack $lane_x [expr {[bottom M23] - 0.45}]

# inverters with gates joined across the well edge. The output takes the outer strip, and the
# source strip to vdd lies between it and the top plate's riser.
set jog_y 25.8
foreach {n_name p_name in_y out_y} [list M20 M21 $rejoin_y $rejoin_b_y M12 M13 $sample_y $sample_b_y] {
    set sign [expr {[strip $n_name 0] < 0 ? -1 : 1}]
    set x [finger $n_name 0]
    vline m1 $x [expr {[top $n_name] + 0.2}] [expr {[bottom $p_name] - 0.2}] 0.23
    set drop [expr {$x + $sign * 0.7}]
    hline m1 $jog_y $drop $x 0.26
    stack $drop $jog_y
    vline m3 $drop $in_y $jog_y
    via2 $drop $in_y
    set outer [expr {$sign < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]
    via1 [strip $n_name $outer] [middle $n_name]
    via1 [strip $p_name $outer] [middle $p_name]
    vline m2 [strip $n_name $outer] [middle $n_name] [middle $p_name]
    extend $p_name $outer $out_y
    extend $p_name $inner $vdd_y 0
    set source_y [expr {[bottom $n_name] - 0.5}]
    extend $n_name $inner $source_y 0
    rect m1 [expr {min([strip $n_name $inner], $sign * $spine_x)}] [expr {$source_y - 0.15}] \
        [expr {max([strip $n_name $inner], $sign * $spine_x)}] [expr {$source_y + 0.15}]
}

# ports in the schematic's order, then the inner nets
proc mark {net layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $net c $layer
}
set ports [list \
    inp m3 [expr {$inp_x - 0.15}] [expr {$height - 0.6}] [expr {$inp_x + 0.15}] $height \
    inn m3 [expr {-$inp_x - 0.15}] [expr {$height - 0.6}] [expr {-$inp_x + 0.15}] $height \
    outp m3 [expr {$outer_trunk - 0.15}] 22.0 [expr {$outer_trunk + 0.15}] 22.6 \
    outn m3 [expr {-$outer_trunk - 0.15}] 22.0 [expr {-$outer_trunk + 0.15}] 22.6 \
    ibias m1 [expr {$bar_x1 - 0.4}] $bar_y0 $bar_x1 $bar_y1 \
    sample m2 [expr {$edge - 0.7}] [expr {$sample_y - 0.15}] [expr {$edge - 0.3}] [expr {$sample_y + 0.15}] \
    rejoin m2 [expr {-$edge + 0.3}] [expr {$rejoin_y - 0.15}] [expr {-$edge + 0.7}] [expr {$rejoin_y + 0.15}] \
    tail_on m3 [expr {-$lane_x - 0.15}] 12.0 [expr {-$lane_x + 0.15}] 12.6 \
    pd m1 [expr {[finger M9 0] - 0.115}] [expr {[top M9] + 0.6}] [expr {[finger M9 0] + 0.115}] [expr {[top M9] + 1.0}] \
    vdd m1 [expr {-$edge + 0.2}] [expr {$vdd_y - 0.4}] [expr {-$edge + 1.0}] [expr {$vdd_y + 0.4}] \
    vss m1 [expr {-$edge + 0.2}] 0 [expr {-$edge + 1.0}] 0.6]
set number 0
foreach {net layer x0 y0 x1 y1} $ports {
    incr number
    mark $net $layer $x0 $y0 $x1 $y1
    port make $number
}
mark gate_p m2 -3.4 16.5 -3.1 17.1
mark gate_n m2 3.1 16.5 3.4 17.1
mark tail m2 -0.3 [expr {$upper_y - 0.75}] 0.3 [expr {$upper_y - 0.45}]
mark mirror m2 [expr {$mirror_x - 0.15}] 6.0 [expr {$mirror_x + 0.15}] 6.6
mark sample_b m2 [expr {$edge - 0.7}] [expr {$sample_b_y - 0.15}] [expr {$edge - 0.3}] [expr {$sample_b_y + 0.15}]
mark rejoin_b m2 [expr {-$edge + 0.3}] [expr {$rejoin_b_y - 0.15}] [expr {-$edge + 0.7}] [expr {$rejoin_b_y + 0.15}]

box values 0 0 0 0
select top cell
puts "preamp bounding box [box values]"
file mkdir $root/build/gds
cd $root/build/gds
gds write preamp.gds
cd $root
quit -noprompt
