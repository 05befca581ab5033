proc lamina_xor {folder} {
    doubled::begin lamina_xor 1.55 2

    # Both stacks of a NAND share its output diffusion. The second input
    # NAND is the first one mirrored, with b for a and a_b for b_b, so the
    # true inputs see equal wiring and so do the complement ones. Every
    # diffusion carries half the kit's contacts, which shortens the drains'
    # Metal1 and its coupling to the sources beside it.

    # NAND A B_B
    doubled::device n 0 4 0.8 {vss - x1 - vss} {b_b a b_b a} 50
    doubled::device p 0 4 0.6 {vdd x1 vdd x1 vdd} {b_b a b_b a} 50

    # NAND X1 X2
    doubled::device n 5 4 0.8 {vss - y - vss} {x1 x2 x1 x2} 50
    doubled::device p 5 4 0.7 {vdd y vdd y vdd} {x1 x2 x1 x2} 50

    # NAND B A_B
    doubled::device n 10 4 0.8 {vss - x2 - vss} {b a_b b a_b} 50
    doubled::device p 10 4 0.6 {vdd x2 vdd x2 vdd} {b a_b b a_b} 50

    # ROUTING AND PORTS
    # x1 and x2 reach their tracks through links over the source columns
    # beside the output NAND, so two tracks suffice and the channel stays
    # short.
    set spans [doubled::route {a 0 b_b 1 x1 1 x2 0 b 0 a_b 1} \
        {x1 {0.28 4} x2 {0.28 9} y 0.28} \
        {a left a_b right b right b_b left y left}]
    doubled::rails
    doubled::port $spans a left
    doubled::port $spans a_b right
    doubled::port $spans b right
    doubled::port $spans b_b left
    doubled::port $spans y left
    doubled::rail_ports
    lamina::finish lamina_xor $folder
}
