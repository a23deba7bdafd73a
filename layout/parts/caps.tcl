# Stacked MIM arrays (C_EA, Cout) and the amplifier supply filter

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
            draw m5 [expr {$x - $half_w - 2.75}] [expr {$y_low + 0.5}] \
                [expr {$x - $half_w + 1.0}] [expr {$y_high - 0.5}]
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
