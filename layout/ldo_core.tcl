# ldo_core layout: pass array, capacitor arrays, supply filter, amplifier and gate drive, wired at the top
# make layout runs it in build/layout, where it writes ldo_core.gds

# --- pass array with its diode and replica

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

# --- capacitor arrays and supply filter

namespace eval caps {
    # stacked MIM unit
    variable mim_w 30
    variable mim_l 30
    variable ea_pairs 46
    variable out_pairs 83
    variable rows 12

    # array spacing between unit caps
    variable vss_gap 3.6
    variable ea_gap 5.2
    variable row_gap 2.0
    variable block_gap 8.0
    variable stack_shift 0.2

    # straps
    variable vout_strap 12.0
    variable ea_strap 5.0
    variable vss_port 2.0
    variable margin 1.0
}

# Place a generator cell so that its bounding box starts at (x, y) in um.
proc caps::put {name x y {mirror 0}} {
    select cell $name
    if {$mirror} {
        sideways
    }
    move to ${x}um ${y}um
    select clear
}

proc caps::draw {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc caps::pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

proc caps::bbox_um {name} {
    select cell $name
    set values [box values]
    select clear
    set scale [magic::i2u 1]
    return [lmap value $values {expr {$value * $scale}}]
}

# One stacked pair centred on (x, y). Column type a has the m3_2 contact column on the
# left and the m3_1 bottom-plate column on the right; type b is its mirror image.
proc caps::stacked_pair {prefix type x y} {
    variable mim_w
    variable mim_l
    variable stack_shift

    set lower ${prefix}_lower
    set upper ${prefix}_upper
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $lower w $mim_w l $mim_l
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 $upper w $mim_w l $mim_l

    # generator outlines
    set lower_box [bbox_um $lower]
    set upper_box [bbox_um $upper]
    set lower_width [expr {[lindex $lower_box 2] - [lindex $lower_box 0]}]
    set lower_height [expr {[lindex $lower_box 3] - [lindex $lower_box 1]}]
    set upper_width [expr {[lindex $upper_box 2] - [lindex $upper_box 0]}]
    set upper_height [expr {[lindex $upper_box 3] - [lindex $upper_box 1]}]
    set half_w [expr {$mim_w / 2.0}]

    # The upper cap sits 0.2 um towards its contact column, which keeps the lower cap's
    # plate column 1.34 um clear of cap2m (Magic cap2m.11) while cap2m still covers
    # the lower cap's contact.
    if {$type eq "a"} {
        set lower_x [expr {$x - $half_w - 0.2}]
        set upper_x [expr {$x + $half_w - $stack_shift + 0.4 - $upper_width}]
        put $lower $lower_x [expr {$y - $lower_height / 2.0}]
        put $upper $upper_x [expr {$y - $upper_height / 2.0}] 1
    } else {
        set lower_x [expr {$x + $half_w + 0.2 - $lower_width}]
        set upper_x [expr {$x - $half_w + $stack_shift - 0.4}]
        put $lower $lower_x [expr {$y - $lower_height / 2.0}] 1
        put $upper $upper_x [expr {$y - $upper_height / 2.0}]
    }
}

# One block of stacked pairs in alternating columns a b a b ...; returns the column
# centres. Columns fill from the bottom row, so a short last column ends low.
proc caps::stacked_block {prefix pairs x0 y0} {
    variable mim_w
    variable mim_l
    variable rows
    variable vss_gap
    variable ea_gap
    variable row_gap

    set columns [expr {($pairs + $rows - 1) / $rows}]
    set pitch_y [expr {$mim_l + $row_gap}]
    set centres {}
    set x $x0
    set placed 0
    for {set column 0} {$column < $columns} {incr column} {
        set type [expr {$column % 2 ? "b" : "a"}]
        set count [expr {min($rows, $pairs - $placed)}]
        for {set row 0} {$row < $count} {incr row} {
            stacked_pair ${prefix}_${column}_${row} $type $x [expr {$y0 + $row * $pitch_y}]
        }
        incr placed $count
        lappend centres [list $x $type $count]
        set x [expr {$x + $mim_w + ($type eq "a" ? $vss_gap : $ea_gap)}]
    }
    return $centres
}

# Column straps. Parent paint stays off the cap areas, because Magic merges m3 over mimcap
# and m4 over mimcap2 into one node when it extracts the hierarchy. Offsets from the cap
# edge follow the generators: the m3_1 bottom-plate column sits 1.16 um out, the m3_2
# contact column 1.8 to 3.4 um out on the other side.
proc caps::stacked_straps {centres y0 m4_bottom m4_top} {
    variable mim_w
    variable mim_l
    variable row_gap
    variable rows

    set half_w [expr {$mim_w / 2.0}]
    set half_l [expr {$mim_l / 2.0}]
    set pitch_y [expr {$mim_l + $row_gap}]
    foreach centre $centres {
        lassign $centre x type count
        set y_low [expr {$y0 - $half_l}]
        set y_high [expr {$y0 + ($count - 1) * $pitch_y + $half_l}]
        set top [expr {$m4_top eq "" ? $y_high + 0.4 : $m4_top}]
        set side [expr {$type eq "a" ? -1 : 1}]

        # top-plate contact column, m4 and m5
        set band [lsort -real [list [expr {$x + $side * ($half_w + 0.8)}] [expr {$x + $side * ($half_w + 3.0)}]]]
        draw m4 [lindex $band 0] $m4_bottom [lindex $band 1] $top
        set column [lsort -real [list [expr {$x + $side * ($half_w + 1.8)}] [expr {$x + $side * ($half_w + 3.4)}]]]
        draw m5 [lindex $column 0] [expr {$y_low - 0.4}] [lindex $column 1] [expr {$y_high + 0.4}]

        # upper plates along the column
        draw m5 [expr {$x - $half_w + 1.0}] [expr {$y_low + 0.5}] \
            [expr {$x + $half_w - 1.0}] [expr {$y_high - 0.5}]

        # bottom-plate island, via4 and m5 bridge
        if {$type eq "a"} {
            set island_x0 [expr {$x + $half_w + 1.16}]
            set island_x1 [expr {$x + $half_w + 2.44}]
            draw m4 $island_x0 [expr {$y_low + 0.2}] $island_x1 [expr {$y_high - 0.2}]
            draw via4 $island_x0 [expr {$y_low + 0.5}] $island_x1 [expr {$y_high - 0.5}]
            draw m5 [expr {$x + $half_w - 1.0}] [expr {$y_low + 0.5}] \
                [expr {$island_x1 + 0.31}] [expr {$y_high - 0.5}]
        } else {
            # A short last column keeps its bridge as tall as its neighbour's, to avoid an m5 notch.
            set bridge_high [expr {$y0 + ($rows - 1) * $pitch_y + $half_l}]
            draw m5 [expr {$x - $half_w - 2.75}] [expr {$y_low + 0.5}] \
                [expr {$x - $half_w + 1.0}] [expr {$bridge_high - 0.5}]
        }
    }
}

proc core_caps {} {
    foreach name [info vars caps::*] {
        variable $name
    }

    load core_caps -force
    box 0um 0um 0um 0um

    set half_w [expr {$mim_w / 2.0}]
    set half_l [expr {$mim_l / 2.0}]
    set pitch_y [expr {$mim_l + $row_gap}]

    # block placement
    set x0 [expr {$margin + $half_w + 3.4}]
    set y0 [expr {$vout_strap + 1.6 + $half_l + 0.4}]
    set out_columns [caps::stacked_block cout $out_pairs $x0 $y0]
    lassign [lindex $out_columns end] out_last out_last_type
    set gap [expr {$out_last_type eq "a" ? $vss_gap + $block_gap : $ea_gap + $block_gap}]
    set ea_x0 [expr {$out_last + $mim_w + $gap}]
    set ea_columns [caps::stacked_block cea $ea_pairs $ea_x0 $y0]

    set top_row [expr {$y0 + ($rows - 1) * $pitch_y}]
    set array_bottom [expr {$y0 - $half_l - 0.4}]
    set array_top [expr {$top_row + $half_l + 0.4}]
    set ea_strap_bottom [expr {$array_top + 1.6}]
    set ea_strap_top [expr {$ea_strap_bottom + $ea_strap}]
    set cell_top [expr {$ea_strap_top + $margin}]
    lassign [lindex $ea_columns end] ea_last
    set cell_right [expr {$ea_last + $half_w + 3.4 + $margin}]

    # column straps
    caps::stacked_straps $out_columns $y0 $vout_strap ""
    caps::stacked_straps $ea_columns $y0 $array_bottom $ea_strap_bottom

    # VSS grid on m3 between the caps
    set vss_bottom [expr {$y0 - $half_l - 0.2}]
    set vss_top [expr {$top_row + $half_l + 0.2}]
    set columns [concat $out_columns $ea_columns]
    lassign [lindex $columns 0] first_x
    caps::draw m3 [expr {$vss_port / 2.0}] $vss_bottom [expr {$first_x - $half_w - 0.1}] $vss_top
    foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
        caps::draw m3 [expr {[lindex $left 0] + $half_w + 0.1}] $vss_bottom \
            [expr {[lindex $right 0] - $half_w - 0.1}] $vss_top
    }
    for {set row 0} {$row < $rows - 1} {incr row} {
        set y [expr {$y0 + $row * $pitch_y + $half_l}]
        caps::draw m3 [expr {$vss_port / 2.0}] [expr {$y + 0.1}] \
            [expr {$ea_last + $half_w + 0.2}] [expr {$y + $row_gap - 0.1}]
    }
    caps::pin VSS m3 0 $vss_bottom $vss_port $vss_top

    # VOUT strap
    lassign [lindex $out_columns 0] out_first
    caps::pin VOUT m4 [expr {$out_first - $half_w - 3.0}] 0 [expr {$out_last + $half_w + 0.2}] $vout_strap

    # EA_OUT strap
    lassign [lindex $ea_columns 0] ea_first
    caps::draw m4 [expr {$ea_first - $half_w - 3.0}] $ea_strap_bottom \
        [expr {$ea_last + $half_w + 1.8}] $ea_strap_top
    caps::pin EA_OUT m4 [expr {$ea_last + $half_w + 1.8}] $array_bottom $cell_right $cell_top

    select clear
    box 0um 0um 0um 0um
}

namespace eval caps::filter {
    # devices
    variable res_length 30
    variable res_segments 4
    variable gate_cap_w 50
    variable gate_cap_l 50
    variable gate_cap_columns 2
    variable gate_cap_rows 2
    variable follower_w 10
    variable follower_l 0.6
    variable follower_fingers 8
    variable local_cap_w 32
    variable local_cap_l 32
    variable bleed_w 0.42
    variable bleed_l 8

    # floorplan
    variable ring_inset 1.3
    variable device_gap 1.5
    variable track_width 0.5
    variable vin_track 3.0
    variable vfilt_track 4.5
    variable gate_track 6.0
    variable device_bottom 8.0
    variable cap_bottom 46.0
    variable port_length 2.0
}

proc caps::filter::draw {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Magic refuses a generator cell placed exactly on an identical one, so each device is
# moved out of the origin before the next is made.
proc caps::filter::device {name x y device args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    caps::put $name $x $y
}

# Kit contact helpers paint the cut layer and its metal surround from a box given by its
# centre and size.
proc caps::filter::contact {kind x y {width 0.26} {height 0.26}} {
    set half_w [expr {$width / 2.0}]
    set half_h [expr {$height / 2.0}]
    box [expr {$x - $half_w}]um [expr {$y - $half_h}]um [expr {$x + $half_w}]um [expr {$y + $half_h}]um
    sky130::${kind}_draw
}

proc caps::filter::track {y x0 x1} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    draw m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# m1 drop from a device pin to an m2 track
proc caps::filter::drop {x y_pin y_track} {
    draw m1 [expr {$x - 0.13}] [expr {min($y_pin, $y_track) - 0.13}] \
        [expr {$x + 0.13}] [expr {max($y_pin, $y_track) + 0.13}]
    contact via1 $x $y_track
}

# m2 to m4 stack on a track, then m4 up to y_top
proc caps::filter::riser {x y_track y_top} {
    draw m3 [expr {$x - 0.4}] [expr {$y_track - 0.4}] [expr {$x + 0.4}] [expr {$y_track + 0.4}]
    contact via2 $x $y_track 0.4 0.4
    contact via3 $x $y_track 0.4 0.4
    draw m4 [expr {$x - 0.5}] [expr {$y_track - 0.5}] [expr {$x + 0.5}] $y_top
}

proc caps::filter::centre {name} {
    set values [caps::bbox_um $name]
    return [list [expr {([lindex $values 0] + [lindex $values 2]) / 2.0}] \
                 [expr {([lindex $values 1] + [lindex $values 3]) / 2.0}] \
                 [expr {[lindex $values 2] - [lindex $values 0]}] \
                 [expr {[lindex $values 3] - [lindex $values 1]}]]
}

proc caps::filter::pin {name layer y x1 width} {
    variable port_length
    set half [expr {$width / 2.0}]
    box [expr {$x1 - $port_length}]um [expr {$y - $half}]um ${x1}um [expr {$y + $half}]um
    paint $layer
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

proc core_filter {} {
    foreach name [info vars caps::filter::*] {
        variable $name
    }

    load core_filter -force
    box 0um 0um 0um 0um

    # device row
    set left [expr {$ring_inset + 1.2}]
    caps::filter::device XR $left $device_bottom sky130_fd_pr__res_xhigh_po_0p35 \
        l $res_length nx $res_segments
    lassign [caps::filter::centre XR] resistor_x resistor_y resistor_width resistor_height
    set follower_left [expr {$resistor_x + $resistor_width / 2.0 + $device_gap}]
    caps::filter::device XF $follower_left $device_bottom sky130_fd_pr__nfet_03v3_nvt \
        w $follower_w l $follower_l nf $follower_fingers
    lassign [caps::filter::centre XF] follower_x follower_y follower_width follower_height
    set follower_right [expr {$follower_x + $follower_width / 2.0}]
    set vfilt_exit [expr {$follower_right + 0.8}]
    set gate_exit [expr {$vfilt_exit + 0.84}]
    caps::filter::device XB [expr {$gate_exit + 0.8}] $device_bottom sky130_fd_pr__nfet_01v8 \
        w $bleed_w l $bleed_l
    lassign [caps::filter::centre XB] bleed_x bleed_y bleed_width bleed_height
    caps::filter::device XB2 [expr {$gate_exit + 0.8}] [expr {$device_bottom + $bleed_height + 0.6}] \
        sky130_fd_pr__nfet_01v8 w $bleed_w l $bleed_l
    lassign [caps::filter::centre XB2] diode_x diode_y

    # capacitors
    caps::filter::device XCF $left $cap_bottom sky130_fd_pr__cap_mim_m3_1 \
        w $local_cap_w l $local_cap_l wmax $local_cap_w lmax $local_cap_l
    lassign [caps::filter::centre XCF] local_x local_y local_width local_height
    set local_cap_x [expr {$local_x - $local_width / 2.0 + 0.2 + $local_cap_w / 2.0}]
    caps::filter::device XCG [expr {$local_x + $local_width / 2.0 + 3.0}] $cap_bottom sky130_fd_pr__cap_mim_m3_1 \
        w $gate_cap_w l $gate_cap_l nx $gate_cap_columns ny $gate_cap_rows wmax $gate_cap_w lmax $gate_cap_l
    lassign [caps::filter::centre XCG] gate_x gate_y gate_width gate_height
    set gate_column_x [expr {$gate_x - $gate_width / 2.0 + 0.2 + $gate_cap_w / 2.0}]
    set gate_pitch [expr {$gate_cap_w + 3.06}]

    set devices_right [expr {$bleed_x + $bleed_width / 2.0}]
    set caps_right [expr {$gate_x + $gate_width / 2.0}]
    set caps_top [expr {$gate_y + $gate_height / 2.0}]
    set ring_right [expr {max($devices_right, $caps_right) + 1.5}]
    set ring_top [expr {$caps_top + 1.5}]
    set cell_right [expr {$ring_right + $ring_inset}]

    # resistor segments in series, VIN on the first, gate on the last
    set bar_pitch 0.83
    set pad_y [expr {$resistor_y - $resistor_height / 2.0 + 1.855}]
    set top_pad_y [expr {$resistor_y + $resistor_height / 2.0 - 1.855}]
    set first_bar [expr {$resistor_x - ($res_segments - 1) * $bar_pitch / 2.0}]
    for {set k 0} {$k < $res_segments - 1} {incr k} {
        set x [expr {$first_bar + $k * $bar_pitch}]
        set y [expr {$k % 2 ? $pad_y : $top_pad_y}]
        caps::filter::draw m1 [expr {$x - 0.125}] [expr {$y - 0.5}] [expr {$x + $bar_pitch + 0.125}] [expr {$y + 0.5}]
    }
    set last_bar [expr {$first_bar + ($res_segments - 1) * $bar_pitch}]
    caps::filter::drop $first_bar $pad_y $vin_track
    caps::filter::drop $last_bar $pad_y $gate_track

    # follower: odd diffusions VIN, even ones VFILT
    set pitch [expr {$follower_l + 0.29}]
    set half_fingers [expr {$follower_fingers / 2.0}]
    set vin_bar [expr {$follower_y + $follower_w / 4.0}]
    set vfilt_bar [expr {$follower_y - $follower_w / 4.0}]
    for {set k 0} {$k <= $follower_fingers} {incr k} {
        set x [expr {$follower_x + ($k - $half_fingers) * $pitch}]
        caps::filter::contact via1 $x [expr {$k % 2 ? $vin_bar : $vfilt_bar}]
    }
    set vin_exit [expr {$follower_x - $follower_width / 2.0 - 0.8}]
    set first [expr {$follower_x - $half_fingers * $pitch}]
    set last [expr {$follower_x + $half_fingers * $pitch}]
    caps::filter::draw m2 $vin_exit [expr {$vin_bar - 0.2}] [expr {$last - $pitch}] [expr {$vin_bar + 0.2}]
    caps::filter::draw m2 $first [expr {$vfilt_bar - 0.2}] $vfilt_exit [expr {$vfilt_bar + 0.2}]
    caps::filter::contact via1 $vin_exit $vin_bar
    caps::filter::drop $vin_exit $vin_bar $vin_track
    caps::filter::contact via1 $vfilt_exit $vfilt_bar
    caps::filter::drop $vfilt_exit $vfilt_bar $vfilt_track

    # follower gate bar over the upper poly contacts
    set gate_bar [expr {$follower_y + $follower_w / 2.0 + 0.275}]
    caps::filter::draw m1 [expr {$first + $pitch / 2.0 - 0.28}] [expr {$gate_bar - 0.115}] \
        [expr {$gate_exit + 0.13}] [expr {$gate_bar + 0.115}]
    caps::filter::drop $gate_exit $gate_bar $gate_track

    # bleed pair: XB drain and gate on VFILT, XB2 a diode on bleed
    set pad_offset [expr {$bleed_l / 2.0 + 0.145}]
    foreach y [list $bleed_y $diode_y] {
        caps::filter::draw m1 [expr {$bleed_x - $pad_offset - 0.115}] [expr {$y - 0.6}] \
            [expr {$bleed_x - $pad_offset + 0.245}] [expr {$y + 0.6}]
    }
    caps::filter::drop [expr {$bleed_x - $pad_offset}] [expr {$bleed_y - 0.6}] $vfilt_track
    caps::filter::contact via1 [expr {$bleed_x + $pad_offset}] $bleed_y
    caps::filter::contact via1 [expr {$bleed_x - $pad_offset}] $diode_y
    set bleed_mid [expr {($bleed_y + $diode_y) / 2.0}]
    caps::filter::draw m2 [expr {$bleed_x + $pad_offset - 0.13}] [expr {$bleed_y - 0.13}] \
        [expr {$bleed_x + $pad_offset + 0.13}] [expr {$bleed_mid + 0.13}]
    caps::filter::draw m2 [expr {$bleed_x - $pad_offset - 0.13}] [expr {$bleed_mid - 0.13}] \
        [expr {$bleed_x + $pad_offset + 0.13}] [expr {$bleed_mid + 0.13}]
    caps::filter::draw m2 [expr {$bleed_x - $pad_offset - 0.13}] [expr {$bleed_mid - 0.13}] \
        [expr {$bleed_x - $pad_offset + 0.13}] [expr {$diode_y + 0.13}]

    # XB2 source to its own tap ring
    caps::filter::draw li [expr {$diode_x + $pad_offset - 0.085}] [expr {$diode_y - 0.085}] \
        [expr {$diode_x + $bleed_l / 2.0 + 0.8}] [expr {$diode_y + 0.085}]

    # tracks
    caps::filter::track $vin_track [expr {$first_bar - 0.13}] $cell_right
    caps::filter::track $vfilt_track $vfilt_exit $cell_right
    set gate_riser [expr {$gate_column_x - 2.0}]
    caps::filter::track $gate_track [expr {$last_bar - 0.13}] [expr {$gate_riser + 0.5}]

    # gate to the top plates of XCG
    set strap_top [expr {$cap_bottom - 1.0}]
    caps::filter::riser $gate_riser $gate_track $strap_top
    set last_column_x [expr {$gate_column_x + ($gate_cap_columns - 1) * $gate_pitch}]
    caps::filter::draw m4 [expr {$gate_riser - 0.5}] [expr {$strap_top - 1.0}] [expr {$last_column_x + 0.5}] $strap_top
    for {set column 0} {$column < $gate_cap_columns} {incr column} {
        set x [expr {$gate_column_x + $column * $gate_pitch}]
        caps::filter::draw m4 [expr {$x - 0.5}] [expr {$strap_top - 1.0}] [expr {$x + 0.5}] [expr {$cap_bottom + 0.5}]
    }

    # VFILT to the top plate of XCF
    caps::filter::riser $local_cap_x $vfilt_track [expr {$cap_bottom + 0.5}]

    # bottom plates on m3
    set gate_plate_top [expr {$gate_y + $gate_height / 2.0 - 0.6}]
    set gate_plate_bottom [expr {$gate_y - $gate_height / 2.0 + 0.6}]
    caps::filter::draw m3 [expr {$gate_x - 0.7}] $gate_plate_bottom [expr {$gate_x + 0.7}] $gate_plate_top
    caps::filter::draw m3 [expr {$gate_x - $gate_width / 2.0}] [expr {$gate_y - 0.7}] \
        [expr {$gate_x + $gate_width / 2.0}] [expr {$gate_y + 0.7}]
    caps::filter::draw m3 [expr {$local_x + $local_width / 2.0 - 0.5}] [expr {$local_y - 1.0}] \
        [expr {$gate_x - $gate_width / 2.0 + 0.1}] [expr {$local_y + 1.0}]

    # guard ring round the whole filter
    box ${ring_inset}um ${ring_inset}um ${ring_right}um ${ring_top}um
    sky130::subconn_guard_draw

    # VSS strap, tied to the ring where it crosses it
    caps::filter::draw m3 [expr {$gate_x + $gate_width / 2.0 - 0.1}] [expr {$gate_y - 1.0}] \
        $cell_right [expr {$gate_y + 1.0}]
    caps::filter::contact mcon $ring_right $gate_y 0.17 1.0
    caps::filter::contact via1 $ring_right $gate_y 0.26 1.0
    caps::filter::contact via2 $ring_right $gate_y 0.4 1.0

    # XB2 source to the VSS strap in metal, not only through its tap ring
    caps::filter::contact via1 [expr {$diode_x + $pad_offset}] $diode_y
    caps::filter::draw m2 [expr {$diode_x + $pad_offset - 0.13}] [expr {$diode_y - 0.2}] \
        [expr {$ring_right + 0.2}] [expr {$diode_y + 0.2}]
    caps::filter::draw m2 [expr {$ring_right - 0.2}] [expr {$diode_y - 0.2}] \
        [expr {$ring_right + 0.2}] $gate_y

    # ports
    caps::filter::pin VSS m3 $gate_y $cell_right 2.0
    caps::filter::pin VIN m2 $vin_track $cell_right $track_width
    caps::filter::pin VFILT m2 $vfilt_track $cell_right $track_width

    # The outline runs 1.3 um past the ring on the three edges without ports, so the
    # cell keeps its clearance there. FIXED_BBOX is read in the current snap units, so
    # it is set on the internal grid.
    set cell_top [expr {$ring_top + $ring_inset}]
    box 0um 0um ${cell_right}um ${cell_top}um
    set saved_snap [snap]
    snap internal
    property FIXED_BBOX [box values]
    snap $saved_snap

    select clear
    box 0um 0um 0um 0um
}

# --- error amplifier and gate drive

namespace eval amp {
    variable track_pitch 0.8
    variable unit_gap 0.5
    variable trunk_pitch 1.5
    variable ring_inset 1.3
    variable tracks {}
    variable vias {}
}

# Geometry helpers

proc amp::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc amp::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Vias are queued and painted after all wiring, so that no later metal paint
# lands on a finished contact.
proc amp::via {kind x y} {
    variable vias
    lappend vias [list $kind $x $y]
}

proc amp::flush_vias {} {
    variable vias
    foreach item $vias {
        lassign $item kind x y
        switch $kind {
            mcon {
                rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
                rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
            via1 {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
                rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            via2 {
                rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
                rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
            via3 {
                rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
                rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
                rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
    }
    set vias {}
}

proc amp::bbox {name} {
    select cell $name
    set result {}
    foreach value [box values] {
        lappend result [expr {$value * 0.005}]
    }
    return $result
}

# Place a generated device with its bounding box's lower-left corner at x, y.
proc amp::place {name model x y parameters} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name {*}$parameters
    select cell $name
    move to [um $x] [um $y]
    return [bbox $name]
}

# Tracks

proc amp::reset {} {
    variable tracks
    variable vias
    set tracks {}
    set vias {}
}

proc amp::track {key net y} {
    variable tracks
    if {![dict exists $tracks $key]} {
        dict set tracks $key [dict create net $net y $y xmin 1e9 xmax -1e9]
    }
}

proc amp::touch {key x} {
    variable tracks
    dict with tracks $key {
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x)}]
    }
}

proc amp::track_y {key} {
    variable tracks
    return [dict get $tracks $key y]
}

proc amp::draw_tracks {} {
    variable tracks
    dict for {key track} $tracks {
        dict with track {
            if {$xmax > $xmin} {
                rect m2 [expr {$xmin - 0.25}] [expr {$y - 0.15}] [expr {$xmax + 0.25}] [expr {$y + 0.15}]
            }
        }
    }
}

# A vertical metal3 trunk with a via2 on every track of its net.
proc amp::trunk {net x {ybottom ""}} {
    variable tracks
    set ylow 1e9
    set yhigh -1e9
    dict for {key track} $tracks {
        if {[dict get $track net] ne $net} continue
        set y [dict get $track y]
        touch $key $x
        via via2 $x $y
        set ylow [expr {min($ylow, $y)}]
        set yhigh [expr {max($yhigh, $y)}]
    }
    if {$ybottom ne ""} {
        set ylow $ybottom
    } else {
        set ylow [expr {$ylow - 0.2}]
    }
    rect m3 [expr {$x - 0.2}] $ylow [expr {$x + 0.2}] [expr {$yhigh + 0.2}]
}

# Rows of devices
#
# A unit is {name model w l nf gate strips}; strips lists the net of each
# source/drain strip from left to right. Strips run down on metal1 to the
# tracks below the row, gates run up to the tracks above it.
# Keep units at L 0.15 to nf 1: with more fingers the generator alternates
# their gate contacts between top and bottom, which this row does not wire.

proc amp::row {band units x0 yrow below above {below_start 0.9} {above_start 0.9} {tap 0}} {
    variable track_pitch
    variable unit_gap

    set x $x0
    set placed {}
    set ytop -1e9
    foreach unit $units {
        lassign $unit name model w l nf gate strips

        # Offsets from the generator's bounding box (guard 0, botc 0) to the strip
        # bottom, the first strip centre and the gate pad top. A pfet's box is its n-well.
        if {[string match *pfet* $model]} {
            set yoff 0.31
            set xoff 0.325
            set padoff 0.065
        } else {
            set yoff 0.13
            set xoff 0.145
            set padoff 0.05
        }
        set parameters [list w $w l $l nf $nf guard 0 botc 0]
        lassign [place $name $model $x [expr {$yrow - $yoff}] $parameters] x1 y1 x2 y2
        lappend placed [list $x1 $x2 [expr {$y2 - $padoff}] $xoff $nf $gate $strips]
        set ytop [expr {max($ytop, $y2)}]
        set x [expr {$x2 + $unit_gap}]
    }

    # Substrate taps under and over an nfet row keep every n-diffusion within
    # 15 um of one (LU.2).
    if {$tap} {
        box [um $x0] [um [expr {$yrow - 0.635}]] [um [expr {$x - $unit_gap}]] [um [expr {$yrow - 0.465}]]
        sky130::subconn_draw
        box [um $x0] [um [expr {$ytop + 0.4}]] [um [expr {$x - $unit_gap}]] [um [expr {$ytop + 0.57}]]
        sky130::subconn_draw
    }

    set index 0
    foreach net $below {
        track $band/below/$net $net [expr {$yrow - $below_start - $index * $track_pitch}]
        incr index
    }
    set index 0
    foreach net $above {
        track $band/above/$net $net [expr {$ytop + $above_start + $index * $track_pitch}]
        incr index
    }

    foreach item $placed {
        lassign $item x1 x2 padtop xoff nf gate strips
        set first [expr {$x1 + $xoff}]
        set pitch [expr {($x2 - $xoff - $first) / $nf}]
        set k 0
        foreach net $strips {
            set xs [expr {$first + $k * $pitch}]
            set y [track_y $band/below/$net]
            rect m1 [expr {$xs - 0.115}] [expr {$yrow + 0.05}] [expr {$xs + 0.115}] [expr {$y - 0.18}]
            via via1 $xs $y
            touch $band/below/$net $xs
            incr k
        }
        if {$nf > 1} {
            rect m1 [expr {$first + $pitch / 2}] [expr {$padtop - 0.23}] \
                [expr {$first + $pitch * ($nf - 0.5)}] $padtop
        }
        set xc [expr {($x1 + $x2) / 2}]
        set y [track_y $band/above/$gate]
        rect m1 [expr {$xc - 0.13}] [expr {$padtop - 0.23}] [expr {$xc + 0.13}] [expr {$y + 0.18}]
        via via1 $xc $y
        touch $band/above/$gate $xc
    }
    return [list $x0 $yrow [expr {$x - $unit_gap}] $ytop \
        [expr {$yrow - $below_start - ([llength $below] - 1) * $track_pitch}] \
        [expr {$ytop + $above_start + ([llength $above] - 1) * $track_pitch}]]
}

# Source and drain nets of a unit's strips, sources outside
proc amp::strips {nf source drain} {
    set nets [list $source]
    for {set i 1} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $drain : $source}]
    }
    return $nets
}

# Common-centroid order for a matched pair: AB BA AB BA ...
proc amp::centroid {count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            lappend order A B
        } else {
            lappend order B A
        }
    }
    return $order
}

# Rings and ports

# Trunk columns from x, one a net: {net x ...} and the x after the last
proc amp::trunk_columns {x nets} {
    set trunk_x {}
    foreach net $nets {
        dict set trunk_x $net $x
        set x [expr {$x + $amp::trunk_pitch}]
    }
    return [list $trunk_x $x]
}

# Trunks, VSS ring and ports of a finished cell. South trunks run to the bottom edge and end in
# m3 ports; the west port and the east ports are m2 on their tracks.
proc amp::finish {trunk_x south ring_key west east inset width height} {
    dict for {net x} $trunk_x {
        if {$net in $south} {
            amp::trunk $net $x 0
        } else {
            amp::trunk $net $x
        }
    }

    # Guard ring on VSS
    amp::substrate_ring $inset $inset [expr {$width - $inset}] [expr {$height - $inset}]
    amp::ring_tie [expr {[dict get $trunk_x VSS] + 0.5}] $inset $ring_key

    # Ports
    lassign $west net key
    set y [amp::track_y $key]
    amp::touch $key 0.25
    amp::pin $net m2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    foreach {net key} $east {
        set y [amp::track_y $key]
        amp::touch $key [expr {$width - 0.25}]
        amp::pin $net m2 [expr {$width - 1.0}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    foreach net $south {
        set x [dict get $trunk_x $net]
        amp::pin $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }

    amp::draw_tracks
    amp::flush_vias
    amp::fix_bbox $width $height
    return [list $width $height]
}

# A matched pair as one row: units of A and B in centroid order between two dummies on the
# dummy net. Each side is {name gate source drain}.
proc amp::matched_row {prefix model total_w finger_w l nf dummy side_a side_b} {
    set row [list [list ${prefix}_dummy_l $model $finger_w $l 1 $dummy [list $dummy $dummy]]]
    set k 0
    foreach side [amp::centroid [expr {$total_w / ($finger_w * $nf)}]] {
        if {$side eq "A"} {
            lassign $side_a name gate source drain
        } else {
            lassign $side_b name gate source drain
        }
        lappend row [list ${name}_$k $model $finger_w $l $nf $gate [amp::strips $nf $source $drain]]
        incr k
    }
    lappend row [list ${prefix}_dummy_r $model $finger_w $l 1 $dummy [list $dummy $dummy]]
    return $row
}

proc amp::substrate_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
}

proc amp::well_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::nwell_draw
}

# Tie a ring's bottom side at x to a track.
proc amp::ring_tie {x yring key} {
    set ytrack [track_y $key]
    rect m1 [expr {$x - 0.13}] $yring [expr {$x + 0.13}] $ytrack
    via mcon $x $yring
    via via1 $x $ytrack
    touch $key $x
}

proc amp::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# FIXED_BBOX is read in lambda (0.01 um), not in internal units; it becomes the
# cell boundary in the GDS and keeps the 1 um margin on the edges without ports.
proc amp::fix_bbox {width height} {
    property FIXED_BBOX "0 0 [expr {round($width / 0.01)}] [expr {round($height / 0.01)}]"
}

# Error amplifier without its C_EA capacitors

proc core_amp {} {
    set pair_w 160
    set pair_l 2
    set pair_finger_w 20
    set pair_nf 2
    set mirror_w 160
    set mirror_l 4
    set mirror_finger_w 20
    set mirror_nf 4
    set unit_w 2
    set unit_l 2
    set tail_units 2
    set track_units 6
    set xtd_w 4
    set xtm_w 8
    set switch_w 8
    set switch_l 0.15
    set park_w 0.42
    set park_l 0.5
    set inv_nw 0.42
    set inv_pw 0.84
    set inv_l 0.15

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set x0 4.0
    set inset $amp::ring_inset

    load core_amp -force
    amp::reset

    # Bias array
    set units [lrepeat [expr {$xtm_w / $unit_w}] M]
    set flank {}
    foreach {kind count} [list D [expr {$xtd_w / $unit_w}] T $tail_units S $track_units] {
        set flank [concat $flank [lrepeat $count $kind]]
    }
    set side 0
    foreach kind $flank {
        if {$side} {
            lappend units $kind
        } else {
            set units [linsert $units 0 $kind]
        }
        set side [expr {!$side}]
    }
    set row [list [list bias_dummy_l $nfet $unit_w $unit_l 1 VSS {VSS VSS}]]
    set k 0
    foreach kind $units {
        switch $kind {
            M {lappend row [list xtm_$k $nfet $unit_w $unit_l 1 NTRACK {VSS tail_on}]}
            D {lappend row [list xtd_$k $nfet $unit_w $unit_l 1 NTRACK {VSS NTRACK}]}
            T {lappend row [list xt_$k $nfet $unit_w $unit_l 1 NBIAS {VSS tail_on}]}
            S {lappend row [list xs_$k $nfet $unit_w $unit_l 1 NBIAS {VSS NTRACK}]}
        }
        incr k
    }
    lappend row [list bias_dummy_r $nfet $unit_w $unit_l 1 VSS {VSS VSS}]
    set below {VSS NTRACK tail_on}
    set above {NBIAS NTRACK VSS}
    set yrow [expr {$inset + 1.7 + 0.9 + ([llength $below] - 1) * $amp::track_pitch}]
    set bias [amp::row bias $row $x0 $yrow $below $above]

    # Input pair, tail switch and enable buffer nfets
    set row [amp::matched_row pair $nfet $pair_w $pair_finger_w $pair_l $pair_nf VSS \
        {xm1 INP tail mir} {xm2 INN tail OUT}]
    lappend row [list xsw $nfet $switch_w $switch_l 1 en_on {tail_on tail}]
    lappend row [list xpk $nfet $park_w $park_l 1 enb {NBIAS OUT}]
    lappend row [list xeni $nfet $inv_nw $inv_l 1 EN {VSS enb}]
    lappend row [list xebi $nfet $inv_nw $inv_l 1 enb {VSS en_on}]
    set below {tail mir OUT VSS tail_on NBIAS enb en_on}
    set above {INP INN VSS en_on enb EN}
    set yrow [expr {[lindex $bias 5] + 0.8 + 0.9 + ([llength $below] - 1) * $amp::track_pitch}]
    set pair [amp::row pair $row $x0 $yrow $below $above 0.9 0.9 1]

    # Mirror and enable buffer pfets in one n-well
    set row [amp::matched_row mirror $lvt $mirror_w $mirror_finger_w $mirror_l $mirror_nf VFILT \
        {xm3 mir VFILT mir} {xm4 mir VFILT OUT}]
    lappend row [list xenp $pfet $inv_pw $inv_l 1 EN {VFILT enb}]
    lappend row [list xebp $pfet $inv_pw $inv_l 1 enb {VFILT en_on}]
    set below {VFILT mir OUT enb en_on}
    set above {mir VFILT EN enb}
    set well_gap 0.7
    set below_start [expr {0.31 + $well_gap + 1.0}]
    set above_start [expr {$well_gap + 1.0}]
    set yrow [expr {[lindex $pair 5] + 0.8 + $below_start + ([llength $below] - 1) * $amp::track_pitch}]
    set mirror [amp::row mirror $row $x0 $yrow $below $above $below_start $above_start]
    lassign $mirror mx1 myrow mx2 mytop
    set well_bottom [expr {$myrow - 0.31 - $well_gap}]
    set well_right [expr {$mx2 + $well_gap}]
    amp::well_ring [expr {$mx1 - $well_gap}] $well_bottom $well_right [expr {$mytop + $well_gap}]
    amp::ring_tie [expr {$well_right - 0.4}] $well_bottom mirror/below/VFILT

    # Trunks
    set right 0
    foreach part [list $bias $pair $mirror] {
        set right [expr {max($right, [lindex $part 2])}]
    }
    set xt [expr {max($right, $well_right) + 1.5}]
    set trunk_x [amp::trunk_columns $xt {tail_on NTRACK NBIAS VSS EN en_on enb mir OUT VFILT}]
    set width [expr {[lindex $trunk_x end] + $inset + 0.6}]
    set height [expr {[lindex $mirror 5] + 0.9 + $inset}]
    return [amp::finish [lindex $trunk_x 0] {VSS NTRACK NBIAS EN} bias/below/VSS {OUT pair/below/OUT} \
        {INP pair/above/INP INN pair/above/INN VFILT mirror/below/VFILT} $inset $width $height]
}

# Gate drive without the diode XD and the replica XR

proc core_drive {} {
    set limit_units 50
    set limit_rows 2
    set unit_w 2
    set unit_l 2
    set sink_w 16
    set sink_l 4
    set sink_nf 4
    set switch_w 4
    set switch_l 0.15
    set pullup_w 1
    set pullup_l 0.15
    set inv_nw 0.42
    set inv_pw 0.84
    set inv_l 0.15
    set filter_l 100
    set filter_count 3
    set filter_pitch 0.83
    set cap_w 50
    set cap_l 50
    set cap_count 2

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set x0 4.0
    set inset $amp::ring_inset
    set pitch $amp::track_pitch

    load core_drive -force
    amp::reset

    # Limiter array, with a dummy at each end of every row
    set per_row [expr {$limit_units / $limit_rows}]
    set top [expr {$inset + 1.7 - 0.8}]
    set rows {}
    set k 0
    for {set r 0} {$r < $limit_rows} {incr r} {
        set row [list [list limit_dummy_l$r $nfet $unit_w $unit_l 1 VSS {VSS VSS}]]
        for {set i 0} {$i < $per_row} {incr i} {
            lappend row [list xl_$k $nfet $unit_w $unit_l 1 limit_gate {enable limit}]
            incr k
        }
        lappend row [list limit_dummy_r$r $nfet $unit_w $unit_l 1 VSS {VSS VSS}]
        set below {VSS enable limit}
        set above {limit_gate VSS}
        set yrow [expr {$top + 0.8 + 0.9 + ([llength $below] - 1) * $pitch}]
        set placed [amp::row limit$r $row $x0 $yrow $below $above 0.9 0.9 1]
        lappend rows $placed
        set top [lindex $placed 5]
    }

    # Sink, enable switch and buffer nfets
    set row [list [list xs $nfet [expr {$sink_w / $sink_nf}] $sink_l $sink_nf EA_OUT \
        [amp::strips $sink_nf limit PG]]]
    lappend row [list xe $nfet $switch_w $switch_l 1 en_on {VSS enable}]
    lappend row [list xin1 $nfet $inv_nw $inv_l 1 EN {VSS enb}]
    lappend row [list xin2 $nfet $inv_nw $inv_l 1 enb {VSS en_on}]
    set below {limit PG enable VSS enb en_on}
    set above {EA_OUT en_on EN enb}
    set yrow [expr {$top + 0.8 + 0.9 + ([llength $below] - 1) * $pitch}]
    set sink [amp::row sink $row $x0 $yrow $below $above 0.9 0.9 1]
    lappend rows $sink

    # Buffer and pull-up pfets in an n-well on VIN
    set row [list [list xip1 $pfet $inv_pw $inv_l 1 EN {VIN enb}]]
    lappend row [list xip2 $pfet $inv_pw $inv_l 1 enb {VIN en_on}]
    lappend row [list xu $pfet $pullup_w $pullup_l 1 en_on {VIN PG}]
    set below {VIN enb en_on PG}
    set above {EN enb en_on}
    set well_gap 0.7
    set below_start [expr {0.31 + $well_gap + 1.0}]
    set above_start [expr {$well_gap + 1.0}]
    set yrow [expr {[lindex $sink 5] + 0.8 + $below_start + ([llength $below] - 1) * $pitch}]
    set pull [amp::row pull $row $x0 $yrow $below $above $below_start $above_start]
    lappend rows $pull
    lassign $pull px1 pyrow px2 pytop
    set well_bottom [expr {$pyrow - 0.31 - $well_gap}]
    set well_right [expr {$px2 + $well_gap}]
    amp::well_ring [expr {$px1 - $well_gap}] $well_bottom $well_right [expr {$pytop + $well_gap}]
    amp::ring_tie [expr {$well_right - 0.4}] $well_bottom pull/below/VIN

    # Limit bias filter strips in series
    set ytrack [expr {[lindex $pull 5] + 1.2}]
    amp::track filter/below/NBIAS NBIAS $ytrack
    set y [expr {$ytrack + 1.5}]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrl l $filter_l nx $filter_count guard 0
    select cell xrl
    rotate 90
    move to [amp::um $x0] [amp::um $y]
    lassign [amp::bbox xrl] rx1 ry1 rx2 ry2
    set centres {}
    for {set i 0} {$i < $filter_count} {incr i} {
        lappend centres [expr {$ry1 + 0.175 + $i * $filter_pitch}]
    }
    set left [expr {$rx1 + 1.0}]
    set right [expr {$rx2 - 1.0}]
    for {set i 1} {$i < $filter_count} {incr i} {
        set x [expr {$i % 2 ? $left : $right}]
        amp::rect m1 [expr {$x - 0.125}] [expr {[lindex $centres [expr {$i - 1}]] - 0.125}] \
            [expr {$x + 0.125}] [expr {[lindex $centres $i] + 0.125}]
    }
    amp::rect m1 [expr {$right - 0.13}] [lindex $centres 0] [expr {$right + 0.13}] [expr {$ytrack + 0.18}]
    amp::via via1 $right $ytrack
    amp::touch filter/below/NBIAS $right

    # Filter capacitor
    # Each unit's top plate drops on a metal4 tab to a metal3 island 1.9 um below
    # the bottom plate, outside the 1.2 um that capm.2b keeps clear of it.
    set vss_y [expr {$ry2 + 1.2}]
    set gate_y [expr {$vss_y + $pitch}]
    amp::track cap/VSS VSS $vss_y
    amp::track cap/limit_gate limit_gate $gate_y
    set free_x [expr {$filter_count % 2 ? $left : $right}]
    amp::rect m1 [expr {$free_x - 0.13}] [lindex $centres end] [expr {$free_x + 0.13}] [expr {$gate_y - 0.18}]
    amp::via via1 $free_x $gate_y
    amp::touch cap/limit_gate $free_x

    set cy [expr {$gate_y + 2.5}]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcl w $cap_w l $cap_l nx $cap_count ny 1 \
        wmax $cap_w lmax $cap_l
    select cell xcl
    move to [amp::um $x0] [amp::um $cy]
    lassign [amp::bbox xcl] cx1 cy1 cx2 cy2
    # The generator leaves 1.2 um between the units' bottom plates.
    set unit_pitch [expr {($cx2 - $cx1 + 1.2) / $cap_count}]
    for {set i 0} {$i < $cap_count} {incr i} {
        set ux [expr {$cx1 + $i * $unit_pitch}]
        set tab_x [expr {$ux + $unit_pitch / 2}]
        set tab_y [expr {$cy1 - 1.9}]
        amp::rect m4 [expr {$tab_x - 0.5}] [expr {$tab_y - 0.165}] [expr {$tab_x + 0.5}] [expr {$cy1 + 1.0}]
        amp::via via3 $tab_x $tab_y
        amp::rect m3 [expr {$tab_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$tab_x + 0.2}] $tab_y
        amp::via via2 $tab_x $gate_y
        amp::touch cap/limit_gate $tab_x
        set plate_x [expr {$ux + 5.0}]
        amp::rect m3 [expr {$plate_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$plate_x + 0.2}] [expr {$cy1 + 0.5}]
        amp::via via2 $plate_x $vss_y
        amp::touch cap/VSS $plate_x
    }

    # Trunks
    set right_edge 0
    foreach part $rows {
        set right_edge [expr {max($right_edge, [lindex $part 2])}]
    }
    set xt [expr {max($right_edge, $well_right) + 1.5}]
    set trunk_x [amp::trunk_columns $xt {PG VSS EN enable limit limit_gate en_on enb}]
    set width [expr {max([lindex $trunk_x end], $cx2) + $inset + 0.6}]
    set height [expr {$cy2 + 1.0 + $inset}]
    return [amp::finish [lindex $trunk_x 0] {PG VSS EN} limit0/below/VSS {EA_OUT sink/above/EA_OUT} \
        {VIN pull/below/VIN NBIAS filter/below/NBIAS} $inset $width $height]
}

# --- top level: parts placed by origin, wired with met2 across and met3 up

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# met2 to met3 at a point
proc via23 {x y} {
    set h 0.3
    rect metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::via2_draw
}

# met3 to met4 over a box
proc via34 {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::via3_draw
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# horizontal met2 and vertical met3 wires, 0.5 um wide
proc h2 {y x1 x2} {
    rect metal2 [expr {min($x1, $x2)}] [expr {$y - 0.25}] [expr {max($x1, $x2)}] [expr {$y + 0.25}]
}

proc v3 {x y1 y2} {
    rect metal3 [expr {$x - 0.25}] [expr {min($y1, $y2)}] [expr {$x + 0.25}] [expr {max($y1, $y2)}]
}

proc ldo_core {} {
    core_pass
    core_caps
    core_filter
    core_amp
    core_drive

    load ldo_core -force

    # floorplan: output capacitor and C_EA over the pass array, drive, amplifier and filter in a column
    set pass_x 10.0
    set caps_y 69.82
    set col_x 402.0
    set drive_y 69.82
    set amp_y 180.5
    set filter_y 264.4
    foreach {cell x y} [list core_pass $pass_x 0 core_caps 0 $caps_y core_drive $col_x $drive_y \
                            core_amp $col_x $amp_y core_filter $col_x $filter_y] {
        box 0 0 0 0
        getcell $cell child 0 0 parent [um $x] [um $y]
    }

    # spines and pin columns
    set ea_x 392.5
    set ntrack_x 397.25
    set vfilt_x 551.75
    set vin_x1 556.0
    set vin_x2 562.0
    set vss_x1 568.0
    set vss_x2 574.0
    set en_x 580.0
    set nbias_x 584.0
    set pin_x 590.0
    set vss_bus_y {-14.0 -8.0}

    # VOUT: pass bar up into the capacitor strap
    via34 [expr {$pass_x + 2.0}] 66.0 [expr {$pass_x + 76.5}] [expr {$caps_y + 11.0}]
    pin VOUT metal3 [expr {$pass_x + 2.0}] 60.0 [expr {$pass_x + 10.0}] 66.0

    # VIN: pass bar east on met4 to the VIN spine
    pin VIN metal3 $pass_x 0.0 [expr {$pass_x + 78.5}] 10.0
    via34 [expr {$pass_x + 70.0}] 1.0 [expr {$pass_x + 77.5}] 9.0
    rect metal4 [expr {$pass_x + 70.0}] 1.0 $vin_x2 9.0
    rect metal4 $vin_x1 1.0 $vin_x2 [expr {$filter_y + 4.0}]

    # VSS: capacitor plates down the west side, along the bottom, up the VSS spine
    rect metal3 0.0 [lindex $vss_bus_y 0] 2.0 [expr {$caps_y + 20.0}]
    rect metal3 0.0 [lindex $vss_bus_y 0] $vss_x2 [lindex $vss_bus_y 1]
    rect metal3 $vss_x1 [lindex $vss_bus_y 0] $vss_x2 [expr {$filter_y + 99.0}]
    pin VSS metal3 0.0 [lindex $vss_bus_y 0] 10.0 [lindex $vss_bus_y 1]

    # PG and NTRACK from the pass array's east side
    set pg_y [expr {7.0}]
    set nt_y [expr {3.5}]
    set pg_x [expr {$col_x + 88.16}]
    h2 $pg_y [expr {$pass_x + 78.0}] $pg_x
    via23 $pg_x $pg_y
    v3 $pg_x $pg_y [expr {$drive_y + 0.8}]
    h2 $nt_y [expr {$pass_x + 78.0}] $ntrack_x
    via23 $ntrack_x $nt_y

    # amplifier's south ports in the channel above the drive
    set amp_nt_x [expr {$col_x + 94.5}]
    set amp_nb_x [expr {$col_x + 96.0}]
    set amp_vss_x [expr {$col_x + 97.5}]
    set amp_en_x [expr {$col_x + 99.0}]
    set track_nt 173.5
    set track_nb 175.0
    set track_vss 176.5
    set track_en 178.0
    v3 $ntrack_x $nt_y $track_nt
    via23 $ntrack_x $track_nt
    h2 $track_nt $ntrack_x $amp_nt_x
    foreach {x track east} [list $amp_nt_x $track_nt {} $amp_nb_x $track_nb $nbias_x \
                                 $amp_vss_x $track_vss [expr {($vss_x1 + $vss_x2) / 2}] $amp_en_x $track_en $en_x] {
        v3 $x $track [expr {$amp_y + 0.8}]
        via23 $x $track
        if {$east ne ""} {
            h2 $track $x $east
            via23 $east $track
        }
    }

    # drive's south ports
    set drive_vss_x [expr {$col_x + 89.66}]
    set drive_en_x [expr {$col_x + 91.16}]
    set track_dvss 60.0
    set track_den 63.0
    v3 $drive_vss_x $track_dvss [expr {$drive_y + 0.8}]
    via23 $drive_vss_x $track_dvss
    h2 $track_dvss $drive_vss_x [expr {($vss_x1 + $vss_x2) / 2}]
    via23 [expr {($vss_x1 + $vss_x2) / 2}] $track_dvss
    v3 $drive_en_x $track_den [expr {$drive_y + 0.8}]
    via23 $drive_en_x $track_den
    h2 $track_den $drive_en_x $en_x
    via23 $en_x $track_den
    v3 $en_x $track_den $track_en
    pin EN metal3 [expr {$en_x - 0.25}] [expr {$track_den + 1.0}] [expr {$en_x + 0.25}] [expr {$track_den + 3.0}]

    # drive's east ports
    set drive_vin_y [expr {$drive_y + 33.72}]
    set drive_nb_y [expr {$drive_y + 41.73}]
    h2 $drive_vin_y [expr {$col_x + 110.3}] [expr {$vin_x1 + 3.0}]
    via23 [expr {$vin_x1 + 3.0}] $drive_vin_y
    via34 [expr {$vin_x1 + 2.5}] [expr {$drive_vin_y - 0.5}] [expr {$vin_x1 + 3.5}] [expr {$drive_vin_y + 0.5}]
    h2 $drive_nb_y [expr {$col_x + 110.3}] $nbias_x
    via23 $nbias_x $drive_nb_y
    v3 $nbias_x $drive_nb_y $track_nb
    pin NBIAS metal3 [expr {$nbias_x - 0.25}] [expr {$drive_nb_y + 1.0}] [expr {$nbias_x + 0.25}] [expr {$drive_nb_y + 3.0}]

    # EA_OUT: amplifier and drive west ports to the C_EA strap
    set ea_amp_y [expr {$amp_y + 15.24}]
    set ea_drive_y [expr {$drive_y + 28.12}]
    v3 $ea_x $ea_drive_y $ea_amp_y
    foreach y [list $ea_amp_y $ea_drive_y] {
        h2 $y $ea_x [expr {$col_x + 0.5}]
        via23 $ea_x $y
        via34 [expr {$ea_x - 0.5}] [expr {$y - 0.5}] [expr {$ea_x + 0.5}] [expr {$y + 0.5}]
        rect metal4 388.0 [expr {$y - 0.5}] [expr {$ea_x + 0.5}] [expr {$y + 0.5}]
    }

    # amplifier's east ports
    set inp_y [expr {$amp_y + 39.08}]
    set inn_y [expr {$amp_y + 39.88}]
    set amp_vfilt_y [expr {$amp_y + 47.08}]
    rect metal2 [expr {$col_x + 109.4}] [expr {$inp_y - 0.15}] $pin_x [expr {$inp_y + 0.15}]
    rect metal2 [expr {$col_x + 109.4}] [expr {$inn_y - 0.15}] $pin_x [expr {$inn_y + 0.15}]
    pin VREF_SS metal2 [expr {$pin_x - 1.0}] [expr {$inp_y - 0.15}] $pin_x [expr {$inp_y + 0.15}]
    pin INN metal2 [expr {$pin_x - 1.0}] [expr {$inn_y - 0.15}] $pin_x [expr {$inn_y + 0.15}]
    h2 $amp_vfilt_y [expr {$col_x + 109.4}] $vfilt_x
    via23 $vfilt_x $amp_vfilt_y

    # filter's east ports
    set filter_vin_y [expr {$filter_y + 3.0}]
    set filter_vfilt_y [expr {$filter_y + 4.5}]
    set filter_vss_y [expr {$filter_y + 97.6}]
    v3 $vfilt_x $amp_vfilt_y $filter_vfilt_y
    via23 $vfilt_x $filter_vfilt_y
    h2 $filter_vfilt_y [expr {$col_x + 146.6}] $vfilt_x
    h2 $filter_vin_y [expr {$col_x + 146.6}] [expr {$vin_x1 + 3.0}]
    via23 [expr {$vin_x1 + 3.0}] $filter_vin_y
    via34 [expr {$vin_x1 + 2.5}] [expr {$filter_vin_y - 0.5}] [expr {$vin_x1 + 3.5}] [expr {$filter_vin_y + 0.5}]
    rect metal3 [expr {$col_x + 146.6}] [expr {$filter_vss_y - 1.0}] $vss_x2 [expr {$filter_vss_y + 1.0}]
}

ldo_core
select top cell
gds write ldo_core.gds
quit -noprompt
