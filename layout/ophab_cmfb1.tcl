# OPHAB first-stage CMFB layout

# Set the capacitor unit and the net names of this block
# ophab_cmfb2.tcl sets its own before it runs this script.
if {![info exists cell]} {
    set cell ophab_cmfb1
    set capw 11.5
    set out_p o1p
    set out_n o1n
    set ctl ctl1
    set ref vref1
    set bias vb1
    set cap_names {CS1P CR1P CR1N CS1N}
    set nmos_only {MR2 MR4}
}
set capm [expr {$capw + 1.2}]

# Snap to the 5 nm grid
proc snap {v} {
    return [expr {round($v * 200) / 200.0}]
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Paint a square via with its two metal pads
proc via {type lower upper x y {size 0.2} {pad 0.3}} {
    set h [expr {$size / 2.0}]
    set p [expr {$pad / 2.0}]
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Paint a tie ring of diffusion, contact strip and Metal1
proc ring {diff cont x1 y1 x2 y2} {
    foreach {layer half} [list m1 0.13 $diff 0.18 $cont 0.08] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# Label a port on metal
proc label_on {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make
}

# Generate one device cell and return its name
set serial 0
proc device_cell {generator params} {
    global serial
    incr serial
    box values 0 0 0 0
    magic::gencell sg13g2::$generator scratch$serial \
        {*}[dict merge [sg13g2::${generator}_defaults] $params]
    set name [instance list celldef scratch$serial]
    select cell scratch$serial
    delete
    return $name
}

# Place a cell by its origin
proc place {cellname instance x y} {
    box values 0 0 0 0
    getcell $cellname child 0 0 parent [snap $x] [snap $y]
    identify $instance
}

load ${cell}_draw

# Generate the device cells, with the gate contacts facing away from the channel between the rows
set nmos_wide [device_cell sg13_lv_nmos {w 0.5 l 0.13 nf 1 topc 0 botc 1 viagate 0 doports 0}]
set nmos_half [device_cell sg13_lv_nmos {w 0.25 l 0.13 nf 1 topc 0 botc 1 viagate 0 doports 0}]
set pmos_wide [device_cell sg13_lv_pmos {w 1.0 l 0.13 nf 1 topc 1 botc 0 viagate 0 doports 0}]
set pmos_half [device_cell sg13_lv_pmos {w 0.5 l 0.13 nf 1 topc 1 botc 0 viagate 0 doports 0}]
set cap [device_cell cap_cmim [list w $capw l $capw doports 0]]

# List the terminal x offset, terminal Metal2 span and gate contact span of each cell
set geometry [dict create \
    $nmos_wide {0.255 -0.125 0.315 -0.455 -0.295} \
    $nmos_half {0.285 -0.035 0.255 -0.34 -0.18} \
    $pmos_wide {0.255 -0.565 0.375 0.545 0.705} \
    $pmos_half {0.255 -0.315 0.125 0.295 0.455}]

# Set the rows, tracks and buses (y in um); the refresh and share clocks sit 0.9 um apart
set gates {cmr cmrb cmxb cmx}
set bus_n {0.6 1.2 2.4 3.0}
set ring_n {3.78 6.42}
set row_n 5.2
set track [dict create $out_p 7.3 $out_n 7.3 ap 7.9 an 7.9 bp 8.5 bn 8.5 $ctl 9.1 $ref 9.7 $bias 10.3]
set ring_p {11.18 14.18}
set well_p {10.7 14.6}
set row_p 12.7
set bus_p {15.2 15.8 17.0 17.6}
set cap_y 20.4
set join_x {0.5 1.1 1.7 2.3}

# Mirror the capacitor row (sense, refresh, refresh, sense), so each pair shares the centroid of the row
set cap_x0 3.0
set cap_gap 1.6
set width [expr {4 * $capm + 3 * $cap_gap}]
set mid [expr {$cap_x0 + $width / 2.0}]

# List the switch columns (left net, right net, NMOS gate, PMOS gate, dummy), mirrored about the
# middle with each dummy beside the switches that it compensates
set columns [list \
    [list $out_p ap cmx cmxb 0] \
    [list ap $ref cmr cmrb 0] \
    [list $bias bp cmr cmrb 0] \
    [list bp bp cmrb cmr 1] \
    [list bp $ctl cmx cmxb 0] \
    [list $ctl $ctl cmxb cmx 0] \
    [list $ctl bn cmx cmxb 0] \
    [list bn bn cmrb cmr 1] \
    [list bn $bias cmr cmrb 0] \
    [list $ref an cmr cmrb 0] \
    [list an $out_n cmx cmxb 0]]
set names {MR5 MR1 MR2 MD2 MR6 MD1 MR8 MD3 MR4 MR3 MR7}
set pitch [expr {($width - 4.0) / 10.0}]

# Place the switches
set index 0
foreach column $columns name $names {
    set x [expr {$mid + ($index - 5) * $pitch}]
    lassign $column left right gate_n gate_p dummy
    if {$dummy} {
        set nmos $nmos_half
        set pmos $pmos_half
    } else {
        set nmos $nmos_wide
        set pmos $pmos_wide
    }
    if {[lsearch $nmos_only $name] >= 0} {
        set pmos {}
    }
    place $nmos ${name}N $x $row_n
    if {$pmos ne {}} {
        place $pmos ${name}P $x $row_p
    }
    lappend placed [list $x $nmos $pmos $left $right $gate_n $gate_p]
    incr index
}

# Place the capacitors
set cap_nets [list [list $out_p $ctl] {ap bp} {an bn} [list $out_n $ctl]]
set cap_y_mid [expr {$cap_y + $capm / 2.0}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$cap_x0 + $capm / 2.0 + $k * ($capm + $cap_gap)}]
    place $cap [lindex $cap_names $k] $x $cap_y_mid
    lappend caps [list $x [expr {$k < 2 ? -1 : 1}] {*}[lindex $cap_nets $k]]
}

# Flatten into the block cell
flatten -nolabels $cell
load $cell
cellname delete ${cell}_draw

# Collect the connection points of each net on the tracks
set points [dict create]

# Join each transmission gate and tie its gates to the buses
foreach entry $placed {
    lassign $entry x nmos pmos left right gate_n gate_p
    lassign [dict get $geometry $nmos] dx_n lo_n hi_n glo_n ghi_n
    foreach side {-1 1} net [list $left $right] {
        set y [dict get $track $net]
        set xn [expr {$x + $side * $dx_n}]
        if {$pmos ne {}} {
            lassign [dict get $geometry $pmos] dx_p lo_p hi_p glo_p ghi_p
            set xp [expr {$x + $side * $dx_p}]
            set top [expr {$row_p + $hi_p}]
        } else {
            set xp $xn
            set top [expr {$y + 0.15}]
        }
        set x1 [expr {min($xn, $xp) - 0.1}]
        set x2 [expr {max($xn, $xp) + 0.1}]
        rect m2 $x1 [expr {$row_n + $lo_n}] $x2 $top
        set xv [expr {($x1 + $x2) / 2.0}]
        rect m2 [expr {$xv - 0.1}] [expr {$y - 0.15}] [expr {$xv + 0.1}] [expr {$y + 0.15}]
        via via2 m2 m3 $xv $y
        dict lappend points $net $xv
    }

    # Bring each gate out on Metal1 before its via, because a via on the gate contact sits too close
    # to the terminal vias
    set yv [expr {$row_n + $glo_n - 0.3}]
    rect m1 [expr {$x - 0.13}] [expr {$yv - 0.15}] [expr {$x + 0.13}] [expr {$row_n + $ghi_n}]
    via via1 m1 m2 $x $yv
    set y [lindex $bus_n [lsearch $gates $gate_n]]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $yv
    via via2 m2 m3 $x $y
    if {$pmos ne {}} {
        set yv [expr {$row_p + $ghi_p + 0.3}]
        rect m1 [expr {$x - 0.13}] [expr {$row_p + $glo_p}] [expr {$x + 0.13}] [expr {$yv + 0.15}]
        via via1 m1 m2 $x $yv
        set y [lindex $bus_p [lsearch $gates $gate_p]]
        rect m2 [expr {$x - 0.1}] $yv [expr {$x + 0.1}] [expr {$y + 0.15}]
        via via2 m2 m3 $x $y
    }

    # Widen the terminal metal1 of the half-size NMOS to its minimum area
    if {$nmos eq $nmos_half} {
        foreach side {-1 1} {
            rect m1 [expr {$x + $side * 0.135}] [expr {$row_n + 0.005}] [expr {$x + $side * 0.435}] [expr {$row_n + 0.4}]
        }
    }
}

# Take the plates down to their tracks, the top plate through TopMetal1 and the bottom plate on a Metal5 tab
foreach entry $caps {
    lassign $entry x side top bottom
    set xt [expr {$x + 3.0 * $side}]
    set xb [expr {$x - 3.0 * $side}]
    rect m6 [expr {$xt - 0.82}] [expr {$cap_y - 1.92}] [expr {$xt + 0.82}] [expr {$cap_y + 1.0}]
    rect m5 [expr {$xt - 0.5}] [expr {$cap_y - 2.6}] [expr {$xt + 0.5}] [expr {$cap_y - 0.78}]
    rect via5 [expr {$xt - 0.31}] [expr {$cap_y - 1.6}] [expr {$xt + 0.31}] [expr {$cap_y - 0.98}]
    rect m5 [expr {$xb - 0.3}] [expr {$cap_y - 2.6}] [expr {$xb + 0.3}] [expr {$cap_y + 0.1}]
    foreach xc [list $xt $xb] net [list $top $bottom] {
        via via4 m4 m5 $xc [expr {$cap_y - 2.35}]
        set y [dict get $track $net]
        rect m4 [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$xc + 0.15}] [expr {$cap_y - 2.2}]
        via via3 m3 m4 $xc $y
        dict lappend points $net $xc
    }
}

# Draw the tracks between the rows, one span per net and at least 0.7 um long for the Metal3 area
dict for {net xs} $points {
    set xs [lsort -real $xs]
    set y [dict get $track $net]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    set centre [expr {($x1 + $x2) / 2.0}]
    set x1 [expr {min($x1, $centre - 0.35)}]
    set x2 [expr {max($x2, $centre + 0.35)}]
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Draw the gate buses and join them at the left edge
set last_x [expr {$mid + 5 * $pitch + 0.15}]
foreach gate $gates xj $join_x yn $bus_n yp $bus_p {
    rect m3 [expr {$xj - 0.15}] [expr {$yn - 0.15}] $last_x [expr {$yn + 0.15}]
    rect m3 [expr {$xj - 0.15}] [expr {$yp - 0.15}] $last_x [expr {$yp + 0.15}]
    via via3 m3 m4 $xj $yn
    via via3 m3 m4 $xj $yp
    rect m4 [expr {$xj - 0.15}] $yn [expr {$xj + 0.15}] $yp
}

# Ring the NMOS row with substrate ties and the PMOS row, in one n-well, with well ties
set ring_x1 [expr {$mid - 5 * $pitch - 1.2}]
set ring_x2 [expr {$mid + 5 * $pitch + 1.2}]
ring psd psc $ring_x1 [lindex $ring_n 0] $ring_x2 [lindex $ring_n 1]
rect nwell [expr {$ring_x1 - 0.5}] [lindex $well_p 0] [expr {$ring_x2 + 0.5}] [lindex $well_p 1]
ring nsd nsc $ring_x1 [lindex $ring_p 0] $ring_x2 [lindex $ring_p 1]

# Label the ports
foreach gate $gates yn $bus_n xj $join_x {
    label_on $gate m3 [expr {$xj + 0.5}] [expr {$yn - 0.15}] [expr {$xj + 0.8}] [expr {$yn + 0.15}]
}
foreach net [list $ctl $ref $bias] {
    set x [lindex [lsort -real [dict get $points $net]] 0]
    set y [dict get $track $net]
    label_on $net m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
foreach net [list $out_p $out_n] {
    set x [lindex [dict get $points $net] end]
    set y [dict get $track $net]
    label_on $net m4 [expr {$x - 0.15}] [expr {$y + 0.5}] [expr {$x + 0.15}] [expr {$y + 0.8}]
}
set y [lindex $ring_p 1]
label_on vdd m1 [expr {$mid - 0.13}] [expr {$y - 0.13}] [expr {$mid + 0.13}] [expr {$y + 0.13}]
set y [lindex $ring_n 0]
label_on vss m1 [expr {$mid - 0.13}] [expr {$y - 0.13}] [expr {$mid + 0.13}] [expr {$y + 0.13}]

# Name the inner nets, with labels that are no ports
foreach net {ap an bp bn} {
    set x [lindex [lsort -real [dict get $points $net]] 0]
    box values [snap [expr {$x - 0.15}]] [snap [expr {[dict get $track $net] - 0.15}]] \
        [snap [expr {$x + 0.15}]] [snap [expr {[dict get $track $net] + 0.15}]]
    label $net c m3
}

# Write the block
select top cell
puts "$cell: [box values]"
save $cell
gds write $cell
quit -noprompt
