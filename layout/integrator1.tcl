# First integrator layout

proc integrator1_ota {x0 y0} {
    set savedunits [units]
    units microns
    set x0 [expr {round($x0 * 200) / 200.0}]
    set y0 [expr {round($y0 * 200) / 200.0}]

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
    set tapstrip {{rect kind x1 y1 x2 y2} {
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

        # Stop the cuts 0.3 um short of the ends, clear of the cuts of a crossing strip
        if {$x2 - $x1 > $y2 - $y1} {
            set inset [expr {($y2 - $y1 - 0.17) / 2.0}]
            set cut [list [expr {$x1 + 0.3}] [expr {$y1 + $inset}] \
                [expr {$x2 - 0.3}] [expr {$y2 - $inset}]]
        } else {
            set inset [expr {($x2 - $x1 - 0.17) / 2.0}]
            set cut [list [expr {$x1 + $inset}] [expr {$y1 + 0.3}] \
                [expr {$x2 - $inset}] [expr {$y2 - 0.3}]]
        }
        apply $rect $contact {*}$cut
        apply $rect mcon {*}$cut
    }}

    # Draw a tap ring inside its outer corners
    set tapring {{rect tapstrip kind x1 y1 x2 y2 width} {
        set y1i [expr {$y1 + $width}]
        set y2i [expr {$y2 - $width}]
        apply $tapstrip $rect $kind $x1 $y1 $x2 $y1i
        apply $tapstrip $rect $kind $x1 $y2i $x2 $y2
        apply $tapstrip $rect $kind $x1 $y1i [expr {$x1 + $width}] $y2i
        apply $tapstrip $rect $kind [expr {$x2 - $width}] $y1i $x2 $y2i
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

    # Read diffusion, strips, gates and gate pads of a placed transistor
    set mosread {{probe bounds diffusion contact nf topc botc} {
        lassign $bounds bx1 by1 bx2 by2
        lassign [apply $probe $diffusion $bx1 $by1 $bx2 $by2] dx1 dy1 dx2 dy2
        lassign [apply $probe $contact $bx1 $by1 $bx2 $by2] c1 - c2 -
        lassign [apply $probe $contact $c1 $dy1 [expr {$c1 + 0.3}] $dy2] s1 - s2 -
        set pitch [expr {($c2 - $c1 - ($s2 - $s1)) / double($nf)}]
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {($s1 + $s2) / 2.0 + $k * $pitch}]
        }
        set gates {}
        foreach a [lrange $strips 0 end-1] b [lrange $strips 1 end] {
            lappend gates [expr {($a + $b) / 2.0}]
        }
        set middle [expr {($dy1 + $dy2) / 2.0}]
        lassign [apply $probe m1 [expr {$s1 - 0.1}] $middle [expr {$s2 + 0.1}] \
            [expr {$middle + 0.01}]] m1 - m2 -
        set half [expr {($m2 - $m1) / 2.0}]
        set info [dict create bounds $bounds diff [list $dx1 $dy1 $dx2 $dy2] \
            strips $strips gates $gates pitch $pitch half $half top {} bottom {}]

        # Take the pad metal of the first gate, between its two strips
        set xa [expr {[lindex $strips 0] + $half + 0.01}]
        set xb [expr {[lindex $strips 1] - $half - 0.01}]
        foreach {side flag ya yb} [list top $topc $dy2 $by2 bottom $botc $by1 $dy1] {
            if {$flag} {
                lassign [apply $probe m1 $xa [expr {$ya + 0.01}] $xb [expr {$yb - 0.01}]] p1 q1 p2 q2
                dict set info $side [expr {($q1 + $q2) / 2.0}]
                dict set info padwidth [expr {($p2 - $p1) / 2.0}]
                dict set info padheight [expr {($q2 - $q1) / 2.0}]
            }
        }
        return $info
    }}

    # Shift the read geometry of a moved transistor
    set shift {{info dx dy} {
        set out $info
        foreach key {bounds diff} {
            dict set out $key [concat {*}[lmap {x y} [dict get $info $key] {
                list [expr {$x + $dx}] [expr {$y + $dy}]}]]
        }
        foreach key {strips gates} {
            dict set out $key [lmap x [dict get $info $key] {expr {$x + $dx}}]
        }
        foreach key {top bottom} {
            if {[dict get $info $key] ne ""} {
                dict set out $key [expr {[dict get $info $key] + $dy}]
            }
        }
        return $out
    }}

    # Design spacings in microns
    set ring 0.6
    set edge 4.0
    set track 0.45
    set line 0.5
    set lane 0.6
    set lanepitch 1.6
    set clearance 1.2
    set dummygap 0.6
    set stub 0.26
    set plategap 2.0

    # Place every device away from the block, then read it
    set devices {
        pair nfet_01v8 {w 22 l 3 nf 36 topc 1 botc 0}
        pair_dummy_left nfet_01v8 {w 22 l 3 nf 2 topc 1 botc 0}
        pair_dummy_right nfet_01v8 {w 22 l 3 nf 2 topc 1 botc 0}
        tail nfet_01v8 {w 2 l 4 nf 14 topc 1 botc 0}
        load pfet_01v8 {w 7 l 4 nf 12 topc 0 botc 1}
        load_dummy_left pfet_01v8 {w 7 l 4 nf 2 topc 0 botc 1}
        load_dummy_right pfet_01v8 {w 7 l 4 nf 2 topc 0 botc 1}
        cmfb_p_n nfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1}
        top_p_n nfet_01v8_lvt {w 10 l 0.35 nf 3 topc 1 botc 1}
        refresh_n nfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1}
        top_n_n nfet_01v8_lvt {w 10 l 0.35 nf 3 topc 1 botc 1}
        cmfb_n_n nfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1}
        cmfb_p_p pfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1}
        top_p_p pfet_01v8_lvt {w 10 l 0.35 nf 3 topc 1 botc 1}
        refresh_p pfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1}
        top_n_p pfet_01v8_lvt {w 10 l 0.35 nf 3 topc 1 botc 1}
        cmfb_n_p pfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 1}
    }
    set plates {sense_p 15.66 sense_n 15.66 refresh_plate_p 11.03 refresh_plate_n 11.03}
    set info [dict create]
    set scratchy [expr {$y0 - 1000.0}]
    set i 0
    foreach {key device parameters} $devices {
        puts "integrator1_ota: placing $key"
        set scratchx [expr {$x0 - 1000.0 - 200.0 * $i}]
        set bounds [apply $place $device ota_$key $scratchx $scratchy [concat $parameters guard 0]]
        if {[string match nfet* $device]} {
            set layers {ndiff ndiffc}
        } else {
            set layers {pdiff pdiffc}
        }
        dict set info $key [apply $mosread $probe $bounds {*}$layers \
            [dict get $parameters nf] [dict get $parameters topc] [dict get $parameters botc]]
        incr i
    }
    foreach {key size} $plates {
        puts "integrator1_ota: placing $key"
        set scratchx [expr {$x0 - 1000.0 - 200.0 * $i}]
        set bounds [apply $place cap_mim_m3_1 ota_$key $scratchx $scratchy [list w $size l $size]]
        dict set info $key [dict create bounds $bounds]
        incr i
    }

    # Size of a placed item, and the height of one of its features above its bounds
    set size {{info key} {
        lassign [dict get $info $key bounds] a b c d
        return [list [expr {$c - $a}] [expr {$d - $b}]]
    }}
    set above {{info key feature} {
        set base [lindex [dict get $info $key bounds] 1]
        switch $feature {
            diffbottom {return [expr {[lindex [dict get $info $key diff] 1] - $base}]}
            difftop {return [expr {[lindex [dict get $info $key diff] 3] - $base}]}
            default {return [expr {[dict get $info $key $feature] - $base}]}
        }
    }}

    # Floorplan across: the pair with its dummies and ring sets the width
    lassign [apply $size $info pair] pairwidth -
    lassign [apply $size $info pair_dummy_left] dummywidth -
    set pairinside [expr {2 * 1.0 + 2 * $dummywidth + 2 * $dummygap + $pairwidth}]
    set width [expr {round((2 * $edge + 2 * $ring + $pairinside) * 100) / 100.0}]
    set xc [expr {$x0 + $width / 2.0}]
    set xright [expr {$x0 + $width}]
    set ringleft [expr {$x0 + $edge}]
    set ringright [expr {$xright - $edge}]

    # Floorplan up: loads in their well at the bottom
    set loadring [list [expr {$y0 + 2.0}]]
    set loady [expr {[lindex $loadring 0] + $ring + 1.0 - [apply $above $info load bottom]}]
    set loadtop [expr {$loady + [apply $above $info load difftop]}]
    lappend loadring [expr {$loadtop + 1.0 + $ring}]
    set loadwell [expr {[lindex $loadring 1] + 0.3}]

    # Tail above the load well
    set tailring [list [expr {$loadwell + 1.0}]]
    set taily [expr {[lindex $tailring 0] + $ring + 1.2 - [apply $above $info tail diffbottom]}]
    set tailpad [expr {$taily + [apply $above $info tail top]}]
    lappend tailring [expr {$tailpad + 1.2 + $ring}]

    # Input pair, sharing one side of its ring with the tail
    set pairring [list [expr {[lindex $tailring 1] - $ring}]]
    set pairy [expr {[lindex $tailring 1] + 1.5 - [apply $above $info pair diffbottom]}]
    set pairpad [expr {$pairy + [apply $above $info pair top]}]
    lappend pairring [expr {$pairpad + 2.0 + $ring}]

    # Switch rows: n-channel row, then p-channel row in its own well
    set npad [expr {[lindex $pairring 1] + 1.0}]
    set ny [expr {$npad - [apply $above $info top_p_n bottom]}]
    set ntop [expr {$ny + [lindex [apply $size $info top_p_n] 1]}]
    set ntoppad [expr {$ny + [apply $above $info top_p_n top]}]
    set ndifftop [expr {$ny + [apply $above $info top_p_n difftop]}]
    set wellbottom [expr {$ntoppad + 0.9}]
    set ppad [expr {$ntoppad + 2.0}]
    set py [expr {$ppad - [apply $above $info top_p_p bottom]}]
    set ptop [expr {$py + [lindex [apply $size $info top_p_p] 1]}]
    set ptoppad [expr {$py + [apply $above $info top_p_p top]}]
    set pdifftop [expr {$py + [apply $above $info top_p_p difftop]}]
    set tapbottom [expr {$ptoppad + 1.05}]
    set taptop [expr {$tapbottom + $ring}]
    set welltop [expr {$taptop + 0.3}]

    # Move the pair with its dummies, the tail and the loads with theirs
    set moved [dict create]
    set x [expr {$ringleft + $ring + 1.0}]
    foreach key {pair_dummy_left pair pair_dummy_right} {
        lassign [dict get $info $key bounds] a b
        apply $moveto ota_$key $x $pairy
        dict set moved $key [list [expr {$x - $a}] [expr {$pairy - $b}]]
        set x [expr {$x + [lindex [apply $size $info $key] 0] + $dummygap}]
    }
    lassign [apply $size $info tail] tailwidth
    lassign [dict get $info tail bounds] a b
    set x [expr {$xc - $tailwidth / 2.0}]
    apply $moveto ota_tail $x $taily
    dict set moved tail [list [expr {$x - $a}] [expr {$taily - $b}]]
    set tailleft [expr {$x - 1.0 - $ring}]
    set tailright [expr {$x + $tailwidth + 1.0 + $ring}]
    lassign [apply $size $info load] loadwidth
    lassign [apply $size $info load_dummy_left] loaddummywidth
    set x [expr {$xc - $loadwidth / 2.0 - $dummygap - $loaddummywidth}]
    set loadleft [expr {$x - 1.0 - $ring}]
    foreach key {load_dummy_left load load_dummy_right} {
        lassign [dict get $info $key bounds] a b
        apply $moveto ota_$key $x $loady
        dict set moved $key [list [expr {$x - $a}] [expr {$loady - $b}]]
        set x [expr {$x + [lindex [apply $size $info $key] 0] + $dummygap}]
    }
    set loadright [expr {$x - $dummygap + 1.0 + $ring}]

    # Place the plates in the upper corners, each refresh plate inside its sensing plate
    set platey [expr {$taptop + 1.5}]
    lassign [apply $size $info sense_p] sensewidth
    lassign [apply $size $info refresh_plate_p] refreshwidth
    set platex [dict create \
        sense_p $ringleft \
        refresh_plate_p [expr {$ringleft + $sensewidth + $plategap}] \
        refresh_plate_n [expr {$ringright - $sensewidth - $plategap - $refreshwidth}] \
        sense_n [expr {$ringright - $sensewidth}]]
    dict for {key x} $platex {
        set bounds [apply $moveto ota_$key $x $platey]
        if {[string match *_n $key]} {
            select cell ota_$key
            sideways
            select clear
        }
        dict set info $key [dict create bounds $bounds cap [apply $probe mimcap {*}$bounds]]
    }
    set csbline [expr {[lindex [dict get $info refresh_plate_p bounds] 3] + 0.8}]
    set cmfbline [expr {max([lindex [dict get $info sense_p bounds] 3], $csbline + $lane) + 0.8}]
    set toppads [expr {$cmfbline + $lane + 0.8}]
    set top [expr {$toppads + 1.2}]

    # Lanes: the refresh group in the middle, top-plate switches beside it
    lassign [apply $size $info refresh_n] refreshdevice
    lassign [apply $size $info top_p_n] topdevice
    lassign [apply $size $info cmfb_p_n] cmfbdevice
    set refreshx [expr {$xc - $refreshdevice / 2.0}]
    set reach [expr {$refreshdevice / 2.0 + $clearance + 2 * $lanepitch}]
    set topx_p [expr {$xc - $reach - $clearance - $topdevice}]
    set topx_n [expr {$xc + $reach + $clearance}]
    set splane [expr {$topx_p - $clearance}]
    set snlane [expr {$topx_n + $topdevice + $clearance}]

    # Common-mode feedback switches between their two plates, a lane up into each
    set senseright [lindex [dict get $info sense_p bounds] 2]
    set senseleft [lindex [dict get $info sense_n bounds] 0]
    set outplane [expr {$senseright - 1.0}]
    set outnlane [expr {$senseleft + 1.0}]
    set csaplane [expr {$senseright + $plategap + 1.0}]
    set csanlane [expr {$senseleft - $plategap - 1.0}]
    set cmfbx_p [expr {($outplane + $csaplane - $cmfbdevice) / 2.0}]
    set cmfbx_n [expr {($outnlane + $csanlane - $cmfbdevice) / 2.0}]

    # Switch groups: strip nets, gate nets of each row and the lane of each net
    set groups [dict create \
        cmfb_p [dict create x $cmfbx_p strips {OUTP CSAP VCM} n {P2 P1} p {P2B P1B} \
            lanes [list OUTP $outplane CSAP $csaplane VCM [expr {$csaplane + $lanepitch}]]] \
        top_p [dict create x $topx_p strips {XP SP XP VCM} n {P2 P2 P1} p {P2B P2B P1B} \
            lanes [list XP [expr {$splane - $lanepitch}] SP $splane VCM [expr {$xc - $reach}]]] \
        refresh [dict create x $refreshx strips {VBP CSB CMFB} n {P1 P2} p {P1B P2B} \
            lanes [list VBP [expr {$refreshx - $clearance}] \
                CSB [expr {$refreshx + $refreshdevice + $clearance}] \
                CMFB [expr {$refreshx + $refreshdevice + $clearance + $lanepitch}]]] \
        top_n [dict create x $topx_n strips {VCM XN SN XN} n {P1 P2 P2} p {P1B P2B P2B} \
            lanes [list VCM [expr {$xc + $reach}] SN $snlane XN [expr {$snlane + $lanepitch}]]] \
        cmfb_n [dict create x $cmfbx_n strips {VCM CSAN OUTN} n {P1 P2} p {P1B P2B} \
            lanes [list VCM [expr {$csanlane - $lanepitch}] CSAN $csanlane OUTN $outnlane]]]

    # Move the switch rows: the devices of one row share its top
    dict for {group spec} $groups {
        foreach {row rowtop} [list n $ntop p $ptop] {
            set key ${group}_$row
            lassign [dict get $info $key bounds] a b c d
            set x [dict get $spec x]
            set y [expr {$rowtop - ($d - $b)}]
            apply $moveto ota_$key $x $y
            dict set moved $key [list [expr {$x - $a}] [expr {$y - $b}]]
        }
    }
    dict for {key offset} $moved {
        dict set info $key [apply $shift [dict get $info $key] {*}$offset]
    }
    puts "integrator1_ota: devices placed"

    # Tap rings: the pair and the tail in the substrate, the loads in their well
    apply $tapring $rect $tapstrip p $ringleft [lindex $pairring 0] $ringright [lindex $pairring 1] $ring
    apply $tapring $rect $tapstrip p $tailleft [lindex $tailring 0] $tailright [lindex $tailring 1] $ring
    apply $tapring $rect $tapstrip n $loadleft [lindex $loadring 0] $loadright [lindex $loadring 1] $ring
    apply $rect nwell [expr {$loadleft - 0.3}] [expr {[lindex $loadring 0] - 0.3}] \
        [expr {$loadright + 0.3}] $loadwell

    # Input pair: ABBA fingers share their drains, so both ends are drains of M1
    set pair [dict get $info pair]
    lassign [dict get $pair diff] - dy1 - dy2
    set strips [dict get $pair strips]
    set gates [dict get $pair gates]
    set half [dict get $pair half]
    set tailline [expr {$dy1 - 0.65}]
    set oanbus [expr {$dy1 + 2.5}]
    set oapbus [expr {$dy1 + 4.0}]
    set spline [expr {[dict get $pair top] + 0.3}]
    set snline [expr {[dict get $pair top] + 1.3}]
    apply $rect m1 [expr {[lindex $strips 1] - $half}] [expr {$tailline - 0.25}] \
        [expr {[lindex $strips end-1] + $half}] [expr {$tailline + 0.25}]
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
            apply $rect m1 [expr {$x - $half}] [expr {$tailline - 0.25}] [expr {$x + $half}] \
                [expr {$dy1 + 0.1}]
        } elseif {($k / 2) % 2 == 0} {
            apply $via via1 $x $oanbus
        } else {
            apply $via via1 $x $oapbus
        }
        incr k
    }
    set k 0
    foreach x $gates {
        set bus [expr {[string index ABBA [expr {$k % 4}]] eq "A" ? $spline : $snline}]
        apply $rect m1 [expr {$x - $stub / 2.0}] [dict get $pair top] [expr {$x + $stub / 2.0}] \
            [expr {$bus + $stub / 2.0 + 0.03}]
        apply $via via1 $x $bus
        incr k
    }

    # Pair dummies: strips down to the ring, gates to the outer strips
    foreach key {pair_dummy_left pair_dummy_right} {
        set dummy [dict get $info $key]
        set pad [dict get $dummy top]
        set padheight [dict get $dummy padheight]
        set ds [dict get $dummy strips]
        foreach x $ds {
            apply $rect m1 [expr {$x - $half}] [expr {[lindex $pairring 0] + 0.1}] \
                [expr {$x + $half}] [expr {$dy1 + 0.1}]
        }
        foreach x [list [lindex $ds 0] [lindex $ds end]] {
            apply $rect m1 [expr {$x - $half}] [expr {$dy2 - 0.1}] \
                [expr {$x + $half}] [expr {$pad + $padheight}]
        }
        apply $rect m1 [expr {[lindex $ds 0] - $half}] [expr {$pad - $padheight}] \
            [expr {[lindex $ds end] + $half}] [expr {$pad + $padheight}]
    }

    # Tail: its dummy fingers at both ends share the source diffusion
    set tail [dict get $info tail]
    lassign [dict get $tail diff] - ty1 - ty2
    set strips [dict get $tail strips]
    set gates [dict get $tail gates]
    set pad [dict get $tail top]
    set half [dict get $tail half]
    set tailbus [expr {($ty1 + $ty2) / 2.0}]
    set vbnline [expr {$pad + 0.3}]
    apply $rect m2 [expr {[lindex $strips 2] - 0.3}] [expr {$tailbus - $track / 2.0}] \
        [expr {[lindex $strips end-2] + 0.3}] [expr {$tailbus + $track / 2.0}]
    apply $rect m2 $x0 [expr {$vbnline - $line / 2.0}] $xright [expr {$vbnline + $line / 2.0}]
    set last [expr {[llength $strips] - 1}]
    set k 0
    foreach x $strips {
        if {$k % 2 || $k == 0 || $k == $last} {
            apply $rect m1 [expr {$x - $half}] [expr {[lindex $tailring 0] + 0.1}] \
                [expr {$x + $half}] [expr {$ty1 + 0.1}]
        } else {
            apply $via via1 $x $tailbus
        }
        incr k
    }
    foreach side {0 1} {
        set x [lindex $strips [expr {$side ? $last : 0}]]
        set g [lindex $gates [expr {$side ? $last - 1 : 0}]]
        set padend [expr {$side ? $g - [dict get $tail padwidth] : $g + [dict get $tail padwidth]}]
        set padheight [dict get $tail padheight]
        apply $rect m1 [expr {$x - $half}] [expr {$ty2 - 0.1}] [expr {$x + $half}] \
            [expr {$pad + $padheight}]
        apply $rect m1 $x [expr {$pad - $padheight}] $padend [expr {$pad + $padheight}]
    }
    foreach x [lrange $gates 1 end-1] {
        apply $rect m1 [expr {$x - $stub / 2.0}] $pad [expr {$x + $stub / 2.0}] \
            [expr {$vbnline + $stub / 2.0 + 0.03}]
        apply $via via1 $x $vbnline
    }

    # Loads: ABBA fingers like the pair, with separate dummies
    set load [dict get $info load]
    lassign [dict get $load diff] - ly1 - ly2
    set strips [dict get $load strips]
    set gates [dict get $load gates]
    set pad [dict get $load bottom]
    set half [dict get $load half]
    set loanbus [expr {$ly1 + 2.5}]
    set loapbus [expr {$ly1 + 4.5}]
    set lgline [expr {$pad - 0.3}]
    foreach bus [list $loanbus $loapbus] {
        apply $rect m2 [expr {[lindex $strips 0] - 0.3}] [expr {$bus - $track / 2.0}] \
            [expr {[lindex $strips end] + 0.3}] [expr {$bus + $track / 2.0}]
    }
    apply $rect m2 [expr {[lindex $gates 0] - 0.3}] [expr {$lgline - $line / 2.0}] \
        [expr {[lindex $gates end] + 0.3}] [expr {$lgline + $line / 2.0}]
    set k 0
    foreach x $strips {
        if {$k % 2} {
            apply $rect m1 [expr {$x - $half}] [expr {$ly2 - 0.1}] \
                [expr {$x + $half}] [expr {[lindex $loadring 1] - 0.1}]
        } elseif {($k / 2) % 2 == 0} {
            apply $via via1 $x $loanbus
        } else {
            apply $via via1 $x $loapbus
        }
        incr k
    }
    foreach x $gates {
        apply $rect m1 [expr {$x - $stub / 2.0}] [expr {$lgline - $stub / 2.0 - 0.03}] \
            [expr {$x + $stub / 2.0}] $pad
        apply $via via1 $x $lgline
    }
    foreach key {load_dummy_left load_dummy_right} {
        set dummy [dict get $info $key]
        set pad [dict get $dummy bottom]
        set padheight [dict get $dummy padheight]
        set ds [dict get $dummy strips]
        foreach x $ds {
            apply $rect m1 [expr {$x - $half}] [expr {$ly2 - 0.1}] \
                [expr {$x + $half}] [expr {[lindex $loadring 1] - 0.1}]
        }
        foreach x [list [lindex $ds 0] [lindex $ds end]] {
            apply $rect m1 [expr {$x - $half}] [expr {$pad - $padheight}] \
                [expr {$x + $half}] [expr {$ly1 + 0.1}]
        }
        apply $rect m1 [expr {[lindex $ds 0] - $half}] [expr {$pad - $padheight}] \
            [expr {[lindex $ds end] + $half}] [expr {$pad + $padheight}]
    }

    # OTA outputs down to the loads and the bottom edge, the tail between pair and tail device
    set pitch [dict get $pair pitch]
    set oanlane [expr {$xc - 1.5 * $pitch}]
    set oaplane [expr {$xc + 1.5 * $pitch}]
    foreach {x bus loadbus} [list $oanlane $oanbus $loanbus $oaplane $oapbus $loapbus] {
        apply $rect m3 [expr {$x - $lane / 2.0}] $y0 [expr {$x + $lane / 2.0}] [expr {$bus + 0.25}]
        apply $via via2 $x $bus
        apply $via via2 $x $loadbus
    }
    apply $rect m3 [expr {$xc - $lane / 2.0}] [expr {$tailbus - 0.25}] \
        [expr {$xc + $lane / 2.0}] [expr {$tailline + 0.25}]
    apply $stack $via m1 m3 $xc $tailline
    apply $via via2 $xc $tailbus
    apply $rect m3 [expr {$xc - $lane / 2.0}] $y0 [expr {$xc + $lane / 2.0}] [expr {$lgline + 0.25}]
    apply $via via2 $xc $lgline

    # Supplies: VDD down from the load ring and out to both edges, VSS out from the tail ring
    set vddy [expr {([lindex $loadring 0] + [lindex $loadring 1]) / 2.0}]
    set vssy [expr {[lindex $tailring 0] + $ring / 2.0}]
    set loadbottom [expr {[lindex $loadring 0] + $ring / 2.0}]
    set tapy [expr {($tapbottom + $taptop) / 2.0}]
    foreach x [list [expr {$xc - 12.0}] [expr {$xc + 12.0}]] {
        apply $rect m3 [expr {$x - $lane}] $y0 [expr {$x + $lane}] [expr {$loadbottom + 0.25}]
        apply $stack $via m1 m3 $x $loadbottom
    }
    set trunks [list [expr {$x0 + 2.2}] [expr {$xright - 2.2}]]
    foreach side {0 1} {
        set edgex [expr {$side ? $xright : $x0}]
        set ringx [expr {$side ? $loadright - $ring / 2.0 : $loadleft + $ring / 2.0}]
        apply $via via1 $ringx $vddy
        apply $rect m2 $edgex [expr {$vddy - 0.4}] $ringx [expr {$vddy + 0.4}]
        set ringx [expr {$side ? $tailright - $ring / 2.0 : $tailleft + $ring / 2.0}]
        apply $via via1 $ringx $vssy
        apply $rect m2 $edgex [expr {$vssy - 0.4}] $ringx [expr {$vssy + 0.4}]

        # Carry VDD up each side to the well of the switches
        set x [lindex $trunks $side]
        apply $via via2 $x $vddy
        apply $rect m3 [expr {$x - $lane}] [expr {$vddy - 0.25}] [expr {$x + $lane}] [expr {$tapy + 0.25}]
        apply $stack $via m1 m3 $x $tapy
    }

    # Well of the p-channel switches with its tap row
    apply $tapstrip $rect n [expr {[lindex $trunks 0] - 0.5}] $tapbottom \
        [expr {[lindex $trunks 1] + 0.5}] $taptop
    apply $rect nwell [expr {[lindex $trunks 0] - 0.9}] $wellbottom \
        [expr {[lindex $trunks 1] + 0.9}] $welltop

    # Tracks inside each switch row, counted down from the top of its diffusion
    set trackof {VCM 1 VBP 2 OUTP 3 OUTN 3 CSB 3 CSAP 4 CSAN 4 CMFB 4 XP 5 XN 5 SP 6 SN 6}
    set trackdepth {1 0.6 2 1.6 3 2.6 4 3.6 5 6.0 6 7.5}
    set difftop [dict create n $ndifftop p $pdifftop]
    set gateline [dict create \
        P2 [expr {$ntoppad + 0.3}] P1 [expr {$npad - 0.3}] \
        P2B [expr {$ptoppad + 0.3}] P1B [expr {$ppad - 0.3}]]

    # Gate lines and the two full-width tracks of the n-channel row
    foreach net {P1 P2 P1B P2B} {
        set y [dict get $gateline $net]
        apply $rect m2 $x0 [expr {$y - $line / 2.0}] $xright [expr {$y + $line / 2.0}]
    }
    foreach net {VCM VBP} {
        set y [expr {$ndifftop - [dict get $trackdepth [dict get $trackof $net]]}]
        apply $rect m2 $x0 [expr {$y - $track / 2.0}] $xright [expr {$y + $track / 2.0}]
    }

    # Wire each group: strips to tracks, tracks to lanes, gates to gate lines
    set lanes [dict create]
    dict for {group spec} $groups {
        foreach row {n p} {
            set device [dict get $info ${group}_$row]
            set nets [dict get $spec strips]
            foreach net [lsort -unique $nets] {
                set y [expr {[dict get $difftop $row] - [dict get $trackdepth [dict get $trackof $net]]}]
                set xs {}
                foreach x [dict get $device strips] n $nets {
                    if {$n eq $net} {
                        apply $via via1 $x $y
                        lappend xs $x
                    }
                }
                set x [dict get $spec lanes $net]
                apply $via via2 $x $y
                dict lappend lanes $x $y
                lappend xs $x
                if {$row eq "p" || $net ni {VCM VBP}} {
                    apply $rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $track / 2.0}] \
                        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $track / 2.0}]
                }
            }
            foreach x [dict get $device gates] net [dict get $spec $row] {
                set y [dict get $gateline $net]
                if {$net in {P2 P2B}} {
                    lassign [list top bottom 1] used unused out
                } else {
                    lassign [list bottom top -1] used unused out
                }
                apply $rect m1 [expr {$x - $stub / 2.0}] [dict get $device $used] \
                    [expr {$x + $stub / 2.0}] [expr {$y + $out * ($stub / 2.0 + 0.03)}]
                apply $via via1 $x $y

                # Grow the unused pad away from the strips to the minimum metal area
                set padwidth [dict get $device padwidth]
                set padheight [dict get $device padheight]
                set pad [dict get $device $unused]
                apply $rect m1 [expr {$x - $padwidth}] [expr {$pad + $out * $padheight}] \
                    [expr {$x + $padwidth}] [expr {$pad - $out * ($padheight + 0.1)}]
            }
        }
    }
    puts "integrator1_ota: switch rows wired"

    # Top plates: the sensing pair on CMFB, the refresh pair on CSB
    foreach {key y} [list refresh_plate_p $csbline refresh_plate_n $csbline \
            sense_p $cmfbline sense_n $cmfbline] {
        lassign [dict get $info $key cap] a b c d
        set x [expr {($a + $c) / 2.0}]
        dict set info $key middle $x
        apply $rect m4 [expr {$x - 0.5}] [expr {$d - 2.0}] [expr {$x + 0.5}] [expr {$y + $lane}]
    }
    apply $rect m4 [expr {[dict get $info refresh_plate_p middle] - 0.5}] $csbline \
        [expr {[dict get $info refresh_plate_n middle] + 0.5}] [expr {$csbline + $lane}]
    apply $rect m4 $x0 $cmfbline $xright [expr {$cmfbline + $lane}]

    # Lanes up into the bottom plates, to the lines over the plates and to the top edge
    foreach {x key} [list $outplane sense_p $outnlane sense_n \
            $csaplane refresh_plate_p $csanlane refresh_plate_n] {
        dict lappend lanes $x [expr {[lindex [dict get $info $key bounds] 1] + 1.0}]
    }
    foreach {net y} [list CSB [expr {$csbline + $lane / 2.0}] CMFB [expr {$cmfbline + $lane / 2.0}]] {
        set x [dict get $groups refresh lanes $net]
        dict lappend lanes $x $y
        apply $via via3 $x $y
    }
    set topnets [list XP [dict get $groups top_p lanes XP] SP $splane \
        SN $snlane XN [dict get $groups top_n lanes XN]]
    foreach {net x} $topnets {
        dict lappend lanes $x [expr {$top - 0.25}]
        apply $rect m3 [expr {$x - 0.5}] $toppads [expr {$x + 0.5}] $top
    }
    foreach {x y} [list $splane $spline $snlane $snline] {
        dict lappend lanes $x $y
        apply $via via2 $x $y
    }
    dict for {x ys} $lanes {
        apply $rect m3 [expr {$x - $lane / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [expr {$x + $lane / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }
    puts "integrator1_ota: plates wired"

    # Terminals: summing and top-plate nodes at the top, outputs and supply at the bottom
    set terminals [dict create]
    foreach {net x} $topnets {
        dict lappend terminals $net [list m3 [expr {$x - 0.5}] $toppads [expr {$x + 0.5}] $top]
    }
    foreach {net x} [list OAN $oanlane LG $xc OAP $oaplane] {
        set terminal [list m3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$y0 + 1.2}]]
        apply $rect {*}$terminal
        dict lappend terminals $net $terminal
    }
    foreach x [list [expr {$xc - 12.0}] [expr {$xc + 12.0}]] {
        dict lappend terminals VDD [list m3 [expr {$x - $lane}] $y0 [expr {$x + $lane}] [expr {$y0 + 1.2}]]
    }

    # Plate outputs on the sides
    lassign [dict get $info sense_p bounds] a b c d
    set y [expr {($b + $d) / 2.0}]
    set terminal [list m3 $x0 [expr {$y - 0.75}] $a [expr {$y + 0.75}]]
    apply $rect {*}$terminal
    dict lappend terminals OUTP $terminal
    lassign [dict get $info sense_n bounds] a b c d
    set terminal [list m3 $c [expr {$y - 0.75}] $xright [expr {$y + 0.75}]]
    apply $rect {*}$terminal
    dict lappend terminals OUTN $terminal

    # Every other port at both sides, widened at the edge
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
    foreach {net layer y height} $sideports {
        foreach {a c} [list $x0 [expr {$x0 + 1.2}] [expr {$xright - 1.2}] $xright] {
            set terminal [list $layer $a [expr {$y - $height / 2.0}] $c [expr {$y + $height / 2.0}]]
            apply $rect {*}$terminal
            dict lappend terminals $net $terminal
        }
    }

    # Return the terminals on the grid as drawn
    set result [dict create]
    dict for {net list} $terminals {
        dict set result $net [lmap terminal $list {
            concat [lindex $terminal 0] [lmap v [lrange $terminal 1 end] {
                expr {round($v * 200) / 200.0}}]
        }]
    }
    dict set result bbox [lmap v [list $x0 $y0 $xright $top] {expr {round($v * 200) / 200.0}}]
    select clear
    units {*}$savedunits
    puts "integrator1_ota: done, [format {%.2f x %.2f} $width [expr {$top - $y0}]] um"
    return $result
}

proc integrator1_array {x0 y0 {anchor corner}} {
    # Connection table, top row first, one letter a unit plate
    #
    # The right half mirrors the left with P and N exchanged, so the two
    # sides get the same wiring. Each half holds 19 P and 19 N with equal x
    # and y moments, and the flipped rows hold 19 of each group in all, so
    # every group has its centroid at the centre and a linear gradient in x or
    # y moves P and N alike. The xy moments of P and N differ by 5 unit
    # squares. P and N alternate along most rows and columns. F and G sit
    # beside the centre line, where their pairs are closest and their trunks
    # shortest, one of each in a flipped row. A ring of dummies (D) surrounds
    # the array.
    set grid {
        DDDDDDDDDD
        DNPNPNPNPD
        DPNPNPNPND
        DNPNFGPNPD
        DPPPNPNNND
        DNPNPNPNPD
        DPNPNPNPND
        DNNNPNPPPD
        DPNPGFNPND
        DNPNPNPNPD
        DPNPNPNPND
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
    set contact_cover 20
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
        w $unit_size l $unit_size ccov $contact_cover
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

    # Move the origin so that x0 is the centre line, when asked
    if {$anchor eq "centre"} {
        set total [expr {2 * $side_width + $ncols * $width \
            + ($ncols - 2) * $s(column_gap) + $centre_width}]
        set ox [expr {$ox - $total / 2}]
    }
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

# Start the top cell
# Make deletes a previous run's cells first, so that load starts empty.
load integrator1 -silent
select top cell
edit
units microns

# Round to the 5 nm grid
proc on_grid {value} {
    expr {round($value * 200) / 200.0}
}

# Paint one rectangle given by its corners in any order
proc paint_rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a via stack between two metals, centred on a point
proc paint_stack {from to x y} {
    set ladder {
        m2 {via1 0.26 0.38}
        m3 {via2 0.28 0.50}
        m4 {via3 0.32 0.50}
    }
    set metals {m1 m2 m3 m4}
    for {set i [expr {[lsearch $metals $from] + 1}]} {$i <= [lsearch $metals $to]} {incr i} {
        set upper [lindex $metals $i]
        lassign [dict get $ladder $upper] cut size pad
        set lower [lindex $metals [expr {$i - 1}]]
        set h [expr {$pad / 2.0}]
        paint_rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        paint_rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        set h [expr {$size / 2.0}]
        paint_rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Centre of a terminal rectangle
proc middle {terminal} {
    lassign $terminal layer x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Place the OTA, then the plate array centred above it
# The gap holds two rows of jogs and keeps the plates of the two blocks well
# apart.
set gap 6.0
set ota [integrator1_ota 0 0]
lassign [dict get $ota bbox] ota_x0 ota_y0 ota_x1 ota_y1
set centre [on_grid [expr {($ota_x0 + $ota_x1) / 2.0}]]
set array [integrator1_array $centre [expr {$ota_y1 + $gap}] centre]
lassign [dict get $array bbox] array_x0 array_y0 array_x1 array_y1
units microns

# Join the summing nodes and top plates across the gap
# Each net leaves the OTA upwards on metal3, jogs sideways, and climbs to the
# array's nearer exit on its side of the centre line. Of the two nets on one
# side, the one that starts nearer the centre jogs lower, so no wire crosses
# another. The wires are 0.5 um wide and a few um long.
set width 0.5
set jogs [list [expr {$ota_y1 + 1.6}] [expr {$ota_y1 + 3.2}]]
foreach side {{SP XP} {SN XN}} {
    set routes {}
    foreach net $side {
        lassign [middle [lindex [dict get $ota $net] 0]] from
        set exits [lmap t [dict get $array $net] {
            if {([lindex $t 1] < $centre) != ($from < $centre)} continue
            set t
        }]
        if {[llength $exits] != 1} {
            error "integrator1: the array gives $net [llength $exits] exits on the OTA's side"
        }
        set exit [lindex $exits 0]
        lassign [middle $exit] to
        lappend routes [list $net $from $to [lindex $exit 2]]
    }
    set routes [lsort -real -index 0 [lmap r $routes {
        list [expr {abs([lindex $r 1] - $centre)}] {*}$r}]]
    foreach route $routes jog $jogs {
        lassign $route distance net from to exit_bottom
        set h [expr {$width / 2.0}]
        set via_y [expr {$exit_bottom - 0.6}]
        paint_rect m3 [expr {$from - $h}] [expr {$ota_y1 - 0.2}] [expr {$from + $h}] [expr {$jog + $h}]
        paint_rect m3 [expr {$from - $h}] [expr {$jog - $h}] [expr {$to + $h}] [expr {$jog + $h}]
        paint_rect m3 [expr {$to - $h}] [expr {$jog - $h}] [expr {$to + $h}] $via_y
        paint_rect m4 [expr {$to - 0.25}] [expr {$via_y - 0.25}] [expr {$to + 0.25}] [expr {$exit_bottom + 0.5}]
        paint_stack m3 m4 $to $via_y
    }
}

# Bring the integrating plates' bottom nets round the sides
# OUTP enters the OTA on its left and OUTN on its right. Each climbs on metal4
# from the array's exit on that side and turns in at the OTA's terminal.
foreach {net pick} {OUTP 0 OUTN end} {
    set terminal [lindex [dict get $ota $net] 0]
    lassign [middle $terminal] tx ty
    set exit [lindex [lsort -real -index 1 [dict get $array $net]] $pick]
    lassign [middle $exit] ex
    set bottom [lindex $exit 2]
    paint_rect m4 [expr {$ex - 0.3}] [expr {$ty - 0.3}] [expr {$ex + 0.3}] [expr {$bottom + 0.5}]
    paint_rect m4 $ex [expr {$ty - 0.3}] $tx [expr {$ty + 0.3}]
    paint_stack m3 m4 $tx $ty
}

# Tie the dummy plates to the OTA's ground on both sides
# These run on metal2, under the metal4 of OUTP and OUTN.
set ground [lsort -real -index 1 [lmap t [dict get $ota VSS] {
    if {[lindex $t 0] ne "m2"} continue
    set t
}]]
foreach exit [dict get $array VSS] {
    lassign [middle $exit] ex
    set bottom [lindex $exit 2]
    set terminal [expr {$ex < $centre ? [lindex $ground 0] : [lindex $ground end]}]
    lassign [middle $terminal] tx ty
    paint_rect m4 [expr {$ex - 0.5}] [expr {$bottom - 1.0}] [expr {$ex + 0.5}] [expr {$bottom + 0.5}]
    paint_stack m2 m4 $ex [expr {$bottom - 0.5}]
    paint_rect m2 [expr {$ex - 0.4}] [expr {$ty - 0.4}] [expr {$ex + 0.4}] [expr {$bottom - 0.2}]
    paint_rect m2 $ex [expr {$ty - 0.4}] $tx [expr {$ty + 0.4}]
}

# Label the ports in the schematic's order, then the summing nodes
set ports {VDD VSS XP XN DP DN OUTP OUTN VCM VBN VBP P1 P1B P2 P2B OAP OAN CMFB LG}
set index 0
foreach net [concat $ports {SP SN}] {
    incr index
    set block [expr {$net in {DP DN} ? $array : $ota}]
    lassign [lindex [dict get $block $net] 0] layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    if {$net in $ports} {
        port make $index
    }
}

# Check the rules, then write the cell and its GDS
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "integrator1: [dict size [dict remove $ota bbox]] OTA nets, [format {%.2f x %.2f} \
    [expr {$array_x1 - $array_x0}] [expr {$array_y1 - $ota_y0}]] um, Magic DRC errors: $errors"
cellname delete (UNNAMED)
writeall force
gds write integrator1.gds
quit -noprompt
