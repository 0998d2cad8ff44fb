# ctrl_driver of cells/ctrl_driver.spice, drawn by Magic from the kit's device generators.
# nfets stand on a substrate tap under the vss rail, pfets under an n-well tap and the vdd rail;
# stage 1 on the left, stage 2 on the right. Between the two rows run the gate stubs on metal1
# and in, mid and out on metal2; in and out end on the left and right edges.
set out build/layout
file mkdir $out

drc off
units microns
load ctrl_driver

set width 4.0
set height 8.8
set rail 0.6
# nfet diffusions end at n_top, pfet diffusions start at p_bottom; the stubs run along mid_y
set n_top 2.8
set p_bottom 4.0
set mid_y 3.38
# stage 1's gate and stage 2's drain
set x1 1.2
set x2 2.8
set cuts {}

source [file join [file dirname [info script]] draw.tcl]

# contacts are painted last, so that no later metal paints over them
proc cut {layer x0 y0 x1 y1} {
    lappend ::cuts [list $layer $x0 $y0 $x1 $y1]
}

# a generated device with its diffusion centred on x y. Its gate contact is drawn by `gate`: the
# generator alternates contacts between the two ends of fingers shorter than 0.26 um
proc device {type name x y w nf} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l 0.15 nf $nf \
        guard 0 topc 0 botc 0 min_allc 0
    select cell $name
    lassign [instance list abutment $name] ax0 ay0 ax1 ay1
    move e [um [expr {$x - ($ax0 + $ax1) / 2.0}]]
    move n [um [expr {$y - ($ay0 + $ay1) / 2.0}]]
}

# a poly bar over the fingers' ends at edge (dir 1 above it, -1 below) and one contact up to
# metal1 on x, gap off the diffusion as the generator places it (0.19 um from n, 0.235 from p)
proc gate {x edge dir gap nf} {
    set half [expr {max(0.165, ($nf - 1) * 0.24 + 0.075)}]
    set c0 [expr {$edge + $dir * $gap}]
    set c1 [expr {$c0 + $dir * 0.17}]
    rect poly [expr {$x - $half}] [expr {$edge + $dir * 0.13}] [expr {$x + $half}] [expr {$c1 + $dir * 0.08}]
    rect locali [expr {$x - 0.165}] $c0 [expr {$x + 0.165}] $c1
    rect metal1 [expr {$x - 0.145}] [expr {$c0 - $dir * 0.03}] [expr {$x + 0.145}] [expr {$c1 + $dir * 0.03}]
    cut pc [expr {$x - 0.085}] $c0 [expr {$x + 0.085}] $c1
    cut mcon [expr {$x - 0.085}] $c0 [expr {$x + 0.085}] $c1
}

# fingers' sources to the rail at rail_y, drains up to metal2 by a via array; returns the drains' x
proc columns {x nf edge far rail_y} {
    set drains {}
    for {set c 0} {$c <= $nf} {incr c} {
        set cx [expr {$x + ($c - $nf / 2.0) * 0.48}]
        if {$c % 2 == 0} {
            rect metal1 [expr {$cx - 0.115}] $rail_y [expr {$cx + 0.115}] $edge
        } else {
            set y0 [expr {min($edge, $far) + 0.1}]
            set y1 [expr {max($edge, $far) - 0.1}]
            rect metal1 [expr {$cx - 0.16}] $y0 [expr {$cx + 0.16}] $y1
            cut via1 [expr {$cx - 0.13}] $y0 [expr {$cx + 0.13}] $y1
            lappend drains $cx
        }
    }
    return $drains
}

# nfets: w 1 and 2 x 2 um hanging from n_top; pfets: w 2 and 2 x 4 um standing on p_bottom
set vss_y [expr {$rail / 2.0}]
set vdd_y [expr {$height - $rail / 2.0}]
foreach {name type x w nf} {xn1 nfet 1.2 1 1  xn2 nfet 2.8 2 2  xp1 pfet 1.2 2 1  xp2 pfet 2.8 4 2} {
    if {$type eq "nfet"} {
        device $type $name $x [expr {$n_top - $w / 2.0}] $w $nf
        gate $x $n_top 1 0.19 $nf
        set drains($name) [columns $x $nf [expr {$n_top - $w}] $n_top $vss_y]
    } else {
        device $type $name $x [expr {$p_bottom + $w / 2.0}] $w $nf
        gate $x $p_bottom -1 0.235 $nf
        set drains($name) [columns $x $nf [expr {$p_bottom + $w}] $p_bottom $vdd_y]
    }
}

# gates of each stage joined on metal1, with a stub to the left along mid_y for its via
set gate_bottom [expr {$n_top + 0.16}]
set gate_top [expr {$p_bottom - 0.205}]
set via_x [dict create $x1 0.55 $x2 2.05]
dict for {x vx} $via_x {
    rect metal1 [expr {$x - 0.145}] $gate_bottom [expr {$x + 0.145}] $gate_top
    rect metal1 [expr {$vx - 0.19}] [expr {$mid_y - 0.16}] $x [expr {$mid_y + 0.16}]
    cut via1 [expr {$vx - 0.13}] [expr {$mid_y - 0.13}] [expr {$vx + 0.13}] [expr {$mid_y + 0.13}]
}

# metal2: in from the left edge; mid from stage 1's drains to stage 2's gate; out from stage 2's
# drains to the right edge
proc wire {x0 y0 x1 y1 half} {
    rect metal2 [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
}
set mid_x [lindex $drains(xn1) 0]
set out_x [lindex $drains(xn2) 0]
set in_pin [list 0 [expr {$mid_y - 0.16}] [expr {[dict get $via_x $x1] + 0.19}] [expr {$mid_y + 0.16}]]
rect metal2 {*}$in_pin
wire $mid_x [expr {$n_top - 0.9}] $mid_x [expr {$p_bottom + 1.9}] 0.13
wire $mid_x $mid_y [expr {[dict get $via_x $x2] + 0.03}] $mid_y 0.16
wire $out_x [expr {$n_top - 1.9}] $out_x [expr {$p_bottom + 3.9}] 0.13
set out_pin [list [expr {$out_x - 0.13}] [expr {$mid_y - 0.16}] $width [expr {$mid_y + 0.16}]]
rect metal2 {*}$out_pin

# rails over their taps: substrate under vss, n-well under vdd
rect nwell 0 [expr {$n_top + 0.6}] $width $height
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height
# the taps stand 0.35 um in from the edges, for the n-well's 0.18 um around its tap
foreach {diff contact y} [list psubdiff psc 0.35 nsubdiff nsc [expr {$height - 0.35}]] {
    rect $diff 0.2 [expr {$y - 0.17}] [expr {$width - 0.2}] [expr {$y + 0.17}]
    rect locali 0.27 [expr {$y - 0.085}] [expr {$width - 0.27}] [expr {$y + 0.085}]
    cut $contact 0.35 [expr {$y - 0.085}] [expr {$width - 0.35}] [expr {$y + 0.085}]
    cut mcon 0.35 [expr {$y - 0.085}] [expr {$width - 0.35}] [expr {$y + 0.085}]
}

foreach item $cuts {
    rect {*}$item
}

set vss_pin [list 0 0 $width $rail]
set vdd_pin [list 0 [expr {$height - $rail}] $width $height]
set pins [list in metal2 $in_pin out metal2 $out_pin vdd metal1 $vdd_pin vss metal1 $vss_pin]
foreach {name layer area} $pins {
    lassign $area x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

set lines [list "# ctrl_driver: origin at the lower left corner of its bounding box; pins as layer x0 y0 x1 y1 in um" \
    [format "size ctrl_driver %.2f %.2f" $width $height] \
    [format "area ctrl_driver %.2f" [expr {$width * $height}]]]
foreach {name layer area} $pins {
    lappend lines [format "pin %s %s %.3f %.3f %.3f %.3f" $name $layer {*}$area]
}
set file [open $out/ctrl_driver.report w]
puts $file [join $lines \n]
close $file
puts [join $lines \n]

gds write $out/ctrl_driver.gds
quit -noprompt
