# ---------------------------------------------------------------------------
# transconductor.tcl   Fine division network layouts
# ---------------------------------------------------------------------------

set output build/layout

# Finger pitch, wire sizes and channel tracks (um)
set pitch       1.40
set busHeight   0.28
set trackHeight 0.30
set trackStep   0.55
set railWidth   0.30
set railStep    0.60
set rowGap      0.60
set ringMargin  1.00
set wellGap     2.40
set outerMargin 1.40
set wellGrow    0.39

# ---------------------------------------------------------------------------
# Devices of each network
# ---------------------------------------------------------------------------
# Every device is drawn as unit fingers of one kit cell, name: drain gate
# source unit. A dummy has every terminal on its pair's source rail.

set p3Devices {
    xm3a   {e3  g    vdd p4}   xm3b   {s2  g    vdd p4}   dummy3 {vdd vdd vdd p4}
    xma3   {o2  vbp1 e3  p4}
    xm2a   {e2a vbp1 s2  p4}   xm2b   {s1  vbp1 s2  p4}   dummy2 {s2  s2  s2  p4}
    xq2    {e2  vbp2 e2a p4}   xs2h   {o2  d2b  e2  p4}   xs2l   {o3  d2   e2  p4}
    xm1a   {e1a vbp2 s1  p4}   xm1b   {s0  vbp2 s1  p4}   dummy1 {s1  s1  s1  p4}
    xq1    {e1  vbp3 e1a p4}   xs1h   {o2  d1b  e1  p4}   xs1l   {o3  d1   e1  p4}
    xm0a   {e0  vbp3 s0  p4}   xm0b   {et  vbp3 s0  p4}   dummy0 {s0  s0  s0  p4}
    xs0h   {o2  d0b  e0  p4}   xs0l   {o3  d0   e0  p4}   xst    {o3  vss  et  p4}
}

set n3Devices {
    xm3a   {e3  g    vss n4}   xm3b   {s2  g    vss n4}   dummy3 {vss vss vss n4}
    xma3   {c3  vbn1 e3  n4}   xmc3   {o2  vbn2 c3  n4}
    xm2a   {e2a vbn1 s2  n4}   xm2b   {s1  vbn1 s2  n4}   dummy2 {s2  s2  s2  n4}
    xq2    {e2  vbn2 e2a n4}   xs2h   {o2  d2   e2  n4}   xs2l   {o3  d2b  e2  n4}
    xm1a   {e1a vbn2 s1  n4}   xm1b   {s0  vbn2 s1  n4}   dummy1 {s1  s1  s1  n4}
    xq1    {e1  vbn3 e1a n4}   xs1h   {o2  d1   e1  n4}   xs1l   {o3  d1b  e1  n4}
    xm0a   {e0  vbn3 s0  n2}   xm0b   {et  vbn3 s0  n2}   dummy0 {s0  s0  s0  n2}
    xs0h   {o2  d0   e0  n2}   xs0l   {o3  d0b  e0  n2}   xst    {o3  vdd  et  n2}
}

# Kit cell of each unit: generator, width, length
set units {
    p4 {sg13g2::sg13_hv_pmos 4 0.40}
    n4 {sg13g2::sg13_hv_nmos 4 0.45}
    n2 {sg13g2::sg13_hv_nmos 2 0.45}
}

# ---------------------------------------------------------------------------
# Floor plans
# ---------------------------------------------------------------------------
# Rows run from the rail to the outputs. Each row is: well, first finger
# position, fingers. The rows of one well share one ring.

proc repeat {name count} {
    lrepeat $count $name
}

proc abba {a b count} {
    set fingers {}
    for {set i 0} {$i < $count / 2} {incr i} {
        lappend fingers {*}[expr {$i % 2 ? [list $b $a] : [list $a $b]}]
    }
    return $fingers
}

proc pair {dummy a b count} {
    list $dummy {*}[abba $a $b [expr {2 * $count}]] $dummy
}

set p3Rows [list \
    [list vdd 0 [pair dummy3 xm3a xm3b 8]] \
    [list s2  1 [repeat xma3 16]] \
    [list s2  0 [pair dummy2 xm2a xm2b 8]] \
    [list s1  1 [concat [repeat xs2h 4] [repeat xq2 8] [repeat xs2l 4]]] \
    [list s1  0 [pair dummy1 xm1a xm1b 4]] \
    [list s0  1 [concat [repeat xs1h 2] [repeat xq1 4] [repeat xs1l 2]]] \
    [list s0  0 [pair dummy0 xm0a xm0b 2]] \
    [list s0  1 {xs0h xst xs0l}] \
]

set n3Rows [list \
    [list vss 0 [pair dummy3 xm3a xm3b 4]] \
    [list vss 1 [repeat xma3 8]] \
    [list vss 1 [repeat xmc3 8]] \
    [list vss 0 [pair dummy2 xm2a xm2b 4]] \
    [list vss 1 [concat [repeat xs2h 2] [repeat xq2 4] [repeat xs2l 2]]] \
    [list vss 0 [pair dummy1 xm1a xm1b 2]] \
    [list vss 1 {xs1h xq1 xq1 xs1l}] \
    [list vss 0 [pair dummy0 xm0a xm0b 2]] \
    [list vss 1 {xs0h xst xs0l}] \
]

# Ports in the schematic's order
set p3Ports {vdd vss g vbp1 vbp2 vbp3 o2 o3 d0 d0b d1 d1b d2 d2b}
set n3Ports {vdd vss g vbn1 vbn2 vbn3 o2 o3 d0 d0b d1 d1b d2 d2b}

# Channel tracks from the left edge. The code bits sit far from the outputs,
# and O2 and O3 lie between the two rails, so each output has one quiet
# neighbour and the other output.
set p3Tracks {d2 d2b d1 d1b d0 d0b vbp3 vbp2 vbp1 g vdd o2 o3 vss}
set n3Tracks {d2 d2b d1 d1b d0 d0b vbn3 vbn2 vbn1 g vdd o2 o3 vss}
set p3Inner {e3 s2 e2a e2 s1 e1a e1 s0 e0 et}
set n3Inner {e3 c3 s2 e2a e2 s1 e1a e1 s0 e0 et}

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

proc um {value} {
    format %.3fum [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square via1 $x $y 0.10
}

proc via2 {x y} {
    square m2 $x $y 0.15
    square via2 $x $y 0.10
}

# Generated once per unit, then copied for every finger. The kit cell with
# only a top gate contact has its diffusion 0.095 um below the cell origin.
set unitOffset -0.095
proc unit_cell {unit} {
    global units cellOf
    if {[info exists cellOf($unit)]} {
        return $cellOf($unit)
    }
    lassign [dict get $units $unit] generator width length
    box 0um 0um 0um 0um
    magic::gencell $generator unit_$unit w $width l $length nf 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set cellOf($unit) [instance list celldef unit_$unit]
    select cell unit_$unit
    delete
    return $cellOf($unit)
}

# ---------------------------------------------------------------------------
# One network
# ---------------------------------------------------------------------------
# Horizontal wires (Metal1 gate segments, Metal2 buses and gate tracks) run
# left into the channel, where each net has its own Metal3 track. The list
# pieces collects every Metal2 end as {net y} for the channel.

proc draw_network {name devices rows ports tracks} {
    global units pitch busHeight trackHeight trackStep railWidth railStep \
        rowGap ringMargin wellGap outerMargin wellGrow unitOffset innerNets

    cellname create $name
    load $name
    drc off

    set nets [concat $tracks $innerNets]
    set railX {}
    set index 0
    foreach net $nets {
        dict set railX $net [expr {$index * $railStep}]
        incr index
    }
    set channelRight [expr {($index - 1) * $railStep + $railWidth / 2}]
    set firstFinger [expr {$channelRight + 3.2}]

    set pieces {}
    set wells {}
    set counts {}
    set slotTop 0.0
    set well ""

    # -----------------------------------------------------------------------
    # Rows
    # -----------------------------------------------------------------------
    foreach row $rows {
        lassign $row rowWell start fingers
        set firstUnit [lindex [dict get $devices [lindex $fingers 0]] 3]
        lassign [dict get $units $firstUnit] generator width length
        set half [expr {$width / 2.0}]
        set column [expr {$length / 2 + 0.19}]

        # Gate nets in order of first use, source and drain nets of the row
        set gateNets {}
        set rowNets {}
        foreach finger $fingers {
            lassign [dict get $devices $finger] drain gate source
            if {$gate ni $gateNets} {lappend gateNets $gate}
            foreach net [list $source $drain] {
                if {$net ni $rowNets} {lappend rowNets $net}
            }
        }
        if {("o2" in $rowNets) != ("o3" in $rowNets)} {
            lappend rowNets [expr {"o2" in $rowNets ? "o3" : "o2"}]
        }

        # Vertical place: a new well starts below the ring of the last one
        if {$rowWell ne $well && $well ne "" && $rowWell ne "vss"} {
            set slotTop [expr {$slotTop + $rowGap - $ringMargin \
                - 2 * $wellGrow - $wellGap - 0.6}]
        }
        if {$rowWell ne $well} {
            dict set wells $rowWell top [expr {$slotTop + 0.6}]
            dict set wells $rowWell left [expr {$firstFinger - $column - 0.15}]
            set well $rowWell
            set rightmost 0.0
        }
        set tracks [llength $gateNets]
        set top [expr {$slotTop - 0.90 - $trackStep * ($tracks - 1)}]
        set center [expr {$top - $half}]
        set bottom [expr {$center - $half}]

        # Fingers
        set position $start
        set segments {}
        foreach finger $fingers {
            lassign [dict get $devices $finger] drain gate source unit
            set cell [unit_cell $unit]
            set x [expr {$firstFinger + $position * $pitch}]
            dict incr counts $finger
            getcell $cell child 0 0 parent [um $x] [um [expr {$center - $unitOffset}]]
            identify ${finger}_[dict get $counts $finger]
            set rightmost [expr {max($rightmost, $x + $column + 0.15)}]

            if {[llength $segments] && [lindex $segments end 0] eq $gate} {
                lset segments end 2 $x
            } else {
                lappend segments [list $gate $x $x]
            }
            foreach {side net} [list -1 $drain 1 $source] {
                lappend vias [list [expr {$x + $side * $column}] $net]
            }
            incr position
        }

        # Gate segments, stubs and tracks
        set padLow  [expr {$top + 0.14}]
        set padHigh [expr {$top + 0.30}]
        foreach segment $segments {
            lassign $segment gate left right
            rect m1 [expr {$left - 0.20}] $padLow [expr {$right + 0.20}] $padHigh
            set count [expr {round(($right - $left) / $pitch) + 1}]
            set stubX [expr {$left + ($count / 2) * $pitch}]
            set trackY [expr {$top + 0.75 + $trackStep * [lsearch $gateNets $gate]}]
            rect m1 [expr {$stubX - 0.13}] $padLow [expr {$stubX + 0.13}] \
                [expr {$trackY + 0.15}]
            via1 $stubX $trackY
            dict lappend trackEnds $gate [list $trackY $stubX]
        }
        foreach {gate ends} $trackEnds {
            set trackY [lindex $ends 0 0]
            set end [tcl::mathfunc::max {*}[lmap e $ends {lindex $e 1}]]
            rect m2 [expr {[dict get $railX $gate] - 0.15}] \
                [expr {$trackY - $trackHeight / 2}] [expr {$end + 0.20}] \
                [expr {$trackY + $trackHeight / 2}]
            lappend pieces [list $gate $trackY]
        }
        unset trackEnds

        # Source and drain buses over the fingers
        set low  [expr {$bottom + 0.07 + 0.145}]
        set high [expr {$top - 0.07 - 0.145}]
        set busCount [llength $rowNets]
        set busEnd [expr {$firstFinger + ($position - 1) * $pitch + $column + 0.25}]
        set busY {}
        set slot 0
        foreach net $rowNets {
            set y [expr {$busCount == 1 ? ($low + $high) / 2 \
                : $high - $slot * ($high - $low) / ($busCount - 1)}]
            dict set busY $net $y
            rect m2 [expr {[dict get $railX $net] - 0.15}] \
                [expr {$y - $busHeight / 2}] $busEnd [expr {$y + $busHeight / 2}]
            lappend pieces [list $net $y]
            incr slot
        }
        foreach item $vias {
            lassign $item x net
            via1 $x [dict get $busY $net]
        }
        unset vias
        if {![dict exists $wells $rowWell tie] && [dict exists $busY $rowWell]} {
            dict set wells $rowWell tie [dict get $busY $rowWell]
        }

        dict set wells $rowWell bottom [expr {$bottom - $ringMargin}]
        dict set wells $rowWell right [expr {$rightmost + $ringMargin}]
        set slotTop [expr {$bottom - $rowGap}]
    }

    # -----------------------------------------------------------------------
    # Wells and rings
    # -----------------------------------------------------------------------
    set outerTop 0.0
    set outerBottom 0.0
    set outerRight 0.0
    dict for {net well} $wells {
        set left [expr {[dict get $well left] - $ringMargin}]
        set right [dict get $well right]
        set top [dict get $well top]
        set bottom [dict get $well bottom]
        if {$net ne "vss"} {
            box [um $left] [um $bottom] [um $right] [um $top]
            sg13g2::nwell_draw
            set tieY [dict get $well tie]
            square m1 $left $tieY 0.15
            via1 $left $tieY
            set top [expr {$top + $wellGrow}]
            set bottom [expr {$bottom - $wellGrow}]
            set right [expr {$right + $wellGrow}]
        }
        set outerTop [expr {max($outerTop, $top + $outerMargin)}]
        set outerBottom [expr {min($outerBottom, $bottom - $outerMargin)}]
        set outerRight [expr {max($outerRight, $right + $outerMargin)}]
    }
    box [um -1.2] [um $outerBottom] [um $outerRight] [um $outerTop]
    sg13g2::subconn_guard_draw
    set vssX [dict get $railX vss]
    square m1 $vssX $outerTop 0.20
    square m2 $vssX $outerTop 0.20
    via1 $vssX $outerTop
    lappend pieces [list vss $outerTop]
    via2 $vssX $outerTop

    # -----------------------------------------------------------------------
    # Channel tracks and labels
    # -----------------------------------------------------------------------
    set cellTop [expr {$outerTop + 1.0}]
    foreach net $nets {
        set ys [lmap piece $pieces {
            if {[lindex $piece 0] ne $net} continue
            lindex $piece 1
        }]
        if {![llength $ys]} {
            error "$name: net $net has no connection"
        }
        set x [dict get $railX $net]
        foreach y $ys {
            via2 $x $y
        }
        set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $low + 0.60)}]
        set labelY [expr {($low + $high) / 2}]
        if {$net in $ports} {
            set high $cellTop
            set labelY [expr {$cellTop - 0.15}]
        }
        rect m3 [expr {$x - $railWidth / 2}] $low [expr {$x + $railWidth / 2}] $high
        box [um $x] [um $labelY] [um $x] [um $labelY]
        label $net c metal3
        if {$net in $ports} {
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }

    select top cell
    save $name
    return $counts
}

# ---------------------------------------------------------------------------
# Both cells
# ---------------------------------------------------------------------------

if {[catch {
    file mkdir $output
    file delete {*}[glob -nocomplain -directory $output *.mag]
    cd $output
    set innerNets $p3Inner
    draw_network transconductor_p3 $p3Devices $p3Rows $p3Ports $p3Tracks
    set innerNets $n3Inner
    draw_network transconductor_n3 $n3Devices $n3Rows $n3Ports $n3Tracks
    cellname delete (UNNAMED)
    writeall force
} message]} {
    puts stderr "transconductor.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
