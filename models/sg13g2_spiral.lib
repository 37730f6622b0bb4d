* SG13G2 spiral inductor inductor2 (KLayout PCell of library SG13_dev), lumped pi model
* This model is computed from published formulas, the PCell's layout code and the kit's
* layer stack. It is not a measurement and has not been fitted to one.
* Formulas: Yue and Wong, "Physical modeling of spiral inductors on silicon" (pi form, Rs
* with skin depth, Cs, Cox, Csi, Rsi); Mohan, Hershenson, Boyd and Lee, "Simple accurate
* expressions for planar spiral inductances" (current-sheet Ls, octagon); Grover,
* "Inductance Calculations: Working Formulas and Tables" (partial inductances of the feed leads).
* Numbers: the kit's typical interconnect technology file (metal, via and oxide stack) and
* the SG13G2 Process Specification, section 2.13 (substrate resistivity RSBLK).
* Rs is evaluated at 19.5 GHz and used at every frequency, DC included. It is the value
* at 27 C (ngspice's default tnom) and moves with the metals' temperature coefficients
* of the SG13G2 Process Specification, section 2.13.
* postsim=1 is for extracted netlists, whose capacitances already hold the spiral's coupling
* to the substrate and between its halves. It keeps only Rs and Ls, so the substrate loss
* (Rsi) is lost after extraction.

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

* shunt elements: 3 (nr_r - 1) TopMetal1/TopMetal2 overlaps of w x w through 2.8 um
.param keep = {postsim == 0 ? 1 : 0}
.param cs = {3*(nr_r - 1)*wu*wu*1e-12*eps0*4.1/2.8e-6}
.param area = {(length_tm2 + length_tm1)*wu*1e-12}
.param cox_area = {eps0/((4.8e-6 + 1.34e-6 + 3*1.03e-6 + 0.92e-6 + 0.64e-6)/4.1 + 0.04e-6/6.5 + 0.4e-6/3.95 + 0.4e-6/8.85)}
.param cox = {area*cox_area/2}

* 50 ohm cm substrate over an assumed effective depth of 50 um
.param csi = {area*eps0*11.9/50e-6/2}
.param rsi = {2*0.5*50e-6/area}

Rs LA mid {rs_total} tc1={tc_rs}
Ls mid LB {ls_total}
Cs LA LB {keep*cs}
Coxa LA subA {keep*cox}
Csia subA sub {keep*csi}
Rsia subA sub {rsi}
Coxb LB subB {keep*cox}
Csib subB sub {keep*csi}
Rsib subB sub {rsi}

.ends inductor2
