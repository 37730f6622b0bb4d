# First extractions of the central cells

These are runs of `signoff extract` on each central cell, kept as the command printed
them. The first were made on 2026-12-23 from a clean build (`make layout pex`), with
`signoff 1.6c`, Magic 8.3.629 and KLayout 0.30.8, and the section With the fringe kept was run again on
2026-12-24 after our extraction kept the spirals' fringe and substrate branch. The command's characterisation of the
same netlists is in `runs/characterisation.md`, and the section With the spiral alone gives the present rule.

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

## With the fringe kept

Our netlists for the spiral cells come from `layout/pex_netlist.py`. `layout/pex_cut.py`
removes the PCell's nofill layers (1, 5, 8, 10, 30, 50, 67, 126 and 134 on datatype 23)
from the copy that Magic extracts, never from the GDS that DRC and LVS judge, and cuts
each spiral at its midpoint. The builder puts the spiral back as one device with
`postsim=1` (Rs, Ls and Cs), writes the model's substrate branch from each pin (Cox to an
inner node, Rsi parallel Csi to the substrate net), keeps Magic's capacitance from each
pin net to the substrate less the model's Cox, and leaves out Magic's coupling between
the spiral's own two nets. w, s and d come from the PCell's label, which
`layout/spiral_pcell.py` holds to print the drawn geometry exactly. `signoff extract`
copies the netlists, and `rc_test`, which has no spiral, is extracted by the command itself.

| figure (fF) | spiral_150p | spiral_500p |
|---|---|---|
| Magic from LA / LB to vss, nofill layers in place | 4.217 / 4.217 | 6.101 / 6.766 |
| Magic from LA / LB to vss, nofill layers removed | 12.561 / 12.561 | 20.477 / 22.859 |
| Magic between LA and LB, nofill in place and removed (left out of our netlist) | 0.057, 2.851 | 2.060, 12.858 |
| model's Cox a side | 12.242 | 15.851 |
| model's Cs | 2.22 | 7.93 |
| remainder kept from Magic, LA / LB | 0.319 / 0.319 | 4.626 / 7.008 |

For the single turn Magic and the model agree within 3 % once the nofill layers are gone.
For two turns Magic gives 29 % and 44 % more than the model's Cox. Magic treats the
octagon's diagonal sides as if nothing faced them, so it keeps their full fringe to the
substrate where the model counts their facing length in Cs, and the difference stays in
our netlist as a plain capacitor to vss. No EM solve was run to say which is nearer.

    $ signoff extract signoff/qaf.toml spiral_150p spiral_500p rc_test
    wrote build/extracted/spiral_150p.spice
    wrote build/extracted/spiral_500p.spice
    wrote build/extracted/rc_test.spice

build/extracted/spiral_150p.spice:

    * spiral_150p, extracted by the project
    * spiral_150p
    .subckt spiral_150p LA LB vss
    C1 LB vss 0.319443f
    C2 LA vss 0.319443f
    xL1 LA LB vss inductor2 w=8u s=2.1u d=66u nr_r=1 postsim=1
    CoxL1_LA LA L1_LA_sub 12.2419f
    CsiL1_LA L1_LA_sub vss 7.97935f
    RsiL1_LA L1_LA_sub vss 6602.35
    CoxL1_LB LB L1_LB_sub 12.2419f
    CsiL1_LB L1_LB_sub vss 7.97935f
    RsiL1_LB L1_LB_sub vss 6602.35
    .ends spiral_150p

build/extracted/spiral_500p.spice:

    * spiral_500p, extracted by the project
    * spiral_500p
    .subckt spiral_500p LA LB vss
    C1 LA vss 4.6259f
    C2 LB vss 7.0082f
    xL1 LA LB vss inductor2 w=6u s=2.1u d=60u nr_r=2 postsim=1
    CoxL1_LA LA L1_LA_sub 15.8508f
    CsiL1_LA L1_LA_sub vss 9.19754f
    RsiL1_LA L1_LA_sub vss 5727.88
    CoxL1_LB LB L1_LB_sub 15.8508f
    CsiL1_LB L1_LB_sub vss 9.19754f
    RsiL1_LB L1_LB_sub vss 5727.88
    .ends spiral_500p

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

## With the spiral alone

Since the layout of the qaf block, `layout/pex_netlist.py` takes off Magic's extraction of
each spiral alone (cut the same way) rather than the model's Cox, so that the model's Cox
and Cs are counted once and only what lies beyond the spiral metal stays (the spiral model
document, section Extracted netlists). For a cell that holds nothing but the spiral, the
whole layout and the spiral alone are the same metal, so nothing of Magic's stays, and the
extracted spiral is the model's device with its substrate branch. This was run on
2026-12-24 with `make pex` (`build/pex/spiral_500p.spice`):

    * Magic gives 12.8581f between LA and LB, of which the spiral metal's own 12.8581f is left out
    * Magic gives 20.4767f from LA to vss, of which the spiral metal's own 20.4767f is left out
    * Magic gives 22.859f from LB to vss, of which the spiral metal's own 22.859f is left out
    * L1 w=6u s=2.1u d=60u nr_r=2: Magic gives the spiral alone LA 20.4767f and LB 22.859f to the substrate and 12.8581f between them, the model's Cox is 15.8508f a side

The 29 % and 44 % by which Magic exceeds the model's Cox on the two-turn spiral are no
longer kept as capacitors to vss; the characterisation of both spiral cells now gives the
schematic's figures after extraction (`runs/characterisation.md`). Which of the two counts
is nearer the silicon was not settled, since no EM solve was run, and the design review
keeps the spirals' turn-to-turn capacitance open.
