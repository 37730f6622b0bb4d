* SG13G2 spiral inductor inductor2 (KLayout PCell of library SG13_dev), lumped pi model
* This model is computed from published formulas, the PCell's layout code, the kit's
* layer stack and its extraction coefficients. It is not a measurement and has not been
* fitted to one.
* Formulas: Yue and Wong, "Physical modeling of spiral inductors on silicon" (pi form, Rs
* with skin depth, substrate branch); Mohan, Hershenson, Boyd and Lee, "Simple accurate
* expressions for planar spiral inductances" (current-sheet Ls, octagon); Grover,
* "Inductance Calculations: Working Formulas and Tables" (partial inductances of the feed leads).
* Numbers: the kit's typical interconnect technology file (metal, via and oxide stack), the
* capacitance coefficients of the kit's Magic extraction rules (first style) and the
* SG13G2 Process Specification, section 2.13 (substrate resistivity RSBLK).
* Rs is evaluated at 19.5 GHz and used at every frequency, DC included. It is the value
* at 27 C (ngspice's default tnom) and moves with the metals' temperature coefficients
* of the SG13G2 Process Specification, section 2.13.
* Ls is above a partial-inductance sum over the drawn path that accounts for the metal
* thickness, by about 14 % for w=8u s=2.1u d=66u nr_r=1 (169 against 148.5 pH).
* Rs is about twice a 2-D current-crowding estimate, because Yue and Wong's one-sided
* skin factor is 4.6 at 19.5 GHz where the 2-D estimate gives about 2.3.
* Both are kept as they are, so the model's Q is below what our field solutions give.
* That is no safe bound on a network sized with it: the block misses its phase and gain
* rows on the fitted model (signoff/pending).
* postsim=1 is for extracted netlists. It keeps Rs, Ls and Cs and drops Cox, Csi and
* Rsi, because the extraction writes each spiral's substrate branch itself and leaves
* out the coupling between the spiral's own two nets.

.subckt inductor2 LA LB sub w=2u s=2.1u d=15.48u nr_r=1 postsim=0

* layout in um, as in the PCell
.func gridfix(x) {floor(x/0.005 + 0.001)*0.005}
.param root2 = {sqrt(2)}
.param wu = {w*1e6}
.param su = {s*1e6}
.param du = {d*1e6}
.param via_offset = {gridfix(wu/root2 + su/2) + gridfix(su*0.4143)}
.param x_via = {via_offset + 0.02}
.param d_min = {nr_r == 1 ? 2*gridfix((su + 2*wu)*(1 + root2)/2 + 0.02)
+ : nr_r == 2 ? (gridfix((via_offset + 0.02 + wu)*2*(1 + root2) + 0.01))
+ : (gridfix((2*via_offset + 2*su + 4*wu)*(1 + root2)))}

* range of the PCell: a failed check makes its resistor infinite, which ngspice refuses
Rcheck_w_min_2u sub sub {wu >= 2 - 1e-6 ? 1 : 1/0}
Rcheck_s_min_2u1 sub sub {su >= 2.1 - 1e-6 ? 1 : 1/0}
Rcheck_nr_r_whole_min_1 sub sub {nr_r >= 1 && nr_r == floor(nr_r) ? 1 : 1/0}
Rcheck_d_min sub sub {du >= d_min - 1e-6 ? 1 : 1/0}
Rcheck_postsim_0_or_1 sub sub {postsim == 0 || postsim == 1 ? 1 : 1/0}

* constants
.param mu0 = 1.2566370614359173e-06
.param eps0 = 8.8541878128e-12
.param frequency = 19.5e9

* Mohan current sheet, octagon, c3 = 0
* each turn's diameter grows by 2 (s + w + 10 nm)
.param d_out = {du + 2*nr_r*wu + 2*(nr_r - 1)*(su + 0.01)}
.param fill = {(d_out - du)/(d_out + du)}
.param ls_spiral = {mu0*nr_r*nr_r*(d_out + du)/2*1e-6*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}

* feed leads from the pin edge to the centre line of the turn they join
.param x_lead = {nr_r <= 2 ? (wu + su)/2 : x_via + 1.5*wu + su}
.param pitch = {2*x_lead}
.param lead = {31 + (nr_r - 1)*(wu + su) + wu/2}
.param lead_thickness = {nr_r == 1 ? 3.0 : 2.0}
.param lead_self = {2e-7*lead*1e-6*(ln(2*lead/(wu + lead_thickness)) + 0.5 + 0.2235*(wu + lead_thickness)/lead)}
.param lead_mutual = {2e-7*lead*1e-6*(ln(lead/pitch + sqrt(1 + (lead/pitch)*(lead/pitch)))
+ - sqrt(1 + (pitch/lead)*(pitch/lead)) + pitch/lead)}
.param ls_total = {ls_spiral + 2*(lead_self - lead_mutual)}

* path per metal: at each crossover one ring top, between the via centres, moves to
* TopMetal1 and both pieces gain the diagonal jog of one pitch
.param rings = {8*(root2 - 1)*nr_r*(du + wu + (nr_r - 1)*(su + wu + 0.01))}
.param diagonal = {(root2 - 1)*(wu + su)}
.param crossover = {2*x_via + wu + diagonal}
.param length_tm1 = {(nr_r - 1)*crossover + (nr_r == 1 ? 0 : 2*lead)}
.param length_tm2 = {rings - pitch - (nr_r - 1)*(2*x_via + wu - diagonal) + (nr_r == 1 ? 2*lead : 0)}
.param vias = {floor((wu + 0.06)/1.96)}
.param r_vias = {nr_r == 1 ? 0 : 2*nr_r*1.1/(vias*vias)}

* Yue and Wong skin-depth correction at the fixed frequency
.param depth_tm2 = {sqrt(0.011*3e-6/(3.141592653589793*frequency*mu0))}
.param depth_tm1 = {sqrt(0.018*2e-6/(3.141592653589793*frequency*mu0))}
.param skin_tm2 = {3e-6/(depth_tm2*(1 - exp(-3e-6/depth_tm2)))}
.param skin_tm1 = {2e-6/(depth_tm1*(1 - exp(-2e-6/depth_tm1)))}
.param r_tm2 = {skin_tm2*0.011*length_tm2/wu}
.param r_tm1 = {skin_tm1*0.018*length_tm1/wu + r_vias}
.param rs_total = {r_tm2 + r_tm1}

* temperature: the metals' sheet resistance rises 3800 and 3700 ppm/K (vias taken
* as TopMetal1), and with the skin effect R follows rho to the power 1 - (1 - g)/2,
* g = x exp(-x)/(1 - exp(-x)), x = t/depth
.param g_tm2 = {(3e-6/depth_tm2)*exp(-3e-6/depth_tm2)/(1 - exp(-3e-6/depth_tm2))}
.param g_tm1 = {(2e-6/depth_tm1)*exp(-2e-6/depth_tm1)/(1 - exp(-2e-6/depth_tm1))}
.param tc_tm2 = {3800e-6*(1 - (1 - g_tm2)/2)}
.param tc_tm1 = {3700e-6*(1 - (1 - g_tm1)/2)}
.param tc_rs = {(r_tm2*tc_tm2 + r_tm1*tc_tm1)/rs_total}

* Magic's coefficients of the kit (extraction rules, first style): aF/um2 and aF/um to
* substrate, and coefficient/(gap + offset) aF per um of same-metal facing edges
.param side_tm2 = {227.323e-18/(su + 1.893)}
.param side_tm1 = {162.172e-18/(su + 0.343)}

* same-metal edges facing across s, in um. The leads of one or two turns face each
* other up to the top of the lead, and with two turns the innermost turn's TopMetal2
* ends above them for w more. Leads of three turns or more are further apart than
* Magic's 8 um side halo. Adjacent turns face along the outer edge of the inner one,
* less 2 x_via at their crossover and, on the other side, the lead entry (first pair),
* the jog of the neighbouring crossover (last pair) or 2 x_via (pairs in between).
.param x_cross = {gridfix(wu/root2 + su/2)}
.param end_tm2 = {nr_r == 1 ? 31 + wu : (nr_r == 2 ? wu : 0)}
.param end_tm1 = {nr_r == 2 ? 31 + 2*wu + su : 0}
.param turn_edges = {8*(root2 - 1)*((nr_r - 1)*(du + 2*wu) + (nr_r - 1)*(nr_r - 2)*(su + wu + 0.01))}
.param turn_breaks = {nr_r == 1 ? 0 : (nr_r == 2 ? 2*x_via + su
+ : 2*(nr_r - 1)*x_via + 2*(x_via + su + wu) + (x_via + wu + su - x_cross) + 2*(nr_r - 3)*x_via)}
.param turn_facing = {turn_edges - turn_breaks}

* Cs: facing edges and 3 (nr_r - 1) TopMetal1/TopMetal2 overlaps of w x w through 2.8 um.
* The ends see the whole voltage and adjacent turns about 1/nr_r of it, so by the
* stored energy the turns count with 1/nr_r^2.
.param overlaps = {3*(nr_r - 1)}
.param cs = {side_tm2*(end_tm2 + turn_facing/(nr_r*nr_r)) + side_tm1*end_tm1
+ + overlaps*wu*wu*1e-12*eps0*4.1/2.8e-6}

* Cox: area and edge terms of each metal, half at each end. TopMetal2 over a crossing
* sees TopMetal1, facing edges give their fringe to Cs, and the ends of the pieces
* (in via pads or at the pins) are left out.
.param area_tm2 = {wu*length_tm2 - overlaps*wu*wu}
.param area_tm1 = {wu*length_tm1}
.param edge_tm2 = {2*length_tm2 - 2*(end_tm2 + turn_facing)}
.param edge_tm1 = {2*length_tm1 - 2*end_tm1}
.param cox = {(3.233*area_tm2 + 31.175*edge_tm2 + 5.649*area_tm1 + 37.383*edge_tm1)*1e-18/2}

* substrate under plates and fringe, each edge as a strip of edge/area coefficient
* width; 50 ohm cm over an assumed effective depth of 50 um
.param footprint = {(area_tm2 + edge_tm2*31.175/3.233 + area_tm1 + edge_tm1*37.383/5.649)*1e-12}
.param csi = {footprint*eps0*11.9/50e-6/2}
.param rsi = {2*0.5*50e-6/footprint}

* postsim=1 drops the substrate branch
.param keep = {postsim == 0 ? 1 : 0}

Rs LA mid {rs_total} tc1={tc_rs}
Ls mid LB {ls_total}
Cs LA LB {cs}
Coxa LA subA {keep*cox}
Csia subA sub {keep*csi}
Rsia subA sub {rsi}
Coxb LB subB {keep*cox}
Csib subB sub {keep*csi}
Rsib subB sub {rsi}

.ends inductor2
