# Pass device array for ldo_core: pass units, gate-drive diode and tracking replica

namespace eval pass {
    # device sizes
    variable pass_units 200
    variable unit_w 22.5
    variable unit_l 0.35
    variable replica_w 9.0
    variable model sky130::sky130_fd_pr__pfet_01v8

    # Fingers run horizontally so that three columns of single fingers make a near-square array.
    # Offsets below are the generator's: contact centre 0.145 inside the diffusion end, finger pitch
    # L + 0.29, gate pad metal 0.205 to 0.435 beyond the diffusion side.
    variable strip_inset 0.145
    variable pad_in 0.205
    variable pad_out 0.435
    variable strip_half 0.115

    # floorplan
    variable ring_inset 1.3
    variable ring_to_column 2.2
    variable column_gap 2.0
    variable spine_offset 1.0
    variable min_stack_gap 0.4

    # VIN and VOUT each get a 10 um met3 bar and six 4.875 um met3 straps (29 um), so 15 mA is
    # about 1.5 mA/um in a bar fed from one end and 0.5 mA/um in the straps. met1 and met2 only
    # carry one finger pair's 150 uA to the nearest stack.
    variable bar_height 10.0
    variable straps_per_column 4
    variable strap_gap 1.0
    variable strap_end_space 0.4

    # channel under the VIN bar
    variable ntrack_y {3.0 4.0}
    variable pg_y {6.0 8.0}
    variable pg_bar_y {8.0 8.8}
}

# Geometry helpers

proc pass::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc pass::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc pass::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pass::stack {x1 x2 yc} {
    box [um $x1] [um [expr {$yc - 0.13}]] [um $x2] [um [expr {$yc + 0.13}]]
    sky130::via1_draw
    box [um $x1] [um [expr {$yc - 0.14}]] [um $x2] [um [expr {$yc + 0.14}]]
    sky130::via2_draw
}

proc pass::via1 {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::via1_draw
}

# vertical n-tap, drawn as the kit's guard ring draws one side
proc pass::tap_strip {x y1 y2} {
    box [um [expr {$x - 0.085}]] [um $y1] [um [expr {$x + 0.085}]] [um $y2]
    paint li
    paint nsd
    box [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.3}]] [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.3}]]
    paint nsc
}

proc pass::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Device placement

# A device is placed by the centre of its diffusion; the generator's cell is symmetric about it.
proc pass::place {name w nf cx yb} {
    variable model
    variable unit_l
    set height [finger_run $nf]
    box 0um 0um 0um 0um
    magic::gencell $model $name w $w l $unit_l nf $nf guard 0
    select cell $name
    rotate 90
    set bb [box values]
    set half_w [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005 / 2.0}]
    set half_h [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005 / 2.0}]
    move to [um [expr {$cx - $half_w}]] [um [expr {$yb + $height / 2.0 - $half_h}]]
    select clear
}

proc pass::pitch {} {
    variable unit_l
    return [expr {$unit_l + 0.29}]
}

proc pass::finger_run {nf} {
    variable unit_l
    return [expr {$unit_l + 0.58 + ($nf - 1) * [pitch]}]
}

proc pass::strip_y {yb k} {
    variable strip_inset
    return [expr {$yb + $strip_inset + $k * [pitch]}]
}

proc pass::gate_y {yb j} {
    variable unit_l
    return [expr {$yb + 0.29 + $unit_l / 2.0 + $j * [pitch]}]
}

# Wiring helpers

# met3 straps over one column, as {x1 x2 net}
proc pass::straps {cx} {
    variable unit_w
    variable straps_per_column
    variable strap_gap
    set width [expr {($unit_w - ($straps_per_column - 1) * $strap_gap) / $straps_per_column}]
    set result {}
    for {set n 0} {$n < $straps_per_column} {incr n} {
        set x1 [snap [expr {$cx - $unit_w / 2.0 + $n * ($width + $strap_gap)}]]
        set net [expr {$n % 2 == 0 ? "VIN" : "VOUT"}]
        lappend result [list $x1 [snap [expr {$x1 + $width}]] $net]
    }
    return $result
}

# via stacks from one contact strip to the straps of its net
proc pass::strip_to_straps {cx half_w yc net} {
    foreach strap [straps $cx] {
        lassign $strap a b strap_net
        if {$strap_net ne $net} continue
        set x1 [expr {max($a + 0.3, $cx - $half_w + 0.25)}]
        set x2 [expr {min($b - 0.3, $cx + $half_w - 0.25)}]
        if {$x2 - $x1 >= 0.5} {stack $x1 $x2 $yc}
    }
}

# Joins a gate pad to the contact strip on one side of its finger (dir +1 above, -1 below).
proc pass::tie_pad {edge side g dir} {
    variable pad_in
    variable pad_out
    variable strip_half
    set p1 [expr {$edge + $side * $pad_in}]
    set p2 [expr {$edge + $side * $pad_out}]
    set e1 [expr {$edge - $side * 0.1}]
    set s1 [expr {$g + $dir * (0.32 - $strip_half)}]
    set s2 [expr {$g + $dir * (0.32 + $strip_half)}]
    rect m1 [expr {min($p1, $p2)}] [expr {min($g - $dir * 0.155, $s2)}] \
        [expr {max($p1, $p2)}] [expr {max($g - $dir * 0.155, $s2)}]
    rect m1 [expr {min($e1, $p2)}] [expr {min($s1, $s2)}] [expr {max($e1, $p2)}] [expr {max($s1, $s2)}]
}

# met1 from the gate pads between y1 and y2 out to the PG spine
proc pass::pad_bar {edge side y1 y2} {
    variable pad_in
    variable spine_offset
    set x1 [expr {$edge + $side * $pad_in}]
    set x2 [expr {$edge + $side * $spine_offset}]
    rect m1 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# Pass block: one dummy finger at each end, its gate and both contacts on VIN, and an even
# count of pass fingers between with sources outermost.
proc pass::pass_block {name nf cx yb} {
    variable unit_w
    set half_w [expr {$unit_w / 2.0}]
    place $name $unit_w $nf $cx $yb

    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {($k == 0 || $k == $nf || $k % 2 == 1) ? "VIN" : "VOUT"}]
        strip_to_straps $cx $half_w [strip_y $yb $k] $net
    }

    set first [gate_y $yb 1]
    set last [gate_y $yb [expr {$nf - 2}]]
    foreach side {-1 1} {
        set edge [expr {$cx + $side * $half_w}]
        pad_bar $edge $side [expr {$first - 0.155}] [expr {$last + 0.155}]
        tie_pad $edge $side [gate_y $yb 0] -1
        tie_pad $edge $side [gate_y $yb [expr {$nf - 1}]] 1
    }
}

# Diode: source strip toward dir -1, drain strip tied to its own gate pads
proc pass::diode {name cx yb} {
    variable unit_w
    set half_w [expr {$unit_w / 2.0}]
    place $name $unit_w 1 $cx $yb
    strip_to_straps $cx $half_w [strip_y $yb 0] VIN
    set g [gate_y $yb 0]
    foreach side {-1 1} {
        set edge [expr {$cx + $side * $half_w}]
        pad_bar $edge $side [expr {$g - 0.155}] [expr {$g + 0.155}]
        tie_pad $edge $side $g 1
    }
}

# Replica half: drain on the strip away from the diode, gate run out to the spines
proc pass::replica {name cx yb drain_k} {
    variable replica_w
    variable unit_w
    variable pad_in
    variable spine_offset
    set half_w [expr {$replica_w / 2.0}]
    place $name $replica_w 1 $cx $yb
    strip_to_straps $cx $half_w [strip_y $yb [expr {1 - $drain_k}]] VIN
    set g [gate_y $yb 0]
    foreach side {-1 1} {
        set x1 [expr {$cx + $side * ($half_w + $pad_in)}]
        set x2 [expr {$cx + $side * ($unit_w / 2.0 + $spine_offset)}]
        rect m1 [expr {min($x1, $x2)}] [expr {$g - 0.115}] [expr {max($x1, $x2)}] [expr {$g + 0.115}]
    }
    set yd [strip_y $yb $drain_k]
    via1 [expr {$cx - 0.13}] [expr {$yd - 0.13}] [expr {$cx + 0.13}] [expr {$yd + 0.13}]
    return $yd
}

# Cell

proc core_pass {} {
    variable pass::pass_units
    variable pass::unit_w
    variable pass::unit_l
    variable pass::replica_w
    variable pass::ring_inset
    variable pass::ring_to_column
    variable pass::column_gap
    variable pass::spine_offset
    variable pass::min_stack_gap
    variable pass::bar_height
    variable pass::strap_end_space
    variable pass::ntrack_y
    variable pass::pg_y
    variable pass::pg_bar_y

    load core_pass -force
    box 0um 0um 0um 0um

    # split of the pass units
    # The centre column holds the diode, the replica halves and two pass blocks; it takes the most
    # pass units that still leave min_stack_gap between its five diffusions.
    set pitch [pass::pitch]
    set finger [pass::finger_run 1]
    set half_units [expr {$pass_units / 2}]
    set centre_units 0
    for {set c [expr {$half_units - 2}]} {$c >= 2} {incr c -2} {
        set side_units [expr {$half_units - $c}]
        set gap [expr {(($side_units - 2 * $c - 1) * $pitch - 4 * $finger) / 4.0}]
        if {$gap >= $min_stack_gap} {
            set centre_units $c
            break
        }
    }
    if {$centre_units == 0 || $half_units % 2 != 0} {
        error "core_pass: no array for $pass_units pass units"
    }
    set gap [expr {floor($gap * 100.0) / 100.0}]
    set side_nf [expr {$side_units + 2}]
    set centre_nf [expr {$centre_units + 2}]

    # floorplan
    set column_x0 [expr {$ring_inset + $ring_to_column}]
    set centres {}
    for {set i 0} {$i < 3} {incr i} {
        lappend centres [expr {$column_x0 + $unit_w / 2.0 + $i * ($unit_w + $column_gap)}]
    }
    set width [expr {2 * $column_x0 + 3 * $unit_w + 2 * $column_gap}]
    set y0 $bar_height
    set run [pass::finger_run $side_nf]
    set y_top [expr {$y0 + $run}]
    set height [expr {$y_top + $strap_end_space + 0.05 + $bar_height}]
    set yc [pass::snap [expr {$y0 + $run / 2.0}]]
    set cx [lindex $centres 1]

    # outer columns
    pass::pass_block pass_left $side_nf [lindex $centres 0] $y0
    pass::pass_block pass_right $side_nf [lindex $centres 2] $y0

    # centre column, symmetric about the diode
    set centre_run [pass::finger_run $centre_nf]
    set diode_yb [expr {$yc - $finger / 2.0}]
    set low_yb [expr {$diode_yb - 2 * $gap - $finger - $centre_run}]
    set high_yb [expr {$diode_yb + $finger + 2 * $gap + $finger}]
    pass::pass_block pass_low $centre_nf $cx $low_yb
    pass::pass_block pass_high $centre_nf $cx $high_yb
    pass::diode diode $cx $diode_yb
    pass::replica replica_low $cx [expr {$diode_yb - $gap - $finger}] 0
    set ntrack_top [pass::replica replica_high $cx [expr {$diode_yb + $finger + $gap}] 1]

    # PG spines, channel bar and port
    set spine_top [expr {[pass::gate_y $y0 [expr {$side_nf - 2}]] + 0.155}]
    set spines {}
    foreach c $centres {
        lappend spines [expr {$c - $unit_w / 2.0 - $spine_offset}]
    }
    set right_spine [expr {[lindex $centres 2] + $unit_w / 2.0 + $spine_offset}]
    lappend spines $right_spine
    foreach s $spines {
        pass::rect m1 [expr {$s - 0.25}] [lindex $pg_bar_y 0] [expr {$s + 0.25}] $spine_top
    }
    pass::rect m1 [expr {[lindex $spines 0] - 0.25}] [lindex $pg_bar_y 0] \
        [expr {$right_spine + 0.25}] [lindex $pg_bar_y 1]
    pass::rect m1 [expr {$right_spine - 0.25}] [lindex $pg_y 0] [expr {$right_spine + 0.25}] $spine_top
    pass::via1 [expr {$right_spine - 0.2}] [expr {[lindex $pg_y 0] + 0.2}] \
        [expr {$right_spine + 0.2}] [expr {[lindex $pg_y 1] - 0.2}]
    pass::rect m2 [expr {$right_spine - 0.2}] [lindex $pg_y 0] $width [lindex $pg_y 1]
    pass::pin PG m2 [expr {$width - 1.0}] [lindex $pg_y 0] $width [lindex $pg_y 1]

    # NTRACK down the centre gap between straps, then out under the VIN bar
    lassign $ntrack_y n1 n2
    pass::rect m2 [expr {$cx - 0.2}] $n1 [expr {$cx + 0.2}] [expr {$ntrack_top + 0.18}]
    pass::rect m2 [expr {$cx - 0.2}] $n1 $width $n2
    pass::pin NTRACK m2 [expr {$width - 1.0}] [expr {$n1 - 0.5}] $width [expr {$n2 + 0.5}]

    # n-well and VIN tap ring, tied up to the VIN bar under it
    set ring_top [expr {$y_top + 1.2}]
    box [pass::um $ring_inset] [pass::um $ring_inset] [pass::um [expr {$width - $ring_inset}]] [pass::um $ring_top]
    sky130::nwell_draw

    # The ring alone leaves the column centres more than 15 um from a tap (LU.3), so each gap
    # between columns gets a tap under its PG spine, joined to the ring at both ends.
    foreach s [lrange $spines 1 end-1] {
        pass::tap_strip $s $ring_inset $ring_top
    }
    foreach c $centres {
        box [pass::um [expr {$c - 3.0}]] [pass::um [expr {$ring_inset - 0.085}]] \
            [pass::um [expr {$c + 3.0}]] [pass::um [expr {$ring_inset + 0.085}]]
        sky130::mcon_draw
        pass::stack [expr {$c - 3.0}] [expr {$c + 3.0}] $ring_inset
    }

    # met3 straps and bars
    foreach c $centres {
        foreach strap [pass::straps $c] {
            lassign $strap a b net
            if {$net eq "VIN"} {
                pass::rect m3 $a [expr {$bar_height - 1.0}] $b [expr {$y_top + 0.05}]
            } else {
                pass::rect m3 $a [expr {$bar_height + $strap_end_space}] $b [expr {$height - 1.0}]
            }
        }
    }
    pass::pin VIN m3 0 0 $width $bar_height
    pass::pin VOUT m3 0 [expr {$height - $bar_height}] $width $height

    select clear
    box 0um 0um 0um 0um
}
