proc lamina_select {folder} {
    doubled::begin lamina_select 1.5 4

    # TRK_CLK LOAD
    doubled::device n 0 1 0.64 {vss vss} {trk_clk}
    doubled::device p 0 1 0.84 {vdd vdd} {trk_clk}

    # CLOCK PHASES
    doubled::device n 2 1 0.74 {vss clk_b} {trk_clk}
    doubled::device p 2 1 0.84 {vdd clk_b} {trk_clk}
    doubled::device n 4 1 0.4 {vss clk} {clk_b}
    doubled::device p 4 1 0.6 {vdd clk} {clk_b}

    # MASTER
    doubled::device n 6 2 0.3 {vss - m} {dbl clk_b}
    doubled::device p 6 2 0.5 {vdd - m} {dbl clk}

    # SLAVE
    # Its NMOS stack sits two slots right of the PMOS one, because the two
    # clock phases would otherwise cross on one gate column.
    doubled::device n 11 2 0.3 {vss - s} {m clk}
    doubled::device p 9 2 0.5 {vdd - s} {m clk_b}

    # OUTPUT LATCH AND INVERTER
    doubled::device n 14 2 0.6 {vss - sel_b} {s clk_b}
    doubled::device p 14 2 1.0 {vdd - sel_b} {s clk}
    doubled::device n 17 1 0.6 {vss sel} {sel_b}
    doubled::device p 17 1 1.0 {vdd sel} {sel_b}

    # ROUTING AND PORTS
    set spans [doubled::route {clk_b 0 trk_clk 1 dbl 1 m 1 sel_b 1 clk 2 sel 2 s 3} {} \
        {trk_clk left dbl left}]
    doubled::rails
    doubled::port $spans trk_clk left
    doubled::port $spans dbl left
    doubled::port $spans sel column
    doubled::rail_ports
    lamina::finish lamina_select $folder
}
