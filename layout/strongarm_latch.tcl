set root [pwd]

# placement in um, nmos row aligned at its top and pmos row at its bottom, five met2 tracks between
set pitch 1.3
set nmos_top 3.45
set track_gap 0.5
set pmos_bottom [expr {$nmos_top + 3.5}]
set half_width 8.5
set vss_rail {0.0 0.5}
set vdd_rail {9.5 10.0}
set well_top 10.1

proc track {row} {
    return [expr {$::nmos_top + 0.25 + $::track_gap * $row}]
}

proc column {index} {
    return [expr {$index * $::pitch}]
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# side is -1 for the left (P) half and 1 for the right (N) half, u the distance from the centre line
set side 1
proc half_box {layer u0 y0 u1 y1} {
    paint_box $layer [expr {$::side * $u0}] $y0 [expr {$::side * $u1}] $y1
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1_at {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2_at {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

# li pad over a gate link, up to met1 and onto a met2 track
proc gate_tap {x y} {
    paint_box locali [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
    square metal1 $x $y 0.32
    square viali $x $y 0.17
    via1_at $x $y
}

# kit generator centred on x y, with both gate contacts on li so that the cell is symmetric
proc device {name type w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set dx [expr {round($x * 200.0) - ($x1 - $x0) / 2}]
    set dy [expr {round($y * 200.0) - ($y1 - $y0) / 2}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}

load strongarm_latch
snap internal
box values 0 0 0 0

# columns from the centre out, each with its left and right nmos, then its pmos
set columns {
    1 {M1 M2 nfet_01v8_lvt 2 0.15} {M10 M11 pfet_01v8 0.5 0.15}
    2 {M3 M4 nfet_01v8_lvt 1 0.15} {M5 M6 pfet_01v8_lvt 1 0.35}
    3 {} {M8 M9 pfet_01v8 0.5 0.15}
    4 {M13 M15 nfet_01v8 0.42 0.15} {M12 M14 pfet_01v8_hvt 0.84 0.15}
    5 {M22 M18 nfet_01v8 1 0.15} {M20 M16 pfet_01v8_hvt 2 0.15}
    6 {M23 M19 nfet_01v8 1 0.15} {M21 M17 pfet_01v8_hvt 2 0.15}
}
foreach {index nmos pmos} $columns {
    set u [column $index]
    if {$nmos ne {}} {
        lassign $nmos left right type w l
        device $left sky130_fd_pr__$type $w $l -$u [expr {$nmos_top - $w / 2.0}]
        device $right sky130_fd_pr__$type $w $l $u [expr {$nmos_top - $w / 2.0}]
    }
    lassign $pmos left right type w l
    device $left sky130_fd_pr__$type $w $l -$u [expr {$pmos_bottom + $w / 2.0}]
    device $right sky130_fd_pr__$type $w $l $u [expr {$pmos_bottom + $w / 2.0}]
}

# tail device as two halves of W 1 sharing the tail diffusion on the centre line
device M7 sky130_fd_pr__nfet_01v8 1 0.15 -0.22 [expr {$nmos_top - 0.5}]
device M7b sky130_fd_pr__nfet_01v8 1 0.15 0.22 [expr {$nmos_top - 0.5}]
foreach edge [list $nmos_top [expr {$nmos_top - 1.0}]] sign {1 -1} {
    paint_box poly -0.385 [expr {$edge + $sign * 0.11}] 0.385 [expr {$edge + $sign * 0.44}]
    paint_box locali -0.385 [expr {$edge + $sign * 0.19}] 0.385 [expr {$edge + $sign * 0.36}]
}

# supply rails with their taps
lassign $vss_rail low high
paint_box metal1 -$half_width $low $half_width $high
paint_box psubdiff -8.3 0.08 8.3 0.42
paint_box psubdiffcont -8.18 0.165 8.18 0.335
paint_box locali -8.3 0.08 8.3 0.42
paint_box viali -8.1 0.165 8.1 0.335
lassign $vdd_rail low high
paint_box nwell -$half_width [expr {$pmos_bottom - 0.5}] $half_width $well_top
paint_box metal1 -$half_width $low $half_width $high
paint_box nsubdiff -8.3 9.58 8.3 9.92
paint_box nsubdiffcont -8.18 9.665 8.18 9.835
paint_box locali -8.3 9.58 8.3 9.92
paint_box viali -8.1 9.665 8.1 9.835
set vss_y [expr {[lindex $vss_rail 1] - 0.1}]
set vdd_y [expr {[lindex $vdd_rail 0] + 0.1}]

# tail strap on met2 from M1's source over the shared diffusion to M2's source
set tail_y [expr {$nmos_top - 0.5}]
set inner [expr {[column 1] - 0.22}]
paint_box metal2 -$inner [expr {$tail_y - 0.16}] $inner [expr {$tail_y + 0.16}]
foreach x [list -$inner 0 $inner] {
    via1_at $x $tail_y
}

# tail sources down to vss
foreach x {-0.44 0.44} {
    paint_box metal1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] [expr {$nmos_top - 0.9}]
}

# clk from M7's gates to track 1, dropped on met3 to the lower edge for the port
set clk_y [track 1]
paint_box locali -0.085 [expr {$nmos_top + 0.2}] 0.085 $clk_y
gate_tap 0 $clk_y
set clk_end [expr {[column 3] - 0.4 + 0.16}]
paint_box metal2 -$clk_end [expr {$clk_y - 0.1}] $clk_end [expr {$clk_y + 0.1}]
via2_at 0 $clk_y
paint_box metal3 -0.2 0 0.2 $clk_y

# one half, where own names its side of the differential nets
proc draw_half {own other} {
    global nmos_top pmos_bottom vss_y vdd_y half_width
    set own_f_row [expr {$own eq "p" ? 3 : 4}]
    set other_f_row [expr {$own eq "p" ? 4 : 3}]
    set other_out_row [expr {$own eq "p" ? 2 : 5}]
    set own_out_row [expr {$own eq "p" ? 5 : 2}]
    set s $::side
    set link_low [expr {$nmos_top + 0.2}]
    set link_high [expr {$pmos_bottom - 0.25}]

    # input gate from M1's lower contact to the lower edge on met2
    set u1 [column 1]
    set pad_y [expr {$nmos_top - 2.0 - 0.6}]
    half_box locali [expr {$u1 - 0.175}] $pad_y [expr {$u1 + 0.175}] [expr {$nmos_top - 2.2}]
    gate_tap [expr {$s * $u1}] $pad_y
    half_box metal2 [expr {$u1 - 0.1}] 0 [expr {$u1 + 0.1}] $pad_y

    # x node in the nmos row and up to the reset device
    half_box metal1 [expr {$u1 + 0.105}] [expr {$nmos_top - 0.75}] [expr {[column 2] - 0.105}] [expr {$nmos_top - 0.45}]
    half_box metal1 [expr {$u1 + 0.105}] [expr {$nmos_top - 0.1}] [expr {$u1 + 0.335}] [expr {$pmos_bottom + 0.1}]

    # reset of x and f by clk on track 1
    foreach index {1 3} {
        set u [column $index]
        half_box locali [expr {$u - 0.085}] [expr {[track 1] - 0.085}] [expr {$u + 0.085}] $link_high
        half_box locali [expr {$u - 0.4}] [expr {[track 1] - 0.085}] $u [expr {[track 1] + 0.085}]
        gate_tap [expr {$s * ($u - 0.4)}] [track 1]
    }

    # f node, with the reset drain in the pmos row and a track to the far half's cross gates
    set u2 [column 2]
    half_box metal1 [expr {$u2 + 0.105}] [expr {$nmos_top - 0.1}] [expr {$u2 + 0.335}] [expr {$pmos_bottom - 0.25}]
    half_box metal1 [expr {$u2 + 0.105}] [expr {$pmos_bottom - 0.35}] [expr {$u2 + 0.435}] [expr {$pmos_bottom + 0.1}]
    half_box metal1 [expr {$u2 + 0.205}] [expr {$pmos_bottom + 0.1}] [expr {[column 3] - 0.105}] [expr {$pmos_bottom + 0.4}]
    via1_at [expr {$s * ($u2 + 0.22)}] [track $own_f_row]
    set u4 [column 4]
    half_box metal2 [expr {$u4 - 0.4}] [expr {[track $own_f_row] - 0.1}] [expr {-($u2 - 0.4)}] [expr {[track $own_f_row] + 0.1}]

    # gate links of the cross pair, buffer, nor input and nor feedback, each tapped on its own track
    foreach index {2 4 5 6} row [list $other_f_row $own_f_row 1 $own_out_row] {
        set u [column $index]
        half_box locali [expr {$u - 0.085}] $link_low [expr {$u + 0.085}] $link_high
        half_box locali [expr {$u - 0.4}] [expr {[track $row] - 0.085}] $u [expr {[track $row] + 0.085}]
        gate_tap [expr {$s * ($u - 0.4)}] [track $row]
    }

    # buffer output to the nor input on track 1
    half_box metal1 [expr {$u4 + 0.105}] [expr {$nmos_top - 0.1}] [expr {$u4 + 0.335}] [expr {$pmos_bottom + 0.1}]
    via1_at [expr {$s * ($u4 + 0.22)}] [track 1]
    half_box metal2 [expr {$u4 + 0.22}] [expr {[track 1] - 0.1}] [expr {[column 5] - 0.4}] [expr {[track 1] + 0.1}]

    # nor output across to the far half's feedback gate and out at the side
    set u5 [column 5]
    set u6 [column 6]
    half_box metal1 [expr {$u5 + 0.105}] [expr {$nmos_top - 0.1}] [expr {$u5 + 0.335}] [expr {[track $other_out_row] + 0.16}]
    half_box metal1 [expr {$u6 + 0.105}] [expr {$nmos_top - 0.1}] [expr {$u6 + 0.335}] [expr {$pmos_bottom + 0.1}]
    via1_at [expr {$s * ($u5 + 0.22)}] [track $other_out_row]
    via1_at [expr {$s * ($u6 + 0.22)}] [track $other_out_row]
    half_box metal2 $half_width [expr {[track $other_out_row] - 0.1}] [expr {-($u6 - 0.4)}] [expr {[track $other_out_row] + 0.1}]

    # series node of the nor pull-up
    half_box metal1 [expr {$u5 + 0.105}] [expr {$pmos_bottom + 0.8}] [expr {$u6 - 0.105}] [expr {$pmos_bottom + 1.2}]

    # sources to the rails
    foreach index {4 5 6} {
        set u [expr {[column $index] - 0.22}]
        half_box metal1 [expr {$u - 0.115}] $vss_y [expr {$u + 0.115}] [expr {$nmos_top - 0.3}]
    }
    foreach {index offset} {1 -0.22 2 -0.32 3 0.22 4 -0.22 5 -0.22} {
        set u [expr {[column $index] + $offset}]
        half_box metal1 [expr {$u - 0.115}] [expr {$pmos_bottom + 0.3}] [expr {$u + 0.115}] $vdd_y
    }
}

set side -1
draw_half p n
set side 1
draw_half n p

# ports in the schematic's order
proc port_label {name layer x0 y0 x1 y1 number} {
    paint_box $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $number
}
set u1 [column 1]
set outn_y [track 2]
set outp_y [track 5]
port_label inp metal2 [expr {-$u1 - 0.1}] 0 [expr {-$u1 + 0.1}] 0.3 1
port_label inn metal2 [expr {$u1 - 0.1}] 0 [expr {$u1 + 0.1}] 0.3 2
port_label clk metal3 -0.2 0 0.2 0.4 3
port_label outp metal2 [expr {$half_width - 0.4}] [expr {$outp_y - 0.1}] $half_width [expr {$outp_y + 0.1}] 4
port_label outn metal2 -$half_width [expr {$outn_y - 0.1}] [expr {-$half_width + 0.4}] [expr {$outn_y + 0.1}] 5
port_label vdd metal1 -$half_width [lindex $vdd_rail 0] -7.5 [lindex $vdd_rail 1] 6
port_label vss metal1 -$half_width [lindex $vss_rail 0] -7.5 [lindex $vss_rail 1] 7

# internal nets, named for the benches' probes
proc net_label {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}
set x_y [expr {$nmos_top - 0.6}]
set x_u [expr {([column 1] + [column 2]) / 2.0}]
net_label xp metal1 -$x_u $x_y
net_label xn metal1 $x_u $x_y
net_label tail metal2 0.6 $tail_y
net_label fp metal2 -3.0 [track 3]
net_label fn metal2 3.0 [track 4]
set r_u [expr {([column 4] + [column 5]) / 2.0}]
net_label rp metal2 -$r_u [track 1]
net_label rn metal2 $r_u [track 1]
set u_u [expr {([column 5] + [column 6]) / 2.0}]
net_label un metal1 -$u_u [expr {$pmos_bottom + 1.0}]
net_label up metal1 $u_u [expr {$pmos_bottom + 1.0}]

box values 0 0 0 0
select top cell
puts "strongarm_latch bounding box [box values]"
file mkdir $root/build/gds
cd $root/build/gds
gds write strongarm_latch.gds
cd $root
quit -noprompt
