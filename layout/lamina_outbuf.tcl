proc lamina_outbuf {folder} {
    doubled::begin lamina_outbuf 1.8 2

    # Stages 1 and 2 carry half the kit's contacts, which shortens the
    # Metal1 of n1 and n2 and its coupling to the sources. Stage 3 keeps
    # them all for the load current.

    # STAGE 1
    doubled::device n 0 2 0.6 {vss n1 vss} {in in} 50
    doubled::device p 0 2 1.0 {vdd n1 vdd} {in in} 50

    # STAGE 2
    doubled::device n 3 4 0.7 {vss n2 vss n2 vss} {n1 n1 n1 n1} 50
    doubled::device p 3 4 1.15 {vdd n2 vdd n2 vdd} {n1 n1 n1 n1} 50

    # STAGE 3
    # Six fingers of 1.07 and 1.73 um are within 0.3% of 6.4 and 10.4 um.
    doubled::device n 8 6 1.07 {vss out vss out vss out vss} {n2 n2 n2 n2 n2 n2}
    doubled::device p 8 6 1.73 {vdd out vdd out vdd out vdd} {n2 n2 n2 n2 n2 n2}

    # ROUTING AND PORTS
    # n2 reaches its track through a link over stage 2's last source column,
    # so the track does not run over stage 2. The gates of stages 2 and 3
    # hang on poly bars with one contact each, which carry less capacitance
    # than a contact and track per gate. out is a wide bar for the load
    # current.
    set spans [doubled::route {in 0 n1 1 n2 0} {n2 {0.28 7} out 0.6} {in left out right} {n1 n2}]
    doubled::rails
    doubled::port $spans in left
    doubled::port $spans out right
    doubled::rail_ports
    lamina::finish lamina_outbuf $folder
}
