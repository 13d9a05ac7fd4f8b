# tamps_var: varactor array of the tapered line, drawn with the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tamps_var.tcl

# fingers per bank (VSS, VSL, VSM, VSH) and bypass cmim sides in um (VSL, VSM, VSH)
set banks {
    {5  5  5  5  12.5 12.5 12.5}
    {11 11 11 11 18.5 18.5 18.5}
    {13 13 14 14 20.5 21.0 21.0}
    {16 16 16 17 22.5 22.5 23.0}
    {20 20 20 20 25.0 25.0 25.0}
    {21 22 22 22 26.5 26.5 26.5}
    {21 22 22 22 26.5 26.5 26.5}
    {20 20 20 20 25.0 25.0 25.0}
    {16 16 16 17 22.5 22.5 23.0}
    {13 13 14 14 20.5 21.0 21.0}
    {11 11 11 11 18.5 18.5 18.5}
    {5  5  5  5  12.5 12.5 12.5}
}

# Finger pitch, opened up in the small banks so that the three bypass cmims stacked beside them still end
# above the bank's bottom, where their top-plate vias land on the group straps
set pitch 1.2
proc bank_pitch {bank} {
    global pitch
    set n [expr {[lindex $bank 0] + [lindex $bank 1] + [lindex $bank 2] + [lindex $bank 3]}]
    set stack [expr {[lindex $bank 4] + [lindex $bank 5] + [lindex $bank 6] + 7.0}]
    return [expr {max($pitch, ceil(10.0 * $stack / ($n - 1)) / 10.0)}]
}

# strap columns across a bank, in um from the finger centre: line node, VSH, VSM, VSL, VSS
set line_strap {-3.6 -1.3}
set group_strap {vss {6.5 10.3} sl {4.9 5.9} sm {3.3 4.3} sh {1.7 2.7}}
set group_via {vss {6.65 7.05} sl {5.05 5.75} sm {3.45 4.15} sh {1.85 2.55}}
set mim_left 11.9

# devices
proc makecell {generator params} {
    set cell [magic::gencell_makecell sg13g2::$generator \
        {*}[dict merge [sg13g2::${generator}_defaults] $params]]
    load $cell
    select top cell
    set bbox [box values]
    return [list $cell $bbox]
}
set finger [makecell sg13_lv_nmos {w 2 l 0.19 nf 1 m 1 topc 1 botc 0 guard 0}]
set rbias [makecell rppd {w 0.5 l 47 guard 0 bar 0}]
set rlevel [makecell rppd {w 0.5 l 9.5 guard 0 bar 0}]
array set mim {}
foreach bank $banks {
    foreach side [lrange $bank 4 6] {
        if {![info exists mim($side)]} {
            set mim($side) [makecell cap_cmim [list w $side l $side]]
        }
    }
}

load tamps_var -silent
box values 0 0 0 0

# bank-local u (away from the line strap) and v (up) to global x and y
set x0 0
set sense 1
proc gx {u} { global x0 sense; return [expr {$x0 + $sense * $u}] }
proc rect {layer u0 v0 u1 v1} {
    set xa [gx $u0]; set xb [gx $u1]
    box values [expr {min($xa, $xb)}] [expr {min($v0, $v1)}] [expr {max($xa, $xb)}] [expr {max($v0, $v1)}]
    paint $layer
}

# place a generated cell with its origin at bank-local (u, v)
proc place {device u v {orient 0}} {
    global sense
    lassign $device cell bbox
    lassign $bbox bx0 by0 bx1 by1
    set x [gx $u]
    set y [expr {$v + $by0}]
    if {$orient ne "finger"} {
        set x [expr {$x + $bx0}]
    } elseif {$sense > 0} {
        # gate contact toward the line strap: native y runs against u
        set orient 270
        set x [expr {$x - $by1}]
        set y [expr {$v + $bx0}]
    } else {
        set orient 90v
        set x [expr {$x + $by0}]
        set y [expr {$v + $bx0}]
    }
    box values $x $y $x $y
    getcell $cell $orient
}

# net label on a bank-local rectangle, for probes of the local nets
proc tag {name layer u0 v0 u1 v1} {
    set xa [gx $u0]; set xb [gx $u1]
    box values [expr {min($xa, $xb)}] $v0 [expr {max($xa, $xb)}] $v1
    label $name c $layer
}

# port label on a bank-local rectangle
proc pin {name layer u0 v0 u1 v1} {
    set xa [gx $u0]; set xb [gx $u1]
    box values [expr {min($xa, $xb)}] $v0 [expr {max($xa, $xb)}] $v1
    label $name c $layer
    port make
}

# lowest resistor end over all banks sets the supply buses
set lowest 0
set rb_length [expr {[lindex $rbias 1 3] - [lindex $rbias 1 1]}]
foreach bank $banks {
    set n [expr {[lindex $bank 0] + [lindex $bank 1] + [lindex $bank 2] + [lindex $bank 3]}]
    set lowest [expr {min($lowest, -1.5 - ($n - 1) * [bank_pitch $bank] - 1.6 - $rb_length)}]
}
set bus_top [expr {$lowest - 2.0}]
set buses [dict create VSS 0 VSL 1 VSM 2 VSH 3 VCTL 4]
proc bus_v {name} {
    global bus_top buses
    set k [dict get $buses $name]
    return [list [expr {$bus_top - 3.0 * $k - 2.0}] [expr {$bus_top - 3.0 * $k}]]
}

# resistor centred at (u, v) with via2 on both end pads; its lower end drops on M3 to a bus
proc resistor {device u v net} {
    set half [lindex $device 1 3]
    place $device $u $v
    foreach end {1 -1} {
        set pad [expr {$v + $end * $half}]
        rect m2 [expr {$u - 0.25}] $pad [expr {$u + 0.25}] [expr {$pad - $end * 0.48}]
        rect via2 [expr {$u - 0.15}] [expr {$pad - $end * 0.09}] [expr {$u + 0.15}] [expr {$pad - $end * 0.39}]
    }
    lassign [bus_v $net] b0 b1
    rect m3 [expr {$u - 0.3}] $b0 [expr {$u + 0.3}] [expr {$v - $half + 0.63}]
    rect via3 [expr {$u - 0.2}] [expr {$b0 + 0.3}] [expr {$u + 0.2}] [expr {$b1 - 0.3}]
    return [expr {$v + $half - 0.63}]
}

set xleft 0
for {set j 0} {$j < 12} {incr j} {
    lassign [lindex $banks $j] nvss nvsl nvsm nvsh side_sl side_sm side_sh
    set n [expr {$nvss + $nvsl + $nvsm + $nvsh}]
    set step [bank_pitch [lindex $banks $j]]
    set umin -4.2
    set umax [expr {$mim_left + max($side_sl, $side_sm, $side_sh) + 1.2}]
    # the right half of the line mirrors the left one about the N5/N6 pair
    if {$j < 6} {
        set sense 1
        set x0 [expr {$xleft - $umin}]
    } else {
        set sense -1
        set x0 [expr {$xleft + $umax}]
    }

    # fingers, groups interleaved VSS, VSL, VSM, VSH
    set left [dict create vss $nvss sl $nvsl sm $nvsm sh $nvsh]
    set order {vss sl sm sh}
    set k 0
    for {set i 0} {$i < $n} {incr i} {
        while {[dict get $left [lindex $order [expr {$k % 4}]]] == 0} { incr k }
        set group [lindex $order [expr {$k % 4}]]
        dict incr left $group -1
        incr k
        set v [expr {-1.5 - $i * $step}]
        place $finger 0 $v finger
        rect m2 -2.0 [expr {$v - 0.1}] -0.98 [expr {$v + 0.1}]
        rect via2 -1.9 [expr {$v - 0.2}] -1.5 [expr {$v + 0.2}]
        lassign [dict get $group_via $group] a b
        rect m2 0.5 [expr {$v - 0.385}] [expr {$b + 0.15}] [expr {$v + 0.385}]
        rect via2 $a [expr {$v - 0.2}] $b [expr {$v + 0.2}]
    }
    set bottom [expr {-1.5 - ($n - 1) * $step - 0.6}]

    # line node strap, R_b below it, down to VCTL
    set top [resistor $rbias -2.45 [expr {$bottom - 1.0 - [lindex $rbias 1 3]}] VCTL]
    lassign $line_strap a b
    rect m3 $a $top $b 0
    pin N$j m3 $a -1.0 $b 0

    # raised groups: strap, rppd from the level, bypass cmim
    set vmim -1.0
    foreach group {sl sm sh} net {VSL VSM VSH} side [list $side_sl $side_sm $side_sh] {
        lassign [dict get $group_strap $group] a b
        set uc [expr {($a + $b) / 2.0}]
        set top [resistor $rlevel $uc [expr {$bottom - 1.0 - [lindex $rlevel 1 3]}] $net]
        rect m3 $a $top $b -0.5
        tag $group$j m3 $a -1.5 $b -0.5

        place $mim($side) [expr {$mim_left + $side / 2.0}] [expr {$vmim - $side / 2.0}]
        # top plate out on TopMetal1, down a via stair to the strap
        set c [expr {$vmim - 1.2}]
        rect m6 [expr {$uc - 1.0}] [expr {$c - 1.0}] [expr {$mim_left + 2.0}] [expr {$c + 1.0}]
        rect via5 [expr {$uc - 0.31}] [expr {$c - 0.31}] [expr {$uc + 0.31}] [expr {$c + 0.31}]
        rect m5 $a [expr {$c - 1.1}] $b [expr {$c + 0.41}]
        rect via4 [expr {$uc - 0.2}] [expr {$c - 1.0}] [expr {$uc + 0.2}] [expr {$c - 0.6}]
        rect m4 $a [expr {$c - 1.9}] $b [expr {$c - 0.5}]
        rect via3 [expr {$uc - 0.2}] [expr {$c - 1.8}] [expr {$uc + 0.2}] [expr {$c - 1.4}]
        set vmim [expr {$vmim - $side - 3.0}]
    }
    set mim_bottom [expr {$vmim + 3.0}]

    # VSS strap with the substrate ties, down to the VSS bus, and the cmim bottom plates on Metal5
    lassign [dict get $group_strap vss] a b
    lassign [bus_v VSS] b0 b1
    rect m3 $a $b0 $b -0.5
    rect via3 [expr {$a + 0.2}] [expr {$b0 + 0.3}] [expr {$b - 0.2}] [expr {$b1 - 0.3}]
    rect ptap 7.9 [expr {$bottom - 0.2}] 8.8 -0.8
    rect ptapc 8.1 $bottom 8.6 -1.0
    rect m1 8.1 [expr {$bottom - 0.2}] 9.3 -0.8
    rect via1 8.9 $bottom 9.3 -1.0
    rect m2 8.9 $bottom 10.0 -1.0
    rect via2 9.6 $bottom 10.0 -1.0
    rect m5 8.8 [expr {$mim_bottom - 0.6}] [expr {$umax - 0.6}] -0.4
    rect via3 7.6 [expr {$mim_bottom - 0.4}] 8.0 -0.6
    rect m4 7.5 [expr {$mim_bottom - 0.6}] 9.5 -0.4
    rect via4 9.0 [expr {$mim_bottom - 0.4}] 9.4 -0.6

    set xleft [expr {$xleft + $umax - $umin}]
}

# supply buses along the bottom edge
set sense 1
set x0 0
foreach net {VSS VSL VSM VSH VCTL} {
    lassign [bus_v $net] b0 b1
    rect m4 0 $b0 $xleft $b1
    pin $net m4 0 $b0 2.0 $b1
}

select top cell
puts "tamps_var: [box values] um"
file mkdir build/gds
gds write build/gds/tamps_var.gds
quit -noprompt
