# Two stages of the ring's column, T1 then T2, and a column of trim legs to
# the right of T2. Each leg is an input device on mid and an enable device
# on its trim line in series, from the output to a supply; t1 and t2 repeat
# the unit leg two and four times with their middle nodes joined.
source [file join [file dirname [info script]] lamina_vdi.tcl]

namespace eval lamina {
    # name, count, NMOS enable w and l, PMOS enable w and l
    variable legs {
        {t2 4 0.3 0.13 0.45 0.13}
        {t1 2 0.3 0.13 0.45 0.13}
        {t0 1 0.3 0.13 0.45 0.13}
        {th 1 0.15 0.35 0.205 0.35}
    }
}

# One leg unit in a row centred at y: input device at xi (output on its
# left), enable device at xe (supply on its right). Returns the height of
# its gate vias.
proc lamina::leg {type y xi xe xo xsupply wi we le} {
    set li 0.2
    device $type $xi $y 0 [list w $wi l $li nf 1 topc 1 botc 0]
    # a long enable gets a narrower gate contact, clear of its source and drain metal
    device $type $xe $y 0 [list w $we l $le nf 1 topc 1 botc 0 polycov [expr {$le > 0.3 ? 70 : 100}]]
    set ci [expr {[mos_pitch $wi $li] / 2.0}]
    set ce [expr {[mos_pitch $we $le] / 2.0}]
    set hi [expr {max(0.08, ceil(($wi - 0.14) / 0.01 - 0.001) * 0.005)}]
    set he [expr {max(0.08, ceil(($we - 0.14) / 0.01 - 0.001) * 0.005)}]
    rect m1 [expr {$xo - 0.09}] [expr {$y - $hi}] [expr {$xi - $ci}] [expr {$y + $hi}]
    set hm [expr {max($hi, $he)}]
    rect m1 [expr {$xi + $ci}] [expr {$y - $hm}] [expr {$xe - $ce}] [expr {$y + $hm}]
    rect m1 [expr {$xe + $ce}] [expr {$y - $he}] [expr {$xsupply + 0.09}] [expr {$y + $he}]

    # gate vias sit above the gate contact, clear of the contact rows
    set yvia [expr {$y + 0.5}]
    foreach x [list $xi $xe] w [list $wi $we] l [list $li $le] {
        set pad [expr {$y + [mos_gate_offset $w $l]}]
        set bottom [expr {$pad - 0.08}]
        rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {max($yvia + 0.105, $bottom + 0.36)}]
        via m1 m2 $x $yvia horz
    }
    return $yvia
}

proc lamina_vdi_track {folder} {
    lamina::begin lamina_vdi_track

    # STAGES
    set first [lamina::stage 0 {unit 0.15 decap 0.45 ln 1.2 lp 1.0 inv_n 0.815 inv_p 0.9}]
    set x2 [dict get $first width]
    set second [lamina::stage $x2 {unit 0.15 decap 0.45 ln 1.2 lp 1.0 inv_n 0.6 inv_p 0.85}]
    set xl [expr {$x2 + [dict get $second width]}]
    set height [dict get $first height]
    set channel [dict get $first channel]
    set width [expr {$xl + 3.6}]

    # LEGS
    # NMOS legs sit low and PMOS legs high, so the trim lines through their
    # enable gates pass below and above the code lines.
    set xi [expr {$xl + 1.39}]
    set xe [expr {$xi + 1.23}]
    set xo [expr {$xi - 0.59}]
    set xsupply [expr {$xe + 0.55}]
    set trims [dict create]
    set mid_low {}
    foreach type {sg13_lv_nmos sg13_lv_pmos} {
        if {$type eq "sg13_lv_nmos"} {
            set y 3.0; set step 1.1; set wi 0.15; set suffix ""
        } else {
            set y 25.5; set step -1.25; set wi 0.205; set suffix b
        }
        foreach leg $lamina::legs {
            lassign $leg name count wn ln wp lp
            if {$type eq "sg13_lv_nmos"} {set we $wn; set le $ln} else {set we $wp; set le $lp}
            set vias {}
            set rows {}
            for {set k 0} {$k < $count} {incr k} {
                lappend vias [lamina::leg $type $y $xi $xe $xo $xsupply $wi $we $le]
                lappend rows $y
                set y [expr {$y + $step}]
            }
            if {$count > 1} {
                set xm [expr {($xi + [lamina::mos_pitch $wi 0.2] / 2.0 + $xe - [lamina::mos_pitch $we $le] / 2.0) / 2.0}]
                lamina::wire m1 0.18 $xm [lindex $rows 0] $xm [lindex $rows end]
            }
            set low [tcl::mathfunc::min {*}$vias]
            set high [tcl::mathfunc::max {*}$vias]
            lamina::wire m2 0.2 $xe [expr {$low - 0.26}] $xe [expr {$high + 0.26}]
            set yline [expr {($low + $high) / 2.0}]
            lamina::via m2 m3 $xe $yline
            lamina::wire m3 0.2 0.1 $yline [expr {$width - 0.1}] $yline
            dict set trims $name$suffix $yline
            lappend mid_low $low
        }
    }

    # output and supply straps of the legs, their well and ties
    set yout [dict get $second yout]
    lamina::rect m1 [expr {$xo - 0.09}] 2.92 [expr {$xo + 0.09}] [expr {$yout + 0.105}]
    lamina::rect m1 [expr {$xsupply - 0.09}] 0.25 [expr {$xsupply + 0.09}] 14.0
    lamina::rect m1 [expr {$xsupply - 0.09}] 15.8 [expr {$xsupply + 0.09}] [expr {$height - 0.35}]
    # The legs' well stays under 3 um wide, so the deck generates no buried layer in it.
    lamina::rect nwell [expr {$xi - 0.78}] 15.5 [expr {$xsupply + 0.39}] 26.3
    lamina::ntap [expr {$xsupply - 0.35}] 15.8 [expr {$xsupply + 0.15}] 16.1
    lamina::rect m1 $xl 0 $width 0.5
    lamina::ptap [expr {$xl + 0.3}] 0.1 [expr {$width - 0.3}] 0.4
    lamina::rect nwell $xl [expr {$height - 1.0}] $width $height
    lamina::rect m1 $xl [expr {$height - 0.7}] $width $height
    lamina::ntap [expr {$xl + 0.3}] [expr {$height - 0.62}] [expr {$width - 0.3}] [expr {$height - 0.32}]

    # T2's output reaches the legs on metal2 at the drains' height
    lamina::via m1 m2 $xo $yout horz
    lamina::wire m2 0.2 [dict get $second drain_p] $yout $xo $yout

    # mid: T1's output, T2's input and the leg inputs on the lowest track
    set ymid [lindex $channel 0]
    set xmid [dict get $first out]
    lamina::wire m2 0.2 $xi [expr {[tcl::mathfunc::min {*}$mid_low] - 0.1}] $xi [dict get $first stub_top]
    foreach x [list $xmid [dict get $second in] $xi] {
        lamina::via m2 m3 $x $ymid
    }
    lamina::wire m3 0.2 $xmid $ymid $xi $ymid

    # PORTS
    set pin_y [lindex $channel 2]
    lamina::pin in m2 [dict get $first in] $pin_y
    lamina::pin mid m2 $xi [expr {$ymid + 0.84}]
    lamina::pin out m2 [dict get $second out] $pin_y
    foreach side {n p} prefix {b bb} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set x [expr {$side eq "n" ? $xl - 0.15 : 0.15}]
            lamina::pin $prefix$bit m3 $x [dict get $first line_${side}$bit]
        }
    }
    foreach name {t0 t1 t2 th t0b t1b t2b thb} {
        lamina::pin $name m3 [expr {$width - 0.15}] [dict get $trims $name]
    }
    lamina::pin vdd m1 0.1 [expr {$height - 0.2}]
    lamina::pin vss m1 0.1 0.25
    lamina::finish lamina_vdi_track $folder
}
