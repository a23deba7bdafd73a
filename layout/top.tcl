# ldo_core top level: parts placed by origin, wired with met2 across and met3 up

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
