namespace eval doubled {
    # ROW (um)
    variable pitch 0.51          ;# finger pitch of the kit's MOS generator at l = 0.13
    variable x0 0.6              ;# left edge of slot 0's active, with room for a port's landing
    variable height 6.04
    variable rail 0.6
    variable trackpitch 0.4
    variable trackwidth 0.22
    variable m2width 0.28
    variable viapad 0.36         ;# Metal1 that holds one Via1 and meets the Metal1 area rule

    # SET BY BEGIN AND DEVICE
    variable ntop 0              ;# top edge of the NMOS row
    variable pbot 0              ;# bottom edge of the PMOS row
    variable track0 0
    variable tracks 0
    variable columns {}
    variable gatecols {}
    variable right 0
    variable extent 0
    variable width 0
}

# DRAWING PRIMITIVES

proc doubled::rect {layer x1 y1 x2 y2} {
    lamina::rect $layer $x1 $y1 $x2 $y2
}

proc doubled::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc doubled::track_y {index} {
    variable track0
    variable trackpitch
    return [expr {$track0 + $index * $trackpitch}]
}

# A Via1 array whose cut area is x1..x2, y1..y2, with Metal1 and Metal2 end
# caps of 0.05 um along dir (h or v).
proc doubled::via1 {x1 y1 x2 y2 dir} {
    if {$dir eq "v"} {
        rect m1 $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.045}]
        rect m2 $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.045}]
    } else {
        rect m1 [expr {$x1 - 0.045}] $y1 [expr {$x2 + 0.045}] $y2
        rect m2 [expr {$x1 - 0.045}] $y1 [expr {$x2 + 0.045}] $y2
    }
    rect via1 $x1 $y1 $x2 $y2
}

# CELL

# top is the top edge of the NMOS row, at least 0.73 um above the widest
# NMOS's width so its gates clear the substrate tie's pSD (pSD.j). The
# channel above it holds count tracks and sets the PMOS row's bottom edge.
proc doubled::begin {name top count} {
    variable columns
    variable gatecols
    variable right
    variable ntop
    variable pbot
    variable track0
    variable tracks
    variable trackpitch
    set ntop $top
    set tracks $count
    set track0 [snap [expr {$top + 0.22}]]
    set pbot [snap [expr {$track0 + ($tracks - 1) * $trackpitch + 0.22}]]
    lamina::begin $name
    set columns {}
    set gatecols {}
    set right 0
}

# Place a kit MOS whose active starts at slot, in row n or p. sd gives the
# net of each diffusion column (a rail, a signal, or - for an inner stack
# node), gates the net of each finger. cover is the share of each
# diffusion's height that the kit's generator fills with contacts, centred.
proc doubled::device {row slot nf w sd gates {cover 100}} {
    variable pitch
    variable x0
    variable ntop
    variable pbot
    variable columns
    variable gatecols
    variable right

    if {[llength $sd] != $nf + 1 || [llength $gates] != $nf} {
        error "$nf fingers need [expr {$nf + 1}] diffusion nets and $nf gates"
    }
    set ax [expr {$x0 + $slot * $pitch}]
    if {$row eq "n"} {
        set ay [expr {$ntop - $w}]
        set type sg13_lv_nmos
    } else {
        set ay $pbot
        set type sg13_lv_pmos
    }
    set cx [expr {$ax + 0.15 + $nf * $pitch / 2.0}]
    set cy [expr {$ay + $w / 2.0}]
    lamina::device $type $cx $cy 0 [list w $w l 0.13 nf $nf topc 0 botc 0 diffcov $cover]

    set contacts [expr {($w - 0.14) * $cover / 100.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [snap [expr {$ax + 0.15 + $i * $pitch}]]
        lappend columns [list $x $row [lindex $sd $i] $ay [expr {$ay + $w}] $contacts]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [snap [expr {$ax + 0.405 + $i * $pitch}]]
        lappend gatecols [list $x $row [lindex $gates $i] $ay [expr {$ay + $w}]]
    }
    set edge [expr {$ax + $nf * $pitch + 0.30}]
    if {$edge > $right} {set right $edge}
}

# RAILS, TIES AND WELL
# Both rails are Metal1 and Metal2 stitched by Via1, for the output stage's
# current. The substrate tie stops 0.2 um short of the cell's sides, so that
# the ties of abutting cells keep the pSD space (pSD.b); the well tie stops
# 0.25 um short for its well enclosure (NW.e).
proc doubled::rails {} {
    variable height
    variable rail
    variable pbot
    variable right
    variable extent
    variable width
    variable x0

    set width [snap [expr {max($right + $x0, $extent + 0.2)}]]
    set w $width
    set h $height
    foreach {lo hi} [list 0 $rail [expr {$h - $rail}] $h] {
        rect m1 0 $lo $w $hi
        rect m2 0 $lo $w $hi
        set mid [expr {($lo + $hi) / 2.0}]
        rect via1 0.2 [expr {$mid - 0.1}] [expr {$w - 0.2}] [expr {$mid + 0.1}]
    }

    lamina::ptap 0.2 0.1 [expr {$w - 0.2}] 0.4
    rect nwell 0 [expr {$pbot - 0.31}] $w $h
    lamina::ntap 0.25 [expr {$h - 0.54}] [expr {$w - 0.25}] [expr {$h - 0.24}]
}

# ROUTING
# A signal net runs on a Metal1 track in the channel between the rows, at
# the index that trackmap gives. Drains reach it through Metal2 over their
# diffusion column, gates through poly. Sources run in Metal1 to the rails.
# A net in bars has its drains joined instead by a Metal2 bar of the given
# width over the PMOS row; if it has a track too, one Metal2 link from the
# bar reaches it over the source column of the given slot, so the track
# starts at the net's gates. ports gives the side of each port, polybars
# the nets whose gates share one contact.
proc doubled::route {trackmap {bars {}} {ports {}} {polybars {}}} {
    variable columns
    variable gatecols
    variable height
    variable rail
    variable viapad
    variable trackwidth
    variable m2width
    variable x0
    variable pitch
    variable tracks

    variable extent 0
    variable barspans [dict create]
    variable m2cols [dict create]
    set reach [dict create]
    set m2spans {}

    dict for {net index} $trackmap {
        if {$index < 0 || $index >= $tracks} {
            error "track $index of $net is outside the channel's $tracks tracks"
        }
    }

    # BAR ROWS
    set barrows [dict create]
    set links [dict create]
    dict for {net spec} $bars {
        lassign $spec barwidth linkslot
        if {$linkslot ne ""} {
            dict set links $net [snap [expr {$x0 + $linkslot * $pitch + 0.15}]]
        }
        set ylo 99
        set yhi -99
        foreach c $columns {
            lassign $c x row cnet clo chi
            if {$cnet eq $net && $row eq "p"} {
                set ylo [expr {min($ylo, $clo)}]
                set yhi [expr {max($yhi, $chi)}]
            }
        }
        set y [expr {($ylo + $yhi) / 2.0}]
        dict set barrows $net [list [expr {$y - $barwidth / 2.0}] [expr {$y + $barwidth / 2.0}]]
    }

    # DIFFUSION COLUMNS
    set bycol [dict create]
    foreach c $columns {
        lassign $c x row net ylo yhi contacts
        set slo [expr {$ylo + 0.07}]
        set shi [expr {$yhi - 0.07}]
        if {$contacts < $shi - $slo} {
            # Pad on the centred contacts, and long enough for a Via1.
            set mid [expr {($ylo + $yhi) / 2.0}]
            set half [expr {max($contacts, $viapad) / 2.0}]
            set plo [snap [expr {max($mid - $half, $slo)}]]
            set phi [snap [expr {min($mid + $half, $shi)}]]
            if {$phi - $plo < $viapad} {
                set plo [expr {$row eq "n" ? $phi - $viapad : $plo}]
                set phi [expr {$row eq "n" ? $phi : $plo + $viapad}]
            }
        } elseif {$row eq "n"} {
            set plo [expr {max(min($slo, $shi - $viapad), $rail + 0.22)}]
            set phi $shi
        } else {
            set plo $slo
            set phi [expr {min(max($shi, $slo + $viapad), $height - $rail - 0.22)}]
        }
        if {$net eq "-"} {
            rect m1 [expr {$x - 0.13}] $plo [expr {$x + 0.13}] $phi
            continue
        }
        if {$net eq "vss" || $net eq "vdd"} {
            if {($net eq "vss") != ($row eq "n")} {
                error "$net on a $row diffusion at x = $x"
            }
            if {$row eq "n"} {
                rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $shi
            } else {
                rect m1 [expr {$x - 0.13}] $slo [expr {$x + 0.13}] $height
            }
            continue
        }
        if {![dict exists $trackmap $net] && ![dict exists $bars $net]} {
            error "no track for net $net"
        }
        rect m1 [expr {$x - 0.13}] $plo [expr {$x + 0.13}] $phi
        via1 [expr {$x - 0.1}] [expr {$plo + 0.045}] [expr {$x + 0.1}] [expr {$phi - 0.045}] v
        dict lappend bycol $x [list $row $net $plo $phi]
    }

    # METAL2 COLUMNS
    dict for {x items} $bycol {
        set nets {}
        foreach item $items {
            lassign $item row net plo phi
            dict set nets $net $row [list $plo $phi]
        }
        dict for {net rows} $nets {
            set lo 99
            set hi -99
            if {[dict exists $trackmap $net] && ![dict exists $barrows $net]} {
                set t [track_y [dict get $trackmap $net]]
                set lo [expr {$t - 0.1}]
                set hi [expr {$t + 0.1}]
                via1 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}] h
                dict lappend reach $net $x
            }
            if {[dict exists $barrows $net]} {
                lassign [dict get $barrows $net] blo bhi
                set lo [expr {min($lo, $blo)}]
                set hi [expr {max($hi, $bhi)}]
            }
            dict for {row span} $rows {
                set lo [expr {min($lo, [lindex $span 0])}]
                set hi [expr {max($hi, [lindex $span 1])}]
            }
            rect m2 [expr {$x - $m2width / 2.0}] $lo [expr {$x + $m2width / 2.0}] $hi
            lappend m2spans [list $x $lo $hi $net]
            dict lappend m2cols $net [list $x $lo $hi]
        }
    }
    foreach a $m2spans {
        foreach b $m2spans {
            lassign $a xa loa hia na
            lassign $b xb lob hib nb
            if {$xa == $xb && $na ne $nb && $loa < $lob && $hia + 0.21 > $lob} {
                error "Metal2 of $na and $nb too close at x = $xa"
            }
        }
    }

    # BARS
    dict for {net link} $links {
        set t [track_y [dict get $trackmap $net]]
        lassign [dict get $barrows $net] blo bhi
        rect m2 [expr {$link - $m2width / 2.0}] [expr {$t - 0.1}] [expr {$link + $m2width / 2.0}] $bhi
        via1 [expr {$link - 0.1}] [expr {$t - 0.1}] [expr {$link + 0.1}] [expr {$t + 0.1}] h
        dict lappend reach $net $link
        foreach s $m2spans {
            lassign $s x mlo mhi mnet
            if {$x == $link && $mlo < $bhi + 0.21 && $mhi > $t - 0.31} {
                error "link of $net meets the Metal2 of $mnet at x = $x"
            }
        }
        lappend m2spans [list $link [expr {$t - 0.1}] $bhi $net]
    }
    dict for {net spec} $bars {
        lassign [dict get $barrows $net] blo bhi
        set xs {}
        foreach c $columns {
            lassign $c x row cnet
            if {$cnet eq $net} {lappend xs $x}
        }
        if {[dict exists $links $net]} {lappend xs [dict get $links $net]}
        set lo [expr {[tcl::mathfunc::min {*}$xs] - $m2width / 2.0}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + $m2width / 2.0}]
        foreach s $m2spans {
            lassign $s x mlo mhi mnet
            if {$mnet ne $net && $x > $lo - 0.35 && $x < $hi + 0.35 &&
                $mhi > $blo - 0.21 && $mlo < $bhi + 0.21} {
                error "bar of $net crosses the Metal2 of $mnet at x = $x"
            }
        }
        rect m2 $lo $blo $hi $bhi
        dict set barspans $net [list $lo $blo $hi $bhi]
    }

    # GATES
    set barred [dict create]
    set bygate [dict create]
    foreach g $gatecols {
        lassign $g x row net ylo yhi
        dict set bygate $x $row [list $net $ylo $yhi]
    }
    dict for {x rows} $bygate {
        set heads {}
        if {[dict exists $rows n] && [dict exists $rows p] &&
            [lindex [dict get $rows n] 0] eq [lindex [dict get $rows p] 0]} {
            lassign [dict get $rows n] net nlo nhi
            lassign [dict get $rows p] net plo phi
            rect poly [expr {$x - 0.065}] $nhi [expr {$x + 0.065}] $plo
            lappend heads $net
        } else {
            set tn -1
            set tp 99
            if {[dict exists $rows n]} {
                lassign [dict get $rows n] net nlo nhi
                set tn [dict get $trackmap $net]
                rect poly [expr {$x - 0.065}] $nhi [expr {$x + 0.065}] [expr {[track_y $tn] + 0.15}]
                lappend heads $net
            }
            if {[dict exists $rows p]} {
                lassign [dict get $rows p] net plo phi
                set tp [dict get $trackmap $net]
                rect poly [expr {$x - 0.065}] [expr {[track_y $tp] - 0.15}] [expr {$x + 0.065}] $plo
                lappend heads $net
            }
            if {[dict exists $rows n] && [dict exists $rows p] && $tp - $tn < 2} {
                error "gates at x = $x need tracks two apart"
            }
        }
        foreach net $heads {
            if {[lsearch -exact $polybars $net] >= 0} {
                dict lappend barred $net $x
                continue
            }
            set t [track_y [dict get $trackmap $net]]
            rect poly [expr {$x - 0.15}] [expr {$t - 0.15}] [expr {$x + 0.15}] [expr {$t + 0.15}]
            rect pc [expr {$x - 0.08}] [expr {$t - 0.08}] [expr {$x + 0.08}] [expr {$t + 0.08}]
            dict lappend reach $net $x
        }
    }

    # POLY BARS
    # The gates of a net in polybars are joined by a poly bar 0.2 um high
    # along its track and contacted once, at the middle gate. At the kit's
    # 7 ohm per square for silicided poly (rsil), the farthest of six gates
    # sees about 55 ohm of bar.
    dict for {net xs} $barred {
        set t [track_y [dict get $trackmap $net]]
        set xs [lsort -real $xs]
        set x [lindex $xs [expr {[llength $xs] / 2}]]
        rect poly [expr {[lindex $xs 0] - 0.065}] [expr {$t - 0.1}] [expr {[lindex $xs end] + 0.065}] [expr {$t + 0.1}]
        rect poly [expr {$x - 0.15}] [expr {$t - 0.15}] [expr {$x + 0.15}] [expr {$t + 0.15}]
        rect pc [expr {$x - 0.08}] [expr {$t - 0.08}] [expr {$x + 0.08}] [expr {$t + 0.08}]
        dict lappend reach $net $x
    }

    # TRACKS
    # A port's track runs 0.6 um past its last contact, so that its label
    # lies on bare Metal1 and a via stack from above lands clear of the
    # Metal2 columns.
    set spans {}
    dict for {net xs} $reach {
        set index [dict get $trackmap $net]
        set t [track_y $index]
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$hi - $lo < 0.45} {
            set mid [expr {($lo + $hi) / 2.0}]
            set lo [snap [expr {$mid - 0.225}]]
            set hi [snap [expr {$mid + 0.225}]]
        }
        if {[dict exists $ports $net]} {
            if {[dict get $ports $net] eq "left"} {
                set lo [expr {$lo - 0.6}]
            } else {
                set hi [expr {$hi + 0.6}]
            }
        }
        rect m1 $lo [expr {$t - $trackwidth / 2.0}] $hi [expr {$t + $trackwidth / 2.0}]
        foreach s $spans {
            lassign $s other oindex olo ohi
            if {$oindex == $index && $lo < $ohi + 0.18 && $olo < $hi + 0.18} {
                error "nets $net and $other overlap on track $index"
            }
        }
        lappend spans [list $net $index $lo $hi]
        if {$hi > $extent} {set extent $hi}
    }
    return $spans
}

# Label a port near the left or right end of its track, on its bar midway
# between two drain columns, or on its first drain column (side column)
# level with the edge of a row, where the column holds no via.
proc doubled::port {spans net {side left}} {
    variable barspans
    variable m2cols
    variable pitch
    variable ntop
    variable pbot
    if {$side eq "column"} {
        lassign [lindex [dict get $m2cols $net] 0] x lo hi
        if {$lo < $ntop && $hi > $ntop} {
            lamina::pin $net m2 $x $ntop
        } else {
            lamina::pin $net m2 $x $pbot
        }
        return
    }
    if {[dict exists $barspans $net]} {
        lassign [dict get $barspans $net] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$side eq "left"} {
            lamina::pin $net m2 [expr {$x1 + 0.14 + $pitch / 2.0}] $y
        } else {
            lamina::pin $net m2 [expr {$x2 - 0.14 - $pitch / 2.0}] $y
        }
        return
    }
    foreach s $spans {
        lassign $s name index lo hi
        if {$name ne $net} continue
        if {$side eq "left"} {
            lamina::pin $net m1 [expr {$lo + 0.1}] [track_y $index]
        } else {
            lamina::pin $net m1 [expr {$hi - 0.1}] [track_y $index]
        }
        return
    }
    error "no track for port $net"
}

proc doubled::rail_ports {} {
    variable height
    variable rail
    lamina::pin vdd m1 0.1 [expr {$height - $rail / 2.0}]
    lamina::pin vss m1 0.1 [expr {$rail / 2.0}]
}

# Join two pieces of one net, each a track with a port end (for example in
# and in:2), by a Metal3 jumper between via stacks on those ends. A gate net
# written NET:K gets a track of its own. The jumper runs over the vss rail,
# so it passes no signal wire.
proc doubled::jumper {spans first second ports} {
    variable rail
    set ends {}
    foreach piece [list $first $second] {
        foreach s $spans {
            lassign $s name index lo hi
            if {$name ne $piece} continue
            if {[dict get $ports $piece] eq "left"} {
                set x [expr {$lo + 0.3}]
            } else {
                set x [expr {$hi - 0.3}]
            }
            set y [track_y $index]
            lamina::via m1 m3 $x $y
            lappend ends $x $y
        }
    }
    if {[llength $ends] != 4} {
        error "jumper needs the tracks of $first and $second"
    }
    lassign $ends x1 y1 x2 y2
    set y [expr {$rail / 2.0}]
    lamina::wire m3 0.2 $x1 $y1 $x1 $y $x2 $y $x2 $y2
}
