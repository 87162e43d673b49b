# =============================================================================
# pdcp.tcl                 Magic layout of the comparator and pump
# =============================================================================
#
# Run from build/layout with the kit's magicrc:
#   magic -dnull -noconsole -rcfile sky130A.magicrc ../../layout/pdcp.tcl
# The variable pdcp_cells (set with -D style "set pdcp_cells front" before
# sourcing) limits the run to the front end while the pump is drawn apart.

namespace eval pdcp {
    variable root     [file normalize [file join [file dirname [info script]] ..]]
    variable netlist  [file join $root build netlist pdcp.spice]
    variable devices
    array set devices {}
    variable geometry
    array set geometry {}
    variable nets
    array set nets {}
}

# ----------------------------------------------------------------------------- units and paint
# Coordinates are in um everywhere; Magic takes 5 nm internal units.

proc pdcp::u {um} {
    return [expr {int(round($um * 200.0))}]
}

proc pdcp::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc pdcp::hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc pdcp::vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc pdcp::square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pdcp::tag {net layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $net center $layer
}

# A port label on a metal rectangle; ports are numbered in the order given
proc pdcp::pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net center $layer
    port make
}

# An empty cell of that name.  A cell read from disk can bring another grid
# scale with it, so nothing is read from an earlier run.
proc pdcp::fresh {cell} {
    if {$cell ni [cellname list allcells]} { cellname create $cell }
    load $cell
    units internal
    box values -20000000 -20000000 20000000 20000000
    select area
    delete
    select clear
    box values 0 0 0 0
}

# ----------------------------------------------------------------------------- vias
# Cut sizes as Magic draws them, with pads that meet the enclosure and area rules
# of both metals.  Level 0 is li to m1, 1 is m1 to m2, and so on up to m4.

namespace eval pdcp {
    variable metal {locali metal1 metal2 metal3 metal4 metal5}
    variable cut   {mcon via1 via2 via3 via4}
    variable csize {0.17 0.26 0.28 0.32 1.18}
    variable below {0.23 0.32 0.38 0.50 1.40}
    variable above {0.29 0.32 0.50 0.50 1.60}
}

proc pdcp::via {level x y} {
    variable metal
    variable cut
    variable csize
    variable below
    variable above
    square [lindex $metal $level] $x $y [lindex $below $level]
    square [lindex $metal [expr {$level + 1}]] $x $y [lindex $above $level]
    square [lindex $cut $level] $x $y [lindex $csize $level]
}

proc pdcp::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# A via whose metals are given as {width height}, for stubs at the finger pitch
# where the square pads of pdcp::via would close the metal1 spacing
proc pdcp::via_pads {level x y lower upper} {
    variable metal
    variable cut
    variable csize
    lassign $lower wl hl
    lassign $upper wu hu
    rect [lindex $metal $level] [expr {$x - $wl / 2.0}] [expr {$y - $hl / 2.0}] [expr {$x + $wl / 2.0}] [expr {$y + $hl / 2.0}]
    square [lindex $cut $level] $x $y [lindex $csize $level]
    rect [lindex $metal [expr {$level + 1}]] [expr {$x - $wu / 2.0}] [expr {$y - $hu / 2.0}] [expr {$x + $wu / 2.0}] [expr {$y + $hu / 2.0}]
}

# Metal level number of a Magic layer name
proc pdcp::level {layer} {
    variable metal
    set found [lsearch $metal $layer]
    if {$found < 0} { set found [lsearch {li m1 m2 m3 m4 m5} $layer] }
    return $found
}

# ----------------------------------------------------------------------------- netlist
# Sizes and nets come from the schematic's netlist so that LVS sees what xschem wrote.

proc pdcp::read_netlist {{file {}}} {
    variable netlist
    variable devices
    if {$file eq {}} { set file $netlist }
    set handle [open $file]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {![regexp -nocase {^X(\S+)\s+(.*)$} $line -> name rest]} { continue }
        set words [regexp -all -inline {\S+} $rest]
        set model {}
        set params [dict create]
        set pins {}
        foreach word $words {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {$model eq {}} {
                if {[string match sky130_fd_pr__* $word]} { set model $word } else { lappend pins $word }
            }
        }
        set devices($name) [dict create model $model pins $pins params $params]
    }
}

proc pdcp::pins {name} {
    variable devices
    return [dict get $devices($name) pins]
}

# ----------------------------------------------------------------------------- devices
# Every transistor is the kit's own parametric cell, drawn once for each set of
# parameters.  Guard rings are left out because the rows carry their own taps.

proc pdcp::devcell {model w l nf {extra {}}} {
    set parameters [dict merge [sky130::${model}_defaults] \
        [dict create w $w l $l nf $nf m 1 guard 0] $extra]
    set name "${model}_[string map {. p} w${w}_l${l}_nf${nf}]"
    foreach {key value} $extra { append name "_$key$value" }
    if {$name ni [cellname list allcells]} {
        cellname create $name
        pushstack $name
        sky130::${model}_draw $parameters
        property library sky130
        property gencell $model
        property parameters $parameters
        popstack
    }
    return $name
}

# Local geometry of a device cell, in um about its own origin
proc pdcp::measure {cell model w l nf} {
    variable geometry
    if {[info exists geometry($cell)]} { return $geometry($cell) }
    pushstack $cell
    box values -1000000 -1000000 1000000 1000000
    set diff [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
    select clear
    select area $diff
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    select area polycont
    set pads [select bbox]
    select clear
    popstack
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {($k - $nf / 2.0) * $pitch}] }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {($k + 0.5 - $nf / 2.0) * $pitch}] }
    set result [dict create strips $strips gates $gates \
        diff [list [expr {$dx1 / 200.0}] [expr {$dy1 / 200.0}] [expr {$dx2 / 200.0}] [expr {$dy2 / 200.0}]]]
    if {[llength $pads] == 4} {
        lassign $pads px1 py1 px2 py2
        dict set result pad [expr {($py1 + $py2) / 400.0}]
    }
    set geometry($cell) $result
    return $result
}

# Places one device of the netlist with its origin at (x, y).  Orientation 0, h,
# v or 180.  Returns its geometry in the parent: strips (x of the source and drain
# columns, left to right), gates (x), diff {x1 y1 x2 y2} and pad (y of the gate
# contacts), and its netlist pins {d g s b}.
proc pdcp::device {name x y {orient 0} {extra {}}} {
    variable devices
    set params [dict get $devices($name) params]
    set model [dict get $devices($name) model]
    set nf [dict get $params nf]
    set w [expr {[dict get $params w] / double($nf)}]
    set w [string trimright [string trimright [format %.3f $w] 0] .]
    set l [dict get $params l]
    set cell [devcell $model $w $l $nf $extra]
    set local [measure $cell $model $w $l $nf]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
    identify $name
    set sx [expr {$orient in {h 180} ? -1 : 1}]
    set sy [expr {$orient in {v 180} ? -1 : 1}]
    set strips {}
    foreach s [dict get $local strips] { lappend strips [expr {$x + $sx * $s}] }
    set gates {}
    foreach g [dict get $local gates] { lappend gates [expr {$x + $sx * $g}] }
    lassign [dict get $local diff] x1 y1 x2 y2
    set xs [lsort -real [list [expr {$x + $sx * $x1}] [expr {$x + $sx * $x2}]]]
    set ys [lsort -real [list [expr {$y + $sy * $y1}] [expr {$y + $sy * $y2}]]]
    set result [dict create strips [lsort -real $strips] gates [lsort -real $gates] \
        diff [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]] \
        pins [pins $name] model $model w $w l $l nf $nf]
    if {[dict exists $local pad]} { dict set result pad [expr {$y + $sy * [dict get $local pad]}] }
    return $result
}

# Diffusion extent of a device about its origin, before placement
proc pdcp::extent {name {extra {}}} {
    variable devices
    set params [dict get $devices($name) params]
    set model [dict get $devices($name) model]
    set nf [dict get $params nf]
    set w [expr {[dict get $params w] / double($nf)}]
    set w [string trimright [string trimright [format %.3f $w] 0] .]
    set l [dict get $params l]
    set cell [devcell $model $w $l $nf $extra]
    return [measure $cell $model $w $l $nf]
}

# ----------------------------------------------------------------------------- rails
# A supply rail: tap diffusion with a contact row, li and m1 over it.  kind is n
# (n tap in the well, for vdd) or p (p tap, for vss).

proc pdcp::rail {kind x1 x2 y {width 0.8}} {
    set tap [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    hwire $tap $x1 $x2 $y 0.41
    hwire locali [expr {$x1 + 0.05}] [expr {$x2 - 0.05}] $y 0.33
    hwire $contact [expr {$x1 + 0.04}] [expr {$x2 - 0.04}] $y 0.17
    hwire metal1 [expr {$x1 - 0.1}] [expr {$x2 + 0.1}] $y $width
    hwire mcon [expr {$x1 + 0.04}] [expr {$x2 - 0.04}] $y 0.17
}

# ----------------------------------------------------------------------------- tracks
# Horizontal tracks in a channel are packed left to right: a net takes the lowest
# track whose earlier spans end a spacing short of its own.  A net and its mirror
# image are placed together so that the UP and DN halves get the same track.

proc pdcp::pack {spans pairs spacing} {
    set taken {}
    set result [dict create]
    set order {}
    foreach pair $pairs {
        lassign $pair a b
        if {[dict exists $spans $a]} { lappend order $pair }
    }
    foreach {net span} $spans {
        set paired 0
        foreach pair $order { if {$net in $pair} { set paired 1 } }
        if {!$paired} { lappend order [list $net] }
    }
    set groups {}
    foreach group $order {
        set members {}
        foreach net [lsort -unique $group] { if {[dict exists $spans $net]} { lappend members $net } }
        if {[llength $members] == 2} {
            lassign [dict get $spans [lindex $members 0]] lo1 hi1
            lassign [dict get $spans [lindex $members 1]] lo2 hi2
            if {$lo1 < $hi2 + $spacing && $lo2 < $hi1 + $spacing} {
                lappend groups [lrange $members 0 0] [lrange $members 1 1]
                continue
            }
        }
        lappend groups $members
    }
    foreach members $groups {
        for {set track 0} {1} {incr track} {
            set free 1
            foreach net $members {
                lassign [dict get $spans $net] lo hi
                if {[dict exists $taken $track]} {
                    foreach used [dict get $taken $track] {
                        lassign $used ulo uhi
                        if {$lo < $uhi + $spacing && $ulo < $hi + $spacing} { set free 0 }
                    }
                }
            }
            if {$free} { break }
        }
        foreach net $members {
            dict lappend taken $track [dict get $spans $net]
            dict set result $net $track
        }
    }
    return $result
}

# ----------------------------------------------------------------------------- output

proc pdcp::finish {top} {
    load $top
    select top cell
    writeall force
    gds write $top.gds
}

# ----------------------------------------------------------------------------- front end
# Two flip-flop paths, the reset gate and the overlap latches in one pfet row over
# one nfet row.  The UP half (suffix a) lies left of x = 0 and the DN half (suffix
# b) is its mirror image.  Source and drain nets leave the rows on m2 to m3 tracks
# above (pfets) and below (nfets), gates leave on m1 to m2 tracks between the rows,
# and m4 columns join the channels.

namespace eval pdcp {
    # Columns from the outer edge to the axis, {pfet nfet}
    variable half_a {
        {MP25a MN25a} {MP24a MN24a} {MP23a MN23a} {MP22a MN22a} {MP21a -} {- MN21a}
        {MP20a MN20a} {MP10a MN10a} {MP7a -} {- MN9a} {MP8a MN8a} {MP4a MN6a}
        {MP2a MN5a} {MP1a MN3a} {MP11 MN11} {- MN14} {MP15 MN15}
    }
    variable half_b {
        {MP25b MN25b} {MP24b MN24b} {MP23b MN23b} {MP22b MN22b} {MP21b -} {- MN21b}
        {MP20b MN20b} {MP10b MN10b} {MP7b -} {- MN9b} {MP8b MN8b} {MP4b MN6b}
        {MP2b MN5b} {MP1b MN3b} {MP12 MN13} {- MN12} {MP16 MN16}
    }
    variable mirror {
        {x1a x1b} {xa xb} {ya yb} {y1a y1b} {xba xbb} {up dn} {upb dnb} {upd dnd}
        {l1a l1b} {l2a l2b} {upml dnmh} {upil dnih} {ref fb} {r1 r2}
    }
    variable inputs  {ref fb en}
    variable outputs {upml upil dnmh dnih}

    # Track pitches and widths in each channel
    variable upitch 0.8
    variable mpitch 0.52
    variable cpitch 0.8
}

proc pdcp::mirrored {net} {
    variable mirror
    foreach pair $mirror {
        lassign $pair a b
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    return {}
}

proc pdcp::front {{cell pdcp_front}} {
    variable half_a
    variable half_b
    variable inputs
    variable outputs
    variable upitch
    variable mpitch
    variable cpitch
    variable mirror

    fresh $cell

    # Column places, mirrored about x = 0
    set columns {}
    set count [llength $half_a]
    set x 0.0
    set previous 0.0
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set width 0.0
        foreach name [concat [lindex $half_a $k] [lindex $half_b $k]] {
            if {$name eq "-"} { continue }
            lassign [dict get [extent $name [devopts $name]] diff] x1 y1 x2 y2
            set width [expr {max($width, $x2 - $x1)}]
        }
        set step [expr {$width + 0.5}]
        if {$k == $count - 1} {
            set x [expr {$step / 2.0}]
        } else {
            set x [expr {$x + ($previous + $step) / 2.0}]
        }
        set previous $step
        lappend columns [list [lindex $half_a $k] [expr {-$x}] a] [list [lindex $half_b $k] $x b]
    }

    # Pfet row, diffusion tops on y = 0
    set terms {}
    set lowpad 0.0
    set wellbottom 0.0
    set left 0.0
    set right 0.0
    foreach column $columns {
        lassign $column pair x side
        set name [lindex $pair 0]
        set left [expr {min($left, $x - 1.0)}]
        set right [expr {max($right, $x + 1.0)}]
        if {$name eq "-"} { continue }
        set local [extent $name [devopts $name]]
        lassign [dict get $local diff] x1 y1 x2 y2
        set g [device $name $x [expr {-$y2}] 0 [devopts $name]]
        lappend terms {*}[sdterms $g $side upper 0.0]
        lappend terms [list [lindex [dict get $g pins] 1] middle [lindex [dict get $g gates] 0] [dict get $g pad]]
        set lowpad [expr {min($lowpad, [dict get $g pad])}]
        set wellbottom [expr {min($wellbottom, [lindex [dict get $g diff] 1] - 0.5)}]
    }

    # Nfet terms at a trial height to size the channels
    set nterms {}
    set padrise 0.0
    foreach column $columns {
        lassign $column pair x side
        set name [lindex $pair 1]
        if {$name eq "-"} { continue }
        set local [extent $name [devopts $name]]
        lassign [dict get $local diff] x1 y1 x2 y2
        set padrise [expr {max($padrise, [dict get $local pad] - $y1)}]
    }

    # Connector columns: one m4 column for each net that spans channels or is a port
    set trial {}
    foreach column $columns {
        lassign $column pair x side
        set name [lindex $pair 1]
        if {$name eq "-"} { continue }
        set pins [pins $name]
        lassign [sdnets $pins $side] lnet rnet
        set local [extent $name [devopts $name]]
        set strips [dict get $local strips]
        if {$lnet ne "vss"} { lappend trial [list $lnet lower [expr {$x + [lindex $strips 0]}] 0] }
        if {$rnet ne "vss"} { lappend trial [list $rnet lower [expr {$x + [lindex $strips end]}] 0] }
        lappend trial [list [lindex $pins 1] middle [expr {$x + [lindex [dict get $local gates] 0]}] 0]
    }
    set all [concat $terms $trial]
    set channels [dict create]
    set places [dict create]
    foreach term $all {
        lassign $term net channel tx
        dict lappend channels $net $channel
        dict lappend places $net $tx
    }
    foreach net {vdd vss} { if {[dict exists $channels $net]} { dict lappend channels $net rail } }
    foreach net [concat $inputs $outputs] { dict lappend channels $net port }
    set connectors [dict create]
    set used {}
    foreach net [lsort [dict keys $channels]] {
        if {[llength [lsort -unique [dict get $channels $net]]] < 2} { continue }
        if {[dict exists $connectors $net]} { continue }
        set partner [mirrored $net]
        if {$partner ne {} && ![dict exists $channels $partner]} { set partner {} }
        set xs [dict get $places $net]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        for {set step 0} {1} {incr step} {
            set offset [expr {($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.1}]
            set cx [expr {round(($centre + $offset) * 20) / 20.0}]
            set ok 1
            foreach other $used {
                if {abs($other - $cx) < $cpitch} { set ok 0 }
                if {$partner ne {} && abs($other + $cx) < $cpitch} { set ok 0 }
            }
            if {$partner ne {} && abs(2 * $cx) < $cpitch} { set ok 0 }
            if {$ok} { break }
        }
        dict set connectors $net $cx
        lappend used $cx
        if {$partner ne {}} {
            dict set connectors $partner [expr {-$cx}]
            lappend used [expr {-$cx}]
        }
    }

    # Spans and tracks
    set pairs $mirror
    foreach channel {upper middle lower} {
        set spans [dict create]
        foreach term $all {
            lassign $term net ch tx
            if {$ch ne $channel} { continue }
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] lo hi
                dict set spans $net [list [expr {min($lo, $tx)}] [expr {max($hi, $tx)}]]
            } else {
                dict set spans $net [list $tx $tx]
            }
        }
        foreach net [dict keys $spans] {
            if {[dict exists $connectors $net]} {
                lassign [dict get $spans $net] lo hi
                set cx [dict get $connectors $net]
                dict set spans $net [list [expr {min($lo, $cx)}] [expr {max($hi, $cx)}]]
            }
        }
        set padded [dict create]
        foreach {net span} $spans {
            lassign $span lo hi
            dict set padded $net [list [expr {$lo - 0.25}] [expr {$hi + 0.25}]]
        }
        set spacing [expr {$channel eq "middle" ? 0.14 : 0.3}]
        set track($channel) [pack $padded $pairs $spacing]
        set extent($channel) $spans
        set depth($channel) 0
        foreach {net t} $track($channel) { set depth($channel) [expr {max($depth($channel), $t + 1)}] }
    }
    puts "front end tracks: upper $depth(upper), middle $depth(middle), lower $depth(lower)"

    # Heights
    set ytrack(upper) 1.5
    set vddy [expr {1.5 + $upitch * $depth(upper) + 0.1}]
    set ytrack(middle) [expr {$lowpad - 0.55}]
    set highpad [expr {$ytrack(middle) - $mpitch * ($depth(middle) - 1) - 0.55}]
    set nbottom [expr {$highpad - $padrise}]
    set ytrack(lower) [expr {$nbottom - 1.5}]
    set vssy [expr {$ytrack(lower) - $upitch * $depth(lower) + $upitch - 0.1 - $upitch}]
    set vssy [expr {$ytrack(lower) - $upitch * ($depth(lower) - 1) - $upitch - 0.1}]
    set sign(upper) 1
    set sign(middle) -1
    set sign(lower) -1
    set pitch(upper) $upitch
    set pitch(middle) $mpitch
    set pitch(lower) $upitch

    # Nfet row, diffusion bottoms on nbottom
    foreach column $columns {
        lassign $column pair x side
        set name [lindex $pair 1]
        if {$name eq "-"} { continue }
        set local [extent $name [devopts $name]]
        lassign [dict get $local diff] x1 y1 x2 y2
        set g [device $name $x [expr {$nbottom - $y1}] 0 [devopts $name]]
        lappend terms {*}[sdterms $g $side lower 0.0]
        lappend terms [list [lindex [dict get $g pins] 1] middle [lindex [dict get $g gates] 0] [dict get $g pad]]
    }

    # Supply rails, the well, and straps from the rows to the rails
    set left [expr {min($left, -[expr {abs($left)}])}]
    set right [expr {-$left}]
    rect nwell [expr {$left - 0.5}] [expr {$wellbottom}] [expr {$right + 0.5}] [expr {$vddy + 0.6}]
    rail n $left $right $vddy
    rail p $left $right $vssy
    foreach strap [concat [straps upper] [straps lower]] {
        lassign $strap net x y
        if {$net eq "vdd"} { vwire metal1 $x $y $vddy 0.23 }
        if {$net eq "vss"} { vwire metal1 $x $y $vssy 0.23 }
    }

    # Tracks
    foreach channel {upper middle lower} {
        set layer [expr {$channel eq "middle" ? "metal2" : "metal3"}]
        set width [expr {$channel eq "middle" ? 0.38 : 0.5}]
        foreach {net span} $extent($channel) {
            set y [expr {$ytrack($channel) + $sign($channel) * $pitch($channel) * [dict get $track($channel) $net]}]
            set ty($channel,$net) $y
            lassign $span lo hi
            hwire $layer $lo $hi $y $width
        }
    }

    # Terminal stubs
    foreach term $terms {
        lassign $term net channel tx y0
        set y $ty($channel,$net)
        if {$channel eq "middle"} {
            vwire metal1 $tx $y0 $y 0.23
            via 1 $tx $y
        } else {
            vwire metal2 $tx $y0 $y 0.2
            via 1 $tx $y0
            via 2 $tx $y
        }
    }

    # Connector columns and ports
    set top [expr {$vddy + 1.6}]
    set bottom [expr {$vssy - 1.6}]
    foreach {net cx} $connectors {
        set ys {}
        foreach channel {upper middle lower} {
            if {![info exists ty($channel,$net)]} { continue }
            set y $ty($channel,$net)
            lappend ys $y
            if {$channel eq "middle"} { stack $cx $y 2 4 } else { via 3 $cx $y }
        }
        if {$net eq "vdd"} { stack $cx $vddy 1 4; lappend ys $vddy }
        if {$net eq "vss"} { stack $cx $vssy 1 4; lappend ys $vssy }
        if {$net in $inputs} { lappend ys $top }
        if {$net in $outputs} { lappend ys $bottom }
        vwire metal4 $cx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
        if {$net in $inputs} { pin $net metal4 [expr {$cx - 0.2}] [expr {$top - 0.8}] [expr {$cx + 0.2}] [expr {$top + 0.2}] }
        if {$net in $outputs} { pin $net metal4 [expr {$cx - 0.2}] [expr {$bottom - 0.2}] [expr {$cx + 0.2}] [expr {$bottom + 0.8}] }
    }
    pin vdd metal1 $left [expr {$vddy - 0.4}] [expr {$left + 1.0}] [expr {$vddy + 0.4}]
    pin vss metal1 $left [expr {$vssy - 0.4}] [expr {$left + 1.0}] [expr {$vssy + 0.4}]
    save $cell
    return [dict create left $left right $right top [expr {$top + 0.2}] bottom [expr {$bottom - 0.2}] \
        vdd $vddy vss $vssy connectors $connectors]
}

# Gate contacts face the gate channel: below a pfet, above an nfet
proc pdcp::devopts {name} {
    variable devices
    if {[string match *pfet* [dict get $devices($name) model]]} { return {topc 0 botc 1} }
    return {topc 1 botc 0}
}

# Nets on the left and right diffusion strips.  The UP half has its source on the
# left and the DN half has it on the right, so the halves mirror.
proc pdcp::sdnets {pins side} {
    lassign $pins d g s b
    if {$side eq "a"} { return [list $s $d] }
    return [list $d $s]
}

# Source and drain terminals of a placed device.  The strip on the left is taken
# out nearer the row than the one on the right, so their vias do not meet.
proc pdcp::sdterms {g side channel dummy} {
    variable strapped
    lassign [sdnets [dict get $g pins] $side] lnet rnet
    lassign [dict get $g diff] x1 y1 x2 y2
    set strips [dict get $g strips]
    set result {}
    set rail [expr {$channel eq "upper" ? "vdd" : "vss"}]
    set edge [expr {$channel eq "upper" ? $y2 : $y1}]
    set dir [expr {$channel eq "upper" ? 1 : -1}]
    foreach net [list $lnet $rnet] x [list [lindex $strips 0] [lindex $strips end]] rise {0.35 0.85} {
        if {$net eq $rail} {
            lappend strapped($channel) [list $net $x $edge]
            continue
        }
        set y [expr {$edge + $dir * $rise}]
        vwire metal1 $x $edge $y 0.23
        lappend result [list $net $channel $x $y]
    }
    return $result
}

proc pdcp::straps {channel} {
    variable strapped
    if {![info exists strapped($channel)]} { return {} }
    return $strapped($channel)
}

# ----------------------------------------------------------------------------- top cell
# The front end sits over the pump with its axis on the axis of the pump's switch
# inputs.  Each net between them, and each supply, runs down on m4, across on m3
# in the gap between the two cells, and down on m4 again.

namespace eval pdcp {
    variable crossing {upml upil dnmh dnih}
    variable pumpports {b0 b1 pb nb vctrl}
    variable gappitch 1.0
}

# Port rectangles of a saved cell, {net {layer x1 y1 x2 y2}} in um
proc pdcp::ports {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set scale 1.0
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} { set scale [expr {$numerator / double($denominator)}] }
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 net]} {
            set um [expr {$scale * 0.01}]
            dict set result $net [list $layer [expr {$x1 * $um}] [expr {$y1 * $um}] [expr {$x2 * $um}] [expr {$y2 * $um}]]
        }
    }
    return $result
}

proc pdcp::bbox {cell} {
    load $cell
    units internal
    select top cell
    set result {}
    foreach value [select bbox] { lappend result [expr {$value / 200.0}] }
    select clear
    return $result
}

# Rectangle of a port, moved by (dx, dy)
proc pdcp::moved {port dx dy} {
    lassign $port layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# From a port rectangle up to m4 at its centre, or lift um above its top edge
# so that the vias keep clear of the cell's own wiring
proc pdcp::rise {port {lift 0}} {
    lassign $port layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    if {$lift > 0} {
        set y [expr {$y2 + $lift - 0.3}]
        rect $layer $x1 $y1 $x2 [expr {$y2 + $lift}]
    }
    set from [level $layer]
    if {$from < 4} { stack $x $y $from 4 }
    return [list $x $y]
}

# Down from a at m4 to the gap at height y, across on m3 and down to b
proc pdcp::link {a b y width} {
    lassign $a xa ya
    lassign $b xb yb
    vwire metal4 $xa $ya $y $width
    vwire metal4 $xb $y $yb $width
    hwire metal3 $xa $xb $y $width
    square metal3 $xa $y 0.5
    square metal3 $xb $y 0.5
    via 3 $xa $y
    via 3 $xb $y
}

proc pdcp::top {{cell pdcp}} {
    variable crossing
    variable pumpports
    variable gappitch
    variable mirror

    set frame [front]
    # The pump's script works in microns
    units microns
    snap internal
    if {[info commands ::pdcp::pump] ne {}} { pdcp::pump } else { pump::draw pdcp_pump }
    load pdcp_pump
    save pdcp_pump
    units internal
    set fp [ports pdcp_front]
    set pp [ports pdcp_pump]
    lassign [bbox pdcp_pump] px1 py1 px2 py2
    lassign [bbox pdcp_front] fx1 fy1 fx2 fy2

    # Routes across the gap and their heights
    set routes {}
    foreach net $crossing { lappend routes [list $net [dict get $fp $net] [dict get $pp $net]] }
    set axis [expr {([lindex [dict get $pp upml] 1] + [lindex [dict get $pp upml] 3] \
        + [lindex [dict get $pp dnmh] 1] + [lindex [dict get $pp dnmh] 3]) / 4.0}]
    set spans [dict create]
    foreach route $routes {
        lassign $route net f p
        set xf [expr {([lindex $f 1] + [lindex $f 3]) / 2.0 + $axis}]
        set xp [expr {([lindex $p 1] + [lindex $p 3]) / 2.0}]
        dict set spans $net [list [expr {min($xf, $xp) - 0.5}] [expr {max($xf, $xp) + 0.5}]]
    }
    set supplies [dict create vdd [list [dict get $frame left] [dict get $frame vdd]] \
                              vss [list [dict get $frame right] [dict get $frame vss]]]
    foreach net {vdd vss} {
        lassign [dict get $supplies $net] xs ys
        set xs [expr {$xs + ($net eq "vdd" ? -0.8 : 0.8) + $axis}]
        set p [dict get $pp $net]
        set xp [expr {([lindex $p 1] + [lindex $p 3]) / 2.0}]
        dict set spans $net [list [expr {min($xs, $xp) - 0.8}] [expr {max($xs, $xp) + 0.8}]]
    }
    set tracks [pack $spans $mirror 0.3]
    set depth 0
    foreach {net t} $tracks { set depth [expr {max($depth, $t + 1)}] }
    set gap [expr {$gappitch * ($depth + 1) + 1.5}]
    set dy [expr {$py2 + $gap - $fy1}]

    fresh $cell
    getcell pdcp_pump child 0 0 parent 0 0
    identify pump
    box values 0 0 0 0
    getcell pdcp_front child 0 0 parent [u $axis] [u $dy]
    identify front

    # Crossing nets and supplies
    foreach net [concat $crossing {vdd vss}] {
        set y [expr {$py2 + $gap - $gappitch * (1 + [dict get $tracks $net])}]
        set p [rise [dict get $pp $net] 1.0]
        if {$net in {vdd vss}} {
            lassign [dict get $supplies $net] xs ys
            set xs [expr {$xs + ($net eq "vdd" ? -0.8 : 0.8) + $axis}]
            set ys [expr {$ys + $dy}]
            hwire metal1 $xs [expr {$xs + ($net eq "vdd" ? 1.0 : -1.0)}] $ys 0.8
            stack $xs $ys 1 4
            link [list $xs $ys] $p $y 0.4
        } else {
            set f [moved [dict get $fp $net] $axis $dy]
            link [rise $f] $p $y 0.4
        }
    }

    # Ports of the block, in the schematic's order
    foreach net {ref fb en} {
        set port [moved [dict get $fp $net] $axis $dy]
        pin $net {*}$port
    }
    foreach net $pumpports {
        pin $net {*}[dict get $pp $net]
    }
    pin vdd {*}[moved [dict get $fp vdd] $axis $dy]
    pin vss {*}[moved [dict get $fp vss] $axis $dy]
    save $cell
}

# ----------------------------------------------------------------------------- build
# PDCP_CELLS=front or pump draws one part alone; the default is the whole cell.

if {[info exists ::env(PDCP_CELLS)]} { set pdcp::cells $::env(PDCP_CELLS) } else { set pdcp::cells all }
if {![info exists pdcp::library_only]} {
    pdcp::read_netlist
    if {$pdcp::cells eq "front"} {
        pdcp::front
        pdcp::finish pdcp_front
    } else {
        source [file join $pdcp::root layout pdcp_pump.tcl]
        if {$pdcp::cells eq "pump"} {
            pdcp::pump
            pdcp::finish pdcp_pump
        } else {
            pdcp::top
            pdcp::finish pdcp
        }
    }
    quit -noprompt
}
