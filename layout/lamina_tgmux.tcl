proc lamina_tgmux {folder} {
    doubled::begin lamina_tgmux 1.75 5

    # The two transmission gates share yi between them, with each input
    # inverter on its own side, so ai and bi are mirror images about yi.

    # SELECT INVERTERS
    doubled::device n 0 2 0.4 {sb vss st} {sel sb}
    doubled::device p 0 2 0.6 {sb vdd st} {sel sb}

    # INPUT INVERTERS AND GATES
    doubled::device n 3 1 0.8 {vss ai} {a}
    doubled::device p 3 1 1.2 {vdd ai} {a}
    doubled::device n 5 2 0.5 {ai yi bi} {st sb}
    doubled::device p 5 2 0.75 {ai yi bi} {sb:2 st:2}
    doubled::device n 8 1 0.8 {bi vss} {b}
    doubled::device p 8 1 1.2 {bi vdd} {b}

    # OUTPUT INVERTER
    doubled::device n 10 1 1.0 {vss y} {yi}
    doubled::device p 10 1 1.2 {vdd y} {yi}

    # ROUTING
    # Each gate column of the pair takes st on one side and sb on the other,
    # in opposite order, so the PMOS gates reach second tracks of their nets
    # (sb:2 and st:2) two tracks above the NMOS ones. Both run back to the
    # select inverters: sb:2 joins sb's track beside it in Metal1, st:2
    # drops onto st's drain column, which spans the channel.
    set spans [doubled::route {sel 0 st 0 b 0 sb 1 sb:2 2 st:2 3 a 4 yi 4} \
        {ai 0.28 bi 0.28 y 0.28} {sel left a left b right}]
    foreach net {sb st} slot {0 2} {
        set x [doubled::snap [expr {$doubled::x0 + 0.15 + $slot * $doubled::pitch}]]
        foreach span $spans {
            lassign $span name index lo hi
            if {$name eq "$net:2"} {
                set y [doubled::track_y $index]
                doubled::rect m1 [expr {$x - 0.145}] [expr {$y - 0.11}] $hi [expr {$y + 0.11}]
            }
        }
        if {$net eq "sb"} {
            doubled::rect m1 [expr {$x - 0.145}] [doubled::track_y 1] [expr {$x + 0.145}] [doubled::track_y 2]
        } else {
            doubled::via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] h
        }
    }

    # PORTS
    doubled::rails
    # a's track ends under st's drain column, so its label sits over the
    # source column of a's inverter, where no Metal2 runs.
    lamina::pin a m1 [expr {$doubled::x0 + 0.15 + 3 * $doubled::pitch}] [doubled::track_y 4]
    doubled::port $spans b right
    doubled::port $spans sel left
    doubled::port $spans y column
    doubled::rail_ports
    lamina::finish lamina_tgmux $folder
}
