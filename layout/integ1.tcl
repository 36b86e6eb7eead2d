# integ1_core drawn from the kit's device generators, run by `make layout`

# device sizes as in xschem/amp.sch, cmfb.sch, tgate.sch, tgate_wide.sch and tgate_small.sch:
# total W (um), L (um), fingers
set size {
    tail_p   {3.6  1    1}
    input_p  {14.4 3    1}
    input_n  {1.08 10.8 1}
    switch_n {4    0.13 1}
    switch_p {8    0.13 1}
    wide_n   {8    0.13 1}
    wide_p   {16   0.13 1}
    cmfb_n   {0.3  0.13 1}
    cmfb_p   {0.6  0.13 1}
    small_n  {0.5  0.13 1}
    small_p  {1    0.13 1}
}
# The reasons for these sizes are given beside each device in its schematic; a change there
# is copied here, and the generators follow.

# capacitor sides (um) and unit counts a side
set unit_side 25.8
set sense_side 8.1
set flying_side 5.7
set cx_side 14.1
set cs_units 2
set ci_units 10
set cc_units 2

set ports {inp inn outp outn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd vss
    xp xn gp gn cm}

# spine trunks, left to right, and channel tracks, bottom to top
# The outputs, summing nodes, cm and bias come last, so that their tracks across the spine are
# the shortest. Their trunks, and those of sp, sn, tp, tn, ap, an, gp and gn, lie between two
# vss trunks, and the outputs and summing nodes keep a free place (-) on either side. The track
# order of the two sides mirrors about r, which is held at vcm in p2. A vss in the track order
# that falls between two of a channel's nets is drawn there as a shield.
set spine {p1 p1b p1d p1db p2 p2b p2d p2db d db vdd inp inn vrefp vrefn dacp dacn vcm r
    vss sp vss sn vss ap vss an vss tp vss tn vss cxpp cxpn cxnp cxnn vss gp vss gn
    vss oap iap ian oan vss bias vss cm vss - xp - vss - xn - vss - outp - vss - outn - vss}
set tracks {p1 p1b p1d p1db d vdd inp vrefp dacp outp ap sp xp tp vss cxpp cxpn vss gp oap iap
    vss bias vss r vss cm vss ian oan gn vss cxnn cxnp vss tn xn sn an outn dacn vrefn inn vcm db
    p2db p2d p2b p2}

set spine_pitch 1.0
set pitch 1.0
set amp_pitch 1.5
set array_pitch 1.5
set edge 0.6
set cap_edge 1.8
set gap 0.8

# ---------------------------------------------------------------- drawing

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# vias from one metal level to another at a point, with upright pads on the levels between
proc stack {x y from to} {
    if {$from > $to} {lassign [list $from $to] to from}
    if {$from == 1} {
        rect metal1 [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level == 5 ? 0.31 : 0.1}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level > $from} {
            rect metal$level [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
        }
    }
}

# ---------------------------------------------------------------- devices

array set made {}

proc narrow {key} {
    global size
    lassign [dict get $size $key] w l fingers
    return [expr {$w / double($fingers) <= 1.0}]
}

# The fingers' gate contacts are joined, since apart they are closer than metal1 allows.
# Source and drain vias stop short of the gate strip for the metal2 space. A narrow finger
# gets its gate contact further out, so that its contacts can take area patches.
proc mos {type key} {
    global size made
    lassign [dict get $size $key] w l fingers
    set name ${type}_$key
    if {![info exists made($name)]} {
        set finger [expr {$w / double($fingers)}]
        set extra [expr {[narrow $key] ? {gate_to_polycont 0.6} : {viasrc 80 viadrn 80}}]
        set made($name) [magic::gencell_makecell sg13g2::sg13_lv_$type \
            w $finger l $l nf $fingers guard 1 conn_gates 1 {*}$extra]
    }
    return $made($name)
}

proc cap {side} {
    global made
    set name cap_$side
    if {![info exists made($name)]} {
        set made($name) [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    }
    return $made($name)
}

proc place {cell x y} {
    load integ1_core
    getcell $cell child 0 0 parent [snap $x] [snap $y]
}

proc label_at {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    set found [lrange [box values] 0 1]
    return $found
}

# contact and gate places of a transistor: {contact_xs contact_y gate_xs gate_y box}
# Contacts alternate drain and source from the left, a finger pitch apart.
proc terminals {type key} {
    global size
    lassign [dict get $size $key] w l fingers
    set cell [mos $type $key]
    set step [expr {$l + 0.38}]
    set contacts {}
    set gates {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend contacts [expr {($i - $fingers / 2.0) * $step}]
        if {$i < $fingers} {lappend gates [expr {($i + 0.5 - $fingers / 2.0) * $step}]}
    }
    set gate_y [expr {abs([lindex [label_at $cell G] 1])}]
    set contact_y [lindex [label_at $cell [expr {$fingers > 1 ? "D0" : "D"}]] 1]
    load $cell
    select top cell
    set bbox [box values]
    load integ1_core
    return [list $contacts $contact_y $gates $gate_y $bbox]
}

# ---------------------------------------------------------------- routing book

# A stub runs from (x, y) on a cell's own metal to its net's track in a channel.
# {net x y channel layer start width}: layer of the run, metal level it starts from, width
set stubs {}
array set channel_nets {}
array set channel_base {}

# a channel's nets in track order, nets missing from it first, with vss shields between
proc order {nets} {
    global tracks
    set nets [lsort -unique $nets]
    set list {}
    foreach net $nets {
        if {$net ni $tracks} {lappend list $net}
    }
    foreach net $tracks {
        if {$net in $nets && $net ne "vss"} {
            lappend list $net
        } elseif {$net eq "vss" && ([llength $list] || "vss" in $nets) && [lindex $list end] ne "vss"} {
            lappend list vss
        }
    }
    if {[lindex $list end] eq "vss" && ("vss" ni $nets || [llength [lsearch -all $list vss]] > 1)} {
        set list [lrange $list 0 end-1]
    }
    return $list
}

proc stub {net x y channel layer start {width 0.2}} {
    global stubs
    lappend stubs [list $net $x $y $channel $layer $start $width]
}

proc track_y {channel net {index -1}} {
    global channel_nets channel_base
    lassign $channel_base($channel) base margin pitch
    if {$index < 0} {set index [lsearch $channel_nets($channel) $net]}
    return [expr {$base + $margin + $index * $pitch}]
}

proc channel_height {nets margin pitch} {
    return [expr {2 * $margin + max(0, [llength $nets] - 1) * $pitch}]
}

# ---------------------------------------------------------------- transistor rows

# A column is {pmos_key {d g s} nmos_key {d g s}}, either half may be empty. The nmos half
# sits to the right of the pmos contacts, so that the contact stubs of the two halves, which
# meet in the middle channel on metal3, never share an x.
proc transistor_row {name x0 y0 pitch columns} {
    global edge gap channel_nets channel_base

    set gate_n {vss}
    set gate_p {vdd}
    set middle {}
    set p_height 0
    set n_height 0
    set plan {}
    foreach column $columns {
        lassign $column pkey pnets nkey nnets
        set halves {}
        foreach type {pmos nmos} key [list $pkey $nkey] nets [list $pnets $nnets] {
            if {$key eq ""} {lappend halves {}; continue}
            set cell [mos $type $key]
            set term [terminals $type $key]
            lassign [lindex $term 4] bx1 by1 bx2 by2
            lassign $nets dnet gnet snet
            lappend middle $dnet $snet
            if {$type eq "pmos"} {
                set p_height [expr {max($p_height, $by2 - $by1)}]
                lappend gate_p $gnet
            } else {
                set n_height [expr {max($n_height, $by2 - $by1)}]
                lappend gate_n $gnet
            }
            lappend halves [list $cell $term $nets $key]
        }
        lappend plan $halves
    }

    set channel_nets(${name}_n) [order $gate_n]
    set channel_nets(${name}_mid) [order $middle]
    set channel_nets(${name}_p) [order $gate_p]
    set y $y0
    set channel_base(${name}_n) [list $y $edge $pitch]
    set y [expr {$y + [channel_height $channel_nets(${name}_n) $edge $pitch]}]
    set n_centre [expr {$y + $n_height / 2.0}]
    set y [expr {$y + $n_height}]
    set channel_base(${name}_mid) [list $y $edge $pitch]
    set y [expr {$y + [channel_height $channel_nets(${name}_mid) $edge $pitch]}]
    set p_centre [expr {$y + $p_height / 2.0}]
    set y [expr {$y + $p_height}]
    set channel_base(${name}_p) [list $y $edge $pitch]
    set y [expr {$y + [channel_height $channel_nets(${name}_p) $edge $pitch]}]

    set x $x0
    foreach halves $plan {
        # centres relative to the column's left edge
        lassign $halves phalf nhalf
        set centres {}
        set after 0
        if {$phalf ne ""} {
            lassign [lindex $phalf 1] contacts contact_y gates gate_y bbox
            set pc [expr {-[lindex $bbox 0]}]
            lappend centres $pc
            set after [expr {$pc + [lindex $contacts end]}]
        } else {
            lappend centres {}
        }
        if {$nhalf ne ""} {
            lassign [lindex $nhalf 1] contacts contact_y gates gate_y bbox
            if {$phalf ne ""} {
                lappend centres [expr {$after + 0.6 - [lindex $contacts 0]}]
            } else {
                lappend centres [expr {-[lindex $bbox 0]}]
            }
        } else {
            lappend centres {}
        }
        set right 0
        foreach half $halves type {pmos nmos} centre $centres {
            if {$half eq ""} continue
            lassign $half cell term nets key
            lassign $term contacts contact_y gates gate_y bbox
            lassign $nets dnet gnet snet
            lassign $bbox bx1 by1 bx2 by2
            set xc [expr {$x + $centre}]
            set right [expr {max($right, $centre + $bx2)}]
            if {$type eq "pmos"} {
                set yc $p_centre
                set side 1
                set gate_channel ${name}_p
                set ring_net vdd
            } else {
                set yc $n_centre
                set side -1
                set gate_channel ${name}_n
                set ring_net vss
            }
            place $cell $xc $yc
            set i 0
            foreach cx $contacts {
                if {[narrow $key]} {
                    set px [expr {$xc + $cx}]
                    set py [expr {$yc + $contact_y}]
                    rect metal1 [expr {$px - 0.1}] [expr {$py - 0.375}] [expr {$px + 0.1}] [expr {$py + 0.375}]
                    rect metal2 [expr {$px - 0.1}] [expr {$py - 0.375}] [expr {$px + 0.1}] [expr {$py + 0.375}]
                }
                stub [expr {$i % 2 == 0 ? $dnet : $snet}] [expr {$xc + $cx}] [expr {$yc + $contact_y}] ${name}_mid 3 2
                incr i
            }
            # The gate via sits half a micron out on metal2, clear of the contact stubs. The
            # inner gate contact, unused, gets a metal2 tail for the area rule.
            set pad [expr {$yc + $side * $gate_y}]
            set via [expr {$pad + $side * 0.5}]
            set inner [expr {$yc - $side * $gate_y}]
            foreach gx $gates {
                rect metal2 [expr {$xc + $gx - 0.1}] $pad [expr {$xc + $gx + 0.1}] [expr {$via + $side * 0.15}]
                rect metal2 [expr {$xc + $gx - 0.1}] $inner [expr {$xc + $gx + 0.1}] [expr {$inner - $side * 0.45}]
                stub $gnet [expr {$xc + $gx}] $via $gate_channel 3 2
            }
            set ring_y [expr {$side > 0 ? $by2 - 0.46 : $by1 + 0.46}]
            stub $ring_net [expr {$xc + $bx1 + 0.46}] [expr {$yc + $ring_y}] $gate_channel 3 1
        }
        set x [expr {$x + $right + $gap}]
    }
    return [list $x $y]
}

# ---------------------------------------------------------------- capacitor rows

# rows: bottom to top, each a list of {x side top_net bottom_net}. Row k sends its top plate
# to the channel above it when k is even and below it when k is odd, and its bottom plate the
# other way, so every channel holds top plates only or bottom plates only.
proc capacitor_rows {name y0 rows} {
    global cap_edge array_pitch channel_nets channel_base

    set count [llength $rows]
    for {set c 0} {$c <= $count} {incr c} {set channel_nets(${name}_$c) {}}
    set k 0
    foreach row $rows {
        foreach unit $row {
            lassign $unit x side top bottom
            set up [expr {$k % 2 == 0 ? $k + 1 : $k}]
            set down [expr {$k % 2 == 0 ? $k : $k + 1}]
            lappend channel_nets(${name}_$up) $top
            lappend channel_nets(${name}_$down) $bottom
        }
        incr k
    }
    for {set c 0} {$c <= $count} {incr c} {
        set channel_nets(${name}_$c) [order $channel_nets(${name}_$c)]
    }

    set y $y0
    set k 0
    foreach row $rows {
        set channel_base(${name}_$k) [list $y $cap_edge $array_pitch]
        set y [expr {$y + [channel_height $channel_nets(${name}_$k) $cap_edge $array_pitch]}]
        set height 0
        foreach unit $row {set height [expr {max($height, [lindex $unit 1] + 1.2)}]}
        set yc [expr {$y + $height / 2.0}]
        foreach unit $row {
            lassign $unit x side top bottom
            place [cap $side] $x $yc
            set offset [expr {min(6.0, $side / 4.0)}]
            set top_up [expr {$k % 2 == 0}]
            set top_channel ${name}_[expr {$top_up ? $k + 1 : $k}]
            set bottom_channel ${name}_[expr {$top_up ? $k : $k + 1}]
            set plate [expr {$side / 2.0 - 1.0}]
            # entering a channel from below keeps left of centre, from above right of it
            if {$top_up} {
                stub $top [expr {$x - $offset}] [expr {$yc + $plate}] $top_channel 6 6 1.64
                stub $bottom [expr {$x + $offset}] [expr {$yc - $plate}] $bottom_channel 5 5 0.6
            } else {
                stub $top [expr {$x + $offset}] [expr {$yc - $plate}] $top_channel 6 6 1.64
                stub $bottom [expr {$x - $offset}] [expr {$yc + $plate}] $bottom_channel 5 5 0.6
            }
        }
        set y [expr {$y + $height}]
        incr k
    }
    set channel_base(${name}_$count) [list $y $cap_edge $array_pitch]
    set y [expr {$y + [channel_height $channel_nets(${name}_$count) $cap_edge $array_pitch]}]
    return $y
}

# ---------------------------------------------------------------- wiring

proc wire_all {} {
    global stubs spine spine_pitch ports channel_nets

    # trunk x of every spine entry
    set x 0
    array set trunks {}
    foreach net $spine {
        if {$net ne "-"} {lappend trunks($net) $x}
        set x [expr {$x + $spine_pitch}]
    }

    # stubs
    array set reach {}
    foreach s $stubs {
        lassign $s net x y channel layer start width
        set ty [track_y $channel $net]
        set dir [expr {$ty > $y ? 1 : -1}]
        set end [expr {$layer == 6 ? 0.82 : ($layer == 5 && $width > 0.2 ? 0.3 : 0.15)}]
        if {$start != $layer} {
            stack $x $y $start $layer
            set y [expr {$y - $dir * 0.15}]
        }
        rect metal$layer [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] [expr {$ty + $dir * $end}]
        stack $x $ty $layer 4
        lappend reach($channel,$net) $x
    }

    # tracks, from the net's leftmost trunk to its last stub
    array set span {}
    array set used {}
    foreach key [array names reach] {
        set net [lindex [split $key ,] 1]
        incr used($net)
        if {$used($net) > 1 && ![info exists trunks($net)]} {error "net $net needs a trunk"}
    }
    foreach key [array names reach] {
        lassign [split $key ,] channel net
        set ty [track_y $channel $net]
        set xs [lsort -real $reach($key)]
        if {[info exists trunks($net)]} {
            set left [lindex [lsort -real $trunks($net)] 0]
        } else {
            set left [lindex $xs 0]
            set trunks($net) {}
        }
        set right [lindex $xs end]
        rect metal4 [expr {$left - 0.15}] [expr {$ty - 0.1}] [expr {$right + 0.15}] [expr {$ty + 0.1}]
        foreach tx $trunks($net) {
            stack $tx $ty 3 4
            lappend span($tx) $ty
        }
    }

    # shields, from the first vss trunk to the channel's last stub
    array set last {}
    foreach key [array names reach] {
        set channel [lindex [split $key ,] 0]
        foreach x $reach($key) {
            if {![info exists last($channel)] || $x > $last($channel)} {set last($channel) $x}
        }
    }
    set left [lindex [lsort -real $trunks(vss)] 0]
    foreach channel [array names last] {
        foreach index [lsearch -all $channel_nets($channel) vss] {
            set ty [track_y $channel vss $index]
            rect metal4 [expr {$left - 0.15}] [expr {$ty - 0.1}] [expr {$last($channel) + 0.15}] [expr {$ty + 0.1}]
            foreach tx $trunks(vss) {
                stack $tx $ty 3 4
                lappend span($tx) $ty
            }
        }
    }

    # trunks, labelled below their lowest track if a port
    foreach net [array names trunks] {
        set labelled [expr {$net ni $ports}]
        foreach tx $trunks($net) {
            if {![info exists span($tx)]} continue
            set ys [lsort -real $span($tx)]
            set low [expr {[lindex $ys 0] - 1.2}]
            set high [expr {[lindex $ys end] + 0.15}]
            rect metal3 [expr {$tx - 0.1}] $low [expr {$tx + 0.1}] $high
            if {!$labelled} {
                box values [snap [expr {$tx - 0.1}]] [snap $low] [snap [expr {$tx + 0.1}]] [snap [expr {$low + 0.4}]]
                label $net FreeSans 0.2 0 0 0 center metal3
                port make
                set labelled 1
            }
        }
        if {!$labelled} {error "port $net has no track"}
    }
}

# ---------------------------------------------------------------- floorplan

proc tgate {a b en enb {key switch}} {
    return [list ${key}_p [list $b $enb $a] ${key}_n [list $a $en $b]]
}

load integ1_core
set x0 [expr {[llength $spine] * $spine_pitch + 2.0}]
set y 0

# CMFB and Cx capacitors, mirrored about the row's middle
set row {}
set x $x0
foreach {side top bottom} [list $cx_side cxpp vcm $cx_side cxpn vcm $flying_side iap oap \
        $sense_side cm outp $sense_side cm outn $flying_side ian oan $cx_side cxnn vcm $cx_side cxnp vcm] {
    lappend row [list [expr {$x + $side / 2.0 + 0.6}] $side $top $bottom]
    set x [expr {$x + $side + 3.0}]
}
set y [capacitor_rows cmfb_caps $y [list $row]]

# amplifier units and CMFB switches in one row, dummies around the units
set dummy {input_p {vdd vdd vdd} input_n {vss vss vss}}
set columns [list $dummy]
foreach unit {1 2 3} {
    lappend columns [list input_p [list outn gn top$unit] input_n [list outn gn vss]]
    lappend columns [list tail_p [list top$unit cm vdd]]
    lappend columns [list input_p [list outp gp top$unit] input_n [list outp gp vss]]
}
lappend columns $dummy
foreach {a b phase} {oap vcm p1 iap bias p1 oap outp p2 iap cm p2
        ian cm p2 oan outn p2 ian bias p1 oan vcm p1} {
    lappend columns [tgate $a $b $phase ${phase}b cmfb]
}
lassign [transistor_row amp $x0 $y $amp_pitch $columns] right y

# Cs1 switches, the n side mirroring the p side
set columns {}
foreach {a b en enb} {sp inp p1d p1db tp r p1 p1b tp xp p2 p2b sp dacp p2d p2db
        sn dacn p2d p2db tn xn p2 p2b tn r p1 p1b sn inn p1d p1db} {
    lappend columns [tgate $a $b $en $enb wide]
}
lassign [transistor_row sampling $x0 $y $pitch $columns] right y

# DAC and common-mode switches, the DAC's wide since they carry Cs1's integrating charge
set columns {}
foreach {a b en enb} {dacp vrefp d db dacp vrefn db d ap outp p1d p1db ap vcm p2d p2db
        r vcm p2 p2b an vcm p2d p2db an outn p1d p1db dacn vrefp db d dacn vrefn d db} {
    lappend columns [tgate $a $b $en $enb [expr {[string match dac* $a] ? "wide" : "switch"}]]
}
lassign [transistor_row dac $x0 $y $pitch $columns] right y

# Cx switches, the n side mirroring the p side
set columns {}
foreach {a b en enb} {cxpp gp p2 p2b cxpp outp p1d p1db cxpn outn p1d p1db cxpn gp p2 p2b
        cxnn gn p2 p2b cxnn outn p1d p1db cxnp outp p1d p1db cxnp gn p2 p2b} {
    lappend columns [tgate $a $b $en $enb small]
}
lassign [transistor_row common $x0 $y $pitch $columns] right y

# capacitor array
# Pairs of places point-symmetric about the centre are filled from the centre out: Cs1 first,
# then CI1 and Cc with the two sides alternating, so that every group's centroid sits at the
# centre and a linear gradient leaves every ratio alone. The ring and any spare places are
# dummies with both plates on vss.
set units [expr {2 * ($cs_units + $ci_units + $cc_units)}]
set columns_core 6
set rows_core [expr {($units + $columns_core - 1) / $columns_core}]
set places {}
for {set r 0} {$r < $rows_core} {incr r} {
    for {set c 0} {$c < $columns_core} {incr c} {
        set dx [expr {$c - ($columns_core - 1) / 2.0}]
        set dy [expr {$r - ($rows_core - 1) / 2.0}]
        lappend places [list [expr {$dx * $dx + $dy * $dy}] $r $c]
    }
}
set sequence {}
foreach {p n count} [list csp csn $cs_units cip cin $ci_units ccp ccn $cc_units] {
    for {set i 0} {$i + 1 < $count} {incr i 2} {lappend sequence [list $p $p] [list $n $n]}
    if {$count % 2} {lappend sequence [list $p $n]}
}
array set group {}
set i 0
foreach place [lsort -real -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $places]]] {
    lassign $place distance r c
    if {[info exists group($r,$c)]} continue
    set pair [lindex $sequence $i]
    if {$pair eq ""} {set pair {dummy dummy}}
    set group($r,$c) [lindex $pair 0]
    set group([expr {$rows_core - 1 - $r}],[expr {$columns_core - 1 - $c}]) [lindex $pair 1]
    incr i
}
array set plates {csp {tp sp} csn {tn sn} cip {xp outp} cin {xn outn} ccp {r ap} ccn {r an}
    dummy {vss vss}}
set step [expr {$unit_side + 2.2}]
set rows {}
for {set r -1} {$r <= $rows_core} {incr r} {
    set row {}
    for {set c -1} {$c <= $columns_core} {incr c} {
        set kind dummy
        if {[info exists group($r,$c)]} {set kind $group($r,$c)}
        lappend row [concat [expr {$x0 + ($c + 1.5) * $step}] $unit_side $plates($kind)]
    }
    lappend rows $row
}
set y [capacitor_rows array [expr {$y + 2.0}] $rows]

wire_all
select top cell
puts "integ1_core: [box values]"
writeall force
gds write integ1_core
quit -noprompt
