# OTA half of the first integrator

proc integrator1_ota {x0 y0} {
    units microns

    # Paint one rectangle on the 5 nm grid
    set rect {{layer x1 y1 x2 y2} {
        set a [expr {round(min($x1, $x2) * 200) / 200.0}]
        set b [expr {round(min($y1, $y2) * 200) / 200.0}]
        set c [expr {round(max($x1, $x2) * 200) / 200.0}]
        set d [expr {round(max($y1, $y2) * 200) / 200.0}]
        box values $a $b $c $d
        paint $layer
    }}

    # Paint one via with its two landing pads
    set via {{kind x y} {
        set table {
            mcon {li m1 0.17 0.29 0.33}
            via1 {m1 m2 0.26 0.38 0.38}
            via2 {m2 m3 0.28 0.40 0.50}
            via3 {m3 m4 0.32 0.50 0.50}
        }
        lassign [dict get $table $kind] lower upper size lowerpad upperpad
        set x [expr {round($x * 200) / 200.0}]
        set y [expr {round($y * 200) / 200.0}]
        foreach {layer s} [list $lower $lowerpad $upper $upperpad $kind $size] {
            set h [expr {$s / 2.0}]
            box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
            paint $layer
        }
    }}

    # Stack vias from one metal up to another
    set stack {{via from to x y} {
        set layers {li m1 m2 m3 m4}
        set kinds {mcon via1 via2 via3}
        for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i} {
            apply $via [lindex $kinds $i] $x $y
        }
    }}

    # Read the extent of one layer inside a window, subcells included
    set probe {{layer x1 y1 x2 y2} {
        select clear
        box values $x1 $y1 $x2 $y2
        select area $layer
        lassign [select bbox] a b c d
        select clear
        if {$c - $a < 0.01 || $a < $x1 - 0.01 || $c > $x2 + 0.01} {
            error "integrator1_ota: no $layer inside $x1 $y1 $x2 $y2"
        }
        return [list $a $b $c $d]
    }}

    # Draw one straight tap strip; kind p ties the substrate, n a well
    set tapstrip {{rect kind x1 y1 x2 y2 width} {
        if {$kind eq "p"} {
            set diffusion psd
            set contact psc
        } else {
            set diffusion nsd
            set contact nsc
        }
        foreach layer [list $diffusion li m1] {
            apply $rect $layer $x1 $y1 $x2 $y2
        }

        # Keep the cuts 0.3 um short of the ends, clear of the next strip's cuts
        set inset [expr {($width - 0.17) / 2.0}]
        if {$x2 - $x1 > $y2 - $y1} {
            set cut [list [expr {$x1 + 0.3}] [expr {$y1 + $inset}] \
                [expr {$x2 - 0.3}] [expr {$y2 - $inset}]]
        } else {
            set cut [list [expr {$x1 + $inset}] [expr {$y1 + 0.3}] \
                [expr {$x2 - $inset}] [expr {$y2 - 0.3}]]
        }
        apply $rect $contact {*}$cut
        apply $rect mcon {*}$cut
    }}

    # Draw a tap ring from its outer corners
    set tapring {{rect tapstrip kind x1 y1 x2 y2 width} {
        apply $tapstrip $rect $kind $x1 $y1 $x2 [expr {$y1 + $width}] $width
        apply $tapstrip $rect $kind $x1 [expr {$y2 - $width}] $x2 $y2 $width
        apply $tapstrip $rect $kind $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] \
            [expr {$y2 - $width}] $width
        apply $tapstrip $rect $kind [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 \
            [expr {$y2 - $width}] $width
    }}

    # Place one kit device and return its bounds
    set place {{device name x y parameters} {
        box values $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
        select cell $name
        set bounds [box values]
        select clear
        return $bounds
    }}

    # Move a placed device so that its bounds start at x y
    set moveto {{name x y} {
        select cell $name
        move to [expr {round($x * 200) / 200.0}] [expr {round($y * 200) / 200.0}]
        select cell $name
        set bounds [box values]
        select clear
        return $bounds
    }}

    # Read strips, gates and pads of a placed transistor
    set mosread {{probe bounds diffusion contact nf} {
        lassign $bounds bx1 by1 bx2 by2
        lassign [apply $probe $diffusion $bx1 $by1 $bx2 $by2] dx1 dy1 dx2 dy2
        lassign [apply $probe $contact $bx1 $by1 $bx2 $by2] c1 - c2 -
        lassign [apply $probe $contact $c1 $dy1 [expr {$c1 + 0.3}] $dy2] s1 - s2 -
        lassign [apply $probe m1 [expr {$c1 - 0.1}] [expr {($dy1 + $dy2) / 2.0}] \
            [expr {$s2 + 0.1}] [expr {($dy1 + $dy2) / 2.0 + 0.01}]] m1 - m2 -
        set pitch [expr {($c2 - $c1 - ($s2 - $s1)) / double($nf)}]
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {($s1 + $s2) / 2.0 + $k * $pitch}]
        }
        set gates {}
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
        }
        set info [dict create bounds $bounds diff [list $dx1 $dy1 $dx2 $dy2] \
            strips $strips gates $gates pitch $pitch half [expr {($m2 - $m1) / 2.0}] \
            top {} bottom {}]
        if {$by2 - $dy2 > 0.4} {
            lassign [apply $probe polycont $dx1 $dy2 $dx2 $by2] - p1 - p2
            dict set info top [expr {($p1 + $p2) / 2.0}]
        }
        if {$dy1 - $by1 > 0.4} {
            lassign [apply $probe polycont $dx1 $by1 $dx2 $dy1] - p1 - p2
            dict set info bottom [expr {($p1 + $p2) / 2.0}]
        }
        return $info
    }}

    # Shift the read geometry of a moved transistor
    set shift {{info dx dy} {
        set out $info
        dict set out bounds [lmap {x y} [dict get $info bounds] {
            list [expr {$x + $dx}] [expr {$y + $dy}]}]
        dict set out bounds [concat {*}[dict get $out bounds]]
        dict set out diff [concat {*}[lmap {x y} [dict get $info diff] {
            list [expr {$x + $dx}] [expr {$y + $dy}]}]]
        dict set out strips [lmap x [dict get $info strips] {expr {$x + $dx}}]
        dict set out gates [lmap x [dict get $info gates] {expr {$x + $dx}}]
        foreach side {top bottom} {
            if {[dict get $info $side] ne ""} {
                dict set out $side [expr {[dict get $info $side] + $dy}]
            }
        }
        return $out
    }}

    # Design spacings in microns
    set ring 0.6
    set edge 4.0
    set track 0.45
    set trackpitch 1.0
    set lane 0.6
    set lanepitch 1.6
    set clearance 1.2
    set line 0.5

    # Place every device away from the block, then read its size
    set scratch [expr {$x0 - 1000.0}]
    set devices {
        pair nfet_01v8 {w 22 l 3 nf 36 topc 1 botc 0 guard 0}
        pair_dummy_left nfet_01v8 {w 22 l 3 nf 2 topc 1 botc 0 guard 0}
        pair_dummy_right nfet_01v8 {w 22 l 3 nf 2 topc 1 botc 0 guard 0}
        tail nfet_01v8 {w 2 l 4 nf 14 topc 1 botc 0 guard 0}
        load pfet_01v8 {w 7 l 4 nf 12 topc 0 botc 1 guard 0}
        load_dummy_left pfet_01v8 {w 7 l 4 nf 2 topc 0 botc 1 guard 0}
        load_dummy_right pfet_01v8 {w 7 l 4 nf 2 topc 0 botc 1 guard 0}
        cmfb_p_n nfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1 guard 0}
        top_p_n nfet_01v8_lvt {w 10 l 0.35 nf 3 topc 1 botc 1 guard 0}
        refresh_n nfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1 guard 0}
        top_n_n nfet_01v8_lvt {w 10 l 0.35 nf 3 topc 1 botc 1 guard 0}
        cmfb_n_n nfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1 guard 0}
        cmfb_p_p pfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1 guard 0}
        top_p_p pfet_01v8_lvt {w 10 l 0.35 nf 3 topc 1 botc 1 guard 0}
        refresh_p pfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1 guard 0}
        top_n_p pfet_01v8_lvt {w 10 l 0.35 nf 3 topc 1 botc 1 guard 0}
        cmfb_n_p pfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1 guard 0}
    }
    set plates {
        sense_p 15.66 sense_n 15.66 refresh_plate_p 11.03 refresh_plate_n 11.03
    }
    set info [dict create]
    set i 0
    foreach {key device parameters} $devices {
        puts "integrator1_ota: placing $key"
        set name ota_$key
        set bounds [apply $place $device $name [expr {$scratch - 200.0 * $i}] \
            [expr {$y0 - 1000.0}] $parameters]
        if {[string match nfet* $device]} {
            set kinds {ndiff ndiffc}
        } else {
            set kinds {pdiff pdiffc}
        }
        dict set info $key [apply $mosread $probe $bounds {*}$kinds [dict get $parameters nf]]
        incr i
    }
    foreach {key size} $plates {
        puts "integrator1_ota: placing $key"
        set bounds [apply $place cap_mim_m3_1 ota_$key \
            [expr {$scratch - 200.0 * $i}] [expr {$y0 - 1000.0}] [list w $size l $size]]
        dict set info $key [dict create bounds $bounds]
        incr i
    }

    # Size of a placed item and offsets of its features from its lower left corner
    set size {{info key} {
        lassign [dict get $info $key bounds] a b c d
        return [list [expr {$c - $a}] [expr {$d - $b}]]
    }}
    set below {{info key feature} {
        set b [lindex [dict get $info $key bounds] 1]
        switch $feature {
            diffbottom {return [expr {[lindex [dict get $info $key diff] 1] - $b}]}
            difftop {return [expr {[lindex [dict get $info $key diff] 3] - $b}]}
            default {return [expr {[dict get $info $key $feature] - $b}]}
        }
    }}

    # Floorplan across: the pair with its dummies sets the width
    lassign [apply $size $info pair] pairwidth -
    lassign [apply $size $info pair_dummy_left] dummywidth -
    set dummygap 0.6
    set pairinside [expr {2 * 1.0 + 2 * $dummywidth + 2 * $dummygap + $pairwidth}]
    set width [expr {round((2 * $edge + 2 * $ring + $pairinside) * 100) / 100.0}]
    set xc [expr {$x0 + $width / 2.0}]
    set left [expr {$x0 + $edge}]
    set right [expr {$x0 + $width - $edge}]

    # Floorplan up: loads
    set y [expr {$y0 + 2.0}]
    set loadring [list $y]
    set pad [expr {$y + $ring + 1.0}]
    set loady [expr {$pad - [apply $below $info load bottom]}]
    set loadtop [expr {$loady + [apply $below $info load difftop]}]
    lappend loadring [expr {$loadtop + 1.0 + $ring}]
    set loadwell [expr {[lindex $loadring 1] + 0.3}]

    # Tail
    set tailring [list [expr {$loadwell + 1.0}]]
    set taildiff [expr {[lindex $tailring 0] + $ring + 1.2}]
    set taily [expr {$taildiff - [apply $below $info tail diffbottom]}]
    set tailpad [expr {$taily + [apply $below $info tail top]}]
    lappend tailring [expr {$tailpad + 1.2 + $ring}]

    # Input pair, sharing one side of ring with the tail
    set pairring [list [expr {[lindex $tailring 1] - $ring}]]
    set pairdiff [expr {[lindex $tailring 1] + 1.5}]
    set pairy [expr {$pairdiff - [apply $below $info pair diffbottom]}]
    set pairpad [expr {$pairy + [apply $below $info pair top]}]
    lappend pairring [expr {$pairpad + 2.0 + $ring}]

    # Switch rows: n-channel row, then p-channel row in its own well
    set npad [expr {[lindex $pairring 1] + 1.0}]
    set ny [expr {$npad - [apply $below $info top_p_n bottom]}]
    lassign [apply $size $info top_p_n] - nheight
    set ntop [expr {$ny + $nheight}]
    set ntoppad [expr {$ny + [apply $below $info top_p_n top]}]
    set ndifftop [expr {$ny + [apply $below $info top_p_n difftop]}]
    set wellbottom [expr {$ntoppad + 0.9}]
    set ppad [expr {$ntoppad + 2.0}]
    set py [expr {$ppad - [apply $below $info top_p_p bottom]}]
    lassign [apply $size $info top_p_p] - pheight
    set ptop [expr {$py + $pheight}]
    set ptoppad [expr {$py + [apply $below $info top_p_p top]}]
    set pdifftop [expr {$py + [apply $below $info top_p_p difftop]}]
    set tapbottom [expr {$ptoppad + 1.05}]
    set taptop [expr {$tapbottom + $ring}]
    set welltop [expr {$taptop + 0.3}]

    # Plates at the upper corners
    set platey [expr {$taptop + 1.5}]

    # Move the pair, its dummies, the tail and the loads
    set moved [dict create]
    set dx [expr {$left + $ring + 1.0}]
    foreach key {pair_dummy_left pair pair_dummy_right} {
        lassign [dict get $info $key bounds] a b
        apply $moveto ota_$key $dx $pairy
        dict set moved $key [list [expr {$dx - $a}] [expr {$pairy - $b}]]
        lassign [apply $size $info $key] w -
        set dx [expr {$dx + $w + $dummygap}]
    }
    lassign [apply $size $info tail] w -
    lassign [dict get $info tail bounds] a b
    apply $moveto ota_tail [expr {$xc - $w / 2.0}] $taily
    dict set moved tail [list [expr {$xc - $w / 2.0 - $a}] [expr {$taily - $b}]]
    lassign [apply $size $info load] w -
    lassign [apply $size $info load_dummy_left] dw -
    set dx [expr {$xc - $w / 2.0 - $dummygap - $dw}]
    foreach key {load_dummy_left load load_dummy_right} {
        lassign [dict get $info $key bounds] a b
        apply $moveto ota_$key $dx $loady
        dict set moved $key [list [expr {$dx - $a}] [expr {$loady - $b}]]
        lassign [apply $size $info $key] w -
        set dx [expr {$dx + $w + $dummygap}]
    }
    set loadleft [expr {[lindex [dict get $info load_dummy_left bounds] 0] \
        + [lindex [dict get $moved load_dummy_left] 0] - 1.0 - $ring}]
    set loadright [expr {[lindex [dict get $info load_dummy_right bounds] 2] \
        + [lindex [dict get $moved load_dummy_right] 0] + 1.0 + $ring}]
    lassign [apply $size $info tail] w -
    set tailleft [expr {$xc - $w / 2.0 - 1.0 - $ring}]
    set tailright [expr {$xc + $w / 2.0 + 1.0 + $ring}]

    # Place the plates: sensing plate at the edge, refresh plate inside it
    lassign [apply $size $info sense_p] sensewidth senseheight
    lassign [apply $size $info refresh_plate_p] refreshwidth refreshheight
    set platex [dict create \
        sense_p $left \
        refresh_plate_p [expr {$left + $sensewidth + 2.0}] \
        refresh_plate_n [expr {$right - $sensewidth - 2.0 - $refreshwidth}] \
        sense_n [expr {$right - $sensewidth}]]
    dict for {key x} $platex {
        set bounds [apply $moveto ota_$key $x $platey]
        if {[string match *_n $key]} {
            select cell ota_$key
            sideways
            select clear
        }
        lassign $bounds a b c d
        lassign [apply $probe mimcap $a $b $c $d] m1 m2 m3 m4
        dict set info $key [dict create bounds $bounds cap [list $m1 $m2 $m3 $m4]]
    }
    set refreshtop [lindex [dict get $info refresh_plate_p bounds] 3]
    set sensetop [lindex [dict get $info sense_p bounds] 3]
    set csbline [expr {$refreshtop + 0.8}]
    set cmfbline [expr {max($sensetop, $csbline + $lane) + 0.8}]
    set toppads [expr {$cmfbline + $lane + 0.8}]
    set top [expr {$toppads + 1.2}]

    # Lanes of the switch groups across the block
    lassign [apply $size $info refresh_n] refreshdevice -
    lassign [apply $size $info top_p_n] topdevice -
    lassign [apply $size $info cmfb_p_n] cmfbdevice -
    set refreshx [expr {$xc - $refreshdevice / 2.0}]
    set vbplane [expr {$refreshx - $clearance}]
    set csblane [expr {$refreshx + $refreshdevice + $clearance}]
    set cmfblane [expr {$csblane + $lanepitch}]
    set reach [expr {$refreshdevice / 2.0 + $clearance + 2 * $lanepitch}]
    set vcmlanep [expr {$xc - $reach}]
    set vcmlanen [expr {$xc + $reach}]
    set topx_p [expr {$vcmlanep - $clearance - $topdevice}]
    set topx_n [expr {$vcmlanen + $clearance}]
    set splane [expr {$topx_p - $clearance}]
    set xplane [expr {$splane - $lanepitch}]
    set snlane [expr {$topx_n + $topdevice + $clearance}]
    set xnlane [expr {$snlane + $lanepitch}]
    set senseright [lindex [dict get $info sense_p bounds] 2]
    set outplane [expr {$senseright - 1.0}]
    set csaplane [expr {$senseright + 2.0 + 1.0}]
    set cmfbx_p [expr {($outplane + $csaplane - $cmfbdevice) / 2.0}]
    set vcmlanecp [expr {$csaplane + $lanepitch}]
    set senseleft_n [lindex [dict get $info sense_n bounds] 0]
    set outnlane [expr {$senseleft_n + 1.0}]
    set csanlane [expr {$senseleft_n - 2.0 - 1.0}]
    set cmfbx_n [expr {($outnlane + $csanlane - $cmfbdevice) / 2.0}]
    set vcmlanecn [expr {$csanlane - $lanepitch}]

    # Move the switch rows: devices share the top of their row
    set groups [dict create \
        cmfb_p $cmfbx_p top_p $topx_p refresh $refreshx top_n $topx_n cmfb_n $cmfbx_n]
    dict for {group x} $groups {
        foreach {suffix rowtop} [list n $ntop p $ptop] {
            if {$group eq "refresh"} {
                set key refresh_$suffix
            } else {
                set key ${group}_$suffix
            }
            lassign [dict get $info $key bounds] a b c d
            set yy [expr {$rowtop - ($d - $b)}]
            apply $moveto ota_$key $x $yy
            dict set moved $key [list [expr {$x - $a}] [expr {$yy - $b}]]
        }
    }
    dict for {key offset} $moved {
        dict set info $key [apply $shift [dict get $info $key] {*}$offset]
    }
    puts "integrator1_ota: devices placed, block $width um wide"
    set m1half [dict get $info pair half]

    # Tap rings: the pair and the tail in the substrate, the loads in their well
    set pairbox [list $left [lindex $pairring 0] $right [lindex $pairring 1]]
    apply $tapring $rect $tapstrip p {*}$pairbox $ring
    set tailbox [list $tailleft [lindex $tailring 0] $tailright [lindex $tailring 1]]
    apply $tapring $rect $tapstrip p {*}$tailbox $ring
    set loadbox [list $loadleft [lindex $loadring 0] $loadright [lindex $loadring 1]]
    apply $tapring $rect $tapstrip n {*}$loadbox $ring
    apply $rect nwell [expr {$loadleft - 0.3}] [expr {[lindex $loadring 0] - 0.3}] \
        [expr {$loadright + 0.3}] $loadwell

    # Input pair: ABBA fingers share drains, so the ends are drains of M1
    set pair [dict get $info pair]
    lassign [dict get $pair diff] - dy1 - dy2
    set strips [dict get $pair strips]
    set gates [dict get $pair gates]
    set tailline [list [expr {$dy1 - 0.9}] [expr {$dy1 - 0.4}]]
    set oanbus [expr {$dy1 + 2.5}]
    set oapbus [expr {$dy1 + 4.0}]
    set spline [expr {[dict get $pair top] + 0.3}]
    set snline [expr {[dict get $pair top] + 1.3}]
    apply $rect m1 [expr {[lindex $strips 1] - $m1half}] [lindex $tailline 0] \
        [expr {[lindex $strips end-1] + $m1half}] [lindex $tailline 1]
    foreach bus [list $oanbus $oapbus] {
        apply $rect m2 [expr {[lindex $strips 0] - 0.3}] [expr {$bus - $track / 2.0}] \
            [expr {[lindex $strips end] + 0.3}] [expr {$bus + $track / 2.0}]
    }
    foreach bus [list $spline $snline] {
        apply $rect m2 [expr {[lindex $gates 0] - 0.3}] [expr {$bus - $line / 2.0}] \
            [expr {[lindex $gates end] + 0.3}] [expr {$bus + $line / 2.0}]
    }
    set k 0
    foreach x $strips {
        if {$k % 2} {
            apply $rect m1 [expr {$x - $m1half}] [lindex $tailline 0] \
                [expr {$x + $m1half}] [expr {$dy1 + 0.1}]
        } elseif {($k / 2) % 2 == 0} {
            apply $via via1 $x $oanbus
        } else {
            apply $via via1 $x $oapbus
        }
        incr k
    }
    set k 0
    foreach x $gates {
        set padtop [dict get $pair top]
        if {[string index ABBA [expr {$k % 4}]] eq "A"} {
            set bus $spline
        } else {
            set bus $snline
        }
        apply $rect m1 [expr {$x - 0.13}] $padtop [expr {$x + 0.13}] [expr {$bus + 0.16}]
        apply $via via1 $x $bus
        incr k
    }

    # Pair dummies: every terminal on the substrate ring
    foreach key {pair_dummy_left pair_dummy_right} {
        set dummy [dict get $info $key]
        set padtop [dict get $dummy top]
        set ds [dict get $dummy strips]
        foreach x $ds {
            apply $rect m1 [expr {$x - $m1half}] [expr {[lindex $pairring 0] + 0.1}] \
                [expr {$x + $m1half}] [expr {$dy1 + 0.1}]
        }
        foreach x [list [lindex $ds 0] [lindex $ds end]] {
            apply $rect m1 [expr {$x - $m1half}] [expr {$dy2 - 0.1}] \
                [expr {$x + $m1half}] [expr {$padtop + 0.115}]
        }
        apply $rect m1 [expr {[lindex $ds 0] - $m1half}] [expr {$padtop - 0.115}] \
            [expr {[lindex $ds end] + $m1half}] [expr {$padtop + 0.115}]
    }

    # Tail: dummy fingers at both ends share the source diffusion
    set tail [dict get $info tail]
    lassign [dict get $tail diff] - ty1 - ty2
    set strips [dict get $tail strips]
    set gates [dict get $tail gates]
    set tpad [dict get $tail top]
    set tailbus [expr {($ty1 + $ty2) / 2.0}]
    set vbnline [expr {$tpad + 0.3}]
    apply $rect m2 [expr {[lindex $strips 2] - 0.3}] [expr {$tailbus - $track / 2.0}] \
        [expr {[lindex $strips end-2] + 0.3}] [expr {$tailbus + $track / 2.0}]
    apply $rect m2 $x0 [expr {$vbnline - $line / 2.0}] [expr {$x0 + $width}] \
        [expr {$vbnline + $line / 2.0}]
    set k 0
    foreach x $strips {
        if {$k % 2 || $k == 0 || $k == [llength $gates]} {
            apply $rect m1 [expr {$x - $m1half}] [expr {[lindex $tailring 0] + 0.1}] \
                [expr {$x + $m1half}] [expr {$ty1 + 0.1}]
        } else {
            apply $via via1 $x $tailbus
        }
        incr k
    }
    set last [expr {[llength $gates] - 1}]
    set k 0
    foreach x $gates {
        if {$k == 0 || $k == $last} {
            set edgestrip [expr {$k == 0 ? [lindex $strips 0] : [lindex $strips end]}]
            set half [expr {[dict get $tail pitch] / 2.0 - 0.165}]
            apply $rect m1 [expr {$edgestrip - $m1half}] [expr {$ty2 - 0.1}] \
                [expr {$edgestrip + $m1half}] [expr {$tpad + 0.115}]
            apply $rect m1 $edgestrip [expr {$tpad - 0.115}] \
                [expr {$x + ($k == 0 ? 1 : -1) * $half}] [expr {$tpad + 0.115}]
        } else {
            apply $rect m1 [expr {$x - 0.13}] $tpad [expr {$x + 0.13}] [expr {$vbnline + 0.16}]
            apply $via via1 $x $vbnline
        }
        incr k
    }

    # Loads: ABBA fingers like the pair, with separate dummies
    set load [dict get $info load]
    lassign [dict get $load diff] - ly1 - ly2
    set strips [dict get $load strips]
    set gates [dict get $load gates]
    set lpad [dict get $load bottom]
    set loanbus [expr {$ly1 + 2.5}]
    set loapbus [expr {$ly1 + 4.5}]
    set lgline [expr {$lpad - 0.3}]
    foreach bus [list $loanbus $loapbus] {
        apply $rect m2 [expr {[lindex $strips 0] - 0.3}] [expr {$bus - $track / 2.0}] \
            [expr {[lindex $strips end] + 0.3}] [expr {$bus + $track / 2.0}]
    }
    apply $rect m2 [expr {[lindex $gates 0] - 0.3}] [expr {$lgline - $line / 2.0}] \
        [expr {[lindex $gates end] + 0.3}] [expr {$lgline + $line / 2.0}]
    set k 0
    foreach x $strips {
        if {$k % 2} {
            apply $rect m1 [expr {$x - $m1half}] [expr {$ly2 - 0.1}] \
                [expr {$x + $m1half}] [expr {[lindex $loadring 1] - 0.1}]
        } elseif {($k / 2) % 2 == 0} {
            apply $via via1 $x $loanbus
        } else {
            apply $via via1 $x $loapbus
        }
        incr k
    }
    foreach x $gates {
        apply $rect m1 [expr {$x - 0.13}] [expr {$lgline - 0.16}] [expr {$x + 0.13}] $lpad
        apply $via via1 $x $lgline
    }
    foreach key {load_dummy_left load_dummy_right} {
        set dummy [dict get $info $key]
        set padbottom [dict get $dummy bottom]
        set ds [dict get $dummy strips]
        foreach x $ds {
            apply $rect m1 [expr {$x - $m1half}] [expr {$ly2 - 0.1}] \
                [expr {$x + $m1half}] [expr {[lindex $loadring 1] - 0.1}]
        }
        foreach x [list [lindex $ds 0] [lindex $ds end]] {
            apply $rect m1 [expr {$x - $m1half}] [expr {$padbottom - 0.115}] \
                [expr {$x + $m1half}] [expr {$ly1 + 0.1}]
        }
        apply $rect m1 [expr {[lindex $ds 0] - $m1half}] [expr {$padbottom - 0.115}] \
            [expr {[lindex $ds end] + $m1half}] [expr {$padbottom + 0.115}]
    }

    # Vertical wires of the OTA: outputs to the loads and the bottom edge, tail between
    set pitch [dict get $pair pitch]
    set oanlane [expr {$xc - 1.5 * $pitch}]
    set oaplane [expr {$xc + 1.5 * $pitch}]
    foreach {x bus loadbus} [list $oanlane $oanbus $loanbus $oaplane $oapbus $loapbus] {
        apply $rect m3 [expr {$x - $lane / 2.0}] $y0 [expr {$x + $lane / 2.0}] [expr {$bus + 0.25}]
        apply $via via2 $x $bus
        apply $via via2 $x $loadbus
    }
    set taily [expr {([lindex $tailline 0] + [lindex $tailline 1]) / 2.0}]
    apply $rect m3 [expr {$xc - $lane / 2.0}] [expr {$tailbus - 0.25}] \
        [expr {$xc + $lane / 2.0}] [expr {$taily + 0.25}]
    apply $stack $via m1 m3 $xc $taily
    apply $via via2 $xc $tailbus
    apply $rect m3 [expr {$xc - $lane / 2.0}] $y0 [expr {$xc + $lane / 2.0}] [expr {$lgline + 0.25}]
    apply $via via2 $xc $lgline

    # Supplies: VDD from the loads ring down and out to both edges, VSS out from the tail ring
    set vddy [expr {([lindex $loadring 0] + [lindex $loadring 1]) / 2.0}]
    set ringmid [expr {[lindex $loadring 0] + $ring / 2.0}]
    foreach x [list [expr {$xc - 12.0}] [expr {$xc + 12.0}]] {
        apply $rect m3 [expr {$x - $lane}] $y0 [expr {$x + $lane}] [expr {$ringmid + 0.25}]
        apply $stack $via m1 m3 $x $ringmid
    }
    set vssy [expr {[lindex $tailring 0] + $ring / 2.0}]
    set trunks [list [expr {$x0 + 2.2}] [expr {$x0 + $width - 2.2}]]
    foreach side {0 1} {
        set ringx [expr {$side ? $loadright - $ring / 2.0 : $loadleft + $ring / 2.0}]
        set edgex [expr {$side ? $x0 + $width : $x0}]
        apply $via via1 $ringx $vddy
        apply $rect m2 $edgex [expr {$vddy - 0.4}] $ringx [expr {$vddy + 0.4}]
        set ringx [expr {$side ? $tailright - $ring / 2.0 : $tailleft + $ring / 2.0}]
        apply $via via1 $ringx $vssy
        apply $rect m2 $edgex [expr {$vssy - 0.4}] $ringx [expr {$vssy + 0.4}]
        set x [lindex $trunks $side]
        apply $via via2 $x $vddy
        apply $rect m3 [expr {$x - $lane}] [expr {$vddy - 0.25}] [expr {$x + $lane}] \
            [expr {($tapbottom + $taptop) / 2.0 + 0.25}]
        apply $stack $via m1 m3 $x [expr {($tapbottom + $taptop) / 2.0}]
    }

    # Well of the p-channel switches with its tap row
    apply $tapstrip $rect n [expr {[lindex $trunks 0] - 0.5}] $tapbottom \
        [expr {[lindex $trunks 1] + 0.5}] $taptop $ring
    apply $rect nwell [expr {[lindex $trunks 0] - 0.9}] $wellbottom \
        [expr {[lindex $trunks 1] + 0.9}] $welltop

    # Switch groups: strip nets, gate nets of each row and the lane of each net
    set groupnets {
        cmfb_p {strips {OUTP CSAP VCM} n {P2 P1} p {P2B P1B}}
        top_p {strips {XP SP XP VCM} n {P2 P2 P1} p {P2B P2B P1B}}
        refresh {strips {VBP CSB CMFB} n {P1 P2} p {P1B P2B}}
        top_n {strips {VCM XN SN XN} n {P1 P2 P2} p {P1B P2B P2B}}
        cmfb_n {strips {VCM CSAN OUTN} n {P1 P2} p {P1B P2B}}
    }
    set lanex [dict create \
        cmfb_p [dict create OUTP $outplane CSAP $csaplane VCM $vcmlanecp] \
        top_p [dict create XP $xplane SP $splane VCM $vcmlanep] \
        refresh [dict create VBP $vbplane CSB $csblane CMFB $cmfblane] \
        top_n [dict create VCM $vcmlanen SN $snlane XN $xnlane] \
        cmfb_n [dict create VCM $vcmlanecn CSAN $csanlane OUTN $outnlane]]
    set trackof {VCM 1 VBP 2 OUTP 3 OUTN 3 CSB 3 CSAP 4 CSAN 4 CMFB 4 XP 5 XN 5 SP 6 SN 6}
    set trackdepth {1 0.6 2 1.6 3 2.6 4 3.6 5 6.0 6 7.5}
    set difftop [dict create n $ndifftop p $pdifftop]
    set gateline [dict create \
        P2 [expr {$ntoppad + 0.3}] P1 [expr {$npad - 0.3}] \
        P2B [expr {$ptoppad + 0.3}] P1B [expr {$ppad - 0.3}]]

    # Gate lines and the two full-width tracks of the n-channel row
    foreach net {P1 P2 P1B P2B} {
        set yy [dict get $gateline $net]
        apply $rect m2 $x0 [expr {$yy - $line / 2.0}] [expr {$x0 + $width}] [expr {$yy + $line / 2.0}]
    }
    foreach net {VCM VBP} {
        set yy [expr {$ndifftop - [dict get $trackdepth [dict get $trackof $net]]}]
        apply $rect m2 $x0 [expr {$yy - $track / 2.0}] [expr {$x0 + $width}] [expr {$yy + $track / 2.0}]
    }

    # Wire each group: strips to tracks, tracks to lanes, gates to gate lines
    set lanes [dict create]
    dict for {group spec} $groupnets {
        foreach row {n p} {
            set key [expr {$group eq "refresh" ? "refresh_$row" : "${group}_$row"}]
            set device [dict get $info $key]
            set strips [dict get $device strips]
            set gates [dict get $device gates]
            set nets [dict get $spec strips]
            foreach net [lsort -unique $nets] {
                set yy [expr {[dict get $difftop $row] - [dict get $trackdepth [dict get $trackof $net]]}]
                set xs {}
                foreach x $strips n $nets {
                    if {$n eq $net} {
                        apply $via via1 $x $yy
                        lappend xs $x
                    }
                }
                set lx [dict get $lanex $group $net]
                apply $via via2 $lx $yy
                dict lappend lanes $lx $yy
                lappend xs $lx
                set full [expr {$row eq "n" && $net in {VCM VBP}}]
                if {!$full} {
                    apply $rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yy - $track / 2.0}] \
                        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yy + $track / 2.0}]
                }
            }
            foreach x $gates net [dict get $spec $row] {
                set yy [dict get $gateline $net]
                if {$net in {P2 P2B}} {
                    set used [dict get $device top]
                    set unused [dict get $device bottom]
                    set out 1
                } else {
                    set used [dict get $device bottom]
                    set unused [dict get $device top]
                    set out -1
                }
                apply $rect m1 [expr {$x - 0.13}] $used [expr {$x + 0.13}] [expr {$yy + $out * 0.16}]
                apply $via via1 $x $yy

                # Grow the pad left unused, away from the strips, to the minimum metal area
                apply $rect m1 [expr {$x - 0.155}] [expr {$unused + $out * 0.115}] \
                    [expr {$x + 0.155}] [expr {$unused - $out * 0.215}]
            }
        }
    }

    # Plates: top plates of the sensing pair on CMFB, of the refresh pair on CSB
    set platecenter {{info key} {
        lassign [dict get $info $key cap] a b c d
        return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}] $d]
    }}
    foreach {key net} {refresh_plate_p CSB refresh_plate_n CSB sense_p CMFB sense_n CMFB} {
        lassign [apply $platecenter $info $key] cx - cy
        set yy [expr {$net eq "CSB" ? $csbline : $cmfbline}]
        apply $rect m4 [expr {$cx - 0.5}] [expr {$cy - 2.0}] [expr {$cx + 0.5}] [expr {$yy + $lane}]
    }
    lassign [apply $platecenter $info refresh_plate_p] a
    lassign [apply $platecenter $info refresh_plate_n] b
    apply $rect m4 [expr {$a - 0.5}] $csbline [expr {$b + 0.5}] [expr {$csbline + $lane}]
    apply $rect m4 $x0 $cmfbline [expr {$x0 + $width}] [expr {$cmfbline + $lane}]

    # Lanes up into the plates, the lines over them and the top edge
    set ccenter [expr {$cmfbline + $lane / 2.0}]
    set scenter [expr {$csbline + $lane / 2.0}]
    foreach {x key} [list $outplane sense_p $outnlane sense_n \
            $csaplane refresh_plate_p $csanlane refresh_plate_n] {
        dict lappend lanes $x [expr {[lindex [dict get $info $key bounds] 1] + 1.0}]
    }
    dict lappend lanes $csblane $scenter
    apply $via via3 $csblane $scenter
    dict lappend lanes $cmfblane $ccenter
    apply $via via3 $cmfblane $ccenter
    foreach x [list $xplane $splane $snlane $xnlane] {
        dict lappend lanes $x [expr {$top - 0.25}]
        apply $rect m3 [expr {$x - 0.5}] $toppads [expr {$x + 0.5}] $top
    }
    foreach {x yy} [list $splane $spline $snlane $snline] {
        dict lappend lanes $x $yy
        apply $via via2 $x $yy
    }
    dict for {x ys} $lanes {
        apply $rect m3 [expr {$x - $lane / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [expr {$x + $lane / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }
    puts "integrator1_ota: switch rows and plates wired"

    # Terminals on the block edges
    set terminals [dict create]
    set right [expr {$x0 + $width}]
    foreach {net x} [list XP $xplane SP $splane SN $snlane XN $xnlane] {
        dict lappend terminals $net [list m3 [expr {$x - 0.5}] $toppads [expr {$x + 0.5}] $top]
    }
    foreach {net x} [list OAN $oanlane LG $xc OAP $oaplane] {
        apply $rect m3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$y0 + 1.2}]
        dict lappend terminals $net [list m3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$y0 + 1.2}]]
    }
    foreach x [list [expr {$xc - 12.0}] [expr {$xc + 12.0}]] {
        dict lappend terminals VDD [list m3 [expr {$x - $lane}] $y0 [expr {$x + $lane}] [expr {$y0 + 1.2}]]
    }
    lassign [dict get $info sense_p bounds] a b c d
    set yy [expr {($b + $d) / 2.0}]
    apply $rect m3 $x0 [expr {$yy - 0.75}] $a [expr {$yy + 0.75}]
    dict lappend terminals OUTP [list m3 $x0 [expr {$yy - 0.75}] $a [expr {$yy + 0.75}]]
    lassign [dict get $info sense_n bounds] a b c d
    apply $rect m3 $c [expr {$yy - 0.75}] $right [expr {$yy + 0.75}]
    dict lappend terminals OUTN [list m3 $c [expr {$yy - 0.75}] $right [expr {$yy + 0.75}]]
    set sideports [list \
        CMFB m4 [expr {$cmfbline + $lane / 2.0}] 1.0 \
        P2B m2 [dict get $gateline P2B] 0.8 \
        P1B m2 [dict get $gateline P1B] 0.8 \
        P2 m2 [dict get $gateline P2] 0.8 \
        VCM m2 [expr {$ndifftop - [dict get $trackdepth 1]}] 0.8 \
        VBP m2 [expr {$ndifftop - [dict get $trackdepth 2]}] 0.8 \
        P1 m2 [dict get $gateline P1] 0.8 \
        VBN m2 $vbnline 0.8 \
        VSS m2 $vssy 0.8 \
        VDD m2 $vddy 0.8]
    foreach {net layer yy height} $sideports {
        foreach {a c} [list $x0 [expr {$x0 + 1.2}] [expr {$right - 1.2}] $right] {
            set terminal [list $layer $a [expr {$yy - $height / 2.0}] $c [expr {$yy + $height / 2.0}]]
            apply $rect {*}$terminal
            dict lappend terminals $net $terminal
        }
    }

    # Round the terminals to the grid as drawn
    set result [dict create]
    dict for {net list} $terminals {
        dict set result $net [lmap terminal $list {
            concat [lindex $terminal 0] [lmap v [lrange $terminal 1 end] {
                expr {round($v * 200) / 200.0}}]
        }]
    }
    dict set result bbox [list $x0 $y0 $right $top]
    select clear
    puts "integrator1_ota: done, [format %.2f $width] x [format %.2f [expr {$top - $y0}]] um"
    return $result
}
