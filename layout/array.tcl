# Plate array of the first integrator

proc integrator1_array {x0 y0} {
    # Connection table, top row first, one letter a unit plate
    #
    # The right half mirrors the left with P and N exchanged, so the two
    # sides get the same wiring. Each half holds 13 P and 13 N with equal x,
    # y and xy moments, and as many of each in flipped rows as in plain rows,
    # so every group has its centroid at the centre and a linear gradient in
    # x or y moves P and N alike. F and G sit beside the centre line, where
    # their pairs are closest and their trunks shortest. A ring of dummies
    # (D) surrounds the array.
    set grid {
        DDDDDDDDDD
        DPNPNPNPND
        DNPNGFPNPD
        DNNPPNNPPD
        DPPNPNPNND
        DPNPNPNPND
        DNPNFGPNPD
        DPNNPNPPND
        DDDDDDDDDD
    }

    # Letter, schematic name, top-plate net, bottom-plate net
    # A group whose two nets are the same is a shorted dummy.
    set groups {
        P CIP   SP  OUTN
        N CIN   SN  OUTP
        F CFP   XP  DP
        G CFN   XN  DN
        D DUMMY VSS VSS
    }

    # Unit and wire sizes in microns
    # Metal3 of another net keeps capm_clear from every capm (capm.11 asks
    # 1.34 um). Tracks are metal3, trunks and stubs metal4.
    set unit_size 13.21
    set sizes {
        track 0.5 track_space 0.4 trunk 0.6 trunk_space 0.5 stub 0.5
        column_gap 1.5 capm_clear 1.4 metal4_clear 0.5 via 0.32
        via_metal4 0.08 bridge 1.0 exit 1.0 overlap 0.5
    }

    # Convert sizes to internal units
    set saved_units [units]
    units microns
    box values 0 0 1 1
    units internal
    set scale [lindex [box values] 2]
    foreach {name value} $sizes {
        set s($name) [expr {round($value * $scale)}]
    }
    set ox [expr {round($x0 * $scale)}]
    set oy [expr {round($y0 * $scale)}]

    # Drawing helpers
    set span {{n size space} {expr {$n > 0 ? $n * ($size + $space) - $space : 0}}}
    set paint {{layer x0 y0 x1 y1} {
        box values $x0 $y0 $x1 $y1
        paint $layer
    }}
    set via {{x y size} {
        set x0 [expr {$x - $size / 2}]
        set y0 [expr {$y - $size / 2}]
        box values $x0 $y0 [expr {$x0 + $size}] [expr {$y0 + $size}]
        paint via3
    }}
    set rect {{layer x0 y0 x1 y1 scale} {
        list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {
            format %.3f [expr {double($v) / $scale}]}]
    }}
    set track_pitch [expr {$s(track) + $s(track_space)}]
    set trunk_pitch [expr {$s(trunk) + $s(trunk_space)}]

    # Read the table, bottom row first
    set rows [lreverse $grid]
    set nrows [llength $rows]
    set ncols [string length [lindex $rows 0]]
    set half [expr {$ncols / 2}]
    if {$ncols % 2} {
        error "integrator1_array: the grid needs an even number of columns"
    }
    foreach row $rows {
        if {[string length $row] != $ncols} {
            error "integrator1_array: the grid rows differ in length"
        }
    }
    foreach {letter name top bottom} $groups {
        set group($letter) [list $name $top $bottom]
    }

    # Generate one unit and read its geometry
    # The first instance only serves the reading. Every plate below is an
    # instance of the same generated cell.
    puts "integrator1_array: generating the unit plate"
    box values $ox $oy $ox $oy
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 array_first_unit \
        w $unit_size l $unit_size
    select top cell
    edit
    set def [instance list celldef array_first_unit]
    select cell array_first_unit
    set bounds [box values]
    foreach layer {mimcc mimcap via3} {
        select clear
        box values {*}$bounds
        select area $layer
        set shape($layer) [select bbox]
    }
    select clear
    select cell array_first_unit
    delete
    lassign $bounds ux0 uy0 ux1 uy1
    set width [expr {$ux1 - $ux0}]
    set height [expr {$uy1 - $uy0}]
    lassign $shape(mimcc) cx0 cy0 cx1 cy1
    set plate_x [expr {($cx0 + $cx1) / 2 - $ux0}]
    set plate_y0 [expr {$cy0 - $uy0}]
    set plate_y1 [expr {$cy1 - $uy0}]
    set plate_yc [expr {($plate_y0 + $plate_y1) / 2}]
    lassign $shape(via3) vx0 vy0 vx1 vy1
    set strip_x0 [expr {$vx0 - $ux0}]
    set strip_x1 [expr {$vx1 - $ux0}]
    set strip_y0 [expr {$vy0 - $uy0}]
    set strip_y1 [expr {$vy1 - $uy0}]
    set clear_y [expr {$s(capm_clear) - ([lindex $shape(mimcap) 1] - $uy0)}]

    # List the units
    # Alternate rows are flipped, so the stubs of the two rows that face one
    # channel never share an x. Channel k lies above row k. A row takes its
    # top plates to its channel of even index and its bottom plates to the
    # odd one.
    set unit_list {}
    for {set i 0} {$i < $nrows} {incr i} {
        for {set j 0} {$j < $ncols} {incr j} {
            set letter [string index [lindex $rows $i] $j]
            if {![info exists group($letter)]} {
                error "integrator1_array: no group for the letter $letter"
            }
            lassign $group($letter) name top bottom
            set side [expr {$j < $half ? "left" : "right"}]
            set t [expr {$i % 2 ? $i - 1 : $i}]
            set b [expr {$i % 2 ? $i : $i - 1}]
            set dummy [expr {$top eq $bottom}]
            if {!$dummy && ($t < 0 || $b < 0 || $t > $nrows - 2 || $b > $nrows - 2)} {
                error "integrator1_array: unit $letter in row $i has no channel"
            }
            lappend unit_list [dict create row $i column $j name $name \
                top $top bottom $bottom side $side dummy $dummy \
                flip [expr {($i % 2) ^ ($side eq "right")}] \
                channel,top $t channel,bottom $b]
        }
    }

    # Order the trunks of each half
    # Nets with the most plates get the trunks nearest the centre line (top
    # plates) or the outer edge (bottom plates), which keeps the summing
    # nodes away from the bottom-plate strips of the inner columns. Ties go to
    # the net met first scanning from there, so the halves mirror each other.
    foreach side {left right} {
        foreach kind {top bottom} {
            set scan {}
            foreach u $unit_list {
                if {[dict get $u side] ne $side || [dict get $u dummy]} continue
                set j [dict get $u column]
                set from_centre [expr {$side eq "left" ? $half - 1 - $j : $j - $half}]
                if {$kind eq "top"} {
                    set distance $from_centre
                } else {
                    set distance [expr {$half - 1 - $from_centre}]
                }
                lappend scan [list $distance [dict get $u row] [dict get $u $kind]]
            }
            set count [dict create]
            foreach item [lsort -integer -index 0 [lsort -integer -index 1 $scan]] {
                dict incr count [lindex $item 2]
            }
            set rank($side,$kind) {}
            foreach {net n} [lsort -stride 2 -integer -decreasing -index 1 $count] {
                lappend rank($side,$kind) $net
            }
        }
    }

    # Find the nets of each channel, ordered by trunk
    set ntracks 1
    foreach u $unit_list {
        if {[dict get $u dummy]} continue
        foreach kind {top bottom} {
            set key [dict get $u channel,$kind],[dict get $u side]
            if {![info exists channel($key)]} {
                set channel($key) {}
            }
            if {[dict get $u $kind] ni $channel($key)} {
                lappend channel($key) [dict get $u $kind]
            }
        }
    }
    foreach key [array names channel] {
        set side [lindex [split $key ,] 1]
        set kind [expr {[lindex [split $key ,] 0] % 2 ? "bottom" : "top"}]
        set ordered {}
        foreach net $rank($side,$kind) {
            if {$net in $channel($key)} {
                lappend ordered $net
            }
        }
        set channel($key) $ordered
        set ntracks [expr {max($ntracks, [llength $ordered])}]
    }
    foreach kind {top bottom} {
        set ntrunks($kind) [expr {max([llength $rank(left,$kind)], \
            [llength $rank(right,$kind)])}]
        set joined($kind) {}
        foreach net $rank(left,$kind) {
            if {$net in $rank(right,$kind)} {
                lappend joined($kind) $net
            }
        }
    }

    # Lay out columns, rows and channels
    set side_width [expr {[apply $span $ntrunks(bottom) $s(trunk) $s(trunk_space)] \
        + $s(metal4_clear)}]
    set centre_width [expr {2 * $s(metal4_clear) + $s(trunk_space) \
        + 2 * [apply $span $ntrunks(top) $s(trunk) $s(trunk_space)]}]
    set channel_height [expr {2 * $clear_y \
        + [apply $span $ntracks $s(track) $s(track_space)]}]
    set bottom_height [expr {$s(exit) + $clear_y \
        + max($s(track_space), [apply $span [llength $joined(top)] $s(track) $s(track_space)])}]
    set top_height [expr {$clear_y \
        + [apply $span [llength $joined(bottom)] $s(track) $s(track_space)]}]
    set x [expr {$ox + $side_width}]
    for {set j 0} {$j < $ncols} {incr j} {
        set xcol($j) $x
        set x [expr {$x + $width + ($j == $half - 1 ? $centre_width : $s(column_gap))}]
    }
    set right_edge [expr {$xcol([expr {$ncols - 1}]) + $width + $side_width}]
    set y [expr {$oy + $bottom_height}]
    for {set i 0} {$i < $nrows} {incr i} {
        set yrow($i) $y
        set y [expr {$y + $height + $channel_height}]
    }
    set top_edge [expr {$yrow([expr {$nrows - 1}]) + $height + $top_height}]
    set centre [expr {$xcol([expr {$half - 1}]) + $width + $centre_width / 2}]

    # Position the trunks, top-plate trunks beside the centre line and
    # bottom-plate trunks at the outer edges
    foreach side {left right} {
        set r 0
        foreach net $rank($side,top) {
            if {$side eq "left"} {
                set tx1 [expr {$centre - $s(trunk_space) / 2 - $r * $trunk_pitch}]
                set tx0 [expr {$tx1 - $s(trunk)}]
            } else {
                set tx0 [expr {$centre + $s(trunk_space) / 2 + $r * $trunk_pitch}]
                set tx1 [expr {$tx0 + $s(trunk)}]
            }
            set trunk($side,top,$net) [list $tx0 $tx1]
            set reach($side,top,$net) [expr {$oy + $s(exit)}]
            incr r
        }
        set r 0
        foreach net $rank($side,bottom) {
            if {$side eq "left"} {
                set tx0 [expr {$ox + $r * $trunk_pitch}]
                set tx1 [expr {$tx0 + $s(trunk)}]
            } else {
                set tx1 [expr {$right_edge - $r * $trunk_pitch}]
                set tx0 [expr {$tx1 - $s(trunk)}]
            }
            set trunk($side,bottom,$net) [list $tx0 $tx1]
            set reach($side,bottom,$net) [expr {$oy + $s(exit)}]
            incr r
        }
    }

    # Place the units
    puts "integrator1_array: placing [llength $unit_list] units"
    foreach u $unit_list {
        set i [dict get $u row]
        set j [dict get $u column]
        set name [dict get $u name]
        if {![info exists index($name)]} {
            set index($name) 0
        }
        box values $xcol($j) $yrow($i) $xcol($j) $yrow($i)
        if {[dict get $u flip]} {
            getcell $def h
        } else {
            getcell $def
        }
        identify ${name}_$index($name)
        select cell ${name}_$index($name)
        move to $xcol($j) $yrow($i)
        select clear
        incr index($name)
        if {[dict get $u flip]} {
            set px($i,$j) [expr {$xcol($j) + $width - $plate_x}]
            set sx0($i,$j) [expr {$xcol($j) + $width - $strip_x1}]
            set sx1($i,$j) [expr {$xcol($j) + $width - $strip_x0}]
        } else {
            set px($i,$j) [expr {$xcol($j) + $plate_x}]
            set sx0($i,$j) [expr {$xcol($j) + $strip_x0}]
            set sx1($i,$j) [expr {$xcol($j) + $strip_x1}]
        }
    }

    # Wire each channel: a metal3 track a net, a metal4 stub from each
    # plate to its track, and a via at each stub and at the trunk
    foreach key [lsort [array names channel]] {
        lassign [split $key ,] k side
        set kind [expr {$k % 2 ? "bottom" : "top"}]
        set nets $channel($key)
        set first [expr {$yrow($k) + $height + ($channel_height \
            - [apply $span [llength $nets] $s(track) $s(track_space)]) / 2}]
        set slot 0
        foreach net $nets {
            set ty0 [expr {$first + $slot * $track_pitch}]
            set ty1 [expr {$ty0 + $s(track)}]
            set tyc [expr {$ty0 + $s(track) / 2}]
            lassign $trunk($side,$kind,$net) tx0 tx1
            set xs [list $tx0 $tx1]
            foreach u $unit_list {
                if {[dict get $u dummy] || [dict get $u side] ne $side} continue
                if {[dict get $u channel,$kind] != $k || [dict get $u $kind] ne $net} continue
                set i [dict get $u row]
                set j [dict get $u column]
                if {$kind eq "top"} {
                    set wx0 [expr {$px($i,$j) - $s(stub) / 2}]
                    set wx1 [expr {$wx0 + $s(stub)}]
                    if {$k == $i} {
                        set wy0 [expr {$yrow($i) + $plate_y1 - $s(overlap)}]
                        set wy1 $ty1
                    } else {
                        set wy0 $ty0
                        set wy1 [expr {$yrow($i) + $plate_y0 + $s(overlap)}]
                    }
                } else {
                    set wx0 [expr {$sx0($i,$j) - $s(via_metal4)}]
                    set wx1 [expr {$sx1($i,$j) + $s(via_metal4)}]
                    if {$k == $i} {
                        set wy0 [expr {$yrow($i) + $strip_y1}]
                        set wy1 $ty1
                    } else {
                        set wy0 $ty0
                        set wy1 [expr {$yrow($i) + $strip_y0}]
                    }
                }
                apply $paint m4 $wx0 $wy0 $wx1 $wy1
                apply $via [expr {($wx0 + $wx1) / 2}] $tyc $s(via)
                lappend xs $wx0 $wx1
            }
            set xs [lsort -integer $xs]
            apply $paint m3 [lindex $xs 0] $ty0 [lindex $xs end] $ty1
            apply $via [expr {($tx0 + $tx1) / 2}] $tyc $s(via)
            set reach($side,$kind,$net) [expr {max($reach($side,$kind,$net), $ty1)}]
            incr slot
        }
    }

    # Join the two halves, top-plate nets under the array and bottom-plate
    # nets over it
    foreach kind {top bottom} base [list [expr {$oy + $bottom_height - $clear_y}] $top_edge] {
        set level 0
        foreach net $joined($kind) {
            set ty1 [expr {$base - $level * $track_pitch}]
            set ty0 [expr {$ty1 - $s(track)}]
            set tyc [expr {$ty0 + $s(track) / 2}]
            lassign $trunk(left,$kind,$net) lx0 lx1
            lassign $trunk(right,$kind,$net) rx0 rx1
            apply $paint m3 $lx0 $ty0 $rx1 $ty1
            apply $via [expr {($lx0 + $lx1) / 2}] $tyc $s(via)
            apply $via [expr {($rx0 + $rx1) / 2}] $tyc $s(via)
            foreach side {left right} {
                set reach($side,$kind,$net) [expr {max($reach($side,$kind,$net), $ty1)}]
            }
            incr level
        }
    }

    # Draw the trunks, each down to the bottom edge where it leaves the array
    set terminals [dict create]
    foreach key [lsort [array names trunk]] {
        lassign [split $key ,] side kind net
        lassign $trunk($key) tx0 tx1
        apply $paint m4 $tx0 $oy $tx1 $reach($key)
        dict lappend terminals $net \
            [apply $rect m4 $tx0 $oy $tx1 [expr {$oy + $s(exit)}] $scale]
    }

    # Short each dummy and bridge it to its dummy neighbours
    # No bridge crosses the top-plate trunks, so the ring stays open at the
    # bottom of the centre line.
    set trunk_top 0
    foreach key [array names reach *,top,*] {
        set trunk_top [expr {max($trunk_top, $reach($key))}]
    }
    set bridges {}
    foreach u $unit_list {
        if {![dict get $u dummy]} continue
        set i [dict get $u row]
        set j [dict get $u column]
        set ring($i,$j) $i,$j
        set dummy_net [dict get $u top]
        if {$sx0($i,$j) > $px($i,$j)} {
            apply $paint m4 $px($i,$j) [expr {$yrow($i) + $plate_y0}] \
                $sx0($i,$j) [expr {$yrow($i) + $plate_y1}]
        } else {
            apply $paint m4 $sx1($i,$j) [expr {$yrow($i) + $plate_y0}] \
                $px($i,$j) [expr {$yrow($i) + $plate_y1}]
        }
    }
    foreach u $unit_list {
        if {![dict get $u dummy]} continue
        set i [dict get $u row]
        set j [dict get $u column]
        set yc [expr {$yrow($i) + $plate_yc}]
        set right [expr {$j + 1}]
        if {[info exists ring($i,$right)] && ($j != $half - 1
                || $yc - $s(bridge) / 2 - $s(metal4_clear) > $trunk_top)} {
            apply $paint m4 $px($i,$j) [expr {$yc - $s(bridge) / 2}] \
                $px($i,$right) [expr {$yc + $s(bridge) / 2}]
            lappend bridges [list $i,$j $i,$right]
        }
        set above [expr {$i + 1}]
        if {[info exists ring($above,$j)]} {
            set xc [expr {$xcol($j) + $width / 2}]
            apply $paint m4 [expr {$xc - $s(bridge) / 2}] $yc \
                [expr {$xc + $s(bridge) / 2}] [expr {$yrow($above) + $plate_yc}]
            lappend bridges [list $i,$j $above,$j]
        }
    }

    # Check that the dummies form one net
    set changed 1
    while {$changed} {
        set changed 0
        foreach pair $bridges {
            lassign $pair a b
            if {$ring($a) ne $ring($b)} {
                set ring($a) [set ring($b) [lindex [lsort [list $ring($a) $ring($b)]] 0]]
                set changed 1
            }
        }
    }
    if {[llength [lsort -unique [lmap key [array names ring] {set ring($key)}]]] > 1} {
        error "integrator1_array: the dummies do not form one connected ring"
    }

    # Bring the dummy net out at the first and last dummy of the bottom row
    set bottom_dummies [lsort -integer [lmap key [array names ring 0,*] {
        lindex [split $key ,] 1}]]
    foreach j [lsort -unique [list [lindex $bottom_dummies 0] [lindex $bottom_dummies end]]] {
        if {$j eq ""} continue
        set ex0 [expr {$px(0,$j) - $s(bridge) / 2}]
        set ex1 [expr {$ex0 + $s(bridge)}]
        apply $paint m4 $ex0 $oy $ex1 [expr {$yrow(0) + $plate_y0 + $s(overlap)}]
        dict lappend terminals $dummy_net \
            [apply $rect m4 $ex0 $oy $ex1 [expr {$oy + $s(exit)}] $scale]
    }

    # Return the terminals and the bounding box
    set bbox [lrange [apply $rect {} $ox $oy $right_edge $top_edge $scale] 1 end]
    dict set terminals bbox $bbox
    box values $ox $oy $right_edge $top_edge
    units {*}$saved_units
    puts [format "integrator1_array: %.2f x %.2f um" \
        [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    return $terminals
}
