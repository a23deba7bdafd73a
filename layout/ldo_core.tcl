# ldo_core layout: pass array, capacitor arrays, supply filter, amplifier, gate drive and bleed, wired at the top
# make layout runs it in build/layout, where it writes ldo_core.gds

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# --- pass array with its diode and replica

namespace eval pass {
    # device sizes
    variable pass_units 200
    variable unit_w 22.5
    variable unit_l 0.35
    variable replica_w 9.0
    variable model sky130_fd_pr__pfet_01v8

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

# Taps and via stacks

proc pass::stack {x1 x2 yc} {
    via_box via1 $x1 [expr {$yc - 0.13}] $x2 [expr {$yc + 0.13}]
    via_box via2 $x1 [expr {$yc - 0.14}] $x2 [expr {$yc + 0.14}]
}

# vertical n-tap, drawn as the kit's guard ring draws one side
proc pass::tap_strip {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect nsd [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
}

# Device placement

# A device is placed by the centre of its diffusion; the generator's cell is symmetric about it.
proc pass::device {name w nf cx yb} {
    variable model
    variable unit_l
    place $name $model [list w $w l $unit_l nf $nf guard 0] $cx [expr {$yb + [finger_run $nf] / 2.0}] c {rotate 90}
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
        set x1 [on_grid [expr {$cx - $unit_w / 2.0 + $n * ($width + $strap_gap)}]]
        set net [expr {$n % 2 == 0 ? "VIN" : "VOUT"}]
        lappend result [list $x1 [on_grid [expr {$x1 + $width}]] $net]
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
    device $name $unit_w $nf $cx $yb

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
    device $name $unit_w 1 $cx $yb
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
    device $name $replica_w 1 $cx $yb
    strip_to_straps $cx $half_w [strip_y $yb [expr {1 - $drain_k}]] VIN
    set g [gate_y $yb 0]
    foreach side {-1 1} {
        set x1 [expr {$cx + $side * ($half_w + $pad_in)}]
        set x2 [expr {$cx + $side * ($unit_w / 2.0 + $spine_offset)}]
        rect m1 [expr {min($x1, $x2)}] [expr {$g - 0.115}] [expr {max($x1, $x2)}] [expr {$g + 0.115}]
    }
    set yd [strip_y $yb $drain_k]
    via via1 $cx $yd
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

    part core_pass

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
    set yc [on_grid [expr {$y0 + $run / 2.0}]]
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
        rect m1 [expr {$s - 0.25}] [lindex $pg_bar_y 0] [expr {$s + 0.25}] $spine_top
    }
    rect m1 [expr {[lindex $spines 0] - 0.25}] [lindex $pg_bar_y 0] \
        [expr {$right_spine + 0.25}] [lindex $pg_bar_y 1]
    rect m1 [expr {$right_spine - 0.25}] [lindex $pg_y 0] [expr {$right_spine + 0.25}] $spine_top
    via_box via1 [expr {$right_spine - 0.2}] [expr {[lindex $pg_y 0] + 0.2}] \
        [expr {$right_spine + 0.2}] [expr {[lindex $pg_y 1] - 0.2}]
    rect m2 [expr {$right_spine - 0.2}] [lindex $pg_y 0] $width [lindex $pg_y 1]
    pin PG m2 [expr {$width - 1.0}] [lindex $pg_y 0] $width [lindex $pg_y 1]

    # NTRACK down the centre gap between straps, then out under the VIN bar
    lassign $ntrack_y n1 n2
    rect m2 [expr {$cx - 0.2}] $n1 [expr {$cx + 0.2}] [expr {$ntrack_top + 0.18}]
    rect m2 [expr {$cx - 0.2}] $n1 $width $n2
    pin NTRACK m2 [expr {$width - 1.0}] [expr {$n1 - 0.5}] $width [expr {$n2 + 0.5}]

    # n-well and VIN tap ring, tied up to the VIN bar under it
    set ring_top [expr {$y_top + 1.2}]
    kit nwell $ring_inset $ring_inset [expr {$width - $ring_inset}] $ring_top

    # The ring alone leaves the column centres more than 15 um from a tap (LU.3), so each gap
    # between columns gets a tap under its PG spine, joined to the ring at both ends.
    foreach s [lrange $spines 1 end-1] {
        pass::tap_strip $s $ring_inset $ring_top
    }
    foreach c $centres {
        via_box mcon [expr {$c - 3.0}] [expr {$ring_inset - 0.085}] [expr {$c + 3.0}] [expr {$ring_inset + 0.085}]
        pass::stack [expr {$c - 3.0}] [expr {$c + 3.0}] $ring_inset
    }

    # met3 straps and bars
    foreach c $centres {
        foreach strap [pass::straps $c] {
            lassign $strap a b net
            if {$net eq "VIN"} {
                rect m3 $a [expr {$bar_height - 1.0}] $b [expr {$y_top + 0.05}]
            } else {
                rect m3 $a [expr {$bar_height + $strap_end_space}] $b [expr {$height - 1.0}]
            }
        }
    }
    pin VIN m3 0 0 $width $bar_height
    pin VOUT m3 0 [expr {$height - $bar_height}] $width $height

    finish_part
}

# --- capacitor arrays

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

proc caps::stacked_pair {prefix type x y} {
    variable mim_w
    variable mim_l
    variable stack_shift
    stacked_mim_pair $prefix $type $x $y $mim_w $mim_l $stack_shift
}

# One block of stacked pairs in alternating columns a b a b ...; returns the column
# centres. Columns fill from the bottom row, so a short last column ends low.
proc caps::stacked_block {prefix pairs x0 y0 {row_count ""}} {
    variable mim_w
    variable mim_l
    variable rows
    variable vss_gap
    variable ea_gap
    variable row_gap

    if {$row_count eq ""} {
        set row_count $rows
    }
    set columns [expr {($pairs + $row_count - 1) / $row_count}]
    set pitch_y [expr {$mim_l + $row_gap}]
    set centres {}
    set x $x0
    set placed 0
    for {set column 0} {$column < $columns} {incr column} {
        set type [expr {$column % 2 ? "b" : "a"}]
        set count [expr {min($row_count, $pairs - $placed)}]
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
proc caps::stacked_straps {centres y0 m4_bottom m4_top {row_count ""}} {
    variable mim_w
    variable mim_l
    variable row_gap
    variable rows

    if {$row_count eq ""} {
        set row_count $rows
    }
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
        rect m4 [lindex $band 0] $m4_bottom [lindex $band 1] $top
        set column [lsort -real [list [expr {$x + $side * ($half_w + 1.8)}] [expr {$x + $side * ($half_w + 3.4)}]]]
        rect m5 [lindex $column 0] [expr {$y_low - 0.4}] [lindex $column 1] [expr {$y_high + 0.4}]

        # upper plates along the column
        rect m5 [expr {$x - $half_w + 1.0}] [expr {$y_low + 0.5}] \
            [expr {$x + $half_w - 1.0}] [expr {$y_high - 0.5}]

        # bottom-plate island, via4 and m5 bridge
        if {$type eq "a"} {
            set island_x0 [expr {$x + $half_w + 1.16}]
            set island_x1 [expr {$x + $half_w + 2.44}]
            rect m4 $island_x0 [expr {$y_low + 0.2}] $island_x1 [expr {$y_high - 0.2}]
            rect via4 $island_x0 [expr {$y_low + 0.5}] $island_x1 [expr {$y_high - 0.5}]
            rect m5 [expr {$x + $half_w - 1.0}] [expr {$y_low + 0.5}] \
                [expr {$island_x1 + 0.31}] [expr {$y_high - 0.5}]
        } else {
            # A short last column keeps its bridge as tall as its neighbour's, to avoid an m5 notch.
            set bridge_high [expr {$y0 + ($row_count - 1) * $pitch_y + $half_l}]
            rect m5 [expr {$x - $half_w - 2.75}] [expr {$y_low + 0.5}] \
                [expr {$x - $half_w + 1.0}] [expr {$bridge_high - 0.5}]
        }
    }
}

proc core_caps {} {
    foreach name [info vars caps::*] {
        variable $name
    }

    part core_caps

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
    rect m3 [expr {$vss_port / 2.0}] $vss_bottom [expr {$first_x - $half_w - 0.1}] $vss_top
    foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
        rect m3 [expr {[lindex $left 0] + $half_w + 0.1}] $vss_bottom \
            [expr {[lindex $right 0] - $half_w - 0.1}] $vss_top
    }
    for {set row 0} {$row < $rows - 1} {incr row} {
        set y [expr {$y0 + $row * $pitch_y + $half_l}]
        rect m3 [expr {$vss_port / 2.0}] [expr {$y + 0.1}] \
            [expr {$ea_last + $half_w + 0.2}] [expr {$y + $row_gap - 0.1}]
    }
    pin VSS m3 0 $vss_bottom $vss_port $vss_top

    # VOUT strap
    lassign [lindex $out_columns 0] out_first
    pin VOUT m4 [expr {$out_first - $half_w - 3.0}] 0 [expr {$out_last + $half_w + 0.2}] $vout_strap

    # C_EA strap, on cz behind the zero resistor
    lassign [lindex $ea_columns 0] ea_first
    rect m4 [expr {$ea_first - $half_w - 3.0}] $ea_strap_bottom \
        [expr {$ea_last + $half_w + 1.8}] $ea_strap_top
    pin cz m4 [expr {$ea_last + $half_w + 1.8}] $array_bottom $cell_right $cell_top

    finish_part
}

# --- supply filter

namespace eval filter {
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

proc filter::track {y x0 x1} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# m1 drop from a device pin to an m2 track
proc filter::drop {x y_pin y_track} {
    rect m1 [expr {$x - 0.13}] [expr {min($y_pin, $y_track) - 0.13}] \
        [expr {$x + 0.13}] [expr {max($y_pin, $y_track) + 0.13}]
    via via1 $x $y_track
}

# m2 to m4 stack on a track, then m4 up to y_top
proc filter::riser {x y_track y_top} {
    rect m3 [expr {$x - 0.4}] [expr {$y_track - 0.4}] [expr {$x + 0.4}] [expr {$y_track + 0.4}]
    via via2 $x $y_track 0.4 0.4
    via via3 $x $y_track 0.4 0.4
    rect m4 [expr {$x - 0.5}] [expr {$y_track - 0.5}] [expr {$x + 0.5}] $y_top
}

proc core_filter {} {
    foreach name [info vars filter::*] {
        variable $name
    }

    part core_filter

    # device row
    set left [expr {$ring_inset + 1.2}]
    set resistor [place XR sky130_fd_pr__res_xhigh_po_0p35 [list l $res_length nx $res_segments] \
        $left $device_bottom]
    lassign $resistor rx1 ry1 rx2 ry2
    set follower [place XF sky130_fd_pr__nfet_03v3_nvt \
        [list w $follower_w l $follower_l nf $follower_fingers] [expr {$rx2 + $device_gap}] $device_bottom]
    lassign $follower fx1 fy1 fx2 fy2
    lassign [middle $follower] follower_x follower_y
    set vfilt_exit [expr {$fx2 + 0.8}]
    set gate_exit [expr {$vfilt_exit + 0.84}]
    set bleed_size [list w $bleed_w l $bleed_l]
    set bleed [place XB sky130_fd_pr__nfet_01v8 $bleed_size [expr {$gate_exit + 0.8}] $device_bottom]
    lassign $bleed bx1 by1 bx2 by2
    lassign [middle $bleed] bleed_x bleed_y
    set diode [place XB2 sky130_fd_pr__nfet_01v8 $bleed_size [expr {$gate_exit + 0.8}] [expr {$by2 + 0.6}]]
    lassign [middle $diode] diode_x diode_y

    # capacitors
    set local [place XCF sky130_fd_pr__cap_mim_m3_1 \
        [list w $local_cap_w l $local_cap_l wmax $local_cap_w lmax $local_cap_l] $left $cap_bottom]
    lassign $local lx1 ly1 lx2 ly2
    set local_y [lindex [middle $local] 1]
    set gate [place XCG sky130_fd_pr__cap_mim_m3_1 [list w $gate_cap_w l $gate_cap_l \
        nx $gate_cap_columns ny $gate_cap_rows wmax $gate_cap_w lmax $gate_cap_l] [expr {$lx2 + 3.0}] $cap_bottom]
    lassign $gate gx1 gy1 gx2 gy2
    lassign [middle $gate] gate_x gate_y
    set gate_column_x [expr {$gx1 + 0.2 + $gate_cap_w / 2.0}]
    set gate_pitch [expr {$gate_cap_w + 3.06}]

    set ring_right [expr {max($bx2, $gx2) + 1.5}]
    set ring_top [expr {$gy2 + 1.5}]
    set cell_right [expr {$ring_right + $ring_inset}]

    # resistor segments in series, VIN on the first, gate on the last
    set bar_pitch 0.83
    set pad_y [expr {$ry1 + 1.855}]
    set top_pad_y [expr {$ry2 - 1.855}]
    set first_bar [expr {[lindex [middle $resistor] 0] - ($res_segments - 1) * $bar_pitch / 2.0}]
    for {set k 0} {$k < $res_segments - 1} {incr k} {
        set x [expr {$first_bar + $k * $bar_pitch}]
        set y [expr {$k % 2 ? $pad_y : $top_pad_y}]
        rect m1 [expr {$x - 0.125}] [expr {$y - 0.5}] [expr {$x + $bar_pitch + 0.125}] [expr {$y + 0.5}]
    }
    set last_bar [expr {$first_bar + ($res_segments - 1) * $bar_pitch}]
    filter::drop $first_bar $pad_y $vin_track
    filter::drop $last_bar $pad_y $gate_track

    # follower: odd diffusions VIN, even ones VFILT
    set pitch [expr {$follower_l + 0.29}]
    set half_fingers [expr {$follower_fingers / 2.0}]
    set vin_bar [expr {$follower_y + $follower_w / 4.0}]
    set vfilt_bar [expr {$follower_y - $follower_w / 4.0}]
    for {set k 0} {$k <= $follower_fingers} {incr k} {
        set x [expr {$follower_x + ($k - $half_fingers) * $pitch}]
        via via1 $x [expr {$k % 2 ? $vin_bar : $vfilt_bar}]
    }
    set vin_exit [expr {$fx1 - 0.8}]
    set first [expr {$follower_x - $half_fingers * $pitch}]
    set last [expr {$follower_x + $half_fingers * $pitch}]
    rect m2 $vin_exit [expr {$vin_bar - 0.2}] [expr {$last - $pitch}] [expr {$vin_bar + 0.2}]
    rect m2 $first [expr {$vfilt_bar - 0.2}] $vfilt_exit [expr {$vfilt_bar + 0.2}]
    via via1 $vin_exit $vin_bar
    filter::drop $vin_exit $vin_bar $vin_track
    via via1 $vfilt_exit $vfilt_bar
    filter::drop $vfilt_exit $vfilt_bar $vfilt_track

    # follower gate bar over the upper poly contacts
    set gate_bar [expr {$follower_y + $follower_w / 2.0 + 0.275}]
    rect m1 [expr {$first + $pitch / 2.0 - 0.28}] [expr {$gate_bar - 0.115}] \
        [expr {$gate_exit + 0.13}] [expr {$gate_bar + 0.115}]
    filter::drop $gate_exit $gate_bar $gate_track

    # bleed pair: XB drain and gate on VFILT, XB2 a diode on bleed
    set pad_offset [expr {$bleed_l / 2.0 + 0.145}]
    foreach y [list $bleed_y $diode_y] {
        rect m1 [expr {$bleed_x - $pad_offset - 0.115}] [expr {$y - 0.6}] \
            [expr {$bleed_x - $pad_offset + 0.245}] [expr {$y + 0.6}]
    }
    filter::drop [expr {$bleed_x - $pad_offset}] [expr {$bleed_y - 0.6}] $vfilt_track
    via via1 [expr {$bleed_x + $pad_offset}] $bleed_y
    via via1 [expr {$bleed_x - $pad_offset}] $diode_y
    set bleed_mid [expr {($bleed_y + $diode_y) / 2.0}]
    rect m2 [expr {$bleed_x + $pad_offset - 0.13}] [expr {$bleed_y - 0.13}] \
        [expr {$bleed_x + $pad_offset + 0.13}] [expr {$bleed_mid + 0.13}]
    rect m2 [expr {$bleed_x - $pad_offset - 0.13}] [expr {$bleed_mid - 0.13}] \
        [expr {$bleed_x + $pad_offset + 0.13}] [expr {$bleed_mid + 0.13}]
    rect m2 [expr {$bleed_x - $pad_offset - 0.13}] [expr {$bleed_mid - 0.13}] \
        [expr {$bleed_x - $pad_offset + 0.13}] [expr {$diode_y + 0.13}]

    # XB2 source to its own tap ring
    rect li [expr {$diode_x + $pad_offset - 0.085}] [expr {$diode_y - 0.085}] \
        [expr {$diode_x + $bleed_l / 2.0 + 0.8}] [expr {$diode_y + 0.085}]

    # tracks
    filter::track $vin_track [expr {$first_bar - 0.13}] $cell_right
    filter::track $vfilt_track $vfilt_exit $cell_right
    set gate_riser [expr {$gate_column_x - 2.0}]
    filter::track $gate_track [expr {$last_bar - 0.13}] [expr {$gate_riser + 0.5}]

    # gate to the top plates of XCG
    set strap_top [expr {$cap_bottom - 1.0}]
    filter::riser $gate_riser $gate_track $strap_top
    set last_column_x [expr {$gate_column_x + ($gate_cap_columns - 1) * $gate_pitch}]
    rect m4 [expr {$gate_riser - 0.5}] [expr {$strap_top - 1.0}] [expr {$last_column_x + 0.5}] $strap_top
    for {set column 0} {$column < $gate_cap_columns} {incr column} {
        set x [expr {$gate_column_x + $column * $gate_pitch}]
        rect m4 [expr {$x - 0.5}] [expr {$strap_top - 1.0}] [expr {$x + 0.5}] [expr {$cap_bottom + 0.5}]
    }

    # VFILT to the top plate of XCF
    filter::riser $vfilt_exit $vfilt_track [expr {$cap_bottom + 0.5}]

    # bottom plates on m3
    rect m3 [expr {$gate_x - 0.7}] [expr {$gy1 + 0.6}] [expr {$gate_x + 0.7}] [expr {$gy2 - 0.6}]
    rect m3 $gx1 [expr {$gate_y - 0.7}] $gx2 [expr {$gate_y + 0.7}]
    rect m3 [expr {$lx2 - 0.5}] [expr {$local_y - 1.0}] [expr {$gx1 + 0.1}] [expr {$local_y + 1.0}]

    # guard ring round the whole filter
    kit subconn_guard $ring_inset $ring_inset $ring_right $ring_top

    # VSS strap, tied to the ring where it crosses it
    rect m3 [expr {$gx2 - 0.1}] [expr {$gate_y - 1.0}] $cell_right [expr {$gate_y + 1.0}]
    via mcon $ring_right $gate_y 0.17 1.0
    via via1 $ring_right $gate_y 0.26 1.0
    via via2 $ring_right $gate_y 0.4 1.0

    # XB2 source to the VSS strap in metal, not only through its tap ring
    via via1 [expr {$diode_x + $pad_offset}] $diode_y
    rect m2 [expr {$diode_x + $pad_offset - 0.13}] [expr {$diode_y - 0.2}] \
        [expr {$ring_right + 0.2}] [expr {$diode_y + 0.2}]
    rect m2 [expr {$ring_right - 0.2}] [expr {$diode_y - 0.2}] [expr {$ring_right + 0.2}] $gate_y

    # ports
    set port_x [expr {$cell_right - $port_length}]
    set half [expr {$track_width / 2.0}]
    pin VSS m3 $port_x [expr {$gate_y - 1.0}] $cell_right [expr {$gate_y + 1.0}]
    pin VIN m2 $port_x [expr {$vin_track - $half}] $cell_right [expr {$vin_track + $half}]
    pin VFILT m2 $port_x [expr {$vfilt_track - $half}] $cell_right [expr {$vfilt_track + $half}]

    # The outline runs 1.3 um past the ring on the three edges without ports, so the
    # cell keeps its clearance there.
    outline $cell_right [expr {$ring_top + $ring_inset}]
    finish_part
}

# --- error amplifier and gate drive

# Error amplifier without its C_EA capacitors

proc core_amp {} {
    set pair_w 160
    set pair_l 2
    set pair_finger_w 20
    set pair_nf 2
    set load_w 80
    set load_l 2
    set load_finger_w 20
    set mirror_w 8
    set mirror_l 4
    set mirror_finger_w 4
    set xd7_units 23
    set xd8_units 25
    set unit_w 2
    set unit_l 2
    set tail_units 2
    set temp_units 2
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
    set inset $rows::ring_inset
    set pitch $rows::track_pitch

    part core_amp
    rows::reset

    # Bias array
    # XTM is at the centre and each group goes to the side with fewer units. Each of the tails' series
    # pairs (XT3 over XT4, XT7 over XT8) is one group, so the two stand side by side, and th and tth
    # stay short enough to share one track level.
    set left {}
    set right {}
    set groups [concat [lrepeat [expr {$xtd_w / $unit_w}] D] [lrepeat $tail_units T] {{T3 T4}} \
        [lrepeat $temp_units E] {{E7 E8}} [lrepeat $track_units S]]
    foreach group $groups {
        if {[llength $left] <= [llength $right]} {
            set left [concat [lreverse $group] $left]
        } else {
            set right [concat $right $group]
        }
    }
    set units [concat $left [lrepeat [expr {$xtm_w / $unit_w}] M] $right]
    set row [list [list bias_dummy_l $nfet $unit_w $unit_l 1 VSS {VSS VSS}]]
    set k 0
    foreach kind $units {
        switch $kind {
            M {lappend row [list xtm_$k $nfet $unit_w $unit_l 1 NTRACK {VSS tail_on}]}
            D {lappend row [list xtd_$k $nfet $unit_w $unit_l 1 NTRACK {VSS NTRACK}]}
            T {lappend row [list xt_$k $nfet $unit_w $unit_l 1 NBIAS {VSS tail_on}]}
            T3 {lappend row [list xt_$k $nfet $unit_w $unit_l 1 NBIAS {th tail_on}]}
            T4 {lappend row [list xt_$k $nfet $unit_w $unit_l 1 NBIAS {VSS th}]}
            E {lappend row [list xte_$k $nfet $unit_w $unit_l 1 NTEMP {VSS tail_on}]}
            E7 {lappend row [list xte_$k $nfet $unit_w $unit_l 1 NTEMP {tth tail_on}]}
            E8 {lappend row [list xte_$k $nfet $unit_w $unit_l 1 NTEMP {VSS tth}]}
            S {lappend row [list xs_$k $nfet $unit_w $unit_l 1 NBIAS {VSS NTRACK}]}
        }
        incr k
    }
    lappend row [list bias_dummy_r $nfet $unit_w $unit_l 1 VSS {VSS VSS}]
    set below {VSS NTRACK tail_on {th tth}}
    set above {NBIAS NTRACK VSS NTEMP}
    set yrow [expr {$inset + 1.7 + 0.9 + ([llength $below] - 1) * $pitch}]
    set bias [rows::row bias $row $x0 $yrow $below $above]
    set rows [list $bias]

    # Degeneration units in two rows, the upper one the lower turned about the array's centre
    # XD8 has two units more than XD7, so one pair of places next to the centre is split between
    # them, which leaves both centroids a small fraction of a unit pitch off the centre.
    set places [expr {($xd7_units + $xd8_units) / 2}]
    if {$xd8_units - $xd7_units != 2 || $places % 4 != 0} {
        error "core_amp: no degeneration pattern for $xd7_units and $xd8_units units"
    }
    set sides [dict create A {xd7 NBIAS VSS s7} B {xd8 NBIAS VSS s8}]
    set below {VSS s7 s8}
    set above {NBIAS VSS}
    for {set r 0} {$r < 2} {incr r} {
        set order {}
        for {set i 0} {$i < $places} {incr i} {
            set position [expr {$r ? $places - 1 - $i : $i}]
            set key [expr {$position % 2 ? "B" : "A"}]
            if {$r == 0 && $i == $places / 2} {
                set key B
            }
            lappend order $key
        }
        set row [rows::interleaved_row degeneration$r $nfet $unit_w $unit_l 1 VSS $order $sides]
        set yrow [expr {[lindex $rows end 5] + 0.8 + 0.9 + ([llength $below] - 1) * $pitch}]
        lappend rows [rows::row degeneration$r $row $x0 $yrow $below $above 0.9 0.9 1]
    }

    # NMOS mirror in ABBA
    set row [rows::matched_row mirror $nfet $mirror_w $mirror_finger_w $mirror_l 1 VSS \
        {xm7 n7 s7 n7} {xm8 n7 s8 OUT}]
    set below {s7 s8 n7 OUT VSS}
    set above {n7 VSS}
    set yrow [expr {[lindex $rows end 5] + 0.8 + 0.9 + ([llength $below] - 1) * $pitch}]
    lappend rows [rows::row mirror $row $x0 $yrow $below $above 0.9 0.9 1]

    # Input pair, tail switch, output park and enable buffer nfets
    set row [rows::matched_row pair $nfet $pair_w $pair_finger_w $pair_l $pair_nf VSS \
        {xm1 INP tail d1} {xm2 INN tail d2}]
    lappend row [list xsw $nfet $switch_w $switch_l 1 en_on {tail_on tail}]
    lappend row [list xpk $nfet $park_w $park_l 1 enb {VSS OUT}]
    lappend row [list xeni $nfet $inv_nw $inv_l 1 EN {VSS enb}]
    lappend row [list xebi $nfet $inv_nw $inv_l 1 enb {VSS en_on}]
    set below {tail d1 d2 OUT VSS tail_on enb en_on}
    set above {INP INN VSS en_on enb EN}
    set yrow [expr {[lindex $rows end 5] + 0.8 + 0.9 + ([llength $below] - 1) * $pitch}]
    set pair [rows::row pair $row $x0 $yrow $below $above 0.9 0.9 1]
    lappend rows $pair

    # PMOS diodes and copies, with the enable buffer pfets, in one n-well
    # Each copy stands beside the diode whose gate it shares (XM6 by XM3, XM5 by XM4), in
    # ABCD DCBA repeated, so the two pairs and all four devices share one centroid.
    set order {}
    for {set i 0} {$i < $load_w / $load_finger_w / 2} {incr i} {
        lappend order A B C D D C B A
    }
    set sides [dict create A {xm3 d1 VFILT d1} B {xm6 d1 VFILT OUT} \
        C {xm5 d2 VFILT n7} D {xm4 d2 VFILT d2}]
    set row [rows::interleaved_row load $lvt $load_finger_w $load_l 1 VFILT $order $sides]
    lappend row [list xenp $pfet $inv_pw $inv_l 1 EN {VFILT enb}]
    lappend row [list xebp $pfet $inv_pw $inv_l 1 enb {VFILT en_on}]
    set below {VFILT d1 d2 n7 OUT enb en_on}
    set above {d1 d2 VFILT EN enb}
    set well_gap 0.7
    set below_start [expr {0.31 + $well_gap + 1.0}]
    set above_start [expr {$well_gap + 1.0}]
    set yrow [expr {[lindex $pair 5] + 0.8 + $below_start + ([llength $below] - 1) * $pitch}]
    set load [rows::row load $row $x0 $yrow $below $above $below_start $above_start]
    lappend rows $load
    lassign $load lx1 lyrow lx2 lytop
    set well_bottom [expr {$lyrow - 0.31 - $well_gap}]
    set well_right [expr {$lx2 + $well_gap}]
    kit nwell [expr {$lx1 - $well_gap}] $well_bottom $well_right [expr {$lytop + $well_gap}]
    rows::ring_tie [expr {$well_right - 0.4}] $well_bottom load/below/VFILT

    # Trunks
    set right_edge 0
    foreach placed $rows {
        set right_edge [expr {max($right_edge, [lindex $placed 2])}]
    }
    set xt [expr {max($right_edge, $well_right) + 1.5}]
    set trunk_x [rows::trunk_columns $xt {tail_on NTRACK NBIAS VSS EN en_on enb s7 s8 n7 d1 d2 OUT VFILT}]
    set width [expr {[lindex $trunk_x end] + $inset + 0.6}]
    set height [expr {[lindex $load 5] + 0.9 + $inset}]
    return [rows::finish [lindex $trunk_x 0] {VSS NTRACK NBIAS EN} bias/below/VSS {OUT pair/below/OUT} \
        {NTEMP bias/above/NTEMP INP pair/above/INP INN pair/above/INN VFILT load/below/VFILT} $inset $width $height]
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
    set inset $rows::ring_inset
    set pitch $rows::track_pitch

    part core_drive
    rows::reset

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
        set placed [rows::row limit$r $row $x0 $yrow $below $above 0.9 0.9 1]
        lappend rows $placed
        set top [lindex $placed 5]
    }

    # Sink, enable switch and buffer nfets
    set row [list [list xs $nfet [expr {$sink_w / $sink_nf}] $sink_l $sink_nf EA_OUT \
        [rows::strips $sink_nf limit PG]]]
    lappend row [list xe $nfet $switch_w $switch_l 1 en_on {VSS enable}]
    lappend row [list xin1 $nfet $inv_nw $inv_l 1 EN {VSS enb}]
    lappend row [list xin2 $nfet $inv_nw $inv_l 1 enb {VSS en_on}]
    set below {limit PG enable VSS enb en_on}
    set above {EA_OUT en_on EN enb}
    set yrow [expr {$top + 0.8 + 0.9 + ([llength $below] - 1) * $pitch}]
    set sink [rows::row sink $row $x0 $yrow $below $above 0.9 0.9 1]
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
    set pull [rows::row pull $row $x0 $yrow $below $above $below_start $above_start]
    lappend rows $pull
    lassign $pull px1 pyrow px2 pytop
    set well_bottom [expr {$pyrow - 0.31 - $well_gap}]
    set well_right [expr {$px2 + $well_gap}]
    kit nwell [expr {$px1 - $well_gap}] $well_bottom $well_right [expr {$pytop + $well_gap}]
    rows::ring_tie [expr {$well_right - 0.4}] $well_bottom pull/below/VIN

    # Limit bias filter strips in series
    set ytrack [expr {[lindex $pull 5] + 1.2}]
    rows::track filter/below/NBIAS NBIAS $ytrack
    set y [expr {$ytrack + 1.5}]
    lassign [place xrl sky130_fd_pr__res_high_po_0p35 [list l $filter_l nx $filter_count guard 0] \
        $x0 $y sw {rotate 90}] rx1 ry1 rx2 ry2
    set centres {}
    for {set i 0} {$i < $filter_count} {incr i} {
        lappend centres [expr {$ry1 + 0.175 + $i * $filter_pitch}]
    }
    set left [expr {$rx1 + 1.0}]
    set right [expr {$rx2 - 1.0}]
    for {set i 1} {$i < $filter_count} {incr i} {
        set x [expr {$i % 2 ? $left : $right}]
        rect m1 [expr {$x - 0.125}] [expr {[lindex $centres [expr {$i - 1}]] - 0.125}] \
            [expr {$x + 0.125}] [expr {[lindex $centres $i] + 0.125}]
    }
    rect m1 [expr {$right - 0.13}] [lindex $centres 0] [expr {$right + 0.13}] [expr {$ytrack + 0.18}]
    via via1 $right $ytrack vertical
    rows::touch filter/below/NBIAS $right

    # Filter capacitor
    # Each unit's top plate drops on a metal4 tab to a metal3 island 1.9 um below
    # the bottom plate, outside the 1.2 um that capm.2b keeps clear of it.
    set vss_y [expr {$ry2 + 1.2}]
    set gate_y [expr {$vss_y + $pitch}]
    rows::track cap/VSS VSS $vss_y
    rows::track cap/limit_gate limit_gate $gate_y
    set free_x [expr {$filter_count % 2 ? $left : $right}]
    rect m1 [expr {$free_x - 0.13}] [lindex $centres end] [expr {$free_x + 0.13}] [expr {$gate_y - 0.18}]
    via via1 $free_x $gate_y vertical
    rows::touch cap/limit_gate $free_x

    set cy [expr {$gate_y + 2.5}]
    lassign [place xcl sky130_fd_pr__cap_mim_m3_1 \
        [list w $cap_w l $cap_l nx $cap_count ny 1 wmax $cap_w lmax $cap_l] $x0 $cy] cx1 cy1 cx2 cy2
    # The generator leaves 1.2 um between the units' bottom plates.
    set unit_pitch [expr {($cx2 - $cx1 + 1.2) / $cap_count}]
    for {set i 0} {$i < $cap_count} {incr i} {
        set ux [expr {$cx1 + $i * $unit_pitch}]
        set tab_x [expr {$ux + $unit_pitch / 2}]
        set tab_y [expr {$cy1 - 1.9}]
        rect m4 [expr {$tab_x - 0.5}] [expr {$tab_y - 0.165}] [expr {$tab_x + 0.5}] [expr {$cy1 + 1.0}]
        via via3 $tab_x $tab_y
        rect m3 [expr {$tab_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$tab_x + 0.2}] $tab_y
        via via2 $tab_x $gate_y
        rows::touch cap/limit_gate $tab_x
        set plate_x [expr {$ux + 5.0}]
        rect m3 [expr {$plate_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$plate_x + 0.2}] [expr {$cy1 + 0.5}]
        via via2 $plate_x $vss_y
        rows::touch cap/VSS $plate_x
    }

    # Trunks
    set right_edge 0
    foreach part $rows {
        set right_edge [expr {max($right_edge, [lindex $part 2])}]
    }
    set xt [expr {max($right_edge, $well_right) + 1.5}]
    set trunk_x [rows::trunk_columns $xt {PG VSS EN enable limit limit_gate en_on enb}]
    set width [expr {max([lindex $trunk_x end], $cx2) + $inset + 0.6}]
    set height [expr {$cy2 + 1.0 + $inset}]
    return [rows::finish [lindex $trunk_x 0] {PG VSS EN} limit0/below/VSS {EA_OUT sink/above/EA_OUT} \
        {VIN pull/below/VIN NBIAS filter/below/NBIAS} $inset $width $height]
}

# --- light-load bleed

namespace eval bleed {
    # devices
    variable replica_w 4.5
    variable mirror_w 2
    variable mirror_l 1
    variable unit_w 2
    variable unit_l 2
    variable switch_w 1
    variable switch_l 0.15
    variable pullup_w 0.42
    variable pullup_l 0.5
    variable inv_nw 0.42
    variable inv_pw 0.84
    variable inv_l 0.15
    variable leg_w 10
    variable leg_l 0.5
    variable leg_fingers 24
    variable leg_res_l 6
    variable cap_pairs 5

    # floorplan
    variable height 59.3
    variable row_x0 14.0
    variable replica_x 8.0
    variable stack_gap 0.4
    variable vss_strap {0.5 3.5}
    variable vss_bus {0.5 3.5}
    variable east_tracks {EN 2.6 NBIAS 4.0}
    variable bottom_track 5.5
    variable well_gap 0.7
    variable leg_x 5.0
    variable leg_top 43.5
    variable res_x 3.5
    variable res_y 45.5
    # The middle plates are bottom plates of cap_mim_m3_2, which keep 1.2 um from other metal4
    # (cap2m.2b), here the output capacitor's VOUT strap just north of the part.
    variable cap_top 58.2
    variable cap_strap 3.0

    # The leg takes up to 1.7 mA from VOUT, so its VOUT, src and VSS paths are metal3 straps of 3 to
    # 11 um (VOUT 4 um, src 11 um, VSS 3 um), at most about 0.6 mA/um.
    variable vout_strap {52.5 56.5}
}

# m1 to m3 stack on a contact strip
proc bleed::stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

proc core_bleed {} {
    foreach name [info vars bleed::*] {
        variable $name
    }
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set pitch $rows::track_pitch

    part core_bleed
    rows::reset

    # Bias units XKS and XF between dummies, then the enable switch and buffer nfets
    set row [rows::interleaved_row unit $nfet $unit_w $unit_l 1 VSS {A B} \
        [dict create A {xks NBIAS fe kb} B {xf NBIAS fe ctrl}]]
    lappend row [list xfe $nfet $switch_w $switch_l 1 en_on {VSS fe}]
    lappend row [list xin1 $nfet $inv_nw $inv_l 1 EN {VSS enb}]
    lappend row [list xin2 $nfet $inv_nw $inv_l 1 enb {VSS en_on}]
    set below {VSS fe kb ctrl enb en_on}
    set above {NBIAS VSS en_on EN enb}
    set yrow [expr {$bottom_track + 0.9 + ([llength $below] - 1) * $pitch}]
    set nfets [rows::row nfets $row $row_x0 $yrow $below $above 0.9 0.9 1]

    # the row's substrate tap joins VSS under the west dummy's outer strip
    via mcon [expr {$row_x0 + 0.145}] [expr {$yrow - 0.55}] vertical

    # Mirror pair XK and XKD between dummies, then the pull-up and buffer pfets
    set row [rows::interleaved_row mirror $pfet $mirror_w $mirror_l 1 VIN {A B} \
        [dict create A {xk kb rd ctrl} B {xkd kb VOUT kb}]]
    lappend row [list xpu $pfet $pullup_w $pullup_l 1 en_on {VIN ctrl}]
    lappend row [list xip1 $pfet $inv_pw $inv_l 1 EN {VIN enb}]
    lappend row [list xip2 $pfet $inv_pw $inv_l 1 enb {VIN en_on}]
    set below {VIN rd ctrl VOUT kb enb en_on}
    set above {kb VIN en_on EN enb}
    set below_start [expr {0.31 + $well_gap + 1.0}]
    set above_start [expr {$well_gap + 1.0}]
    set yrow [expr {[lindex $nfets 5] + 0.8 + $below_start + ([llength $below] - 1) * $pitch}]
    set pfets [rows::row pfets $row $row_x0 $yrow $below $above $below_start $above_start]
    lassign $pfets px1 pyrow px2 pytop

    # Pass replica XRB between two dummy fingers, drawn as the pass array draws its fingers
    # (turned, L 0.35 um), west of the mirror pair and level with the pass array's diode.
    set cx $replica_x
    set half_w [expr {$replica_w / 2.0}]
    set finger [pass::finger_run 1]
    set low_yb [expr {$pyrow - 0.3}]
    set replica_yb [expr {$low_yb + $finger + $stack_gap}]
    set high_yb [expr {$replica_yb + $finger + $stack_gap}]
    pass::device xrb_dummy_low $replica_w 1 $cx $low_yb
    pass::device xrb $replica_w 1 $cx $replica_yb
    pass::device xrb_dummy_high $replica_w 1 $cx $high_yb
    set east_edge [expr {$cx + $half_w}]
    set west_edge [expr {$cx - $half_w}]

    # dummies: gates tied to a strip, strips joined over the finger
    foreach edge [list $west_edge $east_edge] side {-1 1} {
        pass::tie_pad $edge $side [pass::gate_y $low_yb 0] 1
        pass::tie_pad $edge $side [pass::gate_y $high_yb 0] -1
    }
    rect m1 [expr {$cx - 0.15}] [expr {[pass::strip_y $high_yb 0] - 0.115}] \
        [expr {$cx + 0.15}] [expr {[pass::strip_y $high_yb 1] + 0.115}]

    # VIN: the low dummy and the replica's source strip down to the VIN track, the high dummy on metal3
    set vin_y [rows::track_y pfets/below/VIN]
    rect m1 [expr {$cx - 0.15}] [expr {$vin_y - 0.18}] [expr {$cx + 0.15}] \
        [expr {[pass::strip_y $replica_yb 0] + 0.115}]
    via via1 $cx $vin_y vertical
    rows::touch pfets/below/VIN $cx
    set high_x [expr {$cx - 1.5}]
    bleed::stack $high_x [pass::strip_y $high_yb 1]
    rect m3 [expr {$high_x - 0.2}] [expr {$vin_y - 0.2}] [expr {$high_x + 0.2}] [pass::strip_y $high_yb 1]
    via via2 $high_x $vin_y
    rows::touch pfets/below/VIN $high_x

    # rd: the replica's drain strip down to its track on metal3
    set rd_x [expr {$cx + 1.5}]
    set rd_y [rows::track_y pfets/below/rd]
    bleed::stack $rd_x [pass::strip_y $replica_yb 1]
    rect m3 [expr {$rd_x - 0.2}] [expr {$rd_y - 0.2}] [expr {$rd_x + 0.2}] [pass::strip_y $replica_yb 1]
    via via2 $rd_x $rd_y
    rows::touch pfets/below/rd $rd_x

    # PG: gate pads out to a spine on each side, joined over the stack; metal3 down to the port
    set gate [pass::gate_y $replica_yb 0]
    set bar_y [expr {$high_yb + $finger + 0.15}]
    foreach side {-1 1} {
        set edge [expr {$cx + $side * $half_w}]
        pass::pad_bar $edge $side [expr {$gate - 0.155}] [expr {$gate + 0.155}]
        set spine [expr {$edge + $side * $pass::spine_offset}]
        rect m1 [expr {$spine - 0.25}] [expr {$gate - 0.155}] [expr {$spine + 0.25}] [expr {$bar_y + 0.3}]
    }
    set west_spine [expr {$west_edge - $pass::spine_offset}]
    set pg_x [expr {$east_edge + $pass::spine_offset}]
    rect m1 [expr {$west_spine - 0.25}] $bar_y [expr {$pg_x + 0.25}] [expr {$bar_y + 0.3}]
    bleed::stack $pg_x $gate
    rect m3 [expr {$pg_x - 0.25}] 0 [expr {$pg_x + 0.25}] [expr {$gate + 0.2}]
    pin PG m3 [expr {$pg_x - 0.25}] 0 [expr {$pg_x + 0.25}] 1.0

    # one n-well on VIN round the replica and the pfet row
    set well_left [expr {$west_spine - 0.85}]
    set well_bottom [expr {min($pyrow - 0.31 - $well_gap, $low_yb - 0.8)}]
    set well_right [expr {$px2 + $well_gap}]
    set well_top [expr {max($pytop + $well_gap, $bar_y + 0.7)}]
    kit nwell $well_left $well_bottom $well_right $well_top
    rows::ring_tie [expr {$well_right - 0.4}] $well_bottom pfets/below/VIN

    # Bleed leg XL: 24 fingers in one cell, in an n-well of its own on src
    set leg_y [expr {$leg_top - ($leg_w + 0.81)}]
    lassign [place xl $lvt [list w $leg_w l $leg_l nf $leg_fingers guard 0 botc 0] $leg_x $leg_y] \
        lx1 ly1 lx2 ly2
    set first [expr {$lx1 + 0.325}]
    set finger_pitch [expr {($lx2 - 0.325 - $first) / $leg_fingers}]
    set diff_y1 [expr {$ly1 + 0.31}]
    set diff_y2 [expr {$diff_y1 + $leg_w}]
    set diff_mid [expr {($diff_y1 + $diff_y2) / 2.0}]
    set vss_bar [list [expr {$diff_y1 + 0.3}] [expr {$diff_mid - 0.4}]]
    set src_bar [list [expr {$diff_mid + 0.4}] [expr {$diff_y2 - 0.3}]]

    # src strips to the upper metal2 bar, VSS strips to the lower one
    for {set k 0} {$k <= $leg_fingers} {incr k} {
        set x [expr {$first + $k * $finger_pitch}]
        if {$k % 2} {
            lassign $vss_bar y1 y2
        } else {
            lassign $src_bar y1 y2
        }
        via_box via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 1
    }
    lassign $vss_strap sx1 sx2
    rect m2 $sx1 [lindex $vss_bar 0] $lx2 [lindex $vss_bar 1]
    rect m2 $lx1 [lindex $src_bar 0] $lx2 [lindex $src_bar 1]

    # gate bar over the pads, out east on metal2 as a ctrl track
    set padtop [expr {$ly2 - 0.065}]
    set gate_end [expr {$lx2 + 1.6}]
    rect m1 [expr {$first + $finger_pitch / 2}] [expr {$padtop - 0.23}] $gate_end $padtop
    set ctrl_y [expr {$padtop - 0.115}]
    via via1 [expr {$gate_end - 0.2}] $ctrl_y
    rows::track leg/ctrl ctrl $ctrl_y
    rows::touch leg/ctrl [expr {$gate_end - 0.2}]

    # well and its ring, tied to src on the north side
    set ring_top [expr {$ly2 + 0.8}]
    kit nwell [expr {$lx1 - 1.0}] [expr {$ly1 - 1.0}] [expr {$lx2 + 1.0}] $ring_top

    # Leg resistors XRL1 and XRL2 between dummies, VOUT at the north heads and src at the south heads
    set segment_pitch 6.21
    set segment_w 5.73
    place xrl sky130_fd_pr__res_high_po_5p73 [list l $leg_res_l nx 4 guard 0] $res_x $res_y
    set res_top [expr {$res_y + $leg_res_l + 2 * 2.08}]
    set south_head [list [expr {$res_y + 0.06}] [expr {$res_y + 2.105}]]
    set north_head [list [expr {$res_top - 2.105}] [expr {$res_top - 0.06}]]
    for {set i 0} {$i < 4} {incr i} {
        set bx1 [expr {$res_x + $i * $segment_pitch}]
        set bx2 [expr {$bx1 + $segment_w}]
        set xc [expr {($bx1 + $bx2) / 2.0}]
        lassign $north_head y1 y2
        via_box via1 [expr {$bx1 + 0.4}] [expr {$y1 + 0.3}] [expr {$bx2 - 0.4}] [expr {$y2 - 0.3}]
        via_box via2 [expr {$bx1 + 0.4}] [expr {$y1 + 0.3}] [expr {$bx2 - 0.4}] [expr {$y2 - 0.3}]
        if {$i == 0 || $i == 3} {
            # dummy: heads joined over its own body, so that it is shorted on VOUT
            rect m1 [expr {$xc - 0.5}] [lindex $south_head 0] [expr {$xc + 0.5}] [lindex $north_head 1]
        } else {
            lassign $south_head y1 y2
            via_box via1 [expr {$bx1 + 0.4}] [expr {$y1 + 0.3}] [expr {$bx2 - 0.4}] [expr {$y2 - 0.3}]
            via_box via2 [expr {$bx1 + 0.4}] [expr {$y1 + 0.3}] [expr {$bx2 - 0.4}] [expr {$y2 - 0.3}]
        }
    }

    # src: one metal3 strap from the leg's source bar over its ring tie to the resistors' south heads
    set src_x1 [expr {$res_x + $segment_pitch + 0.3}]
    set src_x2 [expr {$res_x + 2 * $segment_pitch + $segment_w - 0.3}]
    rect m3 $src_x1 [lindex $src_bar 0] $src_x2 [lindex $south_head 1]
    via_box via2 $src_x1 [expr {[lindex $src_bar 0] + 0.2}] $src_x2 [expr {[lindex $src_bar 1] - 0.2}]
    via_box mcon $src_x1 [expr {$ring_top - 0.085}] $src_x2 [expr {$ring_top + 0.085}]
    via_box via1 $src_x1 [expr {$ring_top - 0.13}] $src_x2 [expr {$ring_top + 0.13}]
    via_box via2 $src_x1 [expr {$ring_top - 0.14}] $src_x2 [expr {$ring_top + 0.14}]

    # VSS strap from the leg's drain bar down to the south edge
    rect m3 $sx1 0 $sx2 [lindex $vss_bar 1]
    via_box via2 [expr {$sx1 + 0.2}] [expr {[lindex $vss_bar 0] + 0.2}] [expr {$sx2 - 0.2}] [expr {[lindex $vss_bar 1] - 0.2}]
    pin VSS m3 $sx1 0 $sx2 1.0

    # Trunks east of the rows
    set xt [expr {max($px2 + $well_gap, [lindex $nfets 2], $gate_end) + 1.5}]
    foreach {net y} $east_tracks {
        rows::track east/$net $net $y
    }
    lassign [rows::trunk_columns $xt {VSS VIN NBIAS EN enb en_on kb ctrl VOUT}] trunk_x trunk_end
    lassign $vss_bus bus_y1 bus_y2
    dict for {net x} $trunk_x {
        switch $net {
            VSS {rows::trunk $net $x $bus_y1}
            VIN {rows::trunk $net $x 0}
            default {rows::trunk $net $x}
        }
    }
    set vss_x [dict get $trunk_x VSS]
    rect m3 [expr {$vss_x - 0.4}] $bus_y1 [expr {$vss_x + 0.4}] $bus_y2
    via_box via3 [expr {$vss_x - 0.25}] [expr {$bus_y1 + 0.4}] [expr {$vss_x + 0.25}] [expr {$bus_y2 - 0.4}]
    set vin_x [dict get $trunk_x VIN]
    pin VIN m3 [expr {$vin_x - 0.2}] 0 [expr {$vin_x + 0.2}] 1.0

    # VOUT strap over the resistors' north heads, west to the pass array's bar
    set vout_x [dict get $trunk_x VOUT]
    lassign $vout_strap vy1 vy2
    rect m3 [expr {$vout_x - 0.2}] [rows::track_y pfets/below/VOUT] [expr {$vout_x + 0.2}] $vy2
    rect m3 0 $vy1 [expr {$vout_x + 0.2}] $vy2
    pin VOUT m3 0 $vy1 1.0 $vy2

    # Control capacitor, one row of stacked pairs with ctrl on the middle plates
    set half [expr {$caps::mim_w / 2.0}]
    set cap_x0 [expr {$trunk_end + 2.0 + $half + 3.4}]
    set cap_y0 [expr {$cap_top - 0.4 - $caps::mim_l / 2.0}]
    set cap_low [expr {$cap_y0 - $caps::mim_l / 2.0}]
    set columns [caps::stacked_block xcc $cap_pairs $cap_x0 $cap_y0 1]
    set strap_top [expr {$cap_low - 2.0}]
    set strap_bottom [expr {$strap_top - $cap_strap}]
    caps::stacked_straps $columns $cap_y0 $strap_bottom "" 1
    lassign [lindex $columns end] last_x
    set cap_right [expr {$last_x + $half + 2.75}]
    set ctrl_x [dict get $trunk_x ctrl]
    rect m4 [expr {$ctrl_x - 0.3}] $strap_bottom [expr {$last_x - $half - 0.8}] $strap_top
    rect m3 [expr {$ctrl_x - 0.2}] [expr {$strap_bottom + 0.5}] [expr {$ctrl_x + 0.2}] [expr {$strap_top - 0.5}]
    via_box via3 [expr {$ctrl_x - 0.16}] [expr {$strap_bottom + 0.6}] [expr {$ctrl_x + 0.16}] [expr {$strap_top - 0.6}]

    # VSS on metal3 beside and between the columns, down to the VSS bus on metal4
    set plate_top [expr {$cap_y0 + $half + 0.2}]
    lassign [lindex $columns 0] first_x
    set gaps [list [list [expr {$first_x - $half - 3.4}] [expr {$first_x - $half - 0.1}]]]
    foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
        lappend gaps [list [expr {[lindex $left 0] + $half + 0.1}] [expr {[lindex $right 0] - $half - 0.1}]]
    }
    foreach gap $gaps {
        lassign $gap gx1 gx2
        rect m3 $gx1 $bus_y1 $gx2 $plate_top
        via_box via3 [expr {$gx1 + 0.3}] [expr {$bus_y1 + 0.4}] [expr {$gx2 - 0.3}] [expr {$bus_y2 - 0.4}]
    }
    rect m4 $sx1 $bus_y1 [expr {$gx2 + 0.2}] $bus_y2
    via_box via3 [expr {$sx1 + 0.3}] [expr {$bus_y1 + 0.4}] [expr {$sx2 - 0.3}] [expr {$bus_y2 - 0.4}]

    # EN and NBIAS leave on the east edge
    set width [expr {$cap_right + 1.0}]
    foreach {net y} $east_tracks {
        rows::touch east/$net [expr {$width - 0.25}]
        pin $net m2 [expr {$width - 1.0}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }

    rows::draw_tracks
    outline $width $height
    finish_part
}

# --- top level: parts placed by origin, wired with met2 across and met3 up to their ports

proc ldo_core {} {
    core_pass
    core_caps
    core_filter
    core_amp
    core_drive
    core_bleed

    part ldo_core

    # floorplan: output capacitor and C_EA over the pass array, drive, amplifier and filter in a column,
    # the bleed under the capacitors beside the pass array
    # The amplifier stands 0.8 um lower than its rows would need, because its bias row has the NTEMP gate
    # track as well. Every row above it, with INP, INN, OUT and VFILT, then keeps its place in the core.
    set col_x 402.0
    foreach {cell x y} [list core_pass 10.0 0 core_caps 0 69.82 core_drive $col_x 69.82 \
                            core_amp $col_x 179.7 core_filter $col_x 293.5 core_bleed 89.0 10.0] {
        put_part $cell $x $y
    }

    # spines and pin columns
    set ea_x 392.5
    set ntrack_x 397.25
    set vfilt_x 551.75
    set vin_x1 556.0
    set vin_x2 562.0
    set vss_x1 568.0
    set vss_x2 574.0
    set vss_x [expr {($vss_x1 + $vss_x2) / 2}]
    set en_x 580.0
    set nbias_x 584.0
    set pin_x 590.0
    set vss_bus_y {-14.0 -8.0}

    # VOUT: pass bar up into the capacitor strap
    lassign [part_port core_pass VOUT] x1 y1 x2 bar_top
    set strap_top [lindex [part_port core_caps VOUT] 3]
    via_box via3 [expr {$x1 + 2.0}] [expr {$bar_top - 1.0}] [expr {$x2 - 2.0}] [expr {$strap_top - 1.0}]
    pin VOUT metal3 [expr {$x1 + 2.0}] [expr {$bar_top - 7.0}] [expr {$x1 + 10.0}] [expr {$bar_top - 1.0}]

    # VIN: pass bar east on met4 to the VIN spine
    set bar [part_port core_pass VIN]
    pin VIN metal3 {*}$bar
    lassign $bar x1 y1 x2 y2
    via_box via3 [expr {$x2 - 8.5}] [expr {$y1 + 1.0}] [expr {$x2 - 1.0}] [expr {$y2 - 1.0}]
    rect metal4 [expr {$x2 - 8.5}] [expr {$y1 + 1.0}] $vin_x2 [expr {$y2 - 1.0}]
    set filter_vin_y [lindex [middle [part_port core_filter VIN]] 1]
    rect metal4 $vin_x1 [expr {$y1 + 1.0}] $vin_x2 [expr {$filter_vin_y + 1.0}]

    # VSS: capacitor plates down the west side, along the bottom, up the VSS spine
    lassign [part_port core_caps VSS] x1 y1 x2
    lassign $vss_bus_y bus_y1 bus_y2
    rect metal3 $x1 $bus_y1 $x2 [expr {$y1 + 2.0}]
    rect metal3 $x1 $bus_y1 $vss_x2 $bus_y2
    set filter_vss [part_port core_filter VSS]
    rect metal3 $vss_x1 $bus_y1 $vss_x2 [lindex $filter_vss 3]
    pin VSS metal3 0.0 $bus_y1 10.0 $bus_y2

    # PG and NTRACK from the pass array's east side
    lassign [middle [part_port core_pass PG]] pass_pg_x pg_y
    lassign [middle [part_port core_drive PG]] pg_x
    set drive_bottom [lindex [part_port core_drive PG] 1]
    h2 $pg_y $pass_pg_x $pg_x
    via23 $pg_x $pg_y
    v3 $pg_x $pg_y [expr {$drive_bottom + 0.8}]
    lassign [middle [part_port core_pass NTRACK]] pass_nt_x nt_y
    h2 $nt_y $pass_nt_x $ntrack_x
    via23 $ntrack_x $nt_y

    # amplifier's south ports in the channel above the drive
    set track_nt 173.5
    set track_nb 175.0
    set track_vss 176.5
    set track_en 178.0
    set amp_nt_x [lindex [middle [part_port core_amp NTRACK]] 0]
    v3 $ntrack_x $nt_y $track_nt
    via23 $ntrack_x $track_nt
    h2 $track_nt $ntrack_x $amp_nt_x
    foreach {net track east} [list NTRACK $track_nt {} NBIAS $track_nb $nbias_x \
                                   VSS $track_vss $vss_x EN $track_en $en_x] {
        set south [part_port core_amp $net]
        set x [lindex [middle $south] 0]
        v3 $x $track [expr {[lindex $south 1] + 0.8}]
        via23 $x $track
        if {$east ne ""} {
            h2 $track $x $east
            via23 $east $track
        }
    }

    # drive's south ports
    set track_dvss 60.0
    set track_den 63.0
    foreach {net track east} [list VSS $track_dvss $vss_x EN $track_den $en_x] {
        set south [part_port core_drive $net]
        set x [lindex [middle $south] 0]
        v3 $x $track [expr {[lindex $south 1] + 0.8}]
        via23 $x $track
        h2 $track $x $east
        via23 $east $track
    }
    v3 $en_x $track_den $track_en
    pin EN metal3 [expr {$en_x - 0.25}] [expr {$track_den + 1.0}] [expr {$en_x + 0.25}] [expr {$track_den + 3.0}]

    # drive's east ports
    lassign [middle [part_port core_drive VIN]] drive_east drive_vin_y
    set drive_nb_y [lindex [middle [part_port core_drive NBIAS]] 1]
    h2 $drive_vin_y $drive_east [expr {$vin_x1 + 3.0}]
    via23 [expr {$vin_x1 + 3.0}] $drive_vin_y
    via via3 [expr {$vin_x1 + 3.0}] $drive_vin_y 1.0 1.0
    h2 $drive_nb_y $drive_east $nbias_x
    via23 $nbias_x $drive_nb_y
    v3 $nbias_x $drive_nb_y $track_nb
    pin NBIAS metal3 [expr {$nbias_x - 0.25}] [expr {$drive_nb_y + 1.0}] [expr {$nbias_x + 0.25}] [expr {$drive_nb_y + 3.0}]

    # bleed: VOUT from the pass array's bar, VIN and VSS down to the bar and the bus, PG from its
    # track, EN and NBIAS east to their pin columns
    lassign [part_port core_pass VOUT] x1 y1 pass_east
    lassign [part_port core_bleed VOUT] x1 y1 x2 y2
    rect metal3 [expr {$pass_east - 2.0}] $y1 $x2 $y2
    lassign [part_port core_pass VIN] x1 bar_y1 x2 bar_y2
    lassign [part_port core_bleed VIN] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal3 $x1 [expr {$y1 - 1.0}] $x2 $y2
    rect metal3 [expr {$x - 1.0}] [expr {$bar_y1 + 1.5}] [expr {$x + 1.0}] [expr {$y1 - 0.5}]
    via_box via3 [expr {$x - 0.8}] [expr {$bar_y1 + 2.0}] [expr {$x + 0.8}] [expr {$bar_y2 - 2.0}]
    lassign [part_port core_bleed VSS] x1 y1 x2 y2
    rect metal3 $x1 [expr {$bus_y2 - 1.0}] $x2 $y2
    lassign [middle [part_port core_bleed PG]] x
    v3 $x $pg_y [lindex [part_port core_bleed PG] 3]
    via23 $x $pg_y
    foreach {net riser top} [list EN $en_x $track_den NBIAS $nbias_x $drive_nb_y] {
        lassign [middle [part_port core_bleed $net]] east y
        h2 $y $east $riser
        via23 $riser $y
        v3 $riser $y $top
    }

    # EA_OUT: amplifier and drive west ports up to the zero resistor
    set ea_amp_y [lindex [middle [part_port core_amp OUT]] 1]
    lassign [middle [part_port core_drive EA_OUT]] west_x ea_drive_y
    foreach y [list $ea_amp_y $ea_drive_y] {
        h2 $y $ea_x $west_x
        via23 $ea_x $y
    }

    # The zero resistor stands in the free channel just above the amplifier's port. EA_OUT then gains
    # only a few um of metal3, and the wire to the strap is on cz, where C_EA swamps it.
    # The generator's contact heads are centred 1 um beyond the ends of the body.
    set zero_l 10
    set head_offset [expr {$zero_l / 2.0 + 1.0}]
    set zero_y [expr {$ea_amp_y + 2.5 + $head_offset}]
    place XRZ sky130_fd_pr__res_high_po_5p73 [list l $zero_l guard 0] $ea_x $zero_y c
    set ea_head_y [expr {$zero_y - $head_offset}]
    set cz_head_y [expr {$zero_y + $head_offset}]
    v3 $ea_x $ea_drive_y $ea_head_y
    via via1 $ea_x $ea_head_y
    via23 $ea_x $ea_head_y

    # cz: top head up to metal4 and west to the C_EA strap
    set strap_x [lindex [middle [part_port core_caps cz]] 0]
    via via1 $ea_x $cz_head_y
    via23 $ea_x $cz_head_y
    via via3 $ea_x $cz_head_y 1.0 1.0
    rect metal4 $strap_x [expr {$cz_head_y - 0.5}] [expr {$ea_x + 0.5}] [expr {$cz_head_y + 0.5}]

    # amplifier's east ports
    set amp_east [lindex [middle [part_port core_amp INP]] 0]
    foreach {net pin_net} {INP VREF_SS INN INN NTEMP NTEMP} {
        lassign [part_port core_amp $net] x1 y1 x2 y2
        rect metal2 $amp_east $y1 $pin_x $y2
        pin $pin_net metal2 [expr {$pin_x - 1.0}] $y1 $pin_x $y2
    }
    set amp_vfilt_y [lindex [middle [part_port core_amp VFILT]] 1]
    h2 $amp_vfilt_y $amp_east $vfilt_x
    via23 $vfilt_x $amp_vfilt_y

    # filter's east ports
    lassign [middle [part_port core_filter VFILT]] filter_east filter_vfilt_y
    v3 $vfilt_x $amp_vfilt_y $filter_vfilt_y
    via23 $vfilt_x $filter_vfilt_y
    h2 $filter_vfilt_y $filter_east $vfilt_x
    h2 $filter_vin_y $filter_east [expr {$vin_x1 + 3.0}]
    via23 [expr {$vin_x1 + 3.0}] $filter_vin_y
    via via3 [expr {$vin_x1 + 3.0}] $filter_vin_y 1.0 1.0
    rect metal3 $filter_east [lindex $filter_vss 1] $vss_x2 [lindex $filter_vss 3]

    finish_part
}

ldo_core
select top cell
gds write ldo_core.gds
quit -noprompt
