# First extractions of the central cells

These are the first runs of `signoff extract` on each central cell, kept as the command
printed them. They were made on 2026-12-23 from a clean build (`make layout pex`), with
`signoff 1.6c`, Magic 8.3.629 and KLayout 0.30.8. The command's characterisation of the
same netlists is in `runs/characterisation.md`.

## Before our own extraction

With no `extracted` key for `spiral_150p`, the command refused the cell, because Magic
sees the spiral's metal as one net:

    $ signoff extract signoff/qaf.toml spiral_150p
    FAIL  spiral_150p: Magic can't extract the inductor2 of spiral_150p: name the project's own netlist as its 'extracted'

Magic's own flat extraction of the uncut cell holds a single node (`C0 label0x sub
8.45969f`), which is the short from LA to LB of the design review's finding R3. Two first
forms of our netlist were refused by the pex check, and both shaped the present one:

| our netlist held | the command said |
|---|---|
| the spiral as a subcircuit `sg13g2_spiral` whose body (an ideal L) was in the file | `L1 is no kit device, resistor or capacitor` |
| `xL1 LA LB sg13g2_spiral ...` with the body only in `[spice] include` | `xL1 has 2 nodes, and sg13g2_spiral is not defined` |

The command takes a spiral written as the kit's device name `inductor2` with three
terminals (LA, LB and the substrate), which is what the kit's KLayout LVS deck extracts,
so our model subcircuit carries that name and those terminals. For cells with an
inductor2 the command's LVS runs the kit's KLayout deck, and it matches both spiral cells.

## Now

Our netlists for the spiral cells come from `layout/pex_netlist.py` (Magic's extraction of
the layout with each spiral cut at its midpoint, the spiral put back as one device with
`postsim=1`), and `signoff extract` copies them. `rc_test` has no spiral and is
extracted by the command itself.

    $ signoff extract signoff/qaf.toml spiral_150p
    wrote build/extracted/spiral_150p.spice

build/extracted/spiral_150p.spice:

    * spiral_150p, extracted by the project
    * spiral_150p
    .subckt spiral_150p LA LB vss
    C0 LB LA 0.05697f
    C1 LB vss 4.21692f
    C2 LA vss 4.21692f
    xL1 LA LB vss inductor2 w=8u s=2.1u d=66u nr_r=1 postsim=1
    .ends spiral_150p

    $ signoff extract signoff/qaf.toml spiral_500p
    wrote build/extracted/spiral_500p.spice

build/extracted/spiral_500p.spice:

    * spiral_500p, extracted by the project
    * spiral_500p
    .subckt spiral_500p LA LB vss
    C0 LA LB 2.06007f
    C1 LA vss 6.10065f
    C2 LB vss 6.7656f
    xL1 LA LB vss inductor2 w=6u s=2.1u d=60u nr_r=2 postsim=1
    .ends spiral_500p

    $ signoff extract signoff/qaf.toml rc_test
    wrote build/extracted/rc_test.spice

build/extracted/rc_test.spice:

    * rc_test, extracted by Magic
    .subckt rc_test r_a r_b c_top c_bot vss
    X0 r_a r_b vss rppd l=2u w=6u
    X1 c_top c_bot cap_cmim l=10u w=10u
    Cw0 c_bot c_top 8.7141e-16
    Cw1 c_bot net_n3_n1 1.966e-17
    Cw2 c_bot r_a 1.348e-17
    Cw3 c_bot r_b 1.348e-17
    Cw4 c_bot vss 2.25384e-15
    Cw5 c_top net_n3_n1 1.717e-17
    Cw6 c_top r_a 8.51e-18
    Cw7 c_top r_b 8.51e-18
    Cw8 c_top vss 1.55519e-15
    Cw9 net_n3_n1 r_a 3.2096e-16
    Cw10 net_n3_n1 r_b 3.2096e-16
    Cw11 net_n3_n1 vss 1.34764e-15
    Cw12 r_a r_b 2.0503e-16
    Cw13 r_a vss 1.507e-15
    Cw14 r_b vss 1.507e-15
    Rfloat0 net_n3_n1 0 1e15
    .ends rc_test

