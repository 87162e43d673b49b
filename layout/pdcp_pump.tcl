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

# ----------------------------------------------------------------------------- paint
# The common procs of pdcp.tcl paint in um on Magic's internal grid.

proc pump::rect {layer x0 y0 x1 y1} {
    pdcp::rect $layer $x0 $y0 $x1 $y1
}

proc pump::square {layer x y size} {
    pdcp::square $layer $x $y $size
}

proc pump::via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc pump::via2_at {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    square via2 $x $y 0.28
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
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

# Row of one well type, tallest finger w, tap strip up, dn or none
proc pump::row {name kind wmax tap {start 0}} {
    variable rows
    variable cursor
    variable row_now
    lappend rows [list $name $kind $wmax $tap]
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

# ----------------------------------------------------------------------------- connections
# Heights are kept about the row centre and drawn once the channels are sized.

# Terminal s<i> (stripe) or g<k> (gate pad) to its channel, up or dn.  A gate
# may first jog dx along its pad row.
proc pump::t {name term net dir {dx 0}} {
    variable dev
    variable stubs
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
            rect m1 [expr {$x - $h}] [expr {$yc + $yb}] [expr {$x + $h}] [expr {$yc + $yb + 0.3}]
            rect m1 [expr {$x - $h}] [expr {$yc - $yb}] [expr {$x + $h}] [expr {$yc - $yb - 0.3}]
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
        rect nwell [expr {$x0 - 0.2}] [expr {$bottom - 0.1}] [expr {$x_end + 0.5}] [expr {$top + 0.1}]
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
        rect $diff $xa [expr {$yt - 0.205}] $xb [expr {$yt + 0.205}]
        rect li [expr {$xa + 0.04}] [expr {$yt - 0.165}] [expr {$xb - 0.04}] [expr {$yt + 0.165}]
        rect $cont [expr {$xa + 0.12}] [expr {$yt - 0.085}] [expr {$xb - 0.12}] [expr {$yt + 0.085}]
        rect mcon [expr {$xa + 0.2}] [expr {$yt - 0.085}] [expr {$xb - 0.2}] [expr {$yt + 0.085}]
        rect m1 [expr {$xa + 0.14}] [expr {$yt - 0.145}] [expr {$xb - 0.14}] [expr {$yt + 0.145}]
        lappend joins [list $net [expr {$xa + 0.14}] [expr {$xb - 0.14}] $yt]
    }

    # Recorded metal
    foreach o $ops {
        lassign $o layer xa ya ra xb yb rb
        rect $layer [expr {$x0 + $xa}] [expr {$row_y($ra) + $ya}] [expr {$x0 + $xb}] [expr {$row_y($rb) + $yb}]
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
        via1_at $x $yv
        rect m2 [expr {$x - 0.13}] $yv [expr {$x + 0.13}] $yt
        via2_at $x $yt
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
        via1_at $xs $yy
        via2_at $xs $yy
        rect m3 [expr {min($xs, $xr) - 0.25}] [expr {$yy - 0.25}] [expr {max($xs, $xr) + 0.25}] [expr {$yy + 0.25}]
        square via3 $xr $yy 0.32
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
            rect m4 [expr {$xx - 0.2}] [expr {$yfrom - 0.4}] [expr {$xx + 0.2}] [expr {$yt + 0.2}]
            square via3 $xx $yt 0.32
        }
    }

    # Tracks, risers and ports
    for {set c 0} {$c < $nchan} {incr c} {
        foreach {net lohi} $spans_of($c) {
            lassign $lohi lo hi
            set yt $track_y($c,$net)
            rect m3 $lo [expr {$yt - 0.2}] $hi [expr {$yt + 0.2}]
            if {$net ni $ports} {
                set xs [lsort -real $span($c,$net)]
                set xm [expr {[llength $xs] > 1 ? ([lindex $xs 0] + [lindex $xs 1]) / 2.0 : $hi - 0.2}]
                pdcp::tag $net metal3 $xm $yt
            }
            if {[info exists riser_x($net)]} {
                square via3 $riser_x($net) $yt 0.32
                lappend riser_y($net) $yt
            }
            if {$net in $lifted} {
                set xl [dict get $lift_x $net]
                rect m4 [expr {$xl - 0.2}] [expr {$yt - 0.2}] [expr {$xl + 0.2}] $y_top
                square via3 $xl $yt 0.32
                pdcp::pin $net metal4 [expr {$xl - 0.2}] [expr {$y_top - 0.4}] [expr {$xl + 0.2}] $y_top
            }
        }
    }
    foreach net [lsort [array names riser_x]] {
        set ys $riser_y($net)
        if {$net in $ports} {lappend ys $y_top}
        set xr $riser_x($net)
        rect m4 [expr {$xr - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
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

# Stripe nets: outer dummy stripe, source and drains in turn, then the tail
proc pump::fingers {source drains tail} {
    set nets [list $source $source]
    foreach d $drains {lappend nets $d $source}
    return [concat [lrange $nets 0 end-1] $tail]
}

proc pump::stripes {name dir nets} {
    set i 0
    foreach net $nets {
        if {$net ne "-"} {t $name s$i $net $dir}
        incr i
    }
}

proc pump::draw {{cellname pdcp_pump}} {
    variable margin
    reset

    # Small pfets: bias, switch quad with dummies in the middle, replica amplifier
    row sp p 8 up
    place P70 p 2 16 1 0
    stripes P70 up {vdd bcp}
    tie P70 0 1 dn
    place P46 p 0.7 4 1
    stripes P46 up {vdd pcas}
    tie P46 0 1 dn
    place P47 p 2 1 1
    t P47 s0 vdd up
    t P47 s1 ncas dn
    t P47 g0 pb dn
    place P60 p 4 1 1
    stripes P60 up {vdd btp}
    t P60 g0 pb dn
    place P5271 p 2 1 2
    stripes P5271 up {tpr vdd bcn}
    bar P5271 0 1 dn
    t P5271 g0 pb dn
    at 36
    place DP1 p 6 0.15 1
    short DP1 up
    t DP1 s0 vdd up
    place P32 p 6 0.15 1
    join_sd P32 0 1
    t P32 s0 idle up
    t P32 g0 dnmh dn
    place P33 p 6 0.15 1
    join_sd P33 0 1
    t P33 s0 idle up
    t P33 g0 dnih dn
    place P31 p 6 0.15 1
    stripes P31 up {idle ps}
    t P31 g0 upil dn
    place P30 p 6 0.15 1
    stripes P30 up {ps vctrl}
    t P30 g0 upml dn
    place DP2 p 6 0.15 1
    short DP2 up
    t DP2 s0 vdd up
    # The cascode sits beside its switches, so that ps stays short
    place P44 p 8 0.5 2 1.2
    stripes P44 up {ps pm ps}
    bar P44 0 1 dn
    t P44 g0 pcas dn
    place P43 p 6 0.15 1 2.0
    stripes P43 up {rps rep}
    t P43 g0 vss dn
    place P86 p 1 0.15 1 2.0
    stripes P86 up {vdd b0n}
    t P86 g0 b0 dn
    place P87 p 1 0.15 1
    stripes P87 up {vdd b1n}
    t P87 g0 b1 dn
    place P5051 p 4 1 2
    t P5051 s0 ear dn
    t P5051 s1 tpr up
    t P5051 s2 ebr dn
    t P5051 g0 rep dn
    t P5051 g1 vctrl dn
    place P5355 p 2 1 2
    stripes P5355 up {- vdd ndrv}
    bar P5355 0 1 dn
    tie P5355 0 0 dn
    t P5355 g0 dar dn
    place P5458 p 2 1 2
    stripes P5458 up {- vdd}
    t P5458 s2 fbr dn
    bar P5458 0 1 dn
    tie P5458 0 0 dn
    t P5458 g0 dbr dn
    place P5657 p 2 1 2
    stripes P5657 up {- vdd ndrv}
    bar P5657 0 1 dn
    tie P5657 0 0 dn
    t P5657 g0 far dn

    # Small nfets, switch quad under the pfet quad so that each gate pair meets on one track
    row sn n 4 dn
    place N71 n 0.7 8 1 0
    stripes N71 dn {vss bcn}
    tie N71 0 1 up
    place N47 n 0.5 6 1
    stripes N47 dn {vss ncas}
    tie N47 0 1 up
    place N60 n 2 1 1
    stripes N60 dn {vss btn}
    t N60 g0 nb up
    place N46 n 1 1 1
    stripes N46 dn {vss pcas}
    t N46 g0 nb up
    place N65 n 1 1 3
    stripes N65 dn {bpt vss bpt vss}
    bar N65 0 2 up
    t N65 g1 nb up
    place N7052 n 1 1 2
    stripes N7052 dn {bcp vss tnr}
    bar N7052 0 1 up
    t N7052 g0 nb up
    at 36
    place DN1 n 3 0.15 1
    short DN1 dn
    t DN1 s0 vss dn
    place N30 n 3 0.15 1
    stripes N30 dn {ns vctrl}
    t N30 g0 dnmh up
    place N31 n 3 0.15 1
    stripes N31 dn {ns idle}
    t N31 g0 dnih up
    place N33 n 3 0.15 1
    join_sd N33 0 1
    t N33 s0 idle dn
    t N33 g0 upil up
    place N32 n 3 0.15 1
    join_sd N32 0 1
    t N32 s0 idle dn
    t N32 g0 upml up
    place DN2 n 3 0.15 1
    short DN2 dn
    t DN2 s0 vss dn
    # The cascode sits beside its switches, so that ns stays short
    place N44 n 4 0.5 2 1.2
    stripes N44 dn {ns nm ns}
    bar N44 0 1 up
    t N44 g0 ncas up
    place N43 n 3 0.15 1 3.0
    stripes N43 dn {rns rep}
    t N43 g0 vdd up
    place N5051 n 2 1 2
    t N5051 s0 dar up
    t N5051 s1 tnr dn
    t N5051 s2 dbr up
    t N5051 g0 rep up
    t N5051 g1 vctrl up
    place N5355 n 1 1 2
    stripes N5355 dn {- vss ndrv}
    bar N5355 0 1 up
    tie N5355 0 0 up
    t N5355 g0 ear up
    place N5456 n 1 1 2
    stripes N5456 dn {- vss}
    t N5456 s2 far up
    bar N5456 0 1 up
    tie N5456 0 0 up
    t N5456 g0 ebr up
    place N5857 n 1 1 2
    stripes N5857 dn {- vss ndrv}
    bar N5857 0 1 up
    tie N5857 0 0 up
    t N5857 g0 fbr up

    # Mirror family over three rows: MP40 on pbig, MP41 on pm, MP42 on rpm
    row m1 p 8 up
    place MA p 8 4 16 0
    stripes MA up [fingers vdd {pbig pm rpm pbig rpm pm pbig} {vdd vdd}]
    bar MA 1 14 dn
    tie MA 0 0 up
    tie MA 15 16 up

    # Second row, half a finger to the right, shares the gate slab
    row m2 p 8 dn 2.145
    place MB p 8 4 16 0
    stripes MB dn [fingers vdd {pm rpm pbig pm pbig rpm pm} {vdd vdd}]
    bar MB 1 14 up
    tie MB 0 0 dn
    tie MB 15 16 dn
    set h [pad_half MA]
    op m1 [expr {[gate_x MB 1] - $h}] [expr {-[pad_bottom MA]}] [expr {[gate_x MA 14] + $h}] [pad_bottom MB] m1 m2
    point pbig [expr {[gate_x MB 1] - $h}] [expr {[gate_x MA 14] + $h}] [expr {-4.15 - $margin}] m1

    # Third row ends in MP40's odd finger, whose outer dummy sits on pbig
    row m3 p 8 up 1.0
    place MC p 8 4 13 0
    stripes MC dn [fingers vdd {rpm pbig pm rpm pbig} {vdd pbig pbig}]
    bar MC 1 12 up
    tie MC 0 0 up
    t MC g6 pbig up

    # Idle buffer input pair MP61/MP62 over two rows (ABBA, BAAB), pump cascodes, MP72
    row g1 p 8 up
    place GA p 8 4 10 0
    stripes GA dn [fingers btp {bga bgb bgb bga} {btp btp}]
    foreach {k d} {1 idle 3 vctrl 5 vctrl 7 idle} {
        bar GA $k [expr {$k + 1}] up
        t GA g$k $d up [expr {[pitch GA] / 2.0}]
    }
    tie GA 0 0 up
    tie GA 9 10 up
    place P45 p 8 0.5 2 1.5
    stripes P45 up {rps rpm rps}
    bar P45 0 1 dn
    t P45 g0 pcas dn
    place P72 p 8 0.5 4 1.5
    stripes P72 dn {vdd idle vdd idle vdd}
    bar P72 0 3 up
    t P72 g1 bo1 up [expr {[pitch P72] / 2.0}]

    # Second half of the pair, half a finger over, and the buffer's MP66/MP67
    row g2 p 8 up 2.145
    place GB p 8 4 10 0
    stripes GB dn [fingers btp {bgb bga bga bgb} {btp btp}]
    foreach {k d} {1 vctrl 3 idle 5 idle 7 vctrl} {
        bar GB $k [expr {$k + 1}] up
        t GB g$k $d up [expr {[pitch GB] / 2.0}]
    }
    tie GB 0 0 up
    tie GB 9 10 up
    place P66 p 8 0.5 1 1.5
    stripes P66 dn {boa bfa}
    t P66 g0 bcp up
    place P67 p 8 0.5 1 1.2
    stripes P67 dn {bo1 bfb}
    t P67 g0 bcp up

    # Idle buffer loads MP63/MP64 and diode MP65, common centroid over two rows
    row la p 8 up
    place LA p 8 8 8 0
    stripes LA up {vdd vdd bfa vdd bfb vdd bpt vdd vdd}
    bar LA 1 6 dn
    tie LA 0 0 up
    tie LA 7 8 up
    row lb p 8 dn
    place LB p 8 8 8 0
    stripes LB dn {vdd vdd bpt vdd bfb vdd bfa vdd vdd}
    bar LB 1 6 up
    tie LB 0 0 dn
    tie LB 7 8 dn
    set h [pad_half LA]
    op m1 [expr {[gate_x LA 1] - $h}] [expr {-[pad_bottom LA]}] [expr {[gate_x LA 6] + $h}] [pad_bottom LB] la lb
    point bpt [expr {[gate_x LA 1] - $h}] [expr {[gate_x LA 6] + $h}] [expr {-4.15 - $margin}] la

    # Pump nfet mirrors MN41/MN42 and their cascodes MN44/MN45
    row bn n 8 dn
    place NA n 8 4 14 0
    stripes NA dn [fingers vss {nm rnm rnm nm nm rnm} {vss vss}]
    bar NA 1 12 up
    tie NA 0 0 dn
    tie NA 13 14 dn
    t NA g6 ndrv up
    place N45 n 4 0.5 2 1.5
    stripes N45 dn {rns rnm rns}
    bar N45 0 1 up
    t N45 g0 ncas up

    # Idle buffer input pair MN61/MN62 (ABBA) and the code switches
    row nb n 8 dn
    place NB n 8 4 10 0
    stripes NB dn [fingers btn {bfa bfb bfb bfa} {btn btn}]
    foreach {k d} {1 idle 3 vctrl 5 vctrl 7 idle} {
        bar NB $k [expr {$k + 1}] up
        t NB g$k $d up [expr {[pitch NB] / 2.0}]
    }
    tie NB 0 0 up
    tie NB 9 10 up
    place N82 n 1 0.15 1 1.5
    stripes N82 dn {nb0 nb}
    t N82 g0 b0n up
    place N83 n 1 0.15 1
    stripes N83 dn {nb1 nb}
    t N83 g0 b1n up
    place N84 n 0.42 0.15 1
    stripes N84 dn {vss nb0}
    t N84 g0 b0 up
    place N85 n 0.42 0.15 1
    stripes N85 dn {vss nb1}
    t N85 g0 b1 up
    place N86 n 0.42 0.15 1
    stripes N86 dn {vss b0n}
    t N86 g0 b0 up
    place N87 n 0.42 0.15 1
    stripes N87 dn {vss b1n}
    t N87 g0 b1 up

    # Bias mirror MN80/MN40/MN81/MN72 in one finger row, buffer stage MN66..MN69
    row mn n 8 dn
    place MM n 1 1 34 0
    stripes MM dn [fingers vss {pbig pbig pbig pbig pbig pbig pbig pbig pbig pbig idle idle idle idle idle idle} {vss vss}]
    foreach {k0 k1 net} {1 4 nb0 5 12 nb 13 20 nb1 21 32 nb} {
        bar MM $k0 $k1 up
        t MM g$k0 $net up [expr {[pitch MM] / 2.0}]
    }
    tie MM 0 0 up
    tie MM 33 34 up
    place N6667 n 8 8 2 1.5
    stripes N6667 dn {bga vss bgb}
    bar N6667 0 1 up
    t N6667 g0 boa up
    place N68 n 4 0.5 1 1.5
    stripes N68 dn {bga boa}
    t N68 g0 bcn up
    place N69 n 4 0.5 1 1.2
    stripes N69 dn {bgb bo1}
    t N69 g0 bcn up

    return [build $cellname {{XC3 24 idle bo1} {XC1 10 ndrv rep} {XC2 10 idle vss}}]
}

# Entry point for pdcp.tcl
proc pdcp::pump {} {
    pump::draw pdcp_pump
}
