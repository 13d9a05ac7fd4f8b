# tamps_var: varactor array of the tapered line, drawn with the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tamps_var.tcl

# fingers per bank (VSS, VSL, VSM, VSH) and the width in um of each bypass half (VSL, VSM, VSH)
# Every bypass is two cmims of height cmim_l, one above and one below the fingers, with the area of the
# square it replaced (8x its group's C at code 31).
set banks {
    {5  5  5  5   3.00  3.00  3.00}
    {11 11 11 11  6.63  6.63  6.63}
    {13 13 14 14  8.13  8.52  8.52}
    {16 16 16 17  9.71  9.71 10.18}
    {20 20 20 20 12.00 12.00 12.00}
    {21 22 22 22 13.50 13.50 13.50}
    {21 22 22 22 13.50 13.50 13.50}
    {20 20 20 20 12.00 12.00 12.00}
    {16 16 16 17  9.71  9.71 10.18}
    {13 13 14 14  8.13  8.52  8.52}
    {11 11 11 11  6.63  6.63  6.63}
    {5  5  5  5   3.00  3.00  3.00}
}
set cmim_l 26.1

# Strip height, set by the cmims: the taller they are, the narrower the banks, and the middle banks
# must come near the inductors' pitch of about 38 um. The four finger rows sit about its middle, two
# below and two above the collectors.
set height 60.0
set mid [expr {$height / 2.0}]
set rows [list [expr {$mid - 6.0}] [expr {$mid - 3.0}] [expr {$mid + 3.0}] [expr {$mid + 6.0}]]
# rows filled first, so that a short column keeps its fingers next to the collectors
set fill_order {2 1 3 0}
set column_pitch 1.2

# raised-group collectors on Metal4 between the rows, and the openings in the plane over them that
# lead to each group's cmim column
set collector [dict create sl [expr {$mid - 1.45}] sm $mid sh [expr {$mid + 1.45}]]
set opening [dict create sl [expr {$mid - 1.3}] sm $mid sh [expr {$mid + 1.3}]]

# supply buses on Metal4 along the bottom edge, under the plane
set buses [dict create VCTL 0.5 VSL 1.4 VSM 2.3 VSH 3.2]

# devices
proc makecell {generator params} {
    set cell [magic::gencell_makecell sg13g2::$generator \
        {*}[dict merge [sg13g2::${generator}_defaults] $params]]
    load $cell
    select top cell
    set bbox [box values]
    return [list $cell $bbox]
}
# unit finger as in the schematic, the best ratio against Q at 24 GHz among single fingers
set finger [makecell sg13_lv_nmos {w 2 l 0.19 nf 1 m 1 topc 1 botc 1 guard 0}]
# the same finger contacted at one end, for the small banks' rows below and above a shared strap
set finger_top [makecell sg13_lv_nmos {w 2 l 0.19 nf 1 m 1 topc 1 botc 0 guard 0}]
set finger_bottom [makecell sg13_lv_nmos {w 2 l 0.19 nf 1 m 1 topc 0 botc 1 guard 0}]
# R_b, 24 kohm: loss under 0.1 dB and its RC out of the settling budget
set rbias [makecell rppd {w 0.5 l 47 guard 0 bar 0}]
# level resistor, 5 kohm: keeps the RF current on the local bypass
set rlevel [makecell rppd {w 0.5 l 9.5 guard 0 bar 0}]
array set mim {}
foreach bank $banks {
    foreach width [lrange $bank 4 6] {
        if {![info exists mim($width)]} {
            set mim($width) [makecell cap_cmim [list w $width l $cmim_l]]
        }
    }
}

load tamps_var -silent
box values 0 0 0 0

# bank-local u to global x; the right half of the line is mirrored
set x0 0
set sense 1
proc gx {u} { global x0 sense; return [expr {$x0 + $sense * $u}] }
proc rect {layer u0 y0 u1 y1} {
    set xa [gx $u0]; set xb [gx $u1]
    box values [expr {min($xa, $xb)}] [expr {min($y0, $y1)}] [expr {max($xa, $xb)}] [expr {max($y0, $y1)}]
    paint $layer
}
proc hole {layer u0 y0 u1 y1} {
    set xa [gx $u0]; set xb [gx $u1]
    box values [expr {min($xa, $xb)}] [expr {min($y0, $y1)}] [expr {max($xa, $xb)}] [expr {max($y0, $y1)}]
    erase $layer
}

# generated cell centred at bank-local (u, y)
proc place {device u y} {
    lassign $device cell bbox
    lassign $bbox bx0 by0 bx1 by1
    set x [expr {[gx $u] + $bx0}]
    box values $x [expr {$y + $by0}] $x [expr {$y + $by0}]
    getcell $cell
}

proc label_on {name layer u0 y0 u1 y1 {port 0}} {
    set xa [gx $u0]; set xb [gx $u1]
    box values [expr {min($xa, $xb)}] $y0 [expr {max($xa, $xb)}] $y1
    label $name c $layer
    if {$port} { port make }
}

# vertical rppd centred at (u, y); returns the y of its two end pads, each with a Metal3 landing
proc resistor {device u y} {
    set half [lindex $device 1 3]
    place $device $u $y
    set ends {}
    foreach end {-1 1} {
        set pad [expr {$y + $end * $half}]
        rect m2 [expr {$u - 0.25}] $pad [expr {$u + 0.25}] [expr {$pad - $end * 0.48}]
        rect via2 [expr {$u - 0.15}] [expr {$pad - $end * 0.09}] [expr {$u + 0.15}] [expr {$pad - $end * 0.39}]
        rect m3 [expr {$u - 0.3}] [expr {$pad - $end * 0.02}] [expr {$u + 0.3}] [expr {$pad - $end * 0.46}]
        lappend ends [expr {$pad - $end * 0.24}]
    }
    return $ends
}

# Bank widths: the finger columns sit either side of the spine, and the cmim columns leave a lane over
# the spine for the line's via stack (VSL cmim left of it, VSM and VSH right of it).
set spine_half 1.5
set first_column 3.6
set lane_half 2.6
proc columns_of {bank {depth 4}} {
    set sequence {}
    set left [dict create vss [lindex $bank 0] sl [lindex $bank 1] sm [lindex $bank 2] sh [lindex $bank 3]]
    dict for {group count} $left { dict set left $group [expr {($count + $depth - 1) / $depth}] }
    set k 0
    while {[tcl::mathop::+ {*}[dict values $left]] > 0} {
        set group [lindex {vss sl sm sh} [expr {$k % 4}]]
        if {[dict get $left $group] > 0} {
            lappend sequence $group
            dict incr left $group -1
        }
        incr k
    }
    return $sequence
}
proc finger_half {bank} {
    global first_column column_pitch
    set side [expr {([llength [columns_of $bank]] + 1) / 2}]
    return [expr {$first_column + ($side - 1) * $column_pitch + 0.9}]
}
proc bank_spine {bank} {
    global lane_half
    return [expr {ceil(10.0 * max([finger_half $bank] + 1.0, 0.7 + [lindex $bank 4] + $lane_half)) / 10.0}]
}
proc bank_width {bank} {
    global lane_half
    set spine [bank_spine $bank]
    set mims [expr {$spine + $lane_half + [lindex $bank 5] + 1.4 + [lindex $bank 6] + 0.7}]
    return [expr {ceil(10.0 * max($mims, $spine + [finger_half $bank] + 3.5)) / 10.0}]
}

# The end banks (N0, N11) weigh their fixed wiring most, so they are drawn apart. Their fingers sit in
# two rows above the collectors, both rows contacted on one shared strap, and the columns run from the
# level resistors to a lane at the strip's end. There one via stack drops the bar onto the strap, and
# R_b lies under the bar and rises into it at its upper end. The bar runs only from the stack to the top
# edge, where the inductor's route lands; the DC block's route meets the bar's lower end at the lane.
set end_column 5.0
set end_rows [list [expr {$mid + 6.0}] [expr {$mid + 9.5}]]
proc end_cmims {bank} {
    return [expr {0.7 + [lindex $bank 4] + 1.4 + [lindex $bank 5] + 1.4 + [lindex $bank 6]}]
}
proc end_last {bank} {
    global end_column column_pitch
    return [expr {$end_column + ([llength [columns_of $bank 2]] - 1) * $column_pitch + 0.9}]
}
proc end_lane {bank} {
    return [expr {ceil(10.0 * max([end_last $bank] + 1.4, [end_cmims $bank] + 3.0)) / 10.0}]
}
proc is_end {j} { return [expr {$j == 0 || $j == 11}] }
proc width_of {j} {
    global banks
    set bank [lindex $banks $j]
    if {[is_end $j]} { return [expr {[end_lane $bank] + 1.7}] }
    return [bank_width $bank]
}

set length 0
for {set j 0} {$j < 12} {incr j} { set length [expr {$length + [width_of $j]}] }

# VSS plane on Metal5 over the whole strip; it is also every cmim's bottom plate
set sense 1
set x0 0
rect m5 0 0 $length $height

set xleft 0
set pin_banks {}
for {set j 0} {$j < 12} {incr j} {
    set bank [lindex $banks $j]
    lassign $bank nvss nvsl nvsm nvsh
    set width [width_of $j]
    set end [is_end $j]
    # Each bank's spine sits toward the N5/N6 pair, so that the pins of the middle banks come close
    # to the inductors' pitch; the right half of the line mirrors the left one.
    if {$j < 6} {
        set sense -1
        set x0 [expr {$xleft + $width}]
    } else {
        set sense 1
        set x0 $xleft
    }

    # finger columns, groups interleaved column by column; either side of the spine, or on the end
    # banks in one run up to the lane
    set places {}
    if {$end} {
        set sequence [columns_of $bank 2]
        set centre [end_lane $bank]
        set bank_rows $end_rows
        set order {0 1}
    } else {
        set sequence [columns_of $bank]
        set centre [bank_spine $bank]
        set bank_rows $rows
        set order $fill_order
    }
    set nleft [expr {([llength $sequence] + 1) / 2}]
    for {set c 0} {$c < [llength $sequence]} {incr c} {
        if {$end} {
            lappend places [expr {$end_column + $c * $column_pitch}]
        } elseif {$c < $nleft} {
            lappend places [expr {$centre - $first_column - ($nleft - 1 - $c) * $column_pitch}]
        } else {
            lappend places [expr {$centre + $first_column + ($c - $nleft) * $column_pitch}]
        }
    }
    set left [dict create vss $nvss sl $nvsl sm $nvsm sh $nvsh]
    set small [expr {$nvss + $nvsl + $nvsm + $nvsh < 50}]
    # The one-end fingers are generated centred on their own outline, 0.095 um off the device.
    if {$small} {
        set row_cells [list $finger_top $finger_bottom $finger_top $finger_bottom]
        set row_shift {0.095 -0.095 0.095 -0.095}
    } else {
        set row_cells [list $finger $finger $finger $finger]
        set row_shift {0 0 0 0}
    }
    set y_low [expr {$end ? [dict get $collector sl] - 0.6 : [lindex $bank_rows 0] - 0.8}]
    set y_high [expr {[lindex $bank_rows end] + 0.8}]
    set ties [list [expr {[lindex $bank_rows 0] - 2.6}] [expr {[lindex $bank_rows end] + 2.6}]]
    foreach group $sequence u $places {
        set count [expr {min([llength $bank_rows], [dict get $left $group])}]
        dict incr left $group -$count
        foreach r [lrange $order 0 [expr {$count - 1}]] {
            set y [lindex $bank_rows $r]
            place [lindex $row_cells $r] $u [expr {$y + [lindex $row_shift $r]}]
            foreach side {-0.285 0.285} {
                rect via2 [expr {$u + $side - 0.15}] [expr {$y - 0.7}] [expr {$u + $side + 0.15}] [expr {$y + 0.7}]
            }
        }

        # Metal3 column, narrowed where it crosses the gate straps to keep the line node's capacitance down
        foreach y $bank_rows {
            rect m3 [expr {$u - 0.4}] [expr {$y - 0.9}] [expr {$u + 0.4}] [expr {$y + 0.9}]
        }
        if {$group eq "vss"} {
            rect m3 [expr {$u - 0.2}] [expr {[lindex $ties 0] - 0.3}] [expr {$u + 0.2}] [expr {[lindex $ties 1] + 0.3}]
            foreach y $bank_rows {
                rect via3 [expr {$u - 0.2}] [expr {$y - 0.5}] [expr {$u + 0.2}] [expr {$y + 0.5}]
            }
            # substrate tie contacts up to the column
            foreach y $ties {
                rect m2 [expr {$u - 0.3}] [expr {$y - 0.3}] [expr {$u + 0.3}] [expr {$y + 0.3}]
                rect via1 [expr {$u - 0.2}] [expr {$y - 0.2}] [expr {$u + 0.2}] [expr {$y + 0.2}]
                rect via2 [expr {$u - 0.2}] [expr {$y - 0.2}] [expr {$u + 0.2}] [expr {$y + 0.2}]
            }
        } else {
            rect m3 [expr {$u - 0.2}] $y_low [expr {$u + 0.2}] $y_high
            set yc [dict get $collector $group]
            # the outer collectors' pads run on into the nearest row's pad, leaving no notch
            set reach [dict get {sl {0.65 0.6} sm {0.6 0.6} sh {0.6 0.65}} $group]
            rect m3 [expr {$u - 0.4}] [expr {$yc - [lindex $reach 0]}] [expr {$u + 0.4}] [expr {$yc + [lindex $reach 1]}]
            rect via3 [expr {$u - 0.35}] [expr {$yc - 0.5}] [expr {$u + 0.35}] [expr {$yc + 0.5}]
        }
    }
    set u_first [expr {[lindex $places 0] - 0.9}]
    set u_last [expr {[lindex $places end] + 0.9}]
    if {$end} {
        set spans [list [list $u_first $u_last]]
    } else {
        set spans [list [list $u_first [expr {$centre - $first_column + 0.9}]] \
                        [list [expr {$centre + $first_column - 0.9}] $u_last]]
    }

    # gate straps on Metal2 only, above and below every row, both ends of each gate; a strap between two
    # rows serves both. They overlap only the outer part of each gate pad, to keep them off the
    # source/drain strips' ends.
    set r0 [lindex $rows 0]; set r1 [lindex $rows 1]; set r2 [lindex $rows 2]; set r3 [lindex $rows 3]
    set shared [list [expr {$r0 + 1.25}] [expr {$r1 - 1.25}] [expr {$r2 + 1.25}] [expr {$r3 - 1.25}]]
    set outer [list [expr {$r0 - 2.05}] [expr {$r0 - 1.25}] [expr {$r1 + 1.25}] [expr {$r1 + 2.05}] \
                    [expr {$r2 - 2.05}] [expr {$r2 - 1.25}] [expr {$r3 + 1.25}] [expr {$r3 + 2.05}]]
    # The small banks keep only the straps shared by two rows, so each of their gates is contacted at one
    # end. A strap costs the node about 5 fF, which on these banks weighs more on the C ratio than the
    # gate resistance does on their Q.
    if {$end} {
        lassign $end_rows ra rb
        set straps [list [expr {$ra + 1.25}] [expr {$rb - 1.25}]]
    } elseif {$small} {
        set straps $shared
    } else {
        set straps [concat $shared $outer]
    }
    set strap_end [expr {$end ? $centre : $u_last}]
    foreach {a b} $straps {
        rect m2 $u_first $a $strap_end $b
    }

    # line node spine on Metal2 and Metal3 over the rows, for the bank's own current
    set s0 [expr {$centre - $spine_half}]
    set s1 [expr {$centre + $spine_half}]
    # The small banks take one stack and a spine from their lower strap to R_b's lead, because their
    # wiring dilutes their C ratio most.
    if {$end} {
        set stacks [list [expr {([lindex $end_rows 0] + [lindex $end_rows 1]) / 2.0}]]
    } elseif {$small} {
        set stacks [list [expr {$mid + 4.3}]]
        set spine_low [expr {$mid - 5.0}]
        set spine_high [expr {$mid + 7.9}]
    } else {
        set stacks [list [expr {$mid - 9.9}] [expr {$mid - 4.3}] [expr {$mid + 4.3}] [expr {$mid + 9.9}]]
        set spine_low [expr {$mid - 12.0}]
        set spine_high [expr {$mid + 12.0}]
    }
    if {$end} {
        set stack_half 3.0
        set bar_half 1.0
        set bar_low [expr {[lindex $stacks 0] - $stack_half - 0.15}]
        foreach y $stacks {
            rect m2 [expr {$centre - 0.8}] [expr {$y - $stack_half}] [expr {$centre + 0.8}] [expr {$y + $stack_half}]
            rect via2 [expr {$centre - 0.8}] [expr {$y - $stack_half}] [expr {$centre + 0.8}] [expr {$y + $stack_half}]
        }
    } else {
        set bar_low 0
        set stack_half 1.8
        set bar_half $spine_half
        rect m2 $s0 $spine_low $s1 $spine_high
        rect m3 $s0 $spine_low $s1 $spine_high
        rect via2 [expr {$s0 + 0.2}] [expr {$spine_low + 0.2}] [expr {$s1 - 0.2}] [expr {$spine_high - 0.2}]
    }

    # The line current passes from one long edge to the other, so it gets a TopMetal2 bar of its own,
    # with the pins at its ends. Via stacks in the lane drop from it to the spine: Magic gives each
    # Via3 or Via4 cut 9 ohm, so every level carries 30 cuts or more.
    set b0 [expr {$centre - $bar_half}]
    set b1 [expr {$centre + $bar_half}]
    rect m7 $b0 $bar_low $b1 $height
    foreach edge [list $bar_low [expr {$height - 2.0}]] {
        label_on N$j m7 $b0 $edge $b1 [expr {$edge + 2.0}] 1
    }
    # The plane is opened over the lane between the cmim columns, clear of both edges, so that the bar,
    # the stacks and the spine do not face it. On the end banks it is opened from edge to edge, and
    # below the bar it is also cleared up to the cmims, for the DC block's route.
    if {$end} {
        hole m5 [expr {$centre - 2.0}] 0 [expr {$centre + 2.0}] $height
        hole m5 [expr {[end_cmims $bank] + 0.6}] 0 [expr {$centre + 2.0}] [expr {[lindex $ties 0] - 1.0}]
    } else {
        hole m5 [expr {$centre - 2.0}] 4.2 [expr {$centre + 2.0}] [expr {$height - 2.5}]
    }
    foreach y $stacks {
        set y0 [expr {$y - $stack_half}]
        set y1 [expr {$y + $stack_half}]
        rect m4 [expr {$centre - 0.8}] $y0 [expr {$centre + 0.8}] $y1
        rect via3 [expr {$centre - 0.8}] $y0 [expr {$centre + 0.8}] $y1
        rect via4 [expr {$centre - 0.8}] $y0 [expr {$centre + 0.8}] $y1
        rect via5 [expr {$centre - 0.8}] $y0 [expr {$centre + 0.8}] $y1
        rect m6 [expr {$centre - 1.1}] [expr {$y0 - 0.15}] [expr {$centre + 1.1}] [expr {$y1 + 0.15}]
        rect via6 [expr {$centre - 1.1}] [expr {$y0 - 0.15}] [expr {$centre + 1.1}] [expr {$y1 + 0.15}]
    }

    # R_b from the VCTL bus to the top of the spine; on the end banks it lies under the bar and rises
    # into it at its upper end
    set ub [expr {$end ? $centre : $centre - 2.3}]
    lassign [resistor $rbias $ub [expr {[dict get $buses VCTL] - 0.05 + [lindex $rbias 1 3]}]] lower upper
    rect via3 [expr {$ub - 0.2}] [expr {$lower - 0.2}] [expr {$ub + 0.2}] [expr {$lower + 0.2}]
    if {$end} {
        set top [expr {min($upper, $height - 1.1)}]
        rect via3 [expr {$centre - 0.8}] [expr {$top - 0.8}] [expr {$centre + 0.8}] [expr {$top + 0.8}]
        rect via4 [expr {$centre - 0.8}] [expr {$top - 0.8}] [expr {$centre + 0.8}] [expr {$top + 0.8}]
        rect via5 [expr {$centre - 0.8}] [expr {$top - 0.8}] [expr {$centre + 0.8}] [expr {$top + 0.8}]
        rect m6 [expr {$centre - 1.1}] [expr {$top - 1.1}] [expr {$centre + 1.1}] [expr {$top + 1.1}]
        rect via6 [expr {$centre - 1.1}] [expr {$top - 1.1}] [expr {$centre + 1.1}] [expr {$top + 1.1}]
    } else {
        rect m3 [expr {$ub - 0.2}] [expr {$mid + 7.2}] [expr {$ub + 0.2}] $upper
        rect m3 $ub [expr {$mid + 7.2}] $s0 [expr {$mid + 7.8}]
    }

    # level resistors beyond the fingers (before them on the end banks), from each bus up to the group's
    # collector, so that the gate straps need not cross them
    if {$end} {
        set ur 1.0
    } else {
        set ur [expr {$centre + [finger_half $bank] + 0.5}]
    }
    foreach group {sl sm sh} net {VSL VSM VSH} u [list $ur [expr {$ur + 1.2}] [expr {$ur + 2.4}]] {
        set bus [dict get $buses $net]
        lassign [resistor $rlevel $u [expr {$bus - 0.05 + [lindex $rlevel 1 3]}]] lower upper
        rect via3 [expr {$u - 0.2}] [expr {$lower - 0.2}] [expr {$u + 0.2}] [expr {$lower + 0.2}]
        set yc [dict get $collector $group]
        rect m3 [expr {$u - 0.3}] $upper [expr {$u + 0.3}] [expr {$yc + 0.3}]
        rect via3 [expr {$u - 0.2}] [expr {$yc - 0.3}] [expr {$u + 0.2}] [expr {$yc + 0.3}]
    }

    # collectors across the bank
    foreach group {sl sm sh} {
        set yc [dict get $collector $group]
        rect m4 0.4 [expr {$yc - 0.6}] [expr {$end ? max([end_cmims $bank], $u_last - 0.5) : $width - 0.4}] [expr {$yc + 0.6}]
        label_on $group$j m4 0.4 [expr {$yc - 0.6}] 1.4 [expr {$yc + 0.6}]
    }

    # VSS strips over the rows and the ties, stitched to the plane, clear of the spine
    foreach y [concat $bank_rows $ties] {
        foreach span $spans {
            lassign $span a b
            rect m4 $a [expr {$y - 0.7}] $b [expr {$y + 0.7}]
            rect via4 [expr {$a + 0.2}] [expr {$y - 0.5}] [expr {$b - 0.2}] [expr {$y + 0.5}]
        }
    }

    # substrate ties along the outer rows
    foreach y $ties {
        foreach span $spans {
            lassign $span a b
            rect ptap [expr {$a + 0.2}] [expr {$y - 0.25}] [expr {$b - 0.6}] [expr {$y + 0.25}]
            rect ptapc [expr {$a + 0.3}] [expr {$y - 0.1}] [expr {$b - 0.7}] [expr {$y + 0.1}]
            rect m1 [expr {$a + 0.2}] [expr {$y - 0.3}] [expr {$b - 0.6}] [expr {$y + 0.3}]
        }
    }

    # bypass cmims over the fingers, one column per raised group, tied through an opening in the plane
    lassign [lrange $bank 4 6] w_sl w_sm w_sh
    if {$end} {
        set centres [list [expr {0.7 + $w_sl / 2.0}] [expr {2.1 + $w_sl + $w_sm / 2.0}] \
                         [expr {3.5 + $w_sl + $w_sm + $w_sh / 2.0}]]
    } else {
        set centres [list [expr {$centre - $lane_half - $w_sl / 2.0}] [expr {$centre + $lane_half + $w_sm / 2.0}] \
                         [expr {$width - 0.7 - $w_sh / 2.0}]]
    }
    foreach group {sl sm sh} cw [lrange $bank 4 6] uc $centres {
        place $mim($cw) $uc [expr {$mid - 2.95 - $cmim_l / 2.0}]
        place $mim($cw) $uc [expr {$mid + 2.95 + $cmim_l / 2.0}]
        set a [expr {$uc - $cw / 2.0 + 0.2}]
        set b [expr {$uc + $cw / 2.0 - 0.2}]
        rect m6 $a [expr {$mid - 3.2}] $b [expr {$mid + 3.2}]
        set yc [dict get $opening $group]
        hole m5 [expr {$a - 0.4}] [expr {$yc - 1.05}] [expr {$b + 0.4}] [expr {$yc + 1.05}]
        # A narrow bypass gets two rows of cuts on each level, because it has few cuts a row. A wide one
        # keeps one row, since Metal5 needs 0.6 um of space beside an island longer than 10 um.
        if {$b - $a < 9.6} {
            set yv [dict get $collector $group]
            rect m5 [expr {$a + 0.2}] [expr {$yc - 0.75}] [expr {$b - 0.2}] [expr {$yc + 0.75}]
            rect via4 [expr {$a + 0.3}] [expr {$yv - 0.5}] [expr {$b - 0.3}] [expr {$yv + 0.5}]
            rect via5 [expr {$a + 0.42}] [expr {$yc - 0.65}] [expr {$b - 0.42}] [expr {$yc + 0.65}]
        } else {
            rect m5 [expr {$a + 0.2}] [expr {$yc - 0.45}] [expr {$b - 0.2}] [expr {$yc + 0.45}]
            rect via4 [expr {$a + 0.3}] [expr {$yc - 0.3}] [expr {$b - 0.3}] [expr {$yc + 0.3}]
            rect via5 [expr {$a + 0.42}] [expr {$yc - 0.35}] [expr {$b - 0.42}] [expr {$yc + 0.35}]
        }
    }

    lappend pin_banks [list $xleft $width]
    set xleft [expr {$xleft + $width}]
}

# VSS pins on the plane along both long edges, one pair per bank. They are labelled from the ends of
# the strip inwards because Magic's RC netlist puts the port node at the last one: it then falls at the
# N5/N6 pair, and no bank is more than half the strip from it.
set sense 1
foreach k {0 11 1 10 2 9 3 8 4 7 6 5} {
    lassign [lindex $pin_banks $k] x0 width
    # on N11 they sit on its inner half, clear of the opening at the strip's end
    set side [expr {$k == 11 ? -1 : 1}]
    foreach edge [list 0 [expr {$height - 1.0}]] {
        label_on VSS m5 [expr {$width / 2.0 + $side * 3.0}] $edge [expr {$width / 2.0 + $side * 4.4}] [expr {$edge + 1.0}] 1
    }
}

# supply buses with their pins at the left end
set sense 1
set x0 0
dict for {net y} $buses {
    rect m4 0 $y $length [expr {$y + 0.5}]
    label_on $net m4 0 $y 2.0 [expr {$y + 0.5}] 1
}

select top cell
puts "tamps_var: [box values] um"
file mkdir build/gds
gds write build/gds/tamps_var.gds
quit -noprompt
