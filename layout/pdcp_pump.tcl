# =============================================================================
# pdcp_pump.tcl            Magic layout of the pdcp charge pump
# =============================================================================

namespace eval pump {
    variable ports    {vdd vss vctrl upml upil dnmh dnih b0 b1 pb nb}
    variable lifted   {upml upil dnmh dnih}
    variable quiet    {vctrl}
    variable verbose  0
    variable margin   0.6
    variable pitch    0.7
    variable cache    [dict create]
    variable dev
    array set dev {}
    variable rows     {}
    variable ops      {}
    variable stubs    {}
    variable points   {}
    variable cursor   0
    variable row_now  {}
}

proc pump::reset {} {
    variable dev
    variable rows
    variable ops
    variable stubs
    variable points
    array unset dev
    array set dev {}
    set rows {}
    set ops {}
    set stubs {}
    set points {}
}

# ----------------------------------------------------------------------------- device geometry
# Finger stripes and gate pads of the kit's MOS cell without a guard ring, about
# its centre.

proc pump::pitch {name} {
    variable dev
    return [expr {[dict get $dev($name) l] + 0.29}]
}

proc pump::stripe_x {name i} {
    variable dev
    set d $dev($name)
    return [expr {[dict get $d x] + ($i - [dict get $d nf] / 2.0) * [pitch $name]}]
}

proc pump::gate_x {name k} {
    return [expr {[stripe_x $name $k] + [pitch $name] / 2.0}]
}

# Gate pad rows sit further out on the pfet than on the nfet.
proc pump::pad_bottom {name} {
    variable dev
    set d $dev($name)
    set gp [expr {[dict get $d kind] eq "p" ? 0.235 : 0.19}]
    return [expr {[dict get $d w] / 2.0 + $gp - 0.03}]
}

proc pump::pad_half {name} {
    variable dev
    set l [dict get $dev($name) l]
    return [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
}

# ----------------------------------------------------------------------------- rows and placement

# Row of one well type with its tap strip up, dn or none.  Its height follows
# the widest finger placed in it.
proc pump::row {name kind tap {start 0}} {
    variable rows
    variable cursor
    variable row_now
    lappend rows [list $name $kind 0 $tap]
    set cursor $start
    set row_now $name
}

proc pump::place {name kind w l nf {gap 1.2}} {
    variable dev
    variable cursor
    variable row_now
    set half [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
    set x [expr {$cursor + $gap + $half}]
    set dev($name) [dict create kind $kind w $w l $l nf $nf x $x row $row_now]
    set cursor [expr {$x + $half}]
}

proc pump::at {x} {
    variable cursor
    set cursor $x
}

# ----------------------------------------------------------------------------- netlist
# Sizes and nets come from the schematic's netlist, read by pdcp::read_netlist.
# A net is written either as its name or as DEVICE.TERM, a terminal (d, g, s or
# b) of a netlist device.  Every device of the pump must be drawn with all its
# fingers; pump::check stops the build otherwise.

namespace eval pump {
    variable drawn_fingers [dict create]
}

proc pump::param {name key} {
    if {![info exists pdcp::devices($name)]} { error "pump: no device $name in the netlist" }
    return [dict get [dict get $pdcp::devices($name) params] [string tolower $key]]
}

proc pump::kind_of {name} {
    if {![info exists pdcp::devices($name)]} { error "pump: no device $name in the netlist" }
    set model [dict get $pdcp::devices($name) model]
    if {[string match *pfet* $model]} { return p }
    if {[string match *nfet* $model]} { return n }
    error "pump: $name is no transistor ($model)"
}

# Net on terminal d, g, s or b of a netlist device
proc pump::pin {name term} {
    set index [lsearch {d g s b} $term]
    if {$index < 0} { error "pump: no terminal $term" }
    if {![info exists pdcp::devices($name)]} { error "pump: no device $name in the netlist" }
    return [lindex [dict get $pdcp::devices($name) pins] $index]
}

proc pump::resolve {net} {
    if {[regexp {^(\w+)\.([dgsb])$} $net -> name term]} { return [pin $name $term] }
    return $net
}

# Finger width, as the front end's cells name it, and length of a device
proc pump::finger_w {name} {
    set w [expr {[param $name w] / double([param $name nf])}]
    return [string trimright [string trimright [format %.3f $w] 0] .]
}

# Kind, finger width and length that every device of a list shares
proc pump::common {names} {
    set first [lindex $names 0]
    set result [list [kind_of $first] [finger_w $first] [param $first l]]
    foreach name $names {
        set mine [list [kind_of $name] [finger_w $name] [param $name l]]
        if {$mine ne $result} {
            error "pump: $name ([join $mine /]) cannot share a diffusion with $first ([join $result /])"
        }
    }
    return $result
}

proc pump::count {name fingers} {
    variable drawn_fingers
    dict incr drawn_fingers $name $fingers
}

# Devices drawn as they are, one after the other in one cell, all their fingers
proc pump::fet {cell names {gap 1.2}} {
    lassign [common $names] kind w l
    set nf 0
    foreach name $names {
        incr nf [param $name nf]
        count $name [param $name nf]
    }
    place $cell $kind $w $l $nf $gap
}

# A dummy the size of one finger of a netlist device
proc pump::dummy {cell name {gap 1.2}} {
    lassign [common [list $name]] kind w l
    place $cell $kind $w $l 1 $gap
}

# Every transistor of the netlist outside the front end is drawn once, whole
proc pump::check {} {
    variable drawn_fingers
    set front [concat {*}$pdcp::half_a {*}$pdcp::half_b]
    foreach name [lsort [array names pdcp::devices]] {
        if {$name in $front} continue
        if {![string match *fet* [dict get $pdcp::devices($name) model]]} continue
        set want [param $name nf]
        set have [expr {[dict exists $drawn_fingers $name] ? [dict get $drawn_fingers $name] : 0}]
        if {$have != $want} { error "pump: $name has $want fingers in the netlist and $have in the drawing" }
    }
}

# ----------------------------------------------------------------------------- matched rows
# A finger row of netlist devices that share their source: one kit cell whose
# stripes carry the source and the drains in turn, with a dummy finger at each
# end on the net of its outer stripe.
#
#   order      grouped: each device whole, in the order given, devices on one
#              drain net together.  Fingers of one drain net that add up to an
#              odd number go to an end of the row (the first such net to the
#              start, a second to the end), where the row ends on that drain and
#              its dummy takes the net.
#              Or a motif of device names, each a drain pair (NAME/1 is one
#              finger), repeated while fingers are left.
#   -once      the motif is taken once, as an explicit sequence
#   -share     {NAME fingers ...}: fingers of each device in this row, for a
#              device spread over rows (default all)
#   -sd dir    side of the stripes' channel; -gate dir, side of the gate pads
#   -tie dir   side of the dummies' gate ties (default the gate side)
#   -bar       pair: a gate bar and stub for each motif entry; device: for each
#              run of one device; row: one bar over the row (one gate net)
#   -stub      first (the run's first pad, moved half a pitch along its bar when
#              the run has two fingers or more), mid (the middle pad of the run,
#              moved -jog pitches), tie (the pad tied to the stripe beside it on
#              its own net, for a diode) or none (the bar is joined elsewhere)
#   -start     s or d: the net of the first stripe (default: the source if the
#              fingers allow it)
#   -dummies 0 leaves the end dummies out
#   -gap um    space before the cell
# Returns the indices of the first and last real gate pad.
proc pump::matched {cell names order args} {
    set opt [dict create -once 0 -share {} -sd dn -gate up -tie {} -bar device -stub first -jog 0 -gap 0 \
        -dummies 1 -start auto]
    foreach {key value} $args {
        if {![dict exists $opt $key]} { error "pump::matched: unknown option $key" }
        dict set opt $key $value
    }
    if {[dict get $opt -tie] eq {}} { dict set opt -tie [dict get $opt -gate] }
    lassign [common $names] kind w l

    # Fingers of each device in this row
    set left [dict create]
    foreach name $names {
        set n [param $name nf]
        if {[dict exists [dict get $opt -share] $name]} { set n [dict get [dict get $opt -share] $name] }
        dict set left $name $n
    }

    # The finger sequence, with the motif entry of each finger
    set seq {}
    set entry {}
    if {$order eq "grouped"} {
        set groups [dict create]
        foreach name $names { dict lappend groups [pin $name d] $name }
        set even {}
        set odd {}
        dict for {drain members} $groups {
            set total 0
            foreach name $members { incr total [dict get $left $name] }
            if {$total % 2} { lappend odd $members } else { lappend even $members }
        }
        if {[llength $odd] > 2} { error "pump: $cell has [llength $odd] drain nets with odd finger counts" }
        set ordered [concat [lrange $odd 0 0] $even [lrange $odd 1 1]]
        set e 0
        foreach members $ordered {
            foreach name $members {
                for {set k 0} {$k < [dict get $left $name]} {incr k} { lappend seq $name; lappend entry $e }
                incr e
            }
        }
    } else {
        set e 0
        while {1} {
            set taken 0
            foreach item $order {
                lassign [split $item /] name size
                if {$size eq {}} { set size 2 }
                set n [expr {min($size, [dict get $left $name])}]
                for {set k 0} {$k < $n} {incr k} { lappend seq $name; lappend entry $e }
                dict incr left $name [expr {-$n}]
                incr taken $n
                if {$n > 0} { incr e }
            }
            if {[dict get $opt -once] || $taken == 0} break
        }
        if {![dict get $opt -once]} {
            dict for {name n} $left {
                if {$n != 0} { error "pump: $cell leaves $n fingers of $name out of its motif" }
            }
        }
    }
    foreach name $seq { count $name 1 }

    # Stripe nets: each finger turns its source stripe into its drain and back
    set starts [dict get $opt -start]
    if {$starts eq "auto"} { set starts {s d} }
    foreach start $starts {
        set current [pin [lindex $seq 0] $start]
        set nets [list $current]
        set ok 1
        foreach name $seq {
            if {$current eq [pin $name s]} {
                set current [pin $name d]
            } elseif {$current eq [pin $name d]} {
                set current [pin $name s]
            } else {
                set ok 0
                break
            }
            lappend nets $current
        }
        if {$ok} break
    }
    if {!$ok} { error "pump: the fingers of $cell do not share their stripes ($seq)" }

    set dummies [dict get $opt -dummies]
    set n [llength $seq]
    if {$dummies} {
        set nets [concat [lindex $nets 0] $nets [lindex $nets end]]
        set k0 1
    } else {
        set k0 0
    }
    set k1 [expr {$k0 + $n - 1}]
    place $cell $kind $w $l [expr {$n + 2 * $dummies}] [dict get $opt -gap]
    stripes $cell [dict get $opt -sd] $nets

    # Gates: bars over runs of fingers, a stub for each run
    set gside [dict get $opt -gate]
    set half [expr {[pitch $cell] / 2.0}]
    set runs {}
    set mode [dict get $opt -bar]
    for {set i 0} {$i < $n} {incr i} {
        set name [lindex $seq $i]
        set key [expr {$mode eq "pair" ? [lindex $entry $i] : ($mode eq "device" ? $name : "row")}]
        if {[llength $runs] && [lindex $runs end 0] eq $key && [lindex $runs end 2] == $k0 + $i - 1} {
            lset runs end 2 [expr {$k0 + $i}]
        } else {
            lappend runs [list $key [expr {$k0 + $i}] [expr {$k0 + $i}] [pin $name g]]
        }
        if {[pin $name g] ne [lindex $runs end 3]} {
            error "pump: $cell joins the gates of [lindex $runs end 3] and [pin $name g] in one bar"
        }
    }
    set tied {}
    if {$dummies} { set tied [list 0 0 [expr {$n + 1}] [expr {$n + 2}]] }
    if {$mode eq "row" && $dummies} {
        # End dummies already on the row's gate net join its bar
        set gate [lindex $runs 0 3]
        set tied {}
        if {[lindex $nets 0] eq $gate} { lset runs 0 1 0 } else { lappend tied 0 0 }
        if {[lindex $nets end] eq $gate} { lset runs 0 2 [expr {$n + 1}] } else { lappend tied [expr {$n + 1}] [expr {$n + 2}] }
    }
    foreach run $runs {
        lassign $run key a b net
        if {$b > $a} { bar $cell $a $b $gside }
        switch -- [dict get $opt -stub] {
            first { t $cell g$a $net $gside [expr {$b > $a ? $half : 0}] }
            mid   { t $cell g[expr {($a + $b) / 2}] $net $gside [expr {[dict get $opt -jog] * 2 * $half}] }
            tie   {
                set i [lsearch -exact [lrange $nets $a [expr {$a + 1}]] $net]
                if {$i < 0} { error "pump: $cell has no stripe beside pad $a on its gate net $net" }
                tie $cell $a [expr {$a + $i}] $gside
            }
            none  {}
            default { error "pump::matched: -stub first, mid, tie or none" }
        }
    }
    foreach {k i} $tied { tie $cell $k $i [dict get $opt -tie] }
    return [list $k0 $k1]
}

# ----------------------------------------------------------------------------- connections
# Heights are kept about the row centre and drawn once the channels are sized.

# Terminal s<i> (stripe) or g<k> (gate pad) to its channel, up or dn.  A gate
# may first jog dx along its pad row.
proc pump::t {name term net dir {dx 0}} {
    variable dev
    variable stubs
    set net [resolve $net]
    set d $dev($name)
    set w [dict get $d w]
    set sign [expr {$dir eq "up" ? 1 : -1}]
    set index [string range $term 1 end]
    if {[string index $term 0] eq "s"} {
        set x [stripe_x $name $index]
        set y [expr {$sign * ($w / 2.0 - 0.16)}]
        lappend stubs [list $net [dict get $d row] $dir $x $y]
    } else {
        set x [gate_x $name $index]
        set yb [expr {$sign * [pad_bottom $name]}]
        set y [expr {$yb + $sign * 0.16}]
        if {$dx != 0} {
            op m1 $x [expr {$yb}] [expr {$x + $dx}] [expr {$yb + $sign * 0.23}] [dict get $d row]
            set x [expr {$x + $dx}]
        }
        lappend stubs [list $net [dict get $d row] $dir $x $y]
    }
}

# Gate bar over pads k0 .. k1
proc pump::bar {name k0 k1 side} {
    variable dev
    set d $dev($name)
    set sign [expr {$side eq "up" ? 1 : -1}]
    set yb [expr {$sign * [pad_bottom $name]}]
    set h [pad_half $name]
    set x0 [expr {[gate_x $name $k0] - $h}]
    set x1 [expr {[gate_x $name $k1] + $h}]
    op m1 $x0 $yb $x1 [expr {$yb + $sign * 0.32}] [dict get $d row]
}

# Gate pad k tied to stripe i
proc pump::tie {name k i side} {
    variable dev
    set d $dev($name)
    set w [dict get $d w]
    set sign [expr {$side eq "up" ? 1 : -1}]
    set xs [stripe_x $name $i]
    set xg [gate_x $name $k]
    set yb [expr {$sign * [pad_bottom $name]}]
    set reach [expr {$w < 1.5 ? $w : 0.3}]
    if {$xg > $xs} {
        set x1 [expr {min($xg, $xs + [pitch $name] - 0.115 - 0.17)}]
        op m1 [expr {$xs - 0.115}] [expr {$sign * ($w / 2.0 - $reach)}] $x1 [expr {$yb + $sign * 0.23}] [dict get $d row]
    } else {
        set x0 [expr {max($xg, $xs - [pitch $name] + 0.115 + 0.17)}]
        op m1 $x0 [expr {$sign * ($w / 2.0 - $reach)}] [expr {$xs + 0.115}] [expr {$yb + $sign * 0.23}] [dict get $d row]
    }
}

# Source and drain joined across the body
proc pump::join_sd {name i0 i1} {
    variable dev
    op m1 [expr {[stripe_x $name $i0] - 0.115}] -0.15 [expr {[stripe_x $name $i1] + 0.115}] 0.15 \
        [dict get $dev($name) row]
}

# Drain, gate and source in one (dummies)
proc pump::short {name side} {
    variable dev
    set d $dev($name)
    set w [dict get $d w]
    set sign [expr {$side eq "up" ? 1 : -1}]
    set yb [expr {$sign * [pad_bottom $name]}]
    op m1 [expr {[stripe_x $name 0] - 0.115}] [expr {$sign * ($w / 2.0 - min(0.3, $w / 2.0))}] \
        [expr {[stripe_x $name [dict get $d nf]] + 0.115}] [expr {$yb + $sign * 0.23}] [dict get $d row]
}

proc pump::op {layer x0 y0 x1 y1 row {row1 {}}} {
    variable ops
    if {$row1 eq {}} {set row1 $row}
    lappend ops [list $layer $x0 $y0 $row $x1 $y1 $row1]
}

# Metal1 span that its net's riser must reach (gate slabs)
proc pump::point {net lo hi y row} {
    variable points
    lappend points [list $net $lo $hi $y $row]
}

# ----------------------------------------------------------------------------- channels, risers and drawing
# Every row has a channel of m3 tracks above and below it.  Terminals reach their
# track on m2, and nets in more than one channel, ports and taps meet an m4 riser.

proc pump::row_index {name} {
    variable rows
    set i 0
    foreach r $rows {
        if {[lindex $r 0] eq $name} {return $i}
        incr i
    }
    error "no row $name"
}

proc pump::channel_of {row dir} {
    set i [row_index $row]
    return [expr {$dir eq "up" ? $i : $i + 1}]
}

proc pump::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc pump::build {cellname caps} {
    variable rows
    variable stubs
    variable ops
    variable points
    variable ports
    variable lifted
    variable quiet
    variable verbose
    variable margin
    variable pitch
    variable dev
    variable cache

    # Each row is as tall as its widest finger
    set sized {}
    foreach r $rows {
        lassign $r name kind wmax tap
        foreach d [array names dev] {
            if {[dict get $dev($d) row] eq $name} { set wmax [expr {max($wmax, [dict get $dev($d) w])}] }
        }
        lappend sized [list $name $kind $wmax $tap]
    }
    set rows $sized

    # Device and capacitor cells, drawn in Magic's default units and snap
    set old_units [lindex [units] 0]
    set old_snap [snap]
    units default
    snap lambda
    foreach name [lsort [array names dev]] {
        set d $dev($name)
        set key [list [dict get $d kind] [dict get $d w] [dict get $d l] [dict get $d nf]]
        if {![dict exists $cache $key]} {
            set fet [expr {[dict get $d kind] eq "p" ? "pfet" : "nfet"}]
            dict set cache $key [pdcp::devcell sky130_fd_pr__${fet}_01v8 \
                [dict get $d w] [dict get $d l] [dict get $d nf]]
        }
    }
    foreach cap $caps {
        set key [list mim [lindex $cap 1]]
        if {![dict exists $cache $key]} {
            dict set cache $key [pdcp::devcell sky130_fd_pr__cap_mim_m3_1 [lindex $cap 1] [lindex $cap 1] 1]
        }
    }
    pdcp::fresh $cellname
    units internal
    snap internal

    set x0 0.6
    set nchan [expr {[llength $rows] + 1}]
    set last [expr {$nchan - 1}]

    # Capacitors sit in a row under the last channel
    set cap_height 0
    foreach cap $caps {set cap_height [expr {max($cap_height, [lindex $cap 1])}]}
    set xc [expr {$x0 + 1.0}]
    set cap_plates {}
    foreach cap $caps {
        lassign $cap name size top bottom
        set cx [expr {$xc + $size / 2.0 + 1.0}]
        set cy [expr {$cap_height / 2.0 + 0.5}]
        lassign [cellname list property [dict get $cache [list mim $size]] FIXED_BBOX] fx0 fy0 fx1 fy1
        foreach v {fx0 fy0 fx1 fy1} {set $v [expr {[set $v] / 200.0}]}
        set plate_x [expr {$cx + ($fx0 + $fx1) / 2.0}]
        set strip_x [expr {$cx + $fx1 + 1.2}]
        lappend cap_plates [list $name $size $cx $cy $top $plate_x [expr {$cy + $fy1 - 0.4}] \
            $bottom $strip_x [expr {$cy + $fy1 - 0.06}]]
        set xc [expr {$cx + $fx1 + 2.0 + 2.0}]
    }

    # Terminal positions of every net, channel by channel
    set terminals [dict create]
    foreach s $stubs {
        lassign $s net row dir x
        set c [channel_of $row $dir]
        dict lappend terminals $net [list $c [expr {$x0 + $x}] $dir]
    }
    foreach cp $cap_plates {
        lassign $cp name size cx cy top tx ty bottom bx by
        dict lappend terminals $top [list $last $tx dn]
        dict lappend terminals $bottom [list $last $bx dn]
    }

    # Risers on m4 for nets in more than one channel, ports and tap or slab points
    set lift_x [dict create]
    dict for {net list} $terminals {
        if {$net in $lifted} {
            set xs {}
            foreach term $list {lappend xs [lindex $term 1]}
            dict set lift_x $net [tcl::mathfunc::max {*}$xs]
        }
    }
    set wanted [dict create]
    dict for {net list} $terminals {
        if {$net in $lifted} continue
        set chans {}
        set xs {}
        foreach term $list {lappend chans [lindex $term 0]; lappend xs [lindex $term 1]}
        if {[llength [lsort -unique $chans]] > 1 || $net in $ports} {
            dict set wanted $net [mean $xs]
        }
    }
    foreach p $points {
        lassign $p net lo hi
        if {![dict exists $wanted $net]} {
            dict set wanted $net [expr {$x0 + ($lo + $hi) / 2.0}]
        }
    }
    # No riser runs beside the switch inputs, so that UP and DN see the same
    # neighbours.  The supplies flank them, vdd on the left and vss on the right.
    set keep_lo [expr {[tcl::mathfunc::min {*}[dict values $lift_x]] - 4.0}]
    set keep_hi [expr {[tcl::mathfunc::max {*}[dict values $lift_x]] + 4.0}]
    set riser_x(vdd) [expr {round(($keep_lo - 0.8) * 10) / 10.0}]
    set riser_x(vss) [expr {round(($keep_hi + 0.8) * 10) / 10.0}]
    # vctrl goes first and keeps its neighbours three pitches away.
    set taken [list $riser_x(vdd) vdd $riser_x(vss) vss]
    foreach cp $cap_plates {lappend taken [lindex $cp 5] cap [lindex $cp 8] cap}
    set order {}
    dict for {net x} $wanted {
        if {$net ni {vdd vss}} {lappend order [list $net [expr {$net in $quiet ? -1e6 : $x}] $x]}
    }
    foreach item [lsort -real -index 1 $order] {
        lassign $item net rank x
        set x [expr {round(max($x, $x0 + 1.0) * 10) / 10.0}]
        for {set k 0} {1} {incr k} {
            set try [expr {$x + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.8}]
            set free [expr {$try > $x0 + 0.5 && ($try < $keep_lo || $try > $keep_hi)}]
            foreach {t other} $taken {
                set space [expr {($net in $quiet || $other in $quiet) && $other ni {vdd vss} ? 2.4 : 0.8}]
                if {abs($t - $try) < $space} {set free 0}
            }
            if {$free} break
        }
        set riser_x($net) $try
        lappend taken $try $net
    }

    # Tracks: nets from the row above first, shared nets, then nets from the row below
    for {set c 0} {$c < $nchan} {incr c} {
        set above($c) {}
        set below($c) {}
    }
    dict for {net list} $terminals {
        foreach term $list {
            lassign $term c x dir
            lappend span($c,$net) $x
            if {$dir eq "dn"} {lappend above($c) $net} else {lappend below($c) $net}
        }
    }
    # Each group is packed on tracks of its own, so that a stub from above never
    # passes a stub from below on its way to a lower track.
    for {set c 0} {$c < $nchan} {incr c} {
        set a [lsort -unique $above($c)]
        set b [lsort -unique $below($c)]
        set groups [list {} {} {}]
        foreach n $a {lset groups [expr {$n in $b}] end+1 $n}
        foreach n $b {if {$n ni $a} {lset groups 2 end+1 $n}}
        set tracks($c) [dict create]
        set spans_of($c) {}
        set depth($c) 0
        foreach group $groups {
            set spans {}
            foreach n $group {
                set xs $span($c,$n)
                if {[info exists riser_x($n)]} {lappend xs $riser_x($n)}
                set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
                set hi [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $lo + 0.8)}]
                lappend spans $n [list $lo $hi]
            }
            set packed [pdcp::pack $spans {} 0.4]
            set used 0
            dict for {n k} $packed {
                dict set tracks($c) $n [expr {$depth($c) + $k}]
                set used [expr {max($used, $k + 1)}]
            }
            set depth($c) [expr {$depth($c) + $used}]
            lappend spans_of($c) {*}$spans
        }
        if {$verbose} {puts "pump: channel $c: $depth($c) tracks for [llength [lsort -unique [concat $a $b]]] nets"}
    }

    # Heights from the bottom up
    set y [expr {$cap_height > 0 ? $cap_height + 2.2 : 0.5}]
    for {set c $last} {$c >= 0} {incr c -1} {
        set n $depth($c)
        dict for {net k} $tracks($c) {
            set track_y($c,$net) [expr {$y + 0.45 + ($n - 1 - $k) * $pitch}]
        }
        set y [expr {$y + ($n > 0 ? 0.2 + $n * $pitch : 0.3)}]
        if {$c > 0} {
            lassign [lindex $rows [expr {$c - 1}]] name kind wmax tap
            set down [expr {$wmax / 2.0 + $margin + ($tap eq "dn" ? 0.85 : 0)}]
            set up [expr {$wmax / 2.0 + $margin + ($tap eq "up" ? 0.85 : 0)}]
            set row_y($name) [expr {$y + $down}]
            set row_bottom($name) $y
            set y [expr {$y + $down + $up}]
            set row_top($name) $y
        }
    }
    set y_top [expr {$y + 0.5}]

    # Row ends
    foreach r $rows {set row_end([lindex $r 0]) 0}
    foreach name [array names dev] {
        set d $dev($name)
        set r [dict get $d row]
        set e [expr {[dict get $d x] + [dict get $d nf] * ([dict get $d l] + 0.29) / 2.0 + 0.145}]
        set row_end($r) [expr {max($row_end($r), $e)}]
    }
    set x_end 0
    foreach r [array names row_end] {set x_end [expr {max($x_end, $row_end($r) + $x0)}]}

    # Devices
    foreach name [lsort [array names dev]] {
        set d $dev($name)
        set key [list [dict get $d kind] [dict get $d w] [dict get $d l] [dict get $d nf]]
        box values 0 0 0 0
        getcell [dict get $cache $key] child 0 0 parent [pdcp::u [expr {$x0 + [dict get $d x]}]] \
            [pdcp::u $row_y([dict get $d row])]
        identify $name
    }

    # Gate pads under the minimum metal1 area get a patch
    foreach name [array names dev] {
        set d $dev($name)
        set h [pad_half $name]
        if {2 * $h * 0.23 >= 0.083} continue
        set yb [pad_bottom $name]
        set yc $row_y([dict get $d row])
        for {set k 0} {$k < [dict get $d nf]} {incr k} {
            set x [expr {$x0 + [gate_x $name $k]}]
            pdcp::rect m1 [expr {$x - $h}] [expr {$yc + $yb}] [expr {$x + $h}] [expr {$yc + $yb + 0.3}]
            pdcp::rect m1 [expr {$x - $h}] [expr {$yc - $yb}] [expr {$x + $h}] [expr {$yc - $yb - 0.3}]
        }
    }

    # Wells over each run of pfet rows, and taps
    set wells {}
    set previous n
    foreach r $rows {
        lassign $r name kind
        if {$kind eq "p" && $previous ne "p"} {lappend wells [list $row_top($name) $row_bottom($name)]}
        if {$kind eq "p"} {lset wells end 1 $row_bottom($name)}
        set previous $kind
    }
    foreach well $wells {
        lassign $well top bottom
        pdcp::rect nwell [expr {$x0 - 0.2}] [expr {$bottom - 0.1}] [expr {$x_end + 0.5}] [expr {$top + 0.1}]
    }
    set joins {}
    foreach r $rows {
        lassign $r name kind wmax tap
        if {$tap eq "none"} continue
        set sign [expr {$tap eq "up" ? 1 : -1}]
        set yt [expr {$row_y($name) + $sign * ($wmax / 2.0 + $margin + 0.45)}]
        set xa [expr {$x0 + 0.2}]
        set xb [expr {$x0 + $row_end($name)}]
        set diff [expr {$kind eq "p" ? "nsd" : "psd"}]
        set cont [expr {$kind eq "p" ? "nsc" : "psc"}]
        set net [expr {$kind eq "p" ? "vdd" : "vss"}]
        pdcp::rect $diff $xa [expr {$yt - 0.205}] $xb [expr {$yt + 0.205}]
        pdcp::rect li [expr {$xa + 0.04}] [expr {$yt - 0.165}] [expr {$xb - 0.04}] [expr {$yt + 0.165}]
        pdcp::rect $cont [expr {$xa + 0.12}] [expr {$yt - 0.085}] [expr {$xb - 0.12}] [expr {$yt + 0.085}]
        pdcp::rect mcon [expr {$xa + 0.2}] [expr {$yt - 0.085}] [expr {$xb - 0.2}] [expr {$yt + 0.085}]
        pdcp::rect m1 [expr {$xa + 0.14}] [expr {$yt - 0.145}] [expr {$xb - 0.14}] [expr {$yt + 0.145}]
        lappend joins [list $net [expr {$xa + 0.14}] [expr {$xb - 0.14}] $yt]
    }

    # Recorded metal
    foreach o $ops {
        lassign $o layer xa ya ra xb yb rb
        pdcp::rect $layer [expr {$x0 + $xa}] [expr {$row_y($ra) + $ya}] [expr {$x0 + $xb}] [expr {$row_y($rb) + $yb}]
    }
    foreach p $points {
        lassign $p net lo hi yy r
        lappend joins [list $net [expr {$x0 + $lo}] [expr {$x0 + $hi}] [expr {$row_y($r) + $yy}]]
    }

    # Stubs
    set drawn {}
    foreach s $stubs {
        lassign $s net row dir x yy
        set c [channel_of $row $dir]
        set x [expr {$x0 + $x}]
        set yv [expr {$row_y($row) + $yy}]
        set yt $track_y($c,$net)
        pdcp::via_pads 1 $x $yv {0.26 0.32} {0.26 0.32}
        pdcp::rect m2 [expr {$x - 0.13}] $yv [expr {$x + 0.13}] $yt
        pdcp::via_pads 2 $x $yt {0.28 0.38} {0.34 0.4}
        lappend drawn [list $net $x [expr {min($yv, $yt)}] [expr {max($yv, $yt)}]]
    }

    # Tap strips and gate slabs up to their risers
    # The stack goes where no stub crosses, and m3 runs over to the riser.
    foreach j $joins {
        lassign $j net lo hi yy
        set xr $riser_x($net)
        for {set k 0} {1} {incr k} {
            set xs [expr {$xr + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.5}]
            set free [expr {$xs > $lo + 0.2 && $xs < $hi - 0.2}]
            foreach b $drawn {
                if {abs($xs - [lindex $b 1]) < 0.5 && [lindex $b 2] < $yy + 0.5 && $yy - 0.5 < [lindex $b 3]} {set free 0}
            }
            if {$free} break
        }
        pdcp::via_pads 1 $xs $yy {0.26 0.32} {0.26 0.32}
        pdcp::via_pads 2 $xs $yy {0.28 0.38} {0.34 0.4}
        pdcp::rect m3 [expr {min($xs, $xr) - 0.25}] [expr {$yy - 0.25}] [expr {max($xs, $xr) + 0.25}] [expr {$yy + 0.25}]
        pdcp::square via3 $xr $yy 0.32
        lappend riser_y($net) $yy
        lappend drawn [list $net $xs [expr {$yy - 0.2}] [expr {$yy + 0.2}]]
    }
    foreach a $drawn {
        foreach b $drawn {
            if {$a eq $b || ([lindex $a 0] eq [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < 0.01)} continue
            if {abs([lindex $a 1] - [lindex $b 1]) < 0.405 && [lindex $a 2] < [lindex $b 3] + 0.3 && [lindex $b 2] < [lindex $a 3] + 0.3} {
                puts stderr "pump: m2 clash $a / $b"
            }
        }
    }

    # Capacitors
    foreach cp $cap_plates {
        lassign $cp name size cx cy top tx ty bottom bx by
        box values 0 0 0 0
        getcell [dict get $cache [list mim $size]] child 0 0 parent [pdcp::u $cx] [pdcp::u $cy]
        identify $name
        foreach {net xx yfrom} [list $top $tx $ty $bottom $bx $by] {
            set yt $track_y($last,$net)
            pdcp::rect m4 [expr {$xx - 0.2}] [expr {$yfrom - 0.4}] [expr {$xx + 0.2}] [expr {$yt + 0.2}]
            pdcp::square via3 $xx $yt 0.32
        }
    }

    # Tracks, risers and ports
    for {set c 0} {$c < $nchan} {incr c} {
        foreach {net lohi} $spans_of($c) {
            lassign $lohi lo hi
            set yt $track_y($c,$net)
            pdcp::rect m3 $lo [expr {$yt - 0.2}] $hi [expr {$yt + 0.2}]
            if {$net ni $ports} {
                set xs [lsort -real $span($c,$net)]
                set xm [expr {[llength $xs] > 1 ? ([lindex $xs 0] + [lindex $xs 1]) / 2.0 : $hi - 0.2}]
                pdcp::tag $net metal3 $xm $yt
            }
            if {[info exists riser_x($net)]} {
                pdcp::square via3 $riser_x($net) $yt 0.32
                lappend riser_y($net) $yt
            }
            if {$net in $lifted} {
                set xl [dict get $lift_x $net]
                pdcp::rect m4 [expr {$xl - 0.2}] [expr {$yt - 0.2}] [expr {$xl + 0.2}] $y_top
                pdcp::square via3 $xl $yt 0.32
                pdcp::pin $net metal4 [expr {$xl - 0.2}] [expr {$y_top - 0.4}] [expr {$xl + 0.2}] $y_top
            }
        }
    }
    foreach net [lsort [array names riser_x]] {
        set ys $riser_y($net)
        if {$net in $ports} {lappend ys $y_top}
        set xr $riser_x($net)
        pdcp::rect m4 [expr {$xr - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$xr + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$net in $ports} {
            pdcp::pin $net metal4 [expr {$xr - 0.2}] [expr {$y_top - 0.4}] [expr {$xr + 0.2}] $y_top
        }
    }
    if {$verbose} {
        foreach r $rows {puts "pump: row [lindex $r 0] y $row_y([lindex $r 0])"}
        foreach net [lsort [array names riser_x]] {puts "pump: riser $net x $riser_x($net)"}
    }

    units $old_units
    snap $old_snap
    return [list $x_end $y_top]
}

# ----------------------------------------------------------------------------- floorplan

proc pump::stripes {name dir nets} {
    set i 0
    foreach net $nets {
        if {$net ne "-"} {t $name s$i $net $dir}
        incr i
    }
}

# A single device whose stripes all go to side sd and its gate pads to side gate;
# further options as for pump::matched
proc pump::single {cell name sd gate {gap 1.2} args} {
    matched $cell [list $name] grouped -dummies 0 -sd $sd -gate $gate -bar row -stub mid -gap $gap {*}$args
}

# Nets that a hand-wired cell joins must be one net in the netlist
proc pump::same {args} {
    set net [resolve [lindex $args 0]]
    foreach ref $args {
        if {[resolve $ref] ne $net} { error "pump: [lindex $args 0] ($net) and $ref ([resolve $ref]) are joined in the drawing" }
    }
}

# Two-finger devices merged with one stripe each on one diode's gate: the diode
# (gate on its drain) on the left, with that drain reached through its gate tie
proc pump::diode_pair {cell diode other {gap 1.2}} {
    same $diode.g $diode.d $other.g
    same $diode.s $other.s
    fet $cell [list $diode $other] $gap
}

# Capacitor of the netlist: {name side top bottom}
proc pump::cap {name} {
    set device $pdcp::devices($name)
    set w [param $name w]
    if {$w != [param $name l]} { error "pump: $name is not square" }
    lassign [dict get $device pins] top bottom
    return [list X$name [expr {$w == int($w) ? int($w) : $w}] $top $bottom]
}

proc pump::draw {{cellname pdcp_pump}} {
    variable margin
    variable drawn_fingers
    reset
    set drawn_fingers [dict create]

    # Small pfets: bias, switch quad with dummies in the middle, replica amplifier
    row sp p up
    single P70 MP70 up dn 0 -stub tie
    single P46 MP46 up dn 1.2 -stub tie
    fet P47 {MP47}
    t P47 s0 MP47.s up
    t P47 s1 MP47.d dn
    t P47 g0 MP47.g dn
    single P60 MP60 up dn
    matched P5271 {MP52r MP71} grouped -dummies 0 -sd up -gate dn -bar row -stub mid -gap 1.2
    at 36
    dummy DP1 MP30
    short DP1 up
    t DP1 s0 MP30.b up
    fet P32 {MP32}
    same MP32.d MP32.s
    join_sd P32 0 1
    t P32 s0 MP32.d up
    t P32 g0 MP32.g dn
    fet P33 {MP33}
    same MP33.d MP33.s
    join_sd P33 0 1
    t P33 s0 MP33.d up
    t P33 g0 MP33.g dn
    single P31 MP31 up dn 1.2 -start d
    single P30 MP30 up dn
    dummy DP2 MP30
    short DP2 up
    t DP2 s0 MP30.b up
    # The cascode sits beside its switches, so that ps stays short
    single P44 MP44 up dn 1.2 -start d
    single P43 MP43 up dn 2.0
    single P86 MP86 up dn 2.0
    single P87 MP87 up dn
    fet P5051 {MP50r MP51r}
    same MP50r.s MP51r.s
    t P5051 s0 MP50r.d dn
    t P5051 s1 MP50r.s up
    t P5051 s2 MP51r.d dn
    t P5051 g0 MP50r.g dn
    t P5051 g1 MP51r.g dn
    diode_pair P5355 MP53r MP55r
    stripes P5355 up {- MP53r.s MP55r.d}
    bar P5355 0 1 dn
    tie P5355 0 0 dn
    t P5355 g0 MP53r.g dn
    diode_pair P5458 MP54r MP58r
    stripes P5458 up {- MP54r.s}
    t P5458 s2 MP58r.d dn
    bar P5458 0 1 dn
    tie P5458 0 0 dn
    t P5458 g0 MP54r.g dn
    diode_pair P5657 MP56r MP57r
    stripes P5657 up {- MP56r.s MP57r.d}
    bar P5657 0 1 dn
    tie P5657 0 0 dn
    t P5657 g0 MP56r.g dn

    # Small nfets, switch quad under the pfet quad so that each gate pair meets on one track
    row sn n dn
    single N71 MN71 dn up 0 -stub tie
    single N47 MN47 dn up 1.2 -stub tie
    single N60 MN60 dn up
    single N46 MN46 dn up
    single N65 MN65 dn up 1.2 -start d
    matched N7052 {MN70 MN52r} grouped -dummies 0 -sd dn -gate up -bar row -stub mid -gap 1.2
    at 36
    dummy DN1 MN30
    short DN1 dn
    t DN1 s0 MN30.b dn
    single N30 MN30 dn up
    single N31 MN31 dn up
    fet N33 {MN33}
    same MN33.d MN33.s
    join_sd N33 0 1
    t N33 s0 MN33.d dn
    t N33 g0 MN33.g up
    fet N32 {MN32}
    same MN32.d MN32.s
    join_sd N32 0 1
    t N32 s0 MN32.d dn
    t N32 g0 MN32.g up
    dummy DN2 MN30
    short DN2 dn
    t DN2 s0 MN30.b dn
    # The cascode sits beside its switches, so that ns stays short
    single N44 MN44 dn up 1.2 -start d
    single N43 MN43 dn up 3.0
    fet N5051 {MN50r MN51r}
    same MN50r.s MN51r.s
    t N5051 s0 MN50r.d up
    t N5051 s1 MN50r.s dn
    t N5051 s2 MN51r.d up
    t N5051 g0 MN50r.g up
    t N5051 g1 MN51r.g up
    diode_pair N5355 MN53r MN55r
    stripes N5355 dn {- MN53r.s MN55r.d}
    bar N5355 0 1 up
    tie N5355 0 0 up
    t N5355 g0 MN53r.g up
    diode_pair N5456 MN54r MN56r
    stripes N5456 dn {- MN54r.s}
    t N5456 s2 MN56r.d up
    bar N5456 0 1 up
    tie N5456 0 0 up
    t N5456 g0 MN54r.g up
    diode_pair N5857 MN58r MN57r
    stripes N5857 dn {- MN58r.s MN57r.d}
    bar N5857 0 1 up
    tie N5857 0 0 up
    t N5857 g0 MN58r.g up

    # Mirror family over three rows: MP40 on pbig, MP41 on pm, MP42 on rpm.  The
    # rows' sequences are drawn as given; pump::check stops the build when they
    # no longer hold each device's fingers.
    row m1 p up
    lassign [matched MA {MP40 MP41 MP42} {MP40 MP41 MP42 MP40 MP42 MP41 MP40} -once 1 \
        -sd up -gate dn -tie up -bar row -stub none] a0 a1

    # Second row, half a finger to the right, shares the gate slab
    row m2 p dn 2.145
    lassign [matched MB {MP40 MP41 MP42} {MP41 MP42 MP40 MP41 MP40 MP42 MP41} -once 1 \
        -sd dn -gate up -tie dn -bar row -stub none] b0 b1
    set h [pad_half MA]
    op m1 [expr {[gate_x MB $b0] - $h}] [expr {-[pad_bottom MA]}] [expr {[gate_x MA $a1] + $h}] [pad_bottom MB] m1 m2
    point [pin MP40 g] [expr {[gate_x MB $b0] - $h}] [expr {[gate_x MA $a1] + $h}] [expr {-4.15 - $margin}] m1

    # Third row ends in MP40's odd finger, whose outer dummy sits on pbig
    row m3 p up 1.0
    matched MC {MP40 MP41 MP42} {MP42 MP40 MP41 MP42 MP40 MP40/1} -once 1 \
        -sd dn -gate up -tie up -bar row -stub mid

    # Idle buffer input pair MP61/MP62 over two rows (ABBA, BAAB), pump cascodes, MP72
    set split [dict create]
    foreach name {MP61 MP62 MP63 MP64 MP65} { dict set split $name [expr {[param $name nf] / 2}] }
    set rest [dict create]
    dict for {name n} $split { dict set rest $name [expr {[param $name nf] - $n}] }
    row g1 p up
    matched GA {MP61 MP62} {MP61 MP62 MP62 MP61} -share $split -sd dn -gate up -tie up -bar pair -stub first
    single P45 MP45 up dn 1.5 -start d
    single P72 MP72 dn up 1.5 -jog 0.5

    # Second half of the pair, half a finger over, and the buffer's MP66/MP67
    row g2 p up 2.145
    matched GB {MP61 MP62} {MP62 MP61 MP61 MP62} -share $rest -sd dn -gate up -tie up -bar pair -stub first
    single P66 MP66 dn up 1.5 -start d
    single P67 MP67 dn up 1.2 -start d

    # Idle buffer loads MP63/MP64 and diode MP65, common centroid over two rows
    row la p up
    lassign [matched LA {MP63 MP64 MP65} {MP63 MP64 MP65} -share $split \
        -sd up -gate dn -tie up -bar row -stub none] a0 a1
    row lb p dn
    lassign [matched LB {MP63 MP64 MP65} {MP65 MP64 MP63} -share $rest \
        -sd dn -gate up -tie dn -bar row -stub none] b0 b1
    set h [pad_half LA]
    op m1 [expr {[gate_x LA $a0] - $h}] [expr {-[pad_bottom LA]}] [expr {[gate_x LA $a1] + $h}] [pad_bottom LB] la lb
    point [pin MP65 g] [expr {[gate_x LA $a0] - $h}] [expr {[gate_x LA $a1] + $h}] [expr {-4.15 - $margin}] la

    # Pump nfet mirrors MN41/MN42 and their cascodes MN44/MN45
    row bn n dn
    matched NA {MN41 MN42} {MN41 MN42 MN42 MN41} -sd dn -gate up -tie dn -bar row -stub mid
    single N45 MN45 dn up 1.5 -start d

    # Idle buffer input pair MN61/MN62 (ABBA) and the code switches
    row nb n dn
    matched NB {MN61 MN62} {MN61 MN62 MN62 MN61} -sd dn -gate up -tie up -bar pair -stub first
    single N82 MN82 dn up 1.5
    single N83 MN83 dn up
    single N84 MN84 dn up
    single N85 MN85 dn up
    single N86 MN86 dn up
    single N87 MN87 dn up

    # Bias mirror MN80/MN40/MN81/MN72 in one finger row, each device's fingers
    # together, and the buffer stage MN66..MN69
    row mn n dn
    matched MM {MN80 MN40 MN81 MN72} grouped -sd dn -gate up -tie up -bar device -stub first
    matched N6667 {MN66 MN67} grouped -dummies 0 -sd dn -gate up -bar row -stub mid -gap 1.5
    single N68 MN68 dn up 1.5
    single N69 MN69 dn up 1.2

    check
    return [build $cellname [list [cap C3] [cap C1] [cap C2]]]
}

# Entry point for pdcp.tcl
proc pdcp::pump {} {
    pump::draw pdcp_pump
}
