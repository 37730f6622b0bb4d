# Topologies

The reference paper (A 17 to 22 GHz RCL quadrature generator with load compensation,
section Topology) describes its network in words only. Our copy has the captions of
Fig. 1 but no drawing, so the wiring below is our reconstruction. It rests on three
statements of the paper: the network is differential and symmetric and is made of two
RCL resonators, the load of the next stage changes both the quadrature and the balance
of I and Q, and under a capacitive load Q comes out larger than I. The published
element values then serve as a comparison (`runs/variants.md`), never as a pass mark.

## The network

The network is two bridges driven by the same differential input. In a bridge, an output
node is tied to inp through one arm Za and to inn through another arm Zb, so with
V(inp) = +1/2 and V(inn) = -1/2 and no load it gives (Zb - Za)/(Za + Zb) / 2. With one
resistor and one resonator that is a second-order all-pass, whose magnitude is exactly
one at every frequency.

| output | arm to inp | arm to inn | unloaded VO/VIN |
|---|---|---|---|
| I | L and C in series | R | -(s²LC - sRC + 1)/(s²LC + sRC + 1) |
| Q | R | L and C in parallel | -(s²LC - sL/R + 1)/(s²LC + sL/R + 1) |

Both are all-pass, so the magnitudes are equal at every frequency. With the same ω0 =
1/sqrt(LC) their phases differ by 90 deg with zero slope at ω = 0.618 ω0 (the golden
ratio point) when R = (1 + √2) sqrt(L/C). The symmetric network sized for no load at
19.5 GHz therefore has f0 = 31.55 GHz, and with L = 150 pH it takes C = 169.6 fF and R =
71.8 ohm (`topology.symmetric_values`). The published values fit this picture in scale:
the L and C of variants A, C and D resonate between 23 and 33 GHz.

The I output node sees R in parallel with a series resonator, and the Q output node R in
parallel with a parallel resonator. Their admittances differ, so an equal capacitance at
every output pin changes I and Q differently. That is what the paper's load does, and a
network whose outputs all saw the same admittance to ideal sources would not show it.

Below is the plus half. The minus half is its mirror image: inp and inn exchange, ip
becomes in and qp becomes qn, and `_p` inner nodes become `_n`.

```
  symmetric                                      series_rs (A)

  inp ──L──i1_p──C──┬── ip                       inp ──L──Rs──C──Rs──┬── ip
                    R                                                R
  inn ──────────────┘                            inn ────────────────┘

  inp ──R──┬────────┬── qp                       inp ──R──┬───────────┬── qp
           L        C                                     L           C
           │        │                                     Rs          Rs
  inn ─────┴────────┘                            inn ─────┴───────────┘


  asymmetric (B)                                 raux (C) and hybrid (D)

  inp ──L1──i1_p──C1──┬── ip                     inp ──L1──i1_p──C1──┬── ip
                      R                                              R
  inn ────────────────┘                          inn ────────────────┘

  inp ──R──┬─────────┬── qp                      inp ──R──┬─────────┬──q1_p──Raux── qp
           L2        C2                                   L2        C2
  inn ─────┴─────────┘                           inn ─────┴─────────┘
```

| name | paper's variant | free values | what changes |
|---|---|---|---|
| symmetric | the network before compensation | R, C, L | |
| series_rs | A | R, C, L, Rs | Rs in series with every L and every C |
| asymmetric | B | R, C1, C2, L1, L2 | C1 and L1 in the I bridge, C2 and L2 in the Q bridge |
| raux | C | R, C, L, Raux | Raux in series from each Q bridge node to its Q pin |
| hybrid | D | R, C1, C2, L1, L2, Raux | B and C together |
| rc_q | ours (E) | R, C1, L1, C2 | B without L2: the Q bridge is R from inp and C2 to inn |

The last one is not the paper's. A design review of the first corner study found that
the re-centred B had L2 on its upper bound of 1 nH while moving the phase error by only
0.03 deg for a 1 % change, so the Q spiral was doing almost nothing. Without it the Q
bridge is a first-order all-pass, and each half of the block needs one spiral instead
of two. `runs/corners.md` holds it beside the others.

The paper does not say which of C1, L1 and C2, L2 belongs to I, so `runs/variants.md`
also reports B and D with the two pairs exchanged. It says that its two Raux sit "in the
Q branch" to attenuate Q slightly, and we read that as a resistor in series with each Q
output, which together with the load forms a low-pass.

## Checks that need no paper

Two properties must hold whatever the paper's drawing was. `boa-phase variants` runs both,
in ngspice and in the analytic reference, and `runs/variants.md` records them.

1. The symmetric network sized for no load gives 90 deg and equal magnitudes at its
   design frequency of 19.5 GHz.
2. Adding 90 fF from every output pin to ground makes both its worst phase error and its
   worst gain error grow.

The unit tests in `tests/test_reference.py` hold the same two properties in the mna
solver and the reference on every run.
