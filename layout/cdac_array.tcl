package require json

set root [pwd]
set arrangement [json::json2dict [exec cat $root/analysis/cdac_arrangement.json]]
set bridge_record [json::json2dict [exec cat $root/layout/cdac_bridges.json]]

# sizes
set unit_w [dict get $arrangement unit w_um]
set unit_l [dict get $arrangement unit l_um]
set bridges {}
foreach bridge [dict get $bridge_record bridges] {
    lappend bridges [list [dict get $bridge w_um] [dict get $bridge l_um]]
}
if {[llength $bridges] != 3 || [llength [dict get $arrangement sections]] != 4} {
    error "cdac_array.tcl draws the 4-2-2-2 arrangement with three bridges"
}
set low_bits {}
foreach section [lrange [dict get $arrangement sections] 1 end] {
    set entry {}
    foreach bit [dict get $section bits] {
        lappend entry [list [dict get $bit bit] [dict get $bit units]]
    }
    lappend low_bits $entry
}
set first_bits {}
foreach bit [dict get [lindex [dict get $arrangement sections] 0] bits] {
    lappend first_bits [dict get $bit bit] [dict get $bit units]
}
if {$first_bits ne {9 8 8 4 7 2 6 1}} {
    error "first section is not 8, 4, 2, 1 units"
}

# pitch rules in um
set gap_x 2.0
set gap_y 3.1
set bridge_gap 3.2
set tab_gap 4.0
set plate 0.2
set extension 0.6
set track_width 0.4
set track_pitch 0.7
set riser_pitch 1.0
set strap 1.6
# rows where P faces N sit further apart, since their edges couple across the gap
set row_gaps [list $gap_y $gap_y 5.0 $gap_y 5.0 $gap_y $gap_y]
set row_bottoms {0.0}
foreach gap $row_gaps {
    lappend row_bottoms [expr {[lindex $row_bottoms end] + $unit_l + $gap}]
}
proc row_y {row} {
    return [lindex $::row_bottoms $row]
}

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

set shapes {}
# cuts keep their exact size about a centre on the grid
proc rect {layer x0 y0 x1 y1} {
    if {$layer in {v1 v2 v3 v4}} {
        set half_x [expr {round(($x1 - $x0) * 100.0) / 200.0}]
        set half_y [expr {round(($y1 - $y0) * 100.0) / 200.0}]
        set cx [grid [expr {($x0 + $x1) / 2.0}]]
        set cy [grid [expr {($y0 + $y1) / 2.0}]]
        lassign [list [expr {$cx - $half_x}] [expr {$cy - $half_y}] [expr {$cx + $half_x}] [expr {$cy + $half_y}]] x0 y0 x1 y1
    }
    lappend ::shapes [list $layer [grid $x0] [grid $y0] [grid $x1] [grid $y1]]
}

# element list: kind x y w h top bottom row (x, y at the capm's lower left)
set elements {}
proc element {kind x y w h top bottom row {tab 0}} {
    lappend ::elements [dict create kind $kind x [grid $x] y [grid $y] w $w h $h \
        top $top bottom $bottom row $row tab $tab]
}

# low section row, drawn left to right and mirrored for the N side
proc low_row {side row mirror} {
    global unit_w unit_l bridges low_bits gap_x bridge_gap tab_gap strap total gap_y
    set y [row_y $row]
    set cy [expr {$y + $unit_l / 2.0}]
    set x [expr {$unit_w + $tab_gap}]
    set pieces {}
    set strap_start 1.7
    set node top_$side
    set placed {}
    foreach index {0 1 2} {
        lassign [lindex $bridges $index] bridge_w bridge_l
        set next ${side}_section[expr {$index + 1}]
        # the earlier node's strap ends over the tab, the later one starts over the bridge
        lappend pieces [list $node $strap_start [expr {$x - 0.7}]]
        lappend placed [list bridge $x $bridge_l $bridge_w $next $node]
        set strap_start [expr {$x + 0.9}]
        set node $next
        # grounded met3 between the bridge's plate and the next section's bit
        set guard [expr {$x + $bridge_l + 1.4}]
        lappend placed [list guard $guard 0.4 [expr {$unit_l + $gap_y}] {} vss]
        set x [expr {$x + $bridge_l + $bridge_gap}]
        foreach bit [lindex $low_bits $index] {
            lassign $bit number units
            for {set copy 0} {$copy < $units} {incr copy} {
                lappend placed [list unit $x $unit_w $unit_l $node "bot_${side}\[$number\]"]
                set x [expr {$x + $unit_w + $gap_x}]
            }
        }
        if {$index < 2} {
            set x [expr {$x - $gap_x + $tab_gap}]
        }
    }
    lappend placed [list unit $x $unit_w $unit_l $node vss]
    lappend pieces [list $node $strap_start [expr {$x + $unit_w}]]
    set end [expr {$x + $unit_w + $gap_x}]
    if {![info exists total]} {
        set total [expr {$end + $unit_w}]
    }
    foreach item $placed {
        lassign $item kind x0 w h top_net bottom_net
        set tab [expr {$kind eq "bridge" ? -1 : 0}]
        if {$mirror} {
            set x0 [expr {$total - $x0 - $w}]
            set tab [expr {-$tab}]
        }
        if {$kind eq "guard"} {
            lappend ::guards [list $x0 [expr {$y - $gap_y / 2.0}] [expr {$x0 + $w}] [expr {$y + $unit_l + $gap_y / 2.0}]]
        } else {
            element $kind $x0 $y $w $h $top_net $bottom_net $row $tab
        }
    }
    foreach item $pieces {
        lassign $item net x0 x1
        if {$mirror} {
            lassign [list [expr {$total - $x1}] [expr {$total - $x0}]] x0 x1
        }
        rect m5 $x0 [expr {$cy - $strap / 2.0}] $x1 [expr {$cy + $strap / 2.0}]
        lappend ::straps [list $net $x0 $x1 $cy]
    }
}

set straps {}
set guards {}
set rows 8
low_row p 6 0
low_row n 1 1
set right [expr {$total - $unit_w}]
set top_y [row_y [expr {$rows - 1}]]

# first section, P rows 5 and 2 and N rows 4 and 3 point-symmetric about the centre
set positions 14
set pitch [expr {($right - $gap_x - $unit_w - $gap_x - $unit_w) / ($positions - 1.0)}]
set first_rows {
    5 p {9 8 9 7 6 9 8 9}
    2 p {9 8 9 - 7 9 8 9}
    4 n {9 8 9 6 7 9 8 9}
    3 n {9 8 9 7 - 9 8 9}
}
foreach {row side pattern} $first_rows {
    set y [row_y $row]
    for {set index 0} {$index < $positions} {incr index} {
        set x [expr {$unit_w + $gap_x + $index * $pitch}]
        set column [expr {$index - 3}]
        if {$column < 0 || $column > 7 || [lindex $pattern $column] eq "-"} {
            element dummy $x $y $unit_w $unit_l vss vss $row
        } else {
            # a unit with a dummy on its right turns its plate's via side to the left, so that
            # every unit's bottom plate faces a unit of the same top plate across a gap
            set next [expr {$column + 1}]
            set turned [expr {$next > 7 || [lindex $pattern $next] eq "-" ? -1 : 0}]
            element unit $x $y $unit_w $unit_l top_$side "bot_${side}\[[lindex $pattern $column]\]" $row $turned
        }
    }
    set cy [expr {$y + $unit_l / 2.0}]
    set first [expr {$unit_w + $gap_x + 3 * $pitch}]
    set last [expr {$unit_w + $gap_x + 10 * $pitch + $unit_w}]
    if {$side eq "p"} {
        rect m5 1.7 [expr {$cy - $strap / 2.0}] $last [expr {$cy + $strap / 2.0}]
    } else {
        rect m5 $first [expr {$cy - $strap / 2.0}] [expr {$right + 3.3}] [expr {$cy + $strap / 2.0}]
    }
}

# top plate links over the dummy columns
set link_p_low [expr {[row_y 2] + $unit_l / 2.0 - $strap / 2.0}]
set link_p_high [expr {[row_y 6] + $unit_l / 2.0 + $strap / 2.0}]
set link_n_low [expr {[row_y 1] + $unit_l / 2.0 - $strap / 2.0}]
set link_n_high [expr {[row_y 4] + $unit_l / 2.0 + $strap / 2.0}]
rect m5 1.7 $link_p_low 3.3 $link_p_high
rect m5 [expr {$right + 1.7}] $link_n_low [expr {$right + 3.3}] $link_n_high

# dummy ring on one continuous met3 loop
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    element ring 0 $y $unit_w $unit_l vss vss $row
    element ring $right $y $unit_w $unit_l vss vss $row
}
foreach row [list 0 [expr {$rows - 1}]] {
    set y [row_y $row]
    for {set index 0} {$index < $positions} {incr index} {
        element ring [expr {$unit_w + $gap_x + $index * $pitch}] $y $unit_w $unit_l vss vss $row
    }
    rect m3 -$plate [expr {$y - $plate}] [expr {$right + $unit_w + $plate}] [expr {$y + $unit_l + $plate}]
}
foreach x [list 0 $right] {
    rect m3 [expr {$x - $plate}] -$plate [expr {$x + $unit_w + $plate}] [expr {$top_y + $unit_l + $plate}]
}

# grounded met3 along every row gap, 1.34 um clear of the capm on both sides
for {set row 0} {$row < $rows - 1} {incr row} {
    set y [expr {[row_y $row] + $unit_l}]
    rect m3 -$plate [expr {$y + 1.34}] [expr {$right + $unit_w + $plate}] [expr {[row_y [expr {$row + 1}]] - 1.34}]
}
# grounded met4 down the middle of the gaps where P rows face N rows, 2.1 um from the plates;
# without it the two top plates couple by about 1.2 fF across these gaps
foreach row {2 4} {
    set middle [expr {([row_y $row] + $unit_l + [row_y [expr {$row + 1}]]) / 2.0}]
    rect m4 0 [expr {$middle - 0.5}] $right [expr {$middle + 0.5}]
    for {set x 2.0} {$x < $right} {set x [expr {$x + 10.0}]} {
        rect v3 [expr {$x - 0.16}] [expr {$middle - 0.16}] [expr {$x + 0.16}] [expr {$middle + 0.16}]
    }
}
foreach guard $guards {
    rect m3 {*}$guard
}

# bottom-plate tracks on met1 under each row, one a net, out to risers on met2
set ports [list top_p top_n]
foreach side {p n} {
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend ports "bot_${side}\[$bit\]"
    }
}
lappend ports vss
set riser_base [expr {$right + $unit_w + $plate + 1.2}]
set riser_x {}
set index 0
foreach net [lrange $ports 2 end] {
    dict set riser_x $net [expr {$riser_base + $index * $riser_pitch}]
    incr index
}

# the low rows keep no track under them: theirs run under the next ring row
set track_row {1 0 2 2 3 3 4 4 5 5 6 7}
set tracks {}
foreach {row carrier} $track_row {
    set y [row_y $carrier]
    set nets {}
    foreach item $elements {
        if {[dict get $item row] == $row && [dict get $item kind] in {unit dummy}} {
            set net [dict get $item bottom]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    # vss takes the slot nearest the gap below, away from the other rows' plates
    set nets [lsort -command {apply {{a b} {expr {[lsearch $::ports $a] - [lsearch $::ports $b]}}}} \
        [lsearch -all -inline -not -exact $nets vss]]
    set nets [linsert $nets 0 vss]
    set slot 0
    foreach net $nets {
        dict set tracks $row $net [expr {$y + 0.4 + $slot * $track_pitch}]
        dict set carried $carrier $net [expr {$y + 0.4 + $slot * $track_pitch}]
        incr slot
    }
    if {$slot > 7} {
        error "row $row needs $slot tracks"
    }
}

proc stub {x via_y track_y} {
    rect v2 [expr {$x - 0.14}] [expr {$via_y - 0.14}] [expr {$x + 0.14}] [expr {$via_y + 0.14}]
    set low [expr {min($via_y, $track_y) - 0.2}]
    set high [expr {max($via_y, $track_y) + 0.2}]
    rect m2 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    rect v1 [expr {$x - 0.13}] [expr {$track_y - 0.13}] [expr {$x + 0.13}] [expr {$track_y + 0.13}]
}

set reach {}
foreach item $elements {
    dict with item {
        set cx [expr {$x + $w / 2.0}]
        set cy [expr {$y + $h / 2.0}]
        rect capm $x $y [expr {$x + $w}] [expr {$y + $h}]
        # a grounded top plate keeps its met4 to a band at the lower edge, out from under
        # the straps, which would otherwise couple to it over its whole width
        if {$top eq "vss"} {
            rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + 0.7}]
            rect m4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + $w - 0.1}] [expr {$y + 0.8}]
        } else {
            rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $h - 0.2}]
            rect m4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + $w - 0.1}] [expr {$y + $h - 0.1}]
            rect v4 [expr {$cx - 0.59}] [expr {$cy - 0.59}] [expr {$cx + 0.59}] [expr {$cy + 0.59}]
        }
        switch $kind {
            unit - dummy {
                set track_y [dict get $tracks $row $bottom]
                if {$row in {1 6}} {
                    # low rows: the plate grows towards the ring row, whose tracks it reaches
                    # through a met2 stub
                    if {$row == 6} {
                        rect m3 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $w + $plate}] [expr {$y + $h + $extension}]
                        set via_y [expr {$y + $h + 0.26}]
                    } else {
                        rect m3 [expr {$x - $plate}] [expr {$y - $extension}] [expr {$x + $w + $plate}] [expr {$y + $h + $plate}]
                        set via_y [expr {$y - 0.26}]
                    }
                    stub $cx $via_y $track_y
                    set via_x $cx
                } else {
                    # first-section rows: the plate grows to the right, towards a unit on the
                    # same top plate, and drops straight onto its track
                    if {$tab < 0} {
                        rect m3 [expr {$x - $extension}] [expr {$y - $plate}] [expr {$x + $w + $plate}] [expr {$y + $h + $plate}]
                        set via_x [expr {$x - 0.26}]
                    } else {
                        rect m3 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $w + $extension}] [expr {$y + $h + $plate}]
                        set via_x [expr {$x + $w + 0.26}]
                    }
                    rect v2 [expr {$via_x - 0.14}] [expr {$track_y - 0.14}] [expr {$via_x + 0.14}] [expr {$track_y + 0.14}]
                    rect m2 [expr {$via_x - 0.2}] [expr {$track_y - 0.2}] [expr {$via_x + 0.2}] [expr {$track_y + 0.2}]
                    rect v1 [expr {$via_x - 0.13}] [expr {$track_y - 0.13}] [expr {$via_x + 0.13}] [expr {$track_y + 0.13}]
                }
                if {$kind eq "dummy"} {
                    # the dummy's top plate is strapped down to its met3 beside the via
                    rect m4 [expr {$x + $w - 0.2}] [expr {$y + 0.1}] [expr {$x + $w + 0.55}] [expr {$y + 1.5}]
                    rect v3 [expr {$x + $w + 0.12}] [expr {$y + 0.94}] [expr {$x + $w + 0.44}] [expr {$y + 1.26}]
                }
                set key "[expr {$row == 6 ? 7 : $row == 1 ? 0 : $row}] $bottom"
                if {![dict exists $reach $key] || $via_x < [dict get $reach $key]} {
                    dict set reach $key $via_x
                }
            }
            bridge {
                # met3 plate of the earlier node, with a tab that climbs to its strap
                if {$tab < 0} {
                    set x0 [expr {$x - 2.6}]
                    set x1 [expr {$x + $w + $plate}]
                    set via [expr {$x - 2.5}]
                    set cut [expr {$x - 2.0}]
                    set island [list [expr {$x - 2.55}] [expr {$x - 0.77}]]
                } else {
                    set x0 [expr {$x - $plate}]
                    set x1 [expr {$x + $w + 2.6}]
                    set via [expr {$x + $w + 2.18}]
                    set cut [expr {$x + $w + 0.82}]
                    set island [list [expr {$x + $w + 0.77}] [expr {$x + $w + 2.55}]]
                }
                rect m3 $x0 [expr {$y - $plate}] $x1 [expr {$y + $h + $plate}]
                rect v3 $via [expr {$cy - 0.16}] [expr {$via + 0.32}] [expr {$cy + 0.16}]
                rect m4 [lindex $island 0] [expr {$cy - 0.8}] [lindex $island 1] [expr {$cy + 0.8}]
                rect v4 $cut [expr {$cy - 0.59}] [expr {$cut + 1.18}] [expr {$cy + 0.59}]
            }
            ring {
                # ring top plate down to the ring's met3, beside the unit or below it
                if {$row in [list 0 [expr {$rows - 1}]]} {
                    rect m4 [expr {$x + $w - 0.2}] [expr {$y + 0.1}] [expr {$x + $w + 0.55}] [expr {$y + 1.5}]
                    rect v3 [expr {$x + $w + 0.12}] [expr {$y + 0.94}] [expr {$x + $w + 0.44}] [expr {$y + 1.26}]
                } else {
                    rect m4 [expr {$x + 0.3}] [expr {$y - 0.55}] [expr {$x + 1.1}] [expr {$y + 0.2}]
                    rect v3 [expr {$x + 0.54}] [expr {$y - 0.44}] [expr {$x + 0.86}] [expr {$y - 0.12}]
                }
                if {$x == [grid $right] && $row in {2 3 4 5}} {
                    stub $cx [expr {$y - 0.26}] [dict get $tracks $row vss]
                }
            }
        }
    }
}

# grounded met2 over the tracks in the gaps of the first-section rows, tied to the vss track;
# it stands between the tracks and the straps but faces the top plates only from below
foreach row {2 3 4 5} {
    set placed {}
    foreach item $elements {
        if {[dict get $item row] == $row && [dict get $item kind] in {unit dummy ring}} {
            lappend placed [list [dict get $item x] [dict get $item kind] [dict get $item tab]]
        }
    }
    set placed [lsort -real -index 0 $placed]
    set y [row_y $row]
    set vss_y [dict get $tracks $row vss]
    set low [expr {$y + 0.1}]
    set high [expr {[tcl::mathfunc::max {*}[dict values [dict get $tracks $row]]] + 0.3}]
    foreach before [lrange $placed 0 end-1] after [lrange $placed 1 end] {
        lassign $before left_x left_kind left_tab
        lassign $after right_x right_kind right_tab
        if {$left_x + $unit_w < [dict get $reach "$row vss"]} {
            continue
        }
        set x0 [expr {$left_x + $unit_w + ($left_kind eq "ring" || $left_tab < 0 ? 0.0 : 0.6)}]
        set x1 [expr {$right_x - ($right_kind ne "ring" && $right_tab < 0 ? 0.6 : 0.0)}]
        rect m2 $x0 $low $x1 $high
        set middle [expr {($x0 + $x1) / 2.0}]
        rect v1 [expr {$middle - 0.13}] [expr {$vss_y - 0.13}] [expr {$middle + 0.13}] [expr {$vss_y + 0.13}]
    }
}

foreach row [dict keys $carried] {
    foreach net [dict keys [dict get $carried $row]] {
        set track_y [dict get $carried $row $net]
        set rx [dict get $riser_x $net]
        set start $right
        if {[dict exists $reach "$row $net"]} {
            set start [dict get $reach "$row $net"]
        }
        rect m1 [expr {$start - 0.3}] [expr {$track_y - $track_width / 2.0}] [expr {$rx + 0.3}] [expr {$track_y + $track_width / 2.0}]
        rect v1 [expr {$rx - 0.13}] [expr {$track_y - 0.13}] [expr {$rx + 0.13}] [expr {$track_y + 0.13}]
        dict lappend riser_rows $net $track_y
    }
}
set label_y [expr {$top_y + $unit_l + 1.0}]
foreach net [dict keys $riser_x] {
    set rx [dict get $riser_x $net]
    set low [tcl::mathfunc::min {*}[dict get $riser_rows $net]]
    rect m2 [expr {$rx - 0.2}] [expr {$low - 0.3}] [expr {$rx + 0.2}] $label_y
}

# grounded met3 over the risers, joined to the ring, keeps them off the top_n link beside
set riser_end [expr {$riser_base + ([llength $ports] - 3) * $riser_pitch + 1.0}]
rect m3 [expr {$right + $unit_w}] -$plate $riser_end [expr {$top_y + $unit_l + $plate}]

# paint
load cdac_array
snap internal
box values 0 0 0 0
proc paint_shape {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
foreach layer {m1 m2 m3 capm v1 v2 m4 mimcc v3 v4 m5} {
    foreach shape $shapes {
        if {[lindex $shape 0] eq $layer} {
            paint_shape {*}$shape
        }
    }
}

# ports in the schematic's order
set number 0
foreach net $ports {
    incr number
    if {$net eq "top_p"} {
        box values 1.7um [grid $link_p_low]um 3.3um [grid [expr {$link_p_low + $strap}]]um
        label $net c m5
    } elseif {$net eq "top_n"} {
        box values [grid [expr {$right + 1.7}]]um [grid $link_n_low]um [grid [expr {$right + 3.3}]]um [grid [expr {$link_n_low + $strap}]]um
        label $net c m5
    } else {
        set rx [dict get $riser_x $net]
        box values [grid [expr {$rx - 0.2}]]um [grid [expr {$label_y - 0.4}]]um [grid [expr {$rx + 0.2}]]um [grid $label_y]um
        label $net c m2
    }
    port make $number
}

# section nodes are labelled so that the extraction names them
foreach item $straps {
    lassign $item net x0 x1 cy
    if {[string match *_section* $net]} {
        box values [grid $x0]um [grid [expr {$cy - $strap / 2.0}]]um [grid $x1]um [grid [expr {$cy + $strap / 2.0}]]um
        label $net c m5
    }
}

# print the placement for the record, then write the GDS
foreach item $elements {
    if {[dict get $item kind] in {unit bridge}} {
        puts "placed [dict get $item kind] [dict get $item top] [dict get $item bottom] at [dict get $item x] [dict get $item y]"
    }
}
box values 0 0 0 0
select top cell
puts "cdac_array bounding box [box values]"
file mkdir $root/build/gds
cd $root/build/gds
gds write cdac_array.gds
cd $root
quit -noprompt
