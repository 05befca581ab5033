# Two stages of the ring's column, T1 then T2, and the trim legs to the
# right of T2 in two columns near the top, NMOS legs on the left and PMOS
# legs mirrored on the right. The legs' outputs meet on a metal1 strap
# between the columns, and each row's two input gates are joined on metal2.
# Each leg is an input device on mid and an enable device on its trim
# line in series, from the output to a supply; t1 and t2 repeat the unit
# leg two and four times with their middle nodes joined.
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

# One leg unit in a row centred at y: input device at xi, enable device at
# xe, output bar to xo and supply bar to xsupply. The output faces left for
# side 1 and right for side -1. Returns the height of its gate vias.
proc lamina::leg {type y xi xe xo xsupply wi we le {side 1}} {
    set li 0.2
    device $type $xi $y 0 [list w $wi l $li nf 1 topc 1 botc 0]
    # a long enable gets a narrower gate contact, clear of its source and drain metal
    device $type $xe $y 0 [list w $we l $le nf 1 topc 1 botc 0 polycov [expr {$le > 0.3 ? 70 : 100}]]
    set ci [expr {$side * [mos_pitch $wi $li] / 2.0}]
    set ce [expr {$side * [mos_pitch $we $le] / 2.0}]
    set hi [expr {max(0.08, ceil(($wi - 0.14) / 0.01 - 0.001) * 0.005)}]
    set he [expr {max(0.08, ceil(($we - 0.14) / 0.01 - 0.001) * 0.005)}]
    rect m1 [expr {$xo - $side * 0.09}] [expr {$y - $hi}] [expr {$xi - $ci}] [expr {$y + $hi}]
    set hm [expr {max($hi, $he)}]
    rect m1 [expr {$xi + $ci}] [expr {$y - $hm}] [expr {$xe - $ce}] [expr {$y + $hm}]
    rect m1 [expr {$xe + $ce}] [expr {$y - $he}] [expr {$xsupply + $side * 0.09}] [expr {$y + $he}]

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
    # trk_clk stops at its channel track, the lowest, and mid runs under the
    # channel, clear of the ring's tracks.
    set first [lamina::stage 0 {unit 0.15 decap 0.45 ln 1.2 lp 1.0 inv_n 0.815 inv_p 0.9 out_track -2.25}]
    set x2 [dict get $first width]
    set second [lamina::stage $x2 {unit 0.15 decap 0.45 ln 1.2 lp 1.0 inv_n 0.6 inv_p 0.85 in_track -2.25 out_track 0}]
    set xl [expr {$x2 + [dict get $second width]}]
    set height [dict get $first height]
    set channel [dict get $first channel]
    set yout [dict get $second yout]

    # LEG COLUMNS
    # Both columns share rows. The NMOS column runs t2 to th downwards and
    # the PMOS column th to t2, so no two trim lines share a height. The top
    # row stays clear of T2's output jumper at yout.
    set step 1.2
    set rows 8
    set y_top [expr {$yout - 1.2}]
    set xsupply_n [expr {$xl + 0.8}]
    set xe_n [expr {$xsupply_n + 0.55}]
    set xi_n [expr {$xe_n + 1.23}]
    set xo [expr {$xi_n + 0.8}]
    set xi_p [expr {$xi_n + 1.6}]
    set xe_p [expr {$xi_p + 1.23}]
    set xsupply_p [expr {$xe_p + 0.55}]
    set width [expr {ceil(($xsupply_p + 0.44) / 0.05 - 0.001) * 0.05}]
    set y_bottom [expr {$y_top - ($rows - 1) * $step}]

    set trims [dict create]
    foreach type {sg13_lv_nmos sg13_lv_pmos} {
        if {$type eq "sg13_lv_nmos"} {
            set xi $xi_n; set xe $xe_n; set xsupply $xsupply_n; set side -1
            set wi 0.15; set suffix ""; set order $lamina::legs
        } else {
            set xi $xi_p; set xe $xe_p; set xsupply $xsupply_p; set side 1
            set wi 0.205; set suffix b; set order [lreverse $lamina::legs]
        }
        set y $y_top
        foreach leg $order {
            lassign $leg name count wn ln wp lp
            if {$type eq "sg13_lv_nmos"} {set we $wn; set le $ln} else {set we $wp; set le $lp}
            set vias {}
            set leg_rows {}
            for {set k 0} {$k < $count} {incr k} {
                lappend vias [lamina::leg $type $y $xi $xe $xo $xsupply $wi $we $le $side]
                lappend leg_rows $y
                set y [expr {$y - $step}]
            }
            if {$count > 1} {
                set xm [expr {($xi + $side * [lamina::mos_pitch $wi 0.2] / 2.0 + $xe - $side * [lamina::mos_pitch $we $le] / 2.0) / 2.0}]
                lamina::wire m1 0.18 $xm [lindex $leg_rows 0] $xm [lindex $leg_rows end]
            }
            set low [tcl::mathfunc::min {*}$vias]
            set high [tcl::mathfunc::max {*}$vias]
            lamina::wire m2 0.2 $xe [expr {$low - 0.26}] $xe [expr {$high + 0.26}]
            set yline [expr {($low + $high) / 2.0}]
            lamina::via m2 m3 $xe $yline
            lamina::wire m3 0.2 [expr {$xe - 0.4}] $yline [expr {$xe + 0.4}] $yline
            dict set trims $name$suffix [list [expr {$xe + 0.3}] $yline]
        }
    }

    # mid joins both input gates of a row on metal2
    for {set k 0} {$k < $rows} {incr k} {
        set yvia [expr {$y_top - $k * $step + 0.5}]
        lamina::wire m2 0.2 $xi_n $yvia $xi_p $yvia
    }

    # supply straps, the PMOS column's well and its tie
    lamina::rect m1 [expr {$xsupply_n - 0.09}] 0.25 [expr {$xsupply_n + 0.09}] [expr {$y_top + 0.08}]
    set well_bottom [expr {$y_bottom - 1.3}]
    lamina::rect m1 [expr {$xsupply_p - 0.09}] [expr {$well_bottom + 0.3}] [expr {$xsupply_p + 0.09}] [expr {$height - 0.35}]
    # The legs' well stays under 3 um wide, so the deck generates no buried layer in it.
    lamina::rect nwell [expr {$xi_p - 0.78}] $well_bottom [expr {$xsupply_p + 0.39}] [expr {$y_top + 0.8}]
    lamina::ntap [expr {$xsupply_p - 0.35}] [expr {$well_bottom + 0.3}] [expr {$xsupply_p + 0.15}] [expr {$well_bottom + 0.6}]
    lamina::rect m1 $xl 0 $width 0.5
    lamina::ptap [expr {$xl + 0.3}] 0.1 [expr {$width - 0.3}] 0.4
    lamina::rect nwell $xl [expr {$height - 1.0}] $width $height
    lamina::rect m1 $xl [expr {$height - 0.7}] $width $height
    lamina::ntap [expr {$xl + 0.3}] [expr {$height - 0.62}] [expr {$width - 0.3}] [expr {$height - 0.32}]

    # trk_clk: the legs' output strap between the columns, reached from T2's
    # drains on metal2
    lamina::rect m1 [expr {$xo - 0.09}] [expr {$y_bottom - 0.08}] [expr {$xo + 0.09}] [expr {$yout + 0.105}]
    lamina::via m1 m2 $xo $yout horz
    lamina::wire m2 0.2 [dict get $second drain_p] $yout $xo $yout

    # mid: T1's output, T2's input and the leg inputs under the channel
    set ymid [expr {[lindex $channel 0] - 0.945}]
    set xmid [dict get $first out]
    lamina::wire m2 0.2 $xi_p [expr {$y_bottom + 0.4}] $xi_p $ymid
    foreach x [list $xmid [dict get $second in] $xi_p] {
        lamina::via m2 m3 $x $ymid
    }
    lamina::wire m3 0.2 $xmid $ymid $xi_p $ymid

    # PORTS
    set pin_y [lindex $channel 2]
    lamina::pin in m2 [dict get $first in] $pin_y
    lamina::pin mid m2 $xi_p [expr {$ymid - 0.6}]
    lamina::pin out m2 [dict get $second out] [expr {[lindex $channel 0] - 0.3}]
    foreach side {n p} prefix {b bb} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set x [expr {$side eq "n" ? $xl - 0.15 : 0.15}]
            lamina::pin $prefix$bit m3 $x [dict get $first line_${side}$bit]
        }
    }
    # Each trim line is a short metal3 pin over its enable strap, so no trim
    # line runs past the stages or the mid straps.
    foreach name {t0 t1 t2 th t0b t1b t2b thb} {
        lamina::pin $name m3 {*}[dict get $trims $name]
    }
    lamina::pin vdd m1 0.1 [expr {$height - 0.2}]
    lamina::pin vss m1 0.1 0.25
    lamina::finish lamina_vdi_track $folder
}
