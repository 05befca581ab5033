proc lamina_split {folder} {
    doubled::begin lamina_split 1.45 2

    # The pair sits between the t and c inverters, so t and c run equally
    # far. The two pieces of in are joined in Metal3, which leaves the
    # channel two tracks high. Every diffusion carries half the kit's
    # contacts, which shortens the drains' Metal1 and its coupling to the
    # sources beside it.

    # IN TO MID TO T
    doubled::device n 0 1 0.6 {vss mid} {in} 50
    doubled::device p 0 1 0.9 {vdd mid} {in} 50
    doubled::device n 2 2 0.7 {vss t vss} {mid mid} 50
    doubled::device p 2 2 1.05 {vdd t vdd} {mid mid} 50

    # CROSS-COUPLED PAIR
    doubled::device n 5 2 0.4 {t vss c} {c t} 50
    doubled::device p 5 2 0.6 {t vdd c} {c t} 50

    # IN TO C
    doubled::device n 8 1 0.6 {c vss} {in:2} 50
    doubled::device p 8 2 0.45 {vdd c vdd} {in:2 in:2} 50

    # ROUTING AND PORTS
    set ends {in left in:2 right}
    set spans [doubled::route {in 0 t 0 in:2 0 mid 1 c 1} {} $ends]
    doubled::jumper $spans in in:2 $ends
    doubled::rails
    doubled::port $spans in left
    doubled::port $spans t column
    doubled::port $spans c column
    doubled::rail_ports
    lamina::finish lamina_split $folder
}
