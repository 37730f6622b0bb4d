# Spiral inductor model

We model the kit's spiral inductor, the KLayout PCell `inductor2` of library SG13_dev, as one lumped pi section whose element values are computed from the PCell's geometry and the kit's layer stack. It is not fitted to a measurement or to an EM simulation, and none was run. The same formulas exist twice, as `.param` expressions in the ngspice subcircuit of `models/sg13g2_spiral.lib` and in `boa_phase.inductor` for Python, and the tests require the two to agree.

A cell instantiates it exactly as the PCell is placed in the layout, for example

```
xL1 LA LB vss inductor2 w=8u s=2.1u d=66u nr_r=1
```

| Terminal or parameter | Default | Meaning |
|---|---|---|
| LA, LB | | the PCell's two pins |
| sub | | substrate, wired to vss in our cells |
| w | 2u | trace width |
| s | 2.1u | spacing between turns |
| d | 15.48u | inner diameter of the innermost turn, across the flats |
| nr_r | 1 | number of turns |
| postsim | 0 | 1 for extracted netlists (see below) |

## Form

The model has the form of Yue and Wong ("Physical modeling of spiral inductors on silicon"). Ls and Rs are in series from LA to LB, and Cs is across LA and LB. At each end Cox runs from the pin to an internal node, and Rsi in parallel with Csi runs from that node to `sub`. Every element has a fixed value, so the model is linear and has no frequency dependence of its own.

## Geometry from the PCell

All lengths below are in micrometres, as in the kit's PCell code for the inductors (class `inductors`, method `genLayout`). Every turn is a regular octagon. The innermost turn has inner diameter d, and each further turn grows by 2 (s + w + 0.01), so the outer diameter across the flats is

d_out = d + 2 nr_r w + 2 (nr_r - 1)(s + 0.01), and d_in = d.

The two feed leads run in parallel from the pin edge at y = -1 to the turn they join, whose lower edge lies at y = 30 + (nr_r - 1)(w + s). We take each lead to the centre line of that turn, so l_lead = 31 + (nr_r - 1)(w + s) + w/2. Their centre pitch is p = w + s for one or two turns and p = 2 (x_via + 1.5 w + s) for three or more, with x_via the PCell's via offset at the crossing. The leads are TopMetal2 for one turn and TopMetal1 otherwise.

The winding's centre line is the sum of the ring perimeters, 8 tan(22.5°) nr_r (d + w + (nr_r - 1)(s + w + 0.01)), less the pitch p where the leads enter. A spiral of nr_r turns has nr_r - 1 crossovers. At each, the top of one ring between the via centres (length 2 x_via + w) moves to TopMetal1, and both crossing pieces gain a diagonal jog of (√2 - 1)(w + s). With two turns or more the path passes 2 nr_r arrays of TopVia2, each of floor((w + 0.06)/1.96)² vias, in series. A single turn stays on TopMetal2 and passes none.

The overlaps of TopMetal1 with TopMetal2 are one per crossover plus one where each lead passes under each of the nr_r - 1 outer turns, which gives 3 (nr_r - 1), each about w × w.

We checked this geometry on GDS files of the PCell written by KLayout in build/ (the scripts were not kept). The outer extent of TopMetal2 matched d_out for nr_r = 1, 2 and 3. The leads start at y = -1 at x = ±(w + s)/2 for one and two turns, and the TopMetal1 leads of two turns end at y = 2w + s + 30. The AND of TopMetal1 (126/0) and TopMetal2 (134/0), less the pieces touching TopVia2 (133/0), gave the counts below, each piece of area w² within 0.3 %.

| nr_r | Overlaps found | 3 (nr_r - 1) |
|---|---|---|
| 1 | 0 | 0 |
| 2 | 3 | 3 |
| 3 | 6 | 6 |
| 4 | 9 | 9 |

## Element formulas

The constants are μ0, ε0, the oxide permittivity ε_ox = 4.1 ε0 and the silicon permittivity ε_si = 11.9 ε0. A is the metal footprint w (l_TM2 + l_TM1).

| Element | Formula |
|---|---|
| Ls | L_spiral + 2 (L_self - M) |
| L_spiral | μ0 nr_r² d_avg c1/2 (ln(c2/ρ) + c3 ρ + c4 ρ²), with d_avg = (d_out + d_in)/2, ρ = (d_out - d_in)/(d_out + d_in), c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19 |
| L_self | (μ0 l/2π) (ln(2l/(w + t)) + 1/2 + 0.2235 (w + t)/l), for one lead of length l and thickness t |
| M | (μ0 l/2π) (ln(l/p + √(1 + l²/p²)) - √(1 + p²/l²) + p/l), between the two leads |
| Rs | Σ R_sheet l/w × t/(δ (1 - e^(-t/δ))) over TopMetal2 and TopMetal1, plus the vias |
| δ | √(ρ_metal/(π f μ0)), with ρ_metal = R_sheet t and f = 19.5 GHz |
| Cs | 3 (nr_r - 1) w² ε_ox/t_TM1-TM2 |
| Cox | (A/2) ε0/Σ(t_i/ε_r,i), over the dielectrics below TopMetal2 |
| Csi | (A/2) ε_si/h_sub |
| Rsi | 2 ρ_sub h_sub/A |

L_spiral is the current-sheet expression of Mohan, Hershenson, Boyd and Lee ("Simple accurate expressions for planar spiral inductances", with its coefficients for the octagon). The leads carry opposite currents, so their loop inductance is twice the difference of the partial self and mutual inductances (Ruehli, "Inductance calculations in a complex integrated circuit environment"). L_self is Grover's expression for a straight bar of rectangular section and M his expression for two parallel filaments of equal length ("Inductance Calculations: Working Formulas and Tables"). We use the centre pitch p for M and not the geometric mean distance of the two bars. Rs, Cs, Cox, Csi and Rsi follow Yue and Wong.

## Numbers from the kit

| Quantity | Value | Source |
|---|---|---|
| TopMetal2 | 0.011 Ω/sq, 3.0 µm | kit's typical interconnect technology file, TopMetal2 (agrees with RSTM2 and TTM2 of the SG13G2 Process Specification, sections 2.13 and 2.16) |
| TopMetal1 | 0.018 Ω/sq, 2.0 µm | kit's typical interconnect technology file, TopMetal1 |
| TopVia2 | 1.1 Ω per via | kit's typical interconnect technology file, TopVia2 |
| Oxide between TopMetal1 and TopMetal2 | 2.8 µm, ε_r 4.1 | kit's typical interconnect technology file (oxTopMetal1 is 4.8 µm and holds the 2.0 µm of TopMetal1), equal to TILTM2 of the SG13G2 Process Specification, section 2.16 |
| Dielectrics below TopMetal2 | 11.63 µm in ten layers, series ε_r 4.18 | kit's typical interconnect technology file, oxTopMetal1 down to Trench |
| Substrate resistivity | 50 Ω cm (37.5 to 62.5) | SG13G2 Process Specification, section 2.13, RSBLK |
| Silicon permittivity | 11.9 | SG13G2 Process Specification, section 1.1, Fig. 1.1.2 |
| Sheet resistance temperature coefficients | 3800 ppm/K (TopMetal2), 3700 ppm/K (TopMetal1) | SG13G2 Process Specification, section 2.13, TC1RSTM2 and TC1RSTM1 |

The oxide between the top metals gives 12.97 aF/µm², close to the 13 aF/µm² of CATOPMET2 in the SG13G2 Process Specification, section 2.17. The dielectrics below TopMetal2 give 3.18 aF/µm² when they are summed in series with their own permittivities. With 4.1 throughout the value would be 3.12 aF/µm². The sum includes the technology file's Trench layer (0.4 µm, ε_r 8.85), which the cross-section of the Process Specification, section 1.1, does not show.

At 19.5 GHz the skin depth is 0.655 µm in TopMetal2, which raises its resistance by 4.63 times, and 0.684 µm in TopMetal1, a factor of 3.09. We chose 19.5 GHz because it is the centre of our 17 to 22 GHz band, and it is fixed in both files.

Rs is the value at 27 C, ngspice's default nominal temperature. The sheet resistances rise by 3800 ppm/K (TopMetal2) and 3700 ppm/K (TopMetal1, also taken for the vias), from the SG13G2 Process Specification, section 2.13. Because the skin depth grows with the square root of the resistivity, the skin-corrected resistance follows ρ to the power 1 - (1 - g)/2, with g = x e^(-x)/(1 - e^(-x)) and x = t/δ. In TopMetal2 at 19.5 GHz that is 0.524, so Rs rises about 1990 ppm/K, 20 % from 27 C to 125 C. The ngspice file gives Rs this first-order coefficient as tc1, and `element_values` takes the temperature as an argument.

The effective depth of the substrate under the winding, h_sub = 50 µm, is our assumption and is not taken from the kit. Rsi grows and Csi falls in proportion to it, while their product ρ_sub ε_si = 52.7 ps (a corner at 3.0 GHz) does not depend on it. The element values of our two test cells are in the report runs/spiral-estimate.md.

## Extracted netlists

Magic does not extract a spiral, and a flattened spiral is one net from LA to LB. Our extraction (`layout/pex_cut.py`, `layout/pex.tcl` and `layout/pex_netlist.py`, run by `make pex`) therefore flattens the layout, cuts the TopMetal2 of every spiral across its electrical midpoint (the top side for an odd count of turns, the outer bottom side for an even count), lets Magic extract that, and puts each spiral back as one `inductor2` instance with `postsim=1` between the nets at its two pins. Each half of the winding keeps the capacitance that Magic gives it, which places half of the metal's capacitance at each end, as the pi model does.

With postsim=1 the model keeps only Rs and Ls. Magic's extraction gives the capacitance of the spiral metal to the substrate and between its two halves, which stands in for Cox and Cs. It does not stand in for Csi and Rsi, which sit in series with Cox, but Magic ends its capacitance on an ideal ground, so they are dropped as well (the ngspice file sets Cs, Cox and Csi to zero, which leaves Rsi with no path to the pins). The extracted spiral therefore has more shunt capacitance and less loss than the schematic one. For spiral_150p Magic gives 4.22 fF at each end, where the model's Cox of 3.88 fF in series with Csi and Rsi acts like about 1.55 fF at 19.5 GHz. A design review of the corner study computed that this moves a sized block by about 0.3 deg of phase error and 0.02 of gain error. Until Magic's spiral capacitances are tied to the model's substrate nodes, the difference is an open item (`boa:pex:substrate` in `signoff/pending`).

## Range

Both files refuse a geometry that the PCell does not allow. The limits are the PCell's own declarations, and the minimum diameter is the kit's `inductor_minD`, which depends on w, s and nr_r (14.76 µm for the default w and s at one turn).

| Parameter | Limit |
|---|---|
| w | at least 2 µm |
| s | at least 2.1 µm |
| d | at least inductor_minD(w, s, nr_r) |
| nr_r | a whole number, at least 1 |
| postsim | 0 or 1 |

Python raises a ValueError that names the parameter. In ngspice each limit has a resistor from `sub` to `sub` (for example `Rcheck_d_min`) whose value becomes 1/0 when the limit is broken, so ngspice stops with an error on that named line. The resistors carry no current otherwise. We refuse a small d where the PCell would silently draw it at its minimum. Our implementation of `inductor_minD` matched the kit's function in KLayout on 420 combinations of w, s and nr_r.

## What the model leaves out

- Rs is the value at 19.5 GHz at every frequency, so it is about 4.6 times the DC resistance at DC and at low frequency. The skin correction is Yue and Wong's one-sided one, and the proximity effect between turns is not included.
- The partial mutual inductances between the leads and the winding, and the geometric mean distance of the two lead bars.
- Capacitance between neighbouring turns in the same metal and fringe fields. Only the TopMetal1 overlaps make up Cs, and every overlap is counted as if it saw the full voltage from LA to LB, which overstates Cs.
- The lower height of the TopMetal1 pieces above the substrate. All metal is given the oxide of TopMetal2.
- Eddy currents in the substrate, the 3.75 µm epitaxial layer of 20 Ω cm (SG13G2 Process Specification, section 1.1) and the actual position of the substrate ties.
- Distributed effects. One pi section holds well below the self-resonance only.
- Process corners. The model uses the typical stack, and only Rs moves with temperature (see above).
- Magnetic coupling to other spirals. Every instance is an isolated pi, so a block with several spirals must add the mutual inductances itself. The block's sizing and its extraction (or the re-simulation that stands in for it) carry K elements between every pair of drawn spirals, from a numerical partial-inductance sum over their windings and leads. Two spirals of 40 µm radius with centres 100 µm apart couple with k of about 0.02 to 0.03 (a reviewer's estimate of the plan). A design review computed that k = ±0.03 between any pair of the spirals of the corner study's chosen point moves its worst phase error by at most 0.3 deg, but our spirals are 135 to 176 µm across, so k needs its own calculation from the layout.
- The PCell's rounding of off-grid w, s and d, its substrate etching option and its own l, r, lEstim and rEstim parameters. In this kit lEstim and rEstim are fixed defaults (33.303 pH and 577.7 mΩ) for every geometry, as the report shows.

## Checks

The tests in tests/test_inductor.py compare the Mohan term and the whole Ls with arithmetic written out in the test, check a hand value of the DC resistance and of Cox, test every range limit just past it and exactly at it, and refuse garbled input. They run ngspice 45 in batch on the model for four geometries at three frequencies and require the input impedance to equal the Python value, including Ls read back at 10 MHz within 0.1 %. They check the temperature coefficient of Rs against arithmetic written out in the test and against ngspice at -40 C and 125 C. They also require that postsim=1 removes every current to `sub`, that a deck outside the range or a broken deck raises, and that the limits pass.

We did not compare the model with an EM simulation or a measurement. The sign-off command runs the model only through the cells' extracted netlists, which no row of the specification simulates yet.
