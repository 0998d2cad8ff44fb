set out build/layout
file mkdir $out

drc off
units microns
load switch_core

# straps carry 12 dBm into 50 ohm, 25 mA peak; the kit's technology LEF gives average-current
# limits at 90 C junction, which are held here at the peak current
set peak_ma 25.0
set density {met2 2.8 met3 6.8}
set sheet {met2 0.125 met3 0.047}
set via_ohms {via1 4.5 via2 3.41}
set cut_rule {nsc {0 170 170} psc {0 170 170} mcon {0 170 190} via1 {55 150 170} via2 {40 200 200} via3 {60 200 200}}

set pitch 12.0
set return_length 99.5
set bus_half 1.95
set riser_half 0.33
# beside a capacitor the buses rise, for the 1.34 um between its top plate and other met3 (capm.11)
set lift 0.8
set row 0.83
set cuts {}

source [file join [file dirname [info script]] draw.tcl]

# contacts are painted last, so that no later metal paints over them
proc cut {layer x0 y0 x1 y1} {
    lappend ::cuts [list $layer $x0 $y0 $x1 $y1]
    return [cut_count $layer [expr {abs($x1 - $x0)}] [expr {abs($y1 - $y0)}]]
}

# the count of cuts that Magic's squares-grid rule puts in a contact area
proc cut_count {layer width height} {
    lassign [dict get $::cut_rule $layer] border size space
    set count 1
    foreach side [list $width $height] {
        set nm [expr {round($side * 1000)}]
        set count [expr {$count * (($nm - 2 * $border + $space) / ($size + $space))}]
    }
    return $count
}

proc segment {length parts} {
    set hundredths [expr {$length * 100.0 / $parts}]
    if {abs($hundredths - round($hundredths)) > 1e-6} {
        set hundredths [expr {ceil($hundredths)}]
    }
    return [expr {round($hundredths) / 100.0}]
}

# a segment's body and its two heads of 2.16 um; the generator draws the body 0.16 um short of l,
# which Magic's extraction adds back
proc span {length parts} {
    return [expr {[segment $length $parts] - 0.16 + 4.32}]
}

# places a generated device with its origin at x y
proc place {type name x y turn args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    if {$turn != 0} {
        rotate $turn
    }
    lassign [instance list abutment $name] ax0 ay0 ax1 ay1
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    if {$fixed eq ""} {
        set origin_x [expr {($ax0 + $ax1) / 2.0}]
        set origin_y [expr {($ay0 + $ay1) / 2.0}]
    } else {
        set origin_x [expr {$ax0 - [lindex $fixed 0]}]
        set origin_y [expr {$ay0 - [lindex $fixed 1]}]
    }
    move e [um [expr {$x - $origin_x}]]
    move n [um [expr {$y - $origin_y}]]
}

# a serpentine of equal segments in rows below or above the first row, near ends at near_x,
# running away from the well on the side given; returns the last row
proc snake {name length parts near_x first dir side} {
    set seg [segment $length $parts]
    set span [span $length $parts]
    set centre [expr {$first + $dir * ($parts - 1) * $::row / 2.0}]
    place sky130_fd_pr__res_high_po_0p35 $name [expr {$near_x + $side * $span / 2.0}] $centre 90 \
        l $seg nx $parts guard 0
    set far [expr {$near_x + $side * $span}]
    for {set i 0} {$i < $parts - 1} {incr i} {
        set y0 [expr {$first + $dir * $i * $::row}]
        set y1 [expr {$y0 + $dir * $::row}]
        set low [expr {min($y0, $y1) - 0.125}]
        set high [expr {max($y0, $y1) + 0.125}]
        if {$i % 2 == 0} {
            rect metal1 [expr {$far - $side * 1.6}] $low [expr {$far - $side * 0.1}] $high
        } else {
            rect metal1 [expr {$near_x + $side * 0.1}] $low [expr {$near_x + $side * 1.5}] $high
        }
    }
    return [expr {$first + $dir * ($parts - 1) * $::row}]
}

# an m1 run from a near head inward to a vertical m2 line at line_x, with its via
proc to_line {near_x y line_x side} {
    rect metal1 [expr {$near_x + $side * 1.2}] [expr {$y - 0.13}] [expr {$line_x - $side * 0.25}] [expr {$y + 0.13}]
    cut via1 [expr {$line_x - 0.15}] [expr {$y - 0.13}] [expr {$line_x + 0.15}] [expr {$y + 0.13}]
}

proc bus {x0 x1 y} {
    set h $::bus_half
    rect metal2 $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
    rect metal3 $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
    return [cut via2 [expr {$x0 + 0.06}] [expr {$y - $h + 0.06}] [expr {$x1 - 0.06}] [expr {$y + $h - 0.06}]]
}

# one nfet of w 5 um fingers in its p-well island; sources and drains rise on met2 to the buses
# above (even columns) and below (odd columns)
proc device {name nf x y side} {
    place sky130_fd_pr__nfet_01v8 $name $x $y 0 w 5 l 0.15 nf $nf
    set half [expr {$nf * 0.24}]
    set guard_x [expr {$half + 0.57}]
    set bus_edge [expr {$::pitch / 2.0 - $::bus_half}]
    for {set c 0} {$c <= $nf} {incr c} {
        set column_x [expr {$x - $half + $c * 0.48}]
        set dir [expr {$c % 2 == 0 ? 1 : -1}]
        set per_column [cut via1 [expr {$column_x - 0.13}] [expr {$y - 2.3}] [expr {$column_x + 0.13}] [expr {$y + 2.3}]]
        rect metal2 [expr {$column_x - 0.13}] [expr {$y - $dir * 2.5}] [expr {$column_x + 0.13}] [expr {$y + $dir * 2.66}]
        rect metal2 [expr {$column_x - $::riser_half}] [expr {$y + $dir * 2.66}] [expr {$column_x + $::riser_half}] [expr {$y + $dir * $bus_edge}]
    }

    rect metal1 [expr {$x - $guard_x - 0.145}] [expr {$y + 2.66}] [expr {$x + $guard_x + 0.145}] [expr {$y + 2.89}]
    rect metal1 [expr {$x - $guard_x - 0.145}] [expr {$y - 2.89}] [expr {$x + $guard_x + 0.145}] [expr {$y - 2.66}]
    set bar [expr {$x + $side * $guard_x}]
    rect metal1 [expr {$bar - 0.145}] [expr {$y - 2.89}] [expr {$bar + 0.145}] [expr {$y + 2.89}]

    cut mcon [expr {$x + $side * ($guard_x - 2.0)}] [expr {$y + 3.2}] [expr {$x + $side * ($guard_x - 0.3)}] [expr {$y + 3.37}]
    return $per_column
}

# resistors as {length segments}; side is the column's outer side, lane the control line's place.
# A column's two arms sit 16.5 um apart, centre to centre, for 6.3 um between their deep n-wells
# (dnwell.3); the columns sit 60 um apart, for a capacitor band beside each
set arms {
    txser {net tx_series side -1 x 0.0 low 0.0 count 1 nf 40 ret above ctl ctl_txser lane 1.6
           rg {23.2 2} rb {39.2 4}}
    txsh {net tx_shunt side -1 x 0.0 low -40.5 count 3 nf 60 ret below ctl ctl_txsh lane 1.0
          rg {15.1 2} rb {25.9 2} rds {49.3 4} caps {7 4}}
    rxser {net rx_series side 1 x 60.0 low -24.0 count 3 nf 80 ret above ctl ctl_rxser lane 1.6
           rg {11.1 2} rb {19.1 2} rds {49.3 4} caps {7 4}}
    rxsh {net rx_shunt side 1 x 60.0 low -40.5 count 1 nf 40 ret below ctl ctl_rxsh lane 1.0
          rg {23.2 2} rb {39.2 4}}
}

# substrate taps stand clear of the longest resistor row
set field [span $return_length 8]
dict for {key arm} $arms {
    foreach kind {rg rb rds} {
        if {[dict exists $arm $kind]} {
            set field [expr {max($field, [span {*}[dict get $arm $kind]])}]
        }
    }
}
set field [expr {$field + 1.2}]

# outer n-well edge of each column, set by its widest arm
foreach column {-1 1} {
    set widest 0
    dict for {key arm} $arms {
        if {[dict get $arm side] == $column} {
            set widest [expr {max($widest, [dict get $arm nf] * 0.24 + 0.955)}]
            set centre [dict get $arm x]
        }
    }
    set edge($column) [expr {$centre + $column * ($widest + 1.6)}]
}

set top_edge 12.5
set report {}
set dnw_labels {}
set rb_top(-1) -1e9
set rb_top(1) -1e9

dict for {key arm} $arms {
    dict with arm {}
    set half [expr {$nf * 0.24}]
    set guard_x [expr {$half + 0.57}]
    set island_x [expr {$guard_x + 0.385}]
    set island_y 3.67
    set ys {}
    for {set k 0} {$k < $count} {incr k} {
        lappend ys [expr {$low + $k * $pitch}]
    }
    set high [lindex $ys end]
    set near_x [expr {$edge($side) + $side * 4.0}]
    set lane_x [expr {$edge($side) + $side * $lane}]
    set vss_x [expr {$edge($side) + $side * 2.2}]
    set left [expr {$x - $half - $riser_half}]
    set right [expr {$x + $half + $riser_half}]
    set outer_x [expr {$side < 0 ? $left : $right}]
    set inner_x [expr {$side < 0 ? $right : $left}]

    # deep n-well, its n-well ring and the islands
    set well_x [expr {$island_x + 1.2}]
    set well_y0 [expr {$low - $island_y - 1.2}]
    set well_y1 [expr {$high + $island_y + 1.2}]
    rect dnwell [expr {$x - $well_x}] $well_y0 [expr {$x + $well_x}] $well_y1
    rect nwell [expr {$x - $well_x - 0.4}] [expr {$well_y0 - 0.4}] [expr {$x + $well_x + 0.4}] [expr {$well_y1 + 0.4}]
    foreach y $ys {
        rect pwell [expr {$x - $island_x}] [expr {$y - $island_y}] [expr {$x + $island_x}] [expr {$y + $island_y}]
        lappend report [format "junction pw2dn x%s_b%d dnw_%s area=%.2f perim=%.2f" $key \
            [expr {[lsearch $ys $y] + 1}] $key [expr {4 * $island_x * $island_y}] [expr {4 * ($island_x + $island_y)}]]
    }
    lappend report [format "junction ps2dn vss dnw_%s area=%.2f perim=%.2f" $key \
        [expr {2 * $well_x * ($well_y1 - $well_y0)}] [expr {2 * (2 * $well_x + $well_y1 - $well_y0)}]]

    # ring tap of the deep n-well
    set ring_x [expr {$island_x + 0.7}]
    set ring_y0 [expr {$well_y0 + 0.5}]
    set ring_y1 [expr {$well_y1 - 0.5}]
    foreach {w layer} {0.205 nsubdiff 0.165 locali 0.085 nsc} {
        foreach {x0 y0 x1 y1} [list \
                [expr {$x - $ring_x - $w}] [expr {$ring_y0 - $w}] [expr {$x + $ring_x + $w}] [expr {$ring_y0 + $w}] \
                [expr {$x - $ring_x - $w}] [expr {$ring_y1 - $w}] [expr {$x + $ring_x + $w}] [expr {$ring_y1 + $w}] \
                [expr {$x - $ring_x - $w}] [expr {$ring_y0 - $w}] [expr {$x - $ring_x + $w}] [expr {$ring_y1 + $w}] \
                [expr {$x + $ring_x - $w}] [expr {$ring_y0 - $w}] [expr {$x + $ring_x + $w}] [expr {$ring_y1 + $w}]] {
            if {$layer eq "nsc"} {
                cut $layer $x0 $y0 $x1 $y1
            } else {
                rect $layer $x0 $y0 $x1 $y1
            }
        }
    }

    # devices and their gate and body resistors
    set lowest_ctl 1e9
    for {set k 1} {$k <= $count} {incr k} {
        set y [lindex $ys [expr {$k - 1}]]
        set via1_per_column [device x${key}_m$k $nf $x $y $side]
        set gate_y [expr {$count == 1 ? $y - $row : $y}]

        set ctl_y [snake x${key}_rg$k {*}$rg $near_x $gate_y -1 $side]
        rect metal1 [expr {$x + $side * $guard_x}] [expr {$gate_y - 0.13}] [expr {$near_x + $side * 1.2}] [expr {$gate_y + 0.13}]
        to_line $near_x $ctl_y $lane_x $side
        set lowest_ctl [expr {min($lowest_ctl, $ctl_y)}]

        set body_y [expr {$y + 3.285}]
        set vss_y [snake x${key}_rb$k {*}$rb $near_x $body_y -1 $side]
        rect metal1 [expr {$x + $side * ($guard_x - 2.06)}] [expr {$y + 3.14}] [expr {$near_x + $side * 1.2}] [expr {$y + 3.43}]
        to_line $near_x $vss_y $vss_x $side
        set rb_top($side) [expr {max($rb_top($side), $vss_y)}]

        if {[info exists rds]} {
            set stub_x [expr {$near_x - $side * 0.5}]
            set a_y [expr {$y - 3 * $row}]
            set b_y [snake x${key}_rds$k {*}$rds $near_x $a_y -1 $side]
            foreach {end_y far_y via_y} [list $a_y [expr {$y + 4.75}] [expr {$y + 4.5}] \
                    $b_y [expr {$y - 6.25}] [expr {$y - 6.0}]] {
                rect metal1 [expr {$near_x + $side * 1.2}] [expr {$end_y - 0.13}] [expr {$stub_x - $side * 0.25}] [expr {$end_y + 0.13}]
                cut via1 [expr {$stub_x - 0.13}] [expr {$end_y - 0.13}] [expr {$stub_x + 0.13}] [expr {$end_y + 0.13}]
                rect metal2 [expr {$stub_x - 0.15}] [expr {$end_y + 0.25 * ($far_y > $end_y ? -1 : 1)}] [expr {$stub_x + 0.15}] $far_y
                cut via2 [expr {$stub_x - 0.15}] [expr {$via_y - 0.2}] [expr {$stub_x + 0.15}] [expr {$via_y + 0.2}]
            }
        }
    }
    rect metal2 [expr {$lane_x - 0.15}] [expr {$lowest_ctl - 0.3}] [expr {$lane_x + 0.15}] $top_edge
    set ctl_label($ctl) [list $lane_x [expr {$top_edge - 0.3}]]

    # buses between the devices, and out to the resistors and straps
    set levels [list [expr {$low - $pitch / 2.0}]]
    foreach y $ys {
        lappend levels [expr {$y + $pitch / 2.0}]
    }
    set via2_count [bus $left $right [lindex $levels 0]]
    foreach level [lrange $levels 1 end] {
        bus $left $right $level
    }
    if {[info exists rds]} {
        foreach level $levels {
            rect metal3 $outer_x [expr {$level - $bus_half}] [expr {$near_x + $side * 1.2}] [expr {$level + $bus_half}]
        }
    }
    if {$ret eq "below"} {
        set level [lindex $levels 0]
        rect metal3 $outer_x [expr {$level - $bus_half}] [expr {$near_x + $side * ($field + 0.5)}] [expr {$level + $bus_half}]
        cut via2 [expr {$vss_x - 0.15}] [expr {$level - 1.5}] [expr {$vss_x + 0.15}] [expr {$level + 1.5}]
        set vss_low($side) [expr {$level - 1.0}]
    }

    # balancing capacitors on the inner side, each spanning its device's buses
    if {[info exists caps]} {
        set near [expr {$x - $side * ($island_x + 2.6)}]
        set far [expr {$near - $side * 8.86}]
        foreach level $levels {
            rect metal3 $inner_x [expr {$level + $lift - $bus_half}] $far [expr {$level + $lift + $bus_half}]
        }
        set k $count
        foreach size $caps {
            set y [lindex $ys [expr {$k - 1}]]
            set plate_w [expr {$size + 1.86}]
            set plate_h [expr {$size / 2.0 + 0.2}]
            set cap_x [expr {$near - $side * $plate_w / 2.0}]
            place sky130_fd_pr__cap_mim_m3_1 x${key}_cb$k $cap_x $y 0 w $size l $size
            rect metal3 [expr {$cap_x - $plate_w / 2.0}] [expr {$y - $pitch / 2.0 + $lift - $bus_half}] \
                [expr {$cap_x + $plate_w / 2.0}] [expr {$y - $plate_h}]
            set plate_x [expr {$cap_x - 0.73}]
            rect metal4 [expr {$plate_x - 1.2}] $y [expr {$plate_x + 1.2}] [expr {$y + 7.3}]
            cut via3 [expr {$plate_x - 1.2}] [expr {$y + 5.0}] [expr {$plate_x + 1.2}] [expr {$y + 7.2}]
            incr k -1
        }
    }

    # deep n-well return, picked up at the ring corner nearest it
    if {$ret eq "above"} {
        set dir 1
        set corner_y $ring_y1
        set first [expr {$high + 7 * $row}]
    } else {
        set dir -1
        set corner_y $ring_y0
        set first [expr {$low - 7 * $row}]
    }
    set vdd_y [snake x${key}_rdnw $return_length 8 $near_x $first $dir $side]
    set pickup_x [expr {$x + $side * $ring_x}]
    cut mcon [expr {$pickup_x - 0.085}] [expr {$corner_y - 0.085}] [expr {$pickup_x + 0.085}] [expr {$corner_y + 0.085}]
    rect metal1 [expr {$pickup_x - 0.145}] [expr {$corner_y - $dir * 0.145}] [expr {$pickup_x + 0.145}] [expr {$first + $dir * 0.13}]
    rect metal1 $pickup_x [expr {$first - 0.13}] [expr {$near_x + $side * 1.2}] [expr {$first + 0.13}]
    lappend dnw_labels dnw_$key $pickup_x [expr {$corner_y + $dir * 0.6}]
    set vdd_row($ret) $vdd_y
    set near_end($side) $near_x

    foreach name {net x low high left right nf via1_per_column via2_count} {
        dict set geometry $key $name [set $name]
    }
    unset -nocomplain rds caps
}

# supply and ground lines of the corridors
set riser [expr {$edge(-1) - 2.8}]
foreach ret {above below} {
    set y $vdd_row($ret)
    rect metal1 [expr {$near_end(-1) - 1.2}] [expr {$y - 0.13}] [expr {$near_end(1) + 1.2}] [expr {$y + 0.13}]
    cut via1 [expr {$riser - 0.15}] [expr {$y - 0.13}] [expr {$riser + 0.15}] [expr {$y + 0.13}]
}
rect metal2 [expr {$riser - 0.15}] [expr {$vdd_row(below) - 0.25}] [expr {$riser + 0.15}] [expr {$vdd_row(above) + 0.25}]
foreach side {-1 1} {
    set vss_x [expr {$edge($side) + $side * 2.2}]
    rect metal2 [expr {$vss_x - 0.15}] $vss_low($side) [expr {$vss_x + 0.15}] [expr {$rb_top($side) + 0.3}]
}

# substrate taps beyond the far ends of the resistor fields, down to the ground strap
set bus_y [expr {$vss_low(-1) + 1.0}]
foreach side {-1 1} {
    set edge_x [expr {$near_end($side) + $side * $field}]
    set y0 $vdd_row(below)
    set y1 $vdd_row(above)
    rect psubdiff [expr {$edge_x - 0.3}] $y0 [expr {$edge_x + 0.3}] $y1
    rect locali [expr {$edge_x - 0.085}] [expr {$y0 + 0.1}] [expr {$edge_x + 0.085}] [expr {$y1 - 0.1}]
    rect metal1 [expr {$edge_x - 0.2}] [expr {$y0 + 0.1}] [expr {$edge_x + 0.2}] [expr {$y1 - 0.1}]
    rect metal2 [expr {$edge_x - 0.2}] [expr {$y0 + 0.1}] [expr {$edge_x + 0.2}] [expr {$y1 - 0.1}]
    cut psc [expr {$edge_x - 0.085}] [expr {$y0 + 0.2}] [expr {$edge_x + 0.085}] [expr {$y1 - 0.2}]
    cut mcon [expr {$edge_x - 0.085}] [expr {$y0 + 0.2}] [expr {$edge_x + 0.085}] [expr {$bus_y - 2.2}]
    cut mcon [expr {$edge_x - 0.085}] [expr {$bus_y + 8.3}] [expr {$edge_x + 0.085}] [expr {$y1 - 0.2}]
    cut via1 [expr {$edge_x - 0.13}] [expr {$bus_y + 2.2}] [expr {$edge_x + 0.13}] [expr {$bus_y + 8.0}]
    cut via2 [expr {$edge_x - 0.15}] [expr {$bus_y - 1.5}] [expr {$edge_x + 0.15}] [expr {$bus_y + 1.5}]
}

# straps between the arms
proc arm_geometry {key name} {
    return [dict get $::geometry $key $name]
}
set ant_y [expr {[arm_geometry txser high] + $pitch / 2.0}]
set vss_y [expr {[arm_geometry txsh low] - $pitch / 2.0}]
rect metal3 [arm_geometry txser right] [expr {$ant_y + $lift - $bus_half}] [arm_geometry rxser left] [expr {$ant_y + $lift + $bus_half}]
rect metal3 [arm_geometry txsh right] [expr {$vss_y - $bus_half}] [arm_geometry rxsh left] [expr {$vss_y + $bus_half}]
set tx_y0 [expr {[arm_geometry txsh high] + $pitch / 2.0 - $bus_half}]
set tx_y1 [expr {[arm_geometry txser low] - $pitch / 2.0 + $bus_half}]
rect metal3 [arm_geometry txser left] $tx_y0 [arm_geometry txser right] $tx_y1
set rx_y0 [expr {[arm_geometry rxsh high] + $pitch / 2.0 - $bus_half}]
set rx_y1 [expr {[arm_geometry rxser low] - $pitch / 2.0 + $bus_half}]
rect metal3 [arm_geometry rxsh left] $rx_y0 [arm_geometry rxsh right] $rx_y1

# substrate tap under the ground strap
set tap_x0 [expr {[arm_geometry txsh x] + [arm_geometry txsh nf] * 0.24 + 0.955 + 1.6 + 1.5}]
set tap_x1 [expr {[arm_geometry rxsh x] - [arm_geometry rxsh nf] * 0.24 - 0.955 - 1.6 - 1.5}]
set third [expr {($tap_x1 - $tap_x0) / 3.0}]
rect psubdiff $tap_x0 [expr {$vss_y - 0.6}] $tap_x1 [expr {$vss_y + 0.6}]
rect locali [expr {$tap_x0 + 0.1}] [expr {$vss_y - 0.085}] [expr {$tap_x1 - 0.1}] [expr {$vss_y + 0.085}]
cut psc [expr {$tap_x0 + 0.2}] [expr {$vss_y - 0.085}] [expr {$tap_x1 - 0.2}] [expr {$vss_y + 0.085}]
rect metal1 [expr {$tap_x0 + 0.1}] [expr {$vss_y - 0.2}] [expr {$tap_x1 - 0.1}] [expr {$vss_y + 0.2}]
rect metal2 [expr {$tap_x0 + 0.1}] [expr {$vss_y - 0.2}] [expr {$tap_x1 - 0.1}] [expr {$vss_y + 0.2}]
cut mcon [expr {$tap_x0 + 0.2}] [expr {$vss_y - 0.085}] [expr {$tap_x0 + $third - 0.3}] [expr {$vss_y + 0.085}]
cut via1 [expr {$tap_x0 + $third}] [expr {$vss_y - 0.13}] [expr {$tap_x0 + 2 * $third - 0.3}] [expr {$vss_y + 0.13}]
cut via2 [expr {$tap_x0 + 2 * $third}] [expr {$vss_y - 0.15}] [expr {$tap_x1 - 0.2}] [expr {$vss_y + 0.15}]

foreach item $cuts {
    rect {*}$item
}

# port labels
set ant_x [expr {([arm_geometry txser right] + [arm_geometry rxser left]) / 2.0}]
set ant_label_y [expr {$ant_y + $lift}]
set vss_x [expr {([arm_geometry txsh right] + [arm_geometry rxsh left]) / 2.0}]
set tx_y [expr {($tx_y0 + $tx_y1) / 2.0}]
set rx_y [expr {($rx_y0 + $rx_y1) / 2.0}]
set vdd_x [expr {($near_end(-1) + $near_end(1)) / 2.0}]
set labels [list ant metal3 $ant_x $ant_label_y vss metal3 $vss_x $vss_y \
    tx metal3 [arm_geometry txser x] $tx_y rx metal3 [arm_geometry rxsh x] $rx_y vdd metal1 $vdd_x $vdd_row(above)]
foreach name [array names ctl_label] {
    lappend labels $name metal2 {*}$ctl_label($name)
}
foreach {name lx ly} $dnw_labels {
    lappend labels $name metal1 $lx $ly
}
foreach {name layer lx ly} $labels {
    box values [um $lx] [um $ly] [um $lx] [um $ly]
    label $name c $layer
}

# strap resistance from each port label to the devices of each arm on it
proc ohms {layer length width} {
    return [expr {[dict get $::sheet $layer] * $length / $width}]
}
proc arm_end {key end} {
    set nf [arm_geometry $key nf]
    set columns [expr {$end eq "top" ? $nf / 2 + 1 : $nf / 2}]
    set riser [expr {[ohms met2 0.16 0.26] + [ohms met2 [expr {$::pitch / 2.0 - $::bus_half - 2.66}] [expr {2 * $::riser_half}]]}]
    return [expr {[dict get $::via_ohms via2] / [arm_geometry $key via2_count] + $riser / $columns
        + [dict get $::via_ohms via1] / ($columns * [arm_geometry $key via1_per_column])}]
}
proc along {key from} {
    set width [expr {[arm_geometry $key right] - [arm_geometry $key left]}]
    set run [expr {min(abs($from - [arm_geometry $key left]), abs($from - [arm_geometry $key right]))}]
    set strap [expr {2 * $::bus_half}]
    return [expr {[ohms met3 $run $strap] + [ohms met3 [expr {$width / 3.0}] $strap]}]
}
proc across {key from level} {
    set width [expr {[arm_geometry $key right] - [arm_geometry $key left]}]
    return [ohms met3 [expr {abs($from - $level)}] $width]
}
set straps [list \
    ant txser [expr {[along txser $ant_x] + [arm_end txser top]}] \
    ant rxser [expr {[along rxser $ant_x] + [arm_end rxser top]}] \
    tx txser [expr {[across txser $tx_y [expr {[arm_geometry txser low] - $pitch / 2.0}]] + [arm_end txser bottom]}] \
    tx txsh [expr {[across txsh $tx_y [expr {[arm_geometry txsh high] + $pitch / 2.0}]] + [arm_end txsh top]}] \
    rx rxser [expr {[across rxser $rx_y [expr {[arm_geometry rxser low] - $pitch / 2.0}]] + [arm_end rxser bottom]}] \
    rx rxsh [expr {[across rxsh $rx_y [expr {[arm_geometry rxsh high] + $pitch / 2.0}]] + [arm_end rxsh top]}] \
    vss txsh [expr {[along txsh $vss_x] + [arm_end txsh bottom]}] \
    vss rxsh [expr {[along rxsh $vss_x] + [arm_end rxsh bottom]}]]

# widths against the current limits
set strap_w [expr {2 * $bus_half}]
set riser_w [expr {2 * $riser_half}]
if {$strap_w * [dict get $density met3] < $peak_ma} {
    error "met3 straps of $strap_w um are too narrow for $peak_ma mA"
}
dict for {key arm} $arms {
    if {$peak_ma / ([dict get $arm nf] / 2) > $riser_w * [dict get $density met2]} {
        error "met2 risers of $key are too narrow for $peak_ma mA"
    }
}

# cell boundary, clear of the implants that the GDS output grows around the resistors
select top cell
lassign [box values] bx0 by0 bx1 by1
set bx0 [expr {floor($bx0 * 10 - 5) / 10.0}]
set by0 [expr {floor($by0 * 10 - 5) / 10.0}]
set bx1 [expr {ceil($bx1 * 10 + 5) / 10.0}]
set by1 [expr {ceil($by1 * 10 + 5) / 10.0}]
property FIXED_BBOX "$bx0 $by0 $bx1 $by1"
set lines [list "# strap: port label to the arm's fingers over met3 [format %.2f $strap_w] um wide, met2 risers\
 [format %.2f $riser_w] um wide and their via arrays, at the kit's typical sheet and via resistance"]
foreach {port key value} $straps {
    lappend lines [format "strap %s %s %.3f" $port [arm_geometry $key net] $value]
}
lappend lines {*}$report
lappend lines [format "area switch_core %.1f" [expr {($bx1 - $bx0) * ($by1 - $by0)}]]
lappend lines "# average-current limits at 90 C from the kit's technology LEF, held at the [format %.0f $peak_ma] mA peak"
dict for {metal limit} $density {
    lappend lines "current_density $metal $limit"
}
set file [open $out/switch_core.report w]
puts $file [join $lines \n]
close $file
puts [join $lines \n]

gds write $out/switch_core.gds
quit -noprompt
