# OPHAB OTA layout

cellname rename (UNNAMED) ophab_ota_draw

# The kit's via procedures read the box in internal units
units internal

proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc draw_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Draw a kit via of level n centred on x y
proc draw_via {level x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sg13g2::via${level}_draw
}

proc draw_pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# Bands, bottom to top: tallest finger and track nets below and above
# Strips drop to the Metal3 tracks below a band and gates rise to those
# above it. Metal4 straps on the left join the bands. A vdd, vss or other quiet track, or an empty slot (-), parts the two
# halves of each differential pair of tracks.
set bands {
    mirror  4 {m13 outp vss mcs outn m14} {m13 ctl2 m14 pdab}
    sink    5 {o1n fn vss fp o1p}         {vbn vbnc}
    input   6 {o1n fn tail fp o1p vdd}    {inp ctl1 inn vbpt pdab}
    loadb   2 {o1n vdd o1p}               {vbpl}
    loada   2 {o1n vdd o1p}               {vbpl}
    driveb  2 {m13 outp vdd outn m14}     {o1n - o1p}
    drivea  2 {m13 outp vdd outn m14}     {o1n - o1p}
}

# Place the bands and their track heights
# A 1.2 um gap parts the top track of a band from the bottom one above it.
set base 0.0
foreach {band height lower upper} $bands {
    set y [expr {$base + 1.2 + 0.9 + 0.6 * ([llength $lower] - 1)}]
    set bandy($band) $y
    set i 0
    foreach net $lower {
        set track($band,$net,s) [expr {$y - 0.9 - 0.6 * $i}]
        incr i
    }
    set i 0
    foreach net $upper {
        if {$net ne "-"} {set track($band,$net,g) [expr {$y + $height + 1.7 + 0.6 * $i}]}
        incr i
    }
    set bandtop($band) [expr {$y + $height + 1.7 + 0.6 * ([llength $upper] - 1) + 0.15}]
    set base $bandtop($band)
}

# Note a stub position on a track, so that the track spans it
proc reach {key x} {
    global span
    lappend span($key) $x
}

# Generated row at ring origin x, band y: one net a strip, one a finger
# The gate name dummy ties an end finger's gate to the ring.
proc draw_row {name type band x w l strips gates} {
    global bandy track
    set y $bandy($band)
    set fingers [llength $gates]
    if {$type eq "sg13_lv_pmos"} {set ring vdd} else {set ring vss}

    # Spread short fingers to 0.64 um so that the gate pads keep the Metal1
    # space, and hold the ring 0.1 um further off the gate ends so that the
    # implant keeps its 0.3 um around the gate with no bottom contact.
    set contact [expr {max(0.19, (0.64 - $l) / 2.0)}]
    set pitch [expr {$l + 2.0 * $contact}]
    set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf $fingers \
        guard 1 conn_gates 0 topc 1 botc 0 viagl 100 doports 0 \
        diff_gate_space 0.17 gate_to_diffcont $contact]]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name {*}$params

    # Tie the ring down
    set low $track($band,$ring,s)
    draw_rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] [expr {$y + 0.2}]
    draw_via 2 $x $low
    reach $band,$ring,s $x

    # Drop each strip to its track
    set k 0
    foreach net $strips {
        set sx [expr {$x + 0.51 + $k * $pitch}]
        set low $track($band,$net,s)
        draw_rect m2 [expr {$sx - 0.1}] $low [expr {$sx + 0.1}] [expr {$y + 0.75}]
        draw_via 2 $sx $low
        reach $band,$net,s $sx
        incr k
    }

    # Raise each gate to its track
    set k 0
    set pad [expr {$y + $w + 0.72}]
    foreach net $gates {
        set gx [expr {$x + 0.51 + ($k + 0.5) * $pitch}]
        if {$net eq "dummy"} {
            if {$k == 0} {set rx $x} else {set rx [expr {$x + 1.02 + $fingers * $pitch}]}
            draw_rect m1 [expr {min($rx, $gx) - 0.15}] [expr {$pad - 0.105}] [expr {max($rx, $gx) + 0.15}] [expr {$pad + 0.105}]
            # Grow the lone pad to the Metal2 minimum area
            draw_rect m2 [expr {$gx - 0.1}] [expr {$pad - 0.145}] [expr {$gx + 0.1}] [expr {$pad + 0.7}]
        } else {
            set high $track($band,$net,g)
            draw_rect m2 [expr {$gx - 0.1}] [expr {$pad - 0.1}] [expr {$gx + 0.1}] $high
            draw_via 2 $gx $high
            reach $band,$net,g $gx
        }
        incr k
    }
    return [expr {$x + 1.02 + $fingers * $pitch}]
}

# Strips and gates of 2-finger units that share their source strips
# Each unit names a device of the table, which gives its gate and drain.
proc unit_row {order table source {dummies 1}} {
    set strips [list $source]
    set gates {}
    if {$dummies} {
        lappend strips $source
        lappend gates dummy
    }
    foreach device $order {
        lassign [dict get $table $device] gate drain
        lappend strips $drain $source
        lappend gates $gate $gate
    }
    if {$dummies} {
        lappend strips $source
        lappend gates dummy
    }
    return [list $strips $gates]
}

# Ring-to-ring step between the rows of a band
set gap 1.52

# Output mirrors and second-stage CM devices
# M15 and M16 are 2.5 times M13 and M14: each group is centred on its diode.
set table {M13 {m13 m13} M14 {m14 m14} M15 {m13 outp} M16 {m14 outn}}
lassign [unit_row {M15 M15 M13 M15 M13 M15 M15 M16 M16 M14 M16 M14 M16 M16} $table vss] strips gates
set x [draw_row mirror sg13_lv_nmos mirror 0.0 2 0.4 $strips $gates]

# Second-stage CM devices, interleaved A BB AA BB AA B
# Mc1 and Mc2 have five fingers each, and a row that shares its strips pairs
# every inner finger with its neighbour about a drain strip. No mirrored row
# or pair of crossed rows then centres both, so their centroids stay 0.2
# finger pitch (0.16 um) apart, and each has one finger at a row end.
set x [draw_row mc sg13_lv_nmos mirror [expr {$x + $gap}] 4 0.4 \
    {outp mcs outn mcs outp mcs outn mcs outp mcs outn} [lrepeat 10 ctl2]]

# Power-down switch of the Mc sources
draw_row mcsw sg13_lv_nmos mirror [expr {$x + $gap}] 4 0.13 {vss mcs vss mcs vss} [lrepeat 4 pdab]

# Folding sinks and cascodes
set table {M3 {vbn fn} M4 {vbn fp}}
lassign [unit_row {M3 M4 M4 M3 M3 M4 M4 M3 M3 M4 M4 M3} $table vss] strips gates
set x [draw_row sink sg13_lv_nmos sink 0.0 2 0.5 $strips $gates]
set x [draw_row casn sg13_lv_nmos sink [expr {$x + $gap}] 5 0.13 {fn o1n fn} {vbnc vbnc}]
draw_row casp sg13_lv_nmos sink [expr {$x + $gap}] 5 0.13 {fp o1p fp} {vbnc vbnc}

# Input pair, tail and power-down clamps
# The end dummies of the pair (MD1, MD2) are off devices from tail to vdd.
set table {M1 {inp fn} M2 {inn fp}}
lassign [unit_row {M1 M2 M2 M1 M1 M2 M2 M1} $table tail] strips gates
lset strips 0 vdd
lset strips end vdd
set x [draw_row pair sg13_lv_pmos input 0.0 6 0.2 $strips $gates]
set table {MT1 {vbpt tail} MT2 {ctl1 tail}}
lassign [unit_row [lrepeat 8 MT1] $table vdd 0] strips gates
set x [draw_row tail1 sg13_lv_pmos input [expr {$x + $gap}] 2 1 $strips $gates]
lassign [unit_row {MT2 MT2} $table vdd 0] strips gates
set x [draw_row tail2 sg13_lv_pmos input [expr {$x + $gap}] 4 1 $strips $gates]
set right [draw_row clamp sg13_lv_pmos input [expr {$x + $gap}] 1 0.13 {o1n vdd o1p} {pdab pdab}]

# Loads, in two rows crossed so that both halves share one centroid
set table {M7 {vbpl o1n} M8 {vbpl o1p}}
lassign [unit_row {M7 M8 M8 M7 M7 M8} $table vdd] strips gates
draw_row loadb sg13_lv_pmos loadb 0.0 2 2 $strips $gates
lassign [unit_row {M8 M7 M7 M8 M8 M7} $table vdd] strips gates
set x [draw_row loada sg13_lv_pmos loada 0.0 2 2 $strips $gates]
set right [expr {max($right, $x)}]

# Class AB drivers in two crossed rows
# The lower row starts one unit to the left, so that both centre on one axis.
set table {M9 {o1n outp} M10 {o1p outn}}
set order {}
foreach i {1 2 3 4} {lappend order M9 M10 M10 M9}
lassign [unit_row $order $table vdd] strips gates
set x [draw_row driveb sg13_lv_pmos driveb 0.0 2 0.3 $strips $gates]
set order {}
foreach i {1 2 3} {lappend order M10 M9 M9 M10}
lappend order M10 M9
lassign [unit_row $order $table vdd] strips gates
draw_row drivea sg13_lv_pmos drivea 1.36 2 0.3 $strips $gates

# Mirror feeds M11 (A) and M12 (B) in two crossed rows, B AA BB A over A BB AA B
# Each row ends on drain strips, which leaves no room for dummies, but
# each device then has one finger at each of the two row ends.
set x [expr {$x + $gap}]
draw_row feedb sg13_lv_pmos driveb $x 2 0.3 \
    {m13 vdd m14 vdd m13 vdd m14} {o1p o1n o1n o1p o1p o1n}
set x [draw_row feeda sg13_lv_pmos drivea $x 2 0.3 \
    {m14 vdd m13 vdd m14 vdd m13} {o1n o1p o1p o1n o1n o1p}]
set right [expr {max($right, $x)}]

# One well over every PMOS band
draw_rect nwell -0.46 [expr {$bandy(input) - 0.46}] [expr {$right + 0.46}] [expr {$bandy(drivea) + 3.65}]

# Compensation capacitors, one above the other on the left
set capx -29.2
set capy(Cc2) 0.0
set capy(Cc1) 21.2
foreach cap {Cc1 Cc2} {
    box values [um $capx] [um $capy($cap)] [um $capx] [um $capy($cap)]
    magic::gencell sg13g2::cap_cmim $cap {*}[dict merge [sg13g2::cap_cmim_defaults] {w 18 l 18 doports 0}]
}

# Metal4 straps: x and the tracks that each joins
# The supply straps are 1 um wide with two vias at each track.
set straps {
    pdab -9.2 {input,pdab,g mirror,pdab,g}
    fn   -8.5 {input,fn,s sink,fn,s}
    outp -7.8 {drivea,outp,s driveb,outp,s mirror,outp,s}
    fp   -7.1 {input,fp,s sink,fp,s}
    outn -6.4 {drivea,outn,s driveb,outn,s mirror,outn,s}
    m13  -5.7 {drivea,m13,s driveb,m13,s mirror,m13,s mirror,m13,g}
    o1n  -5.0 {drivea,o1n,g driveb,o1n,g loada,o1n,s loadb,o1n,s input,o1n,s sink,o1n,s}
    vbpl -4.3 {loada,vbpl,g loadb,vbpl,g}
    o1p  -3.6 {drivea,o1p,g driveb,o1p,g loada,o1p,s loadb,o1p,s input,o1p,s sink,o1p,s}
    m14  -2.9 {drivea,m14,s driveb,m14,s mirror,m14,s mirror,m14,g}
    vdd  -1.95 {drivea,vdd,s driveb,vdd,s loada,vdd,s loadb,vdd,s input,vdd,s}
    vss  -0.65 {sink,vss,s mirror,vss,s}
}

foreach {net x keys} $straps {
    set strapx($net) $x
    set strapwidth($net) 0.3
    set strapvias($net) [list $x]
}
foreach net {vdd vss} {
    set strapwidth($net) 1.0
    set strapvias($net) [list [expr {$strapx($net) - 0.25}] [expr {$strapx($net) + 0.25}]]
}

# Capacitor taps: top plates on TopMetal1, bottom plates on Metal5
set tapx [expr {$capx + 19.2}]
foreach {cap top bottom} {Cc1 fn outp Cc2 fp outn} {
    set ytop [expr {$capy($cap) + 15.0}]
    set ybottom [expr {$capy($cap) + 4.3}]
    set xtop $strapx($top)
    set xbottom $strapx($bottom)
    draw_rect m6 [expr {$capx + 10.0}] [expr {$ytop - 1.0}] [expr {$xtop + 0.63}] [expr {$ytop + 1.0}]
    draw_via 5 $xtop $ytop 0.62
    draw_via 4 $xtop $ytop
    draw_rect m5 [expr {$tapx - 0.5}] [expr {$ybottom - 0.3}] [expr {$xbottom + 0.25}] [expr {$ybottom + 0.3}]
    draw_via 4 $xbottom $ybottom
    set tap($top) $ytop
    set tap($bottom) $ybottom
}

# Extend each track over its straps, then draw the straps
foreach {net x keys} $straps {
    foreach key $keys {
        foreach via $strapvias($net) {reach $key $via}
    }
}
foreach key [array names span] {
    lassign [split $key ,] band net side
    set y $track($band,$net,$side)
    set xs [lsort -real $span($key)]
    draw_rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
}
foreach {net x keys} $straps {
    set ys {}
    foreach key $keys {
        lassign [split $key ,] band name side
        lappend ys $track($band,$name,$side)
        foreach via $strapvias($net) {draw_via 3 $via $track($band,$name,$side)}
    }
    if {[info exists tap($net)]} {lappend ys $tap($net)}
    set ys [lsort -real $ys]
    set half [expr {$strapwidth($net) / 2.0}]
    draw_rect m4 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.6}]
    set strapy($net) [expr {[lindex $ys end] + 0.4}]
}

# Label the ports
foreach net {outp outn o1n o1p vbpl vdd vss} {
    draw_pin $net m4 $strapx($net) $strapy($net)
}
foreach {band net} {input inp input inn input vbpt input ctl1 input pdab sink vbn sink vbnc mirror ctl2} {
    set xs [lsort -real $span($band,$net,g)]
    draw_pin $net m3 [expr {[lindex $xs 0] - 0.2}] $track($band,$net,g)
}

# Name the inner nets that the testbenches seed, with labels that are no ports
foreach net {fn fp m13 m14} {
    box values [um $strapx($net)] [um $strapy($net)] [um $strapx($net)] [um $strapy($net)]
    label $net c m4
}
foreach {band net} {input tail mirror mcs} {
    set xs [lsort -real $span($band,$net,s)]
    box values [um [expr {[lindex $xs 0] - 0.2}]] [um $track($band,$net,s)] \
        [um [expr {[lindex $xs 0] - 0.2}]] [um $track($band,$net,s)]
    label $net c m3
}

# Flatten and write
flatten ophab_ota
load ophab_ota
select top cell
puts "ophab_ota: [magic::i2u [box width]] x [magic::i2u [box height]] um"
save ophab_ota
gds write ophab_ota
quit -noprompt
