# Spiral inductor model

We model the kit's spiral inductor, the KLayout PCell `inductor2` of library SG13_dev, as one lumped pi section whose element values are computed from the PCell's geometry, the kit's layer stack and the capacitance coefficients of the kit's Magic extraction rules. This first coefficient set is not fitted to a measurement or to a field solution. A second set, fitted to our own field solutions with the same form, is described in the section The fitted coefficient set below; no measurement was made of either. The same formulas exist twice, as `.param` expressions in the ngspice subcircuit of `models/sg13g2_spiral.lib` and in `boa_phase.sg13g2.inductor` for Python, and the tests require the two to agree.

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

### Facing edges

Capacitance between edges of one metal needs the length over which two of them face each other across the spacing s. There are two kinds.

The ends of the winding face each other across s for one and two turns. With one turn the two TopMetal2 leads face each other from the pin edge to the top of the ring's lower side, 31 + w. With two turns the TopMetal1 leads face each other for 31 + 2w + s, and above their ends the two TopMetal2 ends of the innermost turn face each other for another w. With three turns or more the leads are 2 x_via + 2 w + 2 s apart, more than the 8 µm up to which Magic computes coupling, and we count nothing for them.

Adjacent turns k and k + 1 (k = 0 for the innermost) face each other along the outer edge of turn k, 8 tan(22.5°)(d + 2k(s + w + 0.01) + 2w), with a gap of s + 0.01. Every crossover interrupts its own pair for 2 x_via. On the other side of the octagon the pair loses, in addition,

- for the innermost pair, the lead entry, which is s for two turns and 2 (x_via + s + w) for three turns or more,
- for the outermost pair, the jog of the neighbouring crossover, x_via + w + s - x_cross, with x_cross the PCell's GridFix(w/√2 + s/2),
- for every pair in between, 2 x_via, because the crossovers on both neighbouring pairs lie on that side.

We measured the facing length on the PCell's polygons in KLayout, as the length of edges of one layer (TopMetal2 134/0, TopMetal1 126/0) that face another edge of that layer at most s + 0.2 µm away (a space check with projection metrics). The test `test_facing_lengths_match_the_pcell` repeats this measurement on every run.

| w, s, d (µm), nr_r | TopMetal2 drawn | TopMetal2 model | TopMetal1 drawn | TopMetal1 model |
|---|---|---|---|---|
| 8, 2.1, 66, 1 | 39.00 | 39.00 | 0 | 0 |
| 2, 2.1, 15.48, 1 | 33.00 | 33.00 | 0 | 0 |
| 6, 2.1, 60, 2 | 230.15 | 230.13 | 45.10 | 45.10 |
| 12, 4, 200, 2 | 725.97 | 725.95 | 59.00 | 59.00 |
| 10, 3, 170, 3 | 1246.20 | 1246.19 | 20.00 | 0 |
| 5, 2.5, 120, 4 | 1359.75 | 1359.71 | 10.00 | 0 |
| 4, 2.1, 150, 5 | 2251.36 | 2251.32 | 16.00 | 0 |
| 3, 2.1, 90, 6 | 1840.03 | 1839.97 | 12.00 | 0 |

The TopMetal1 found with three turns or more belongs to the crossovers on the lead side of the octagon, whose ends stop beside the leads for w each. The model leaves it out.

## Element formulas

The constants are μ0, ε0, the oxide permittivity ε_ox = 4.1 ε0 and the silicon permittivity ε_si = 11.9 ε0. For the capacitances, l_TM2 and l_TM1 are the path lengths per metal from the geometry above, F_end,TM2 and F_end,TM1 the facing lengths of the ends and F_turns that of adjacent turns. Each metal has an area coefficient a, an edge coefficient e and a sidewall coefficient k with an offset g0 (see the numbers below), and N = 3 (nr_r - 1) is the count of overlaps.

| Element | Formula |
|---|---|
| Ls | L_spiral + 2 (L_self - M) |
| L_spiral | μ0 nr_r² d_avg c1/2 (ln(c2/ρ) + c3 ρ + c4 ρ²), with d_avg = (d_out + d_in)/2, ρ = (d_out - d_in)/(d_out + d_in), c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19 |
| L_self | (μ0 l/2π) (ln(2l/(w + t)) + 1/2 + 0.2235 (w + t)/l), for one lead of length l and thickness t |
| M | (μ0 l/2π) (ln(l/p + √(1 + l²/p²)) - √(1 + p²/l²) + p/l), between the two leads |
| Rs | Σ R_sheet l/w × t/(δ (1 - e^(-t/δ))) over TopMetal2 and TopMetal1, plus the vias |
| δ | √(ρ_metal/(π f μ0)), with ρ_metal = R_sheet t and f = 19.5 GHz |
| Cs | k_TM2/(s + g0,TM2) (F_end,TM2 + F_turns/nr_r²) + k_TM1/(s + g0,TM1) F_end,TM1 + N w² ε_ox/t_TM1-TM2 |
| A_TM2, A_TM1 | w l_TM2 - N w², w l_TM1 |
| P_TM2, P_TM1 | 2 l_TM2 - 2 (F_end,TM2 + F_turns), 2 l_TM1 - 2 F_end,TM1 |
| Cox | (a_TM2 A_TM2 + e_TM2 P_TM2 + a_TM1 A_TM1 + e_TM1 P_TM1)/2 |
| A_sub | A_TM2 + P_TM2 e_TM2/a_TM2 + A_TM1 + P_TM1 e_TM1/a_TM1 |
| Csi | (A_sub/2) ε_si/h_sub |
| Rsi | 2 ρ_sub h_sub/A_sub |

L_spiral is the current-sheet expression of Mohan, Hershenson, Boyd and Lee ("Simple accurate expressions for planar spiral inductances", with its coefficients for the octagon). The leads carry opposite currents, so their loop inductance is twice the difference of the partial self and mutual inductances (Ruehli, "Inductance calculations in a complex integrated circuit environment"). L_self is Grover's expression for a straight bar of rectangular section and M his expression for two parallel filaments of equal length ("Inductance Calculations: Working Formulas and Tables"). We use the centre pitch p for M and not the geometric mean distance of the two bars. Rs and the arrangement of Cs, Cox, Csi and Rsi follow Yue and Wong, while the capacitances themselves come from the kit's Magic coefficients as described below.

Ls is above a partial-inductance sum over the drawn path that accounts for the metal thickness (`boa_phase.sg13g2.partial`, printed beside Ls for every cell in `runs/spiral-estimate.md`), by 14 % for spiral_150p (169 against 148.5 pH) and 10 % for spiral_500p (520 against 471 pH). A design review's filament sum gave 146 pH for spiral_150p. Rs is about twice a 2-D current-crowding estimate, because Yue and Wong's one-sided skin factor is 4.6 at 19.5 GHz where that estimate gives about 2.3. Both stay in the model as they are, so its Q (ωLs/Rs = 10.7 for spiral_150p at 19.5 GHz) is below what our field solutions give. That is no safe bound on a network sized with it: the block misses its phase and gain rows on the fitted model (signoff/pending).

### Capacitances

Cox holds an area and an edge term for each metal, with Magic's coefficients for TopMetal2 (metal7) and TopMetal1 (metal6) to the substrate. The area of each metal is its path length times w. Where TopMetal2 crosses over TopMetal1 (the N overlaps) it sees TopMetal1 and not the substrate, so that area is taken off TopMetal2. The edge length is both sides of the path, less both edges of every pair that faces across s, because the fringe of a facing edge ends on its neighbour and is counted in Cs. The ends of each piece are left out, because they either sit in a via pad under or over the other metal or continue into the wiring at the pins. Half of Cox is placed at each end, as before. For spiral_150p the edges give twice the area term (16.6 against 7.9 fF in all), and for the PCell default of w = 2 µm seven times.

Cs is the sum of three terms:

- the ends of the winding (the leads, and for two turns the TopMetal2 ends above them), which see the whole voltage from LA to LB,
- adjacent turns, with the facing length of all pairs. Two adjacent turns differ by about 1/nr_r of the voltage from LA to LB, so by the stored energy they count with 1/nr_r²,
- the N TopMetal1/TopMetal2 overlaps of w × w through 2.8 µm of oxide, each counted at the whole voltage as before.

The first two use Magic's sidewall form, k/(gap + g0) per µm of facing length for the pair. For spiral_150p that is 39 µm at 2.1 µm, 2.22 fF.

We let Csi and Rsi follow the plate area plus a share for the fringe, the area A_sub that would give the model's Cox with the area coefficients alone. Each free edge then adds a strip e/a wide, 9.6 µm for TopMetal2 and 6.6 µm for TopMetal1, which is of the order of the 11.6 µm between TopMetal2 and the substrate. The fringe field ends in the substrate beside the metal, and the substrate current under it flows there as well, so the substrate branch should see the same area as the oxide. The ratio of Csi to Cox is then nearly what it was with the plate alone. Rsi Csi = ρ_sub ε_si does not change.

The table gives the element values of our cells, from `element_values` at 27 C.

| Cell | Ls (pH) | Rs at 19.5 GHz (mΩ) | Cs (fF) | Cox (fF) | Csi (fF) | Rsi (kΩ) |
|---|---|---|---|---|---|---|
| PCell default (w 2, s 2.1, d 15.48 µm, 1 turn) | 50.8 | 3000 | 1.88 | 3.03 | 1.97 | 26.7 |
| spiral_150p (w 8, s 2.1, d 66 µm, 1 turn) | 169.0 | 1942 | 2.22 | 12.24 | 7.98 | 6.60 |
| spiral_500p (w 6, s 2.1, d 60 µm, 2 turns) | 520.2 | 5443 | 7.93 | 15.85 | 9.20 | 5.73 |

The plate-only formula that the model used before gave Cox of 0.37, 3.88 and 5.48 fF for these three cells, and Cs of 0, 0 and 1.40 fF.

We extracted the two PCells once in Magic 8.3.629 with only their metals and vias (the scripts are in build/ and not kept). Magic gives 25.19 fF in all for spiral_150p (12.60 fF a side, 3 % above our 12.24 fF, mostly from the end caps at the pins and the part of a facing edge's fringe that Magic does not shield). For spiral_500p it gives 43.39 fF in all (21.69 fF a side, 37 % above our 15.85 fF). The difference is the diagonal sides of the octagon. Two parallel TopMetal2 strips 8 µm wide and 2.1 µm apart give 5.70 fF of coupling in Magic when they run along an axis and none at 45°, where each keeps its full fringe to the substrate (9.32 fF for 100 µm). Magic therefore misses half the coupling between turns and counts their fringe to the substrate instead. Our model treats a diagonal side like any other.

## Numbers from the kit

| Quantity | Value | Source |
|---|---|---|
| TopMetal2 | 0.011 Ω/sq, 3.0 µm | kit's typical interconnect technology file, TopMetal2 (agrees with RSTM2 and TTM2 of the SG13G2 Process Specification, sections 2.13 and 2.16) |
| TopMetal1 | 0.018 Ω/sq, 2.0 µm | kit's typical interconnect technology file, TopMetal1 |
| TopVia2 | 1.1 Ω per via | kit's typical interconnect technology file, TopVia2 |
| Oxide between TopMetal1 and TopMetal2 | 2.8 µm, ε_r 4.1 | kit's typical interconnect technology file (oxTopMetal1 is 4.8 µm and holds the 2.0 µm of TopMetal1), equal to TILTM2 of the SG13G2 Process Specification, section 2.16 |
| TopMetal2 to substrate | 3.233 aF/µm², 31.175 aF/µm of edge | kit's Magic extraction rules, nominal capacitances, `defaultareacap` and `defaultperimeter` of metal7 |
| TopMetal1 to substrate | 5.649 aF/µm², 37.383 aF/µm of edge | the same rules for metal6 |
| TopMetal2 edge to edge | 227.323/(gap + 1.893) aF/µm, gap in µm | the same rules, `defaultsidewall` of metal7 |
| TopMetal1 edge to edge | 162.172/(gap + 0.343) aF/µm, gap in µm | the same rules, `defaultsidewall` of metal6 |
| Substrate resistivity | 50 Ω cm (37.5 to 62.5) | SG13G2 Process Specification, section 2.13, RSBLK |
| Silicon permittivity | 11.9 | SG13G2 Process Specification, section 1.1, Fig. 1.1.2 |
| Sheet resistance temperature coefficients | 3800 ppm/K (TopMetal2), 3700 ppm/K (TopMetal1) | SG13G2 Process Specification, section 2.13, TC1RSTM2 and TC1RSTM1 |

The oxide between the top metals gives 12.97 aF/µm², close to the 13 aF/µm² of CATOPMET2 in the SG13G2 Process Specification, section 2.17, and to the 12.965 aF/µm² of Magic's metal7 over metal6 overlap. Magic's rules state their units as aF/µm² and aF/µm. We checked the sidewall form on two parallel TopMetal2 wires 100 µm long and 2.1 µm apart in Magic 8.3.629, which gave 5.70 fF of coupling, the 100 × 227.323/(2.1 + 1.893) aF of the formula, so the coefficient is per pair of facing edges and not per edge. An isolated wire of 100 × 8 µm gave 9.32 fF, its area and whole perimeter. The dielectrics below TopMetal2 in the technology file give 3.18 aF/µm² as a parallel plate, close to Magic's area term of 3.233 aF/µm². The old model used that plate value alone.

At 19.5 GHz the skin depth is 0.655 µm in TopMetal2, which raises its resistance by 4.63 times, and 0.684 µm in TopMetal1, a factor of 3.09. We chose 19.5 GHz because it is the centre of our 17 to 22 GHz band, and it is fixed in both files.

Rs is the value at 27 C, ngspice's default nominal temperature. The sheet resistances rise by 3800 ppm/K (TopMetal2) and 3700 ppm/K (TopMetal1, also taken for the vias), from the SG13G2 Process Specification, section 2.13. Because the skin depth grows with the square root of the resistivity, the skin-corrected resistance follows ρ to the power 1 - (1 - g)/2, with g = x e^(-x)/(1 - e^(-x)) and x = t/δ. In TopMetal2 at 19.5 GHz that is 0.524, so Rs rises about 1990 ppm/K, 20 % from 27 C to 125 C. The ngspice file gives Rs this first-order coefficient as tc1, and `element_values` takes the temperature as an argument.

The effective depth of the substrate under the winding, h_sub = 50 µm, is our assumption and is not taken from the kit. Rsi grows and Csi falls in proportion to it, while their product ρ_sub ε_si = 52.7 ps (a corner at 3.0 GHz) does not depend on it.

## Extracted netlists

Magic does not extract a spiral, and a flattened spiral is one net from LA to LB. Our extraction (`layout/pex_cut.py`, `layout/pex.tcl` and `layout/pex_netlist.py`, run by `make pex`) therefore flattens the layout, cuts the TopMetal2 of every spiral across its electrical midpoint (the top side for an odd count of turns, the outer bottom side for an even count), lets Magic extract that, and puts each spiral back as one `inductor2` instance with `postsim=1` between the nets at its two pins.

With postsim=1 the model keeps Rs, Ls and Cs and drops Cox, Csi and Rsi (the ngspice file sets Cox and Csi to zero, which leaves Rsi with no path to the pins). Our extraction (`layout/pex_netlist.py`) writes each spiral's substrate branch itself, with the model's Cox from each pin to an inner node and Rsi in parallel with Csi from there to the substrate net, using `element_values` of the exact geometry.

What of Magic's capacitance belongs to the spiral metal is measured, not assumed. `layout/pex_cut.py` also writes every spiral alone, cut the same way, and Magic extracts that too. On each pin net of the whole layout, Magic's capacitance to the substrate less the spiral alone's stays as a plain capacitor (wires, device terminals and plates on that net), and the same holds between the spiral's two nets. The builder fails where the spiral alone gives less than 80 % of the model's Cox, because then the cut has lost the fringe, and where the whole layout gives a pin net less than 80 % of the spiral alone. The extracted spiral therefore has the schematic's shunt branch, and Magic adds only what lies beyond the spiral metal (`runs/extract.md`).

An rppd is written with `postsim=1` as well, because Magic extracts the poly's capacitance to the substrate and the kit's model would otherwise add it a second time. Magic gives the resistor body a node of its own, which our builder folds onto the two terminals, half to each. Note that with `postsim=1` the kit's model also takes 4.5 ohm um off each head for the contact resistance that a resistance extraction would add. Ours adds none below the wires, so an rppd of width w reads 9 ohm um / w low (0.4 ohm on the 22.74 um Raux of the qaf block, 4.4 ohm on its 2.05 um R).

For a block, `layout/wire_inductance.py` follows the drawn top-metal wires of each net and gives each piece its resistance and partial inductance, with the mutual inductance between every pair of pieces and spirals, and `layout/pex_wired.py` adds them to this netlist as `build/pex/qaf_wired.spice`. The layout of the block and that netlist are described in the qaf layout document.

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
- Every TopMetal1/TopMetal2 overlap is counted as if it saw the full voltage from LA to LB, which overstates Cs. Adjacent turns are counted as if they all differed by V/nr_r.
- The coupling of leads that are more than 8 µm apart (three turns or more), and of the ends of the crossovers beside the leads (w each).
- The fringe at the ends of each metal piece, and the shielding of TopMetal1 by the TopMetal2 above it at a crossing.
- Eddy currents in the substrate, the 3.75 µm epitaxial layer of 20 Ω cm (SG13G2 Process Specification, section 1.1) and the actual position of the substrate ties.
- Distributed effects. One pi section holds well below the self-resonance only.
- Process corners. The model uses the typical stack, and only Rs moves with temperature (see above).
- Magnetic coupling to other spirals. Every instance is an isolated pi, so a block with several spirals must add the mutual inductances itself. The block's sizing and its extraction (or the re-simulation that stands in for it) carry K elements between every pair of drawn spirals, from a numerical partial-inductance sum over their windings and leads. Two spirals of 40 µm radius with centres 100 µm apart couple with k of about 0.02 to 0.03 (a reviewer's estimate of the plan). A design review computed that k = ±0.03 between any pair of the spirals of the corner study's chosen point moves its worst phase error by at most 0.3 deg, but our spirals are 135 to 176 µm across, so k needs its own calculation from the layout.
- The PCell's rounding of off-grid w, s and d, its substrate etching option and its own l, r, lEstim and rEstim parameters. In this kit lEstim and rEstim are fixed defaults (33.303 pH and 577.7 mΩ) for every geometry, as the report shows.

## Checks

The tests in tests/test_inductor.py compare the Mohan term and the whole Ls with arithmetic written out in the test, check a hand value of the DC resistance, test every range limit just past it and exactly at it, and refuse garbled input. They compute Cox and Cs of spiral_150p and spiral_500p by hand from Magic's coefficients (within 2 %), and require that each of the six coefficients, doubled or halved in the Python model, misses one of those hand values. They measure the facing lengths on the PCell's polygons in KLayout for eight geometries of one to six turns, and check that Rsi Csi stays ρ_sub ε_si. They run ngspice 45 in batch on the model for four geometries at three frequencies and require the input impedance to equal the Python value, including Ls read back at 10 MHz within 0.1 %. They check the temperature coefficient of Rs against arithmetic written out in the test and against ngspice at -40 C and 125 C. They also require that postsim=1 removes every current to `sub` while keeping Cs, that a deck outside the range or a broken deck raises, and that the limits pass. Capacitances and inductances are compared with `abs=0`, because pytest's default absolute tolerance of 1e-12 would let any two values in farads pass.

The characterisation bench prints the shunt capacitance at each pin, Im(Y11 + Y21)/ω at 19.5 GHz with the other pin at 0 V, which shows Cox in series with the substrate branch and leaves out Cs. For spiral_150p the schematic gives 4.86 fF at each pin, and a test compares it with the hand value from Magic's coefficients within 10 %.

We did not compare the model with an EM simulation or a measurement. The sign-off command runs the model only through the cells' extracted netlists, which no row of the specification simulates yet.

## The fitted coefficient set

Beside the first coefficient set above there is a second one, fitted to our own field solutions of the kit's `inductor2` spirals and of two TopMetal2 feed lines. It keeps the model's lumped pi form and every geometry formula, and replaces four things: Mohan's coefficients c1 and c2, Yue and Wong's one-sided skin factor in Rs (by a current-crowding factor of the width), and the capacitance coefficients (by the kit's area and edge coefficients times fitted multipliers, and Cs times a fitted multiplier). The same crowding factor, with a coefficient of its own, gives the resistance of the drawn wires. It is a model fitted to field solutions, not to a measurement, and none was made.

The set is chosen by name. `element_values(w, s, d, nr_r, postsim=0, temperature=27, model="first")` gives the first set bit for bit, and `model="fitted"` reads the fitted coefficients from `models/em/fit.toml`. The default stays "first" everywhere, in the sizing, the extraction and the sign-off, until it is switched on purpose.

| Where | First | Fitted |
|---|---|---|
| Python | `element_values(..., model="first")` | `element_values(..., model="fitted")` |
| ngspice | `models/sg13g2_spiral.lib` | `models/sg13g2_spiral_fitted.lib` |
| Corner table of the sizing | `devices.corner_table(model="first")` | `devices.corner_table(model="fitted")` |
| Wired netlist of qaf | `build/pex/qaf_wired.spice` | `build/pex/qaf_wired_fitted.spice` (`layout/pex_wired.py --model fitted`) |
| Re-simulation | `make resim` (ROW/model) | `make resim-fitted` (ROW/fitted) |

### The fitted form

Lengths are in micrometres as above, and the geometry (d_out, d_avg, ρ, the path lengths l_TM2 and l_TM1, the areas A and free edges P of each metal, the facing lengths and the overlaps) is the same.

| Element | Formula |
|---|---|
| L_spiral | μ0 nr_r² d_avg c1/2 (ln(c2/ρ) + c3 ρ + c4 ρ²), with c1 and c2 fitted, c3 = 0 and c4 = 0.19 as Mohan publishes them |
| Ls | L_spiral + 2 (L_self - M), the feed leads as in the first set |
| Rs | Σ R_sheet l/w × F(w/δ) over TopMetal2 and TopMetal1, plus the vias |
| F | 1 + a (w/δ)^b, with δ = √(ρ_metal/(π f μ0)) of each metal at f = 19.5 GHz |
| tc of Rs | α (1 - (b/2)(F - 1)/F) for each metal, α = 3800 ppm/K (TopMetal2) and 3700 ppm/K (TopMetal1 and the vias) |
| Cs | k_Cs times the first set's Cs |
| Cox | (k_area (a_TM2 A_TM2 + a_TM1 A_TM1) + k_edge (e_TM2 P_TM2 + e_TM1 P_TM1))/2 |
| A_sub | k_area (A_TM2 + A_TM1) + k_edge (P_TM2 e_TM2/a_TM2 + P_TM1 e_TM1/a_TM1) |
| Csi, Rsi | (A_sub/2) ε_si/h_sub and 2 ρ_sub h_sub/A_sub, as in the first set |
| Wire R | R_sheet l/w × F_w(w/δ), F_w = 1 + a_w (w/δ)^b with the spirals' b |
| Wire L | unchanged (Grover's bar in the sizing, the drawn partial-inductance sums after extraction) |

The crowding factor depends on the width over the skin depth, so a wide trace crowds more than a narrow one, which the one-sided skin factor (4.63 in TopMetal2 for every width) does not do. Its temperature coefficient follows because the skin depth grows with the square root of the resistivity, so (w/δ)^b falls as ρ^(-b/2). The substrate area A_sub is, as in the first set, the area that gives the model's Cox with the kit's area coefficients alone, so the substrate branch grows with the fitted Cox and Rsi Csi stays ρ_sub ε_si.

In a drawn wire the width is the one the current sees, the metal's sheet resistance times its current-weighted length over its DC resistance, which is the drawn width of a straight wire. `boa_phase.sg13g2.drawn` records these parts of every branch, and `layout/wire_inductance.py` writes them into the drawn extraction. Only TopMetal2 and TopMetal1 take the fitted factor, because the field solutions hold no other metal. The thin metals of the via stacks keep the skin factor, and the vias and contacts keep their DC resistance. A branch moves with the resistance-weighted coefficient of its metals.

### The fit

`make fit` (`python -m boa_phase.sg13g2.emfit models/em/solutions.csv --checks models/em/checks.csv`) reads the table of field solutions and writes `models/em/fit.toml` and `models/sg13g2_spiral_fitted.lib` from the same numbers. The table holds, for each spiral and feed line at 17, 19.5 and 22 GHz, L = Im(-1/Y21)/ω and R = Re(-1/Y21) with the far end at 0 V, and the shunt capacitance Im(Y11 + Y21)/ω at each side. The fit computes the same quantities from the model's own two-port at each row's frequency, so Cs enters L and R exactly as it does in the field solution, and compares logarithms, so that every row counts by its relative error.

1. Every R of the table is scaled by the volume check of its kind of structure at its own frequency. The grid's solves take the metal as a surface impedance, and the same structure with its metal meshed as a volume with skin layers gave more R: LP 1.305, 1.293 and 1.285 times at 17, 19.5 and 22 GHz, and the 113 um feed loop 1.401, 1.370 and 1.346 times (models/em/checks.csv, Field solutions of the spirals, section Checks). The spirals take LP's ratios and the feed lines the loop's. The ratios are written into the fit file's section volume.
2. A spiral is left out, with all its rows, where its L, R or shunt C is not positive at some frequency, or where its L moves by more than 10 % from 17 to 22 GHz. Both are signs of a self-resonance near the band, which one lumped section cannot follow (a lumped Ls and Cs move L by 10 % over the band where ω² Ls Cs reaches about 0.2 at 22 GHz).
3. k_area and k_edge are fitted to the shunt capacitance at both sides.
4. k_Cs is fitted to the trend of L over frequency alone. Every spiral where the model's Cs moves L by 4 % or more at 22 GHz gets a scale of its own Ls, and one k_Cs is shared by all of them, so that the size of L across the grid is left to c1 and c2.
5. c1, c2, a and b are fitted to L and R together. For the fit only, the crowding factor takes the skin depth at each row's frequency, because the field's R rises about 20 % over the band and a fixed factor would leave that rise to Cs.
6. Steps 4 and 5 repeat until k_Cs settles to 1e-9.
7. a_w is fitted to the feed lines' R with the spirals' b. Our feed line is two TopMetal2 bars of the drawn length at the drawn pitch, 2 (L_self - M) and 2 R_sheet l/w × F_w, and the short piece that joins them is left out.

The residual of each term is the field's value over the model's, less one, at every row used, with the model as it is used (Rs at 19.5 GHz). For Cs there is no value in the table. Each spiral where Cs visibly moves L gets its own scale of Ls and Cs fitted to its own L over frequency, and the residual of Cs is the spread of those scales around the fitted k_Cs. A scale that ends at a bound of its search (an L that falls with frequency, which Cs cannot give) tells nothing and is left out. The wires' L is not fitted, and its residual is the field's L of the feed lines over our bar formulas, less one.

### Coefficients

The fit of `models/em/solutions.csv` (20 spirals and 2 feed lines, of which 10 spirals were used, runs/em-spirals.md) with the volume ratios gave the numbers below, which `models/em/fit.toml` holds.

| Coefficient | First | Fitted |
|---|---|---|
| c1 | 1.07 | 0.6901 |
| c2 | 2.29 | 4.676 |
| c3, c4 | 0, 0.19 | 0, 0.19 |
| Rs factor | t/(δ (1 - e^(-t/δ))), 4.63 in TopMetal2 | 1 + 0.2785 (w/δ)^0.6924 |
| k_area, k_edge | 1, 1 | 1.358, 2.294 |
| k_Cs | 1 | 1.412 |
| Wire R factor | 4.63 in TopMetal2 | 1 + 0.2989 (w/δ)^0.6924 |
| Feed line L, field over our bar formulas | | 1.011 on average |

In TopMetal2 the fitted factor is 1.60 at w = 2 µm, 2.34 at 6.3 µm, 2.58 at 8 µm and 3.55 at 16 µm, and Rs then rises about 3050 ppm/K at 6.3 µm instead of 1990 ppm/K. The table gives the element values of our cells at 27 C in both sets.

| Cell | Ls (pH) | Rs at 19.5 GHz (mΩ) | Cs (fF) | Cox (fF) | Csi (fF) | Rsi (kΩ) |
|---|---|---|---|---|---|---|
| LP (w 6.3, d 77.89 µm, 2 turns), first | 688.9 | 6206 | 8.99 | 19.35 | 11.43 | 4.61 |
| LP, fitted | 567.3 | 3600 | 12.69 | 37.16 | 22.01 | 2.39 |
| LN (w 11.2, d 59.18 µm, 1 turn), first | 143.8 | 1333 | 2.40 | 13.13 | 8.56 | 6.16 |
| LN, fitted | 120.7 | 860 | 3.39 | 25.15 | 16.40 | 3.21 |
| spiral_150p, first | 169.0 | 1942 | 2.22 | 12.24 | 7.98 | 6.60 |
| spiral_150p, fitted | 138.0 | 1081 | 3.13 | 24.39 | 15.90 | 3.31 |

### Residuals

| Term | Least | Greatest | Over |
|---|---|---|---|
| Spiral L of -1/Y21 | -9.9 % | +13.6 % | 30 rows of 10 spirals |
| Spiral R of -1/Y21, volume-scaled | -24.9 % | +34.2 % | the same |
| Shunt C at LA | -11.7 % | +12.7 % | the same |
| Shunt C at LB | -10.6 % | +12.6 % | the same |
| Shunt C at either side (Cox) | -11.7 % | +12.7 % | the same |
| Cs | -24.2 % | +147.7 % | LP, spiral_500p and w2_d50_n3 |
| Feed line L over our bar formulas | -2.8 % | +5.0 % | 6 rows of 2 feed lines |
| Feed line R, volume-scaled | -8.2 % | +9.0 % | the same |

Most of the R residual is the field's rise of R over the band against a model that holds its 19.5 GHz value at every frequency (about ±10 % for every spiral), and the rest is the narrowest trace (w2_d20_n1, -25 % at 17 GHz) and the widest one-turn spiral (w16_d250_n1). The volume ratios come from one spiral and one feed loop, so a spiral of another width may part from them; that is not in the residual. The L residual is largest for the smallest one-turn spiral (w2_d20_n1, -10 %, where the leads are most of L) and the three-turn w2_d50_n3 (+14 %). The Cs residual is large because the only three-turn spiral in the fit wants 2.5 times the fitted Cs while LP and spiral_500p want 0.84 and 0.76 of it. Three turns of thin trace behave more like a line than like one section, and their shunt capacitance along the winding raises L over frequency as a Cs would, which the model's Cs formula does not hold.

### Model corners

With the fitted model the model corners of the sizing (`devices.model_rows`) and of the re-simulation (`resim.model_corners`) come from the residuals in `models/em/fit.toml`. Each scale is one plus the residual at that end, so a corner moves the model to where the field solutions lie. The order of the two numbers in the file does not matter, because the low corner takes the smaller scale.

| Corners | Where | What moves |
|---|---|---|
| the nine corners of the specification | their own | nothing |
| CORNER_rs_low | every corner below 27 C | the spirals' Rs times one plus its least residual |
| CORNER_rs_high | every corner above 27 C | the spirals' Rs times one plus its greatest residual |
| spiral_l_low, spiral_l_high | typical | the spirals' Ls, with their partial mutual inductances kept |
| spiral_cs_low, spiral_cs_high | typical | the spirals' Cs |
| spiral_cox_low, spiral_cox_high | typical | the substrate branch (Cox and Csi times the scale, Rsi over it) |
| wire_l_low, wire_l_high | typical | the wires' L, by the feed lines' L over our bar formulas |
| wire_r_low, wire_r_high | typical | the wires' R |
| stacks_r_high | typical | the via stacks and rppd heads 25 % more resistive, as in the first set |

The spirals' Rs at -40 C and 125 C moves with the fitted temperature coefficient above. In the wired netlist a drawn branch cannot be split into metal and stack, so the wires' R corners scale the whole branch (Rw_), stacks and heads included. In the sizing the shunt corner moves Cox, Csi and Rsi together, so that the shunt capacitance lands at the end of its residual. For the first model the guessed corners stay (half Rs at every corner, the wires' L 20 % low and high, the stacks 25 % high).

### What the fit leaves out

- Rs is fixed at its 19.5 GHz value, so the field's rise of R over the band stays in the residual.
- Spirals near their self-resonance in the band (two turns of 120 µm and more, and most three-turn spirals) are outside the fit and outside the residuals. The block's spirals LP and LN are well inside it.
- Cs is not in the table and comes from the trend of L over frequency, which the internal inductance of a wide trace also moves. Its residual rests on three spirals.
- The feed lines are two geometries of one width (5 µm), so a_w is fitted on one w/δ and takes b from the spirals.
- The surface-impedance solutions are scaled to the volume check of LP and of one feed loop; no other geometry was solved with its metal as a volume.
- The field solutions use the substrate of 50 Ω cm. Their own checks (mesh, port gap, substrate resistivity) are in Field solutions of the spirals, section Checks, and are not folded into the residuals.
