Design review findings
======================

This table keeps every finding against the plan, with the fix and what covers it.
R1 to R12 come from the first review of the plan, in which three readers with no part
in it each hunted one kind of fault. S1 and S2 are cases from a second reading of the
plan and the specification, in which nothing was simulated. V1 to V6 come from a review
of our own changes to the plan (the reconstructed wiring, the spiral extraction and the
corner study), made by a reader with no part in them who was given the specification,
the plan and the documents of those changes, and who ran numpy checks of its own. T1 to T14 come from the
second design review of the plan, made after the optimiser had landed, and each enters this table with the
part that covers it. Y1 to Y8 come from a review of our changes to the plan for the SG13G2 sizing (the
documents on topologies, the corner study, the spiral model and the SG13G2 sizing, and the first sizing's
report), made by a reader with no part in them who was given only the specification and those documents, and
who ran numpy checks and the package's own functions on the first design point. L1 to L8 were found while
the block was laid out and extracted, most of them by the steps from the sizing's network toward the
extraction in ``runs/qaf-views.md``. Q1 to Q9 come from a review of the layout step (the qaf layout
document, the SG13G2 sizing, the spiral model's extracted netlists and the runs of the layout step), made by
a reader with no part in it who was given the specification, the plan and those documents, and who ran
copies of the wired netlist in ngspice at the nine corners. Figures of Q1 to Q9 that no run of ours
repeated are marked as the review's. U1 to U3 were found when our rule script was set beside the kit's
KLayout deck (``runs/rules.md``). D3-U1 to D3-U6 and D3-V1 to D3-V5 are the findings of the third
design review of the plan, made after the block was laid out, under the review's own ids with the
prefix D3 because U1 to U3 and V1 to V6 above are earlier findings; each enters this table with the
part that covers it. A finding whose cover is a later part stays on ``signoff/pending``
until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the best_point or phase_sign patch, lcapy and ngspice still agree at the
       returned point, because both simulate the same circuit, so comparing transfer
       functions misses the fault. Reading a committed optimum never runs the patched
       code.
     - high
     - ``make check-optimum`` runs a small fixed-seed search and holds the figures the
       search reports against figures that the analytic reference recomputes with figure
       code of its own.
     - ``make check-optimum`` (``boa_phase.search.check_optimum``) with the two cost-function
       ``[[fault]]`` entries of ``signoff/qaf.toml``, which the command's faults check
       passes on every run, and ``tests/test_check_optimum.py`` on hand-built wrong
       reports (a flipped phase difference and a best-point error).
   * - R2
     - The raux_short and cmim_halved patches edit the layout script, but the copy still
       holds the clean GDS and extracted netlist, so the rows pass and the faults check
       fails on every run.
     - high
     - Both entries carry ``build = "make layout pex"`` with relative paths, and our
       extraction writes what is drawn even when it no longer matches. A refusal by the
       command becomes a ``tool:`` row, never a retargeted fault.
     - The faults check on the whole ``qaf`` layout, which rebuilds each fault with
       ``make layout pex``. ``layout/pex_netlist.py``, ``layout/wire_inductance.py`` and
       ``layout/pex_wired.py`` write what is drawn: a device of another size keeps its
       drawn size, and metal joining two nets becomes a drawn branch between them (tests
       in ``tests/test_pex_wired.py`` and ``tests/test_wire_inductance.py``). The
       ``*_resim`` entries catch both faults on the netlist with the wires. The command's
       own entries can catch nothing while its rows fail on the clean netlist without
       wires (``qaf:faults:*`` on ``signoff/pending``).
   * - R3
     - Magic does not extract a spiral, so a flattened spiral shorts LA to LB. The kit's
       xschem inductor symbol writes ``m=`` and names its pins p, m and a blank third, so
       it fits neither the extraction nor our model.
     - high
     - The spiral is the kit's KLayout PCell, read into Magic after ``gds readonly
       true``. Our own symbol (``xschem/spiral.sym``) and model subcircuit have exactly
       the terminals of the kit deck's extracted inductor2 (LA, LB and the substrate),
       and no ``m=``. Our extraction cuts each spiral at its midpoint before Magic
       extracts it and puts the spiral back as one device.
     - The two spiral test cells: ``signoff run`` passes DRC, LVS (the command runs the
       kit's KLayout deck for cells with an inductor2) and pex on both, and
       ``tests/test_pex_netlist.py`` and ``tests/test_characterise.py`` cover the builder
       and the model through extraction. Run record: ``runs/extract.md``.
   * - R4
     - The rppd heads have -950 ppm/K against +170 ppm/K in the body, so a 50 ohm Raux
       reads 45.6 ohm at bcs and 125 C and 53.9 ohm at wcs and -40 C, beyond the first
       plan's two corners. The first plan also assumed a fixed plus or minus 10 %.
     - high
     - The locked specification holds every res and cap pairing at -40 C and 125 C (nine
       corners). Corner values come from the kit's models at temperature.
     - The locked limits (checked by the command's lock check on every run), and the
       corner study, whose factors come from the kit's models at temperature
       (``runs/corners.md``).
   * - R5
     - The Monte Carlo row ran at the typical corner only. With 1 % rppd sigma, a design
       at 3.9 deg at rc_high reads about 5.2 deg as mean plus 3 sigma there.
     - high
     - The locked row runs its 40 samples at typical and at the four corners where res
       and cap move together.
     - The locked limits. The row itself is pending until the ``qaf`` block exists.
   * - R6
     - R and C move together at the corners while L does not, so RC and L/R move in
       opposite directions. An ideal two-section estimate gives 14 deg at the extremes
       against 4 deg.
     - high
     - A corner study on ideal elements with the kit's corner factors runs in the package
       step and picks the topology. If none reaches the rows, the analysis and three
       recorded attempts start there.
     - ``boa-phase corners`` and ``runs/corners.md``: the corner factors are measured on
       the kit's rppd and cap_cmim models at each of the nine corners, and every topology
       is re-centred by a counted search. On ideal elements the asymmetric network (B) and
       the hybrid (D) meet 4 deg, 0.25 and 0.7 at every corner once re-centred, and the
       study picks B. The margin left for devices, wires, mismatch and coupling is small
       (see that report). ``tests/test_study.py`` and ``tests/test_devices.py`` cover the
       scaling, the search and the factors.
   * - R7
     - Wires between spirals spaced one diameter apart are 75 to 250 um long, tens to
       hundreds of pH against a 120 pH L1, and a 550 pH design would not fit 0.25 mm2.
     - high
     - One ``floorplan`` module serves the sizing and the layout, gives every wire's R, L
       and C and the area, and the area is a constraint of the search.
     - ``boa_phase.sg13g2.floorplan`` (``tests/test_floorplan.py``: footprints against what the
       kit's PCell and Magic draw, mirror symmetry, no wire under a spiral) and
       ``boa_phase.qaf.block``, which puts every wire into the sizing's network;
       ``runs/qaf-sizing.md`` gives the design point's area. ``layout/qaf.tcl`` draws that
       floorplan, ``tests/test_qaf_layout.py`` holds the GDS to it, and the command
       measures 74,847 um2 on the layout.
   * - R8
     - Wire inductors added to our extracted netlist split nets, so it may no longer
       match the schematic. A top-level ``extracted`` key is unknown to the command.
     - medium
     - ``extracted`` sits under ``[[cell]]`` (as it does for both spiral cells now). Wire
       inductors are tried with ``--only pex`` first; on a refusal a ``tool:`` row and our
       own re-simulation stand in.
     - ``extracted = "build/pex/qaf.spice"`` under the qaf cell. The command refuses the
       netlist with the wires (``tool:`` row ``boa:pex:qaf_wired``), so ``make resim``
       runs every ac row on it and gates CI (``runs/qaf-extracted.md``).
   * - R9
     - A symbolic solve of a device-level network of 10 nodes did not finish in 90 s,
       against about 6 ms a candidate and corner in batch ngspice.
     - high
     - A vectorised numpy nodal solver ranks. lcapy serves ideal half circuits once per
       topology, and ngspice confirms every reported point.
     - ``boa_phase.network.mna`` ranks and ``boa_phase.network.reference`` builds each topology's half
       circuit once in lcapy (0.6 to 1.6 s a topology). ``tests/test_mna_ngspice.py``
       holds mna against batch ngspice to 0.05 deg and 0.1 %, and ``runs/throughput.md``
       records the rates of single runs, batch ngspice and mna in one run.
   * - R10
     - Selecting the lowest phase error at the bounds lands near gain 0.75 and gain error
       0.24, so it cannot beat a published sizing with gain 0.93, even where a
       dominating point exists.
     - medium
     - The design point and the comparison point are named apart, and the comparison
       point is searched under the reference's gain and gain error as constraints.
     - ``runs/hand-sizing.md`` (``python -m boa_phase.studies.handsizing``): the comparison point
       is searched under sizing 1's mean gain and gain error. It beats hand sizing in 3 of
       6 topologies, and only where the sweep never moved; against the sweep it loses on
       gain error or mean gain in series_rs, hybrid and rc_q. Open
       (``boa:hand_sizing``).
   * - R11
     - A 95 ohm rppd at w 2 um has about 35 ohm of heads and a body near 0.5 um long, so
       its mismatch sigma is 1.5 to 2 %.
     - medium
     - rppd bodies are at least 2 um long, and the chosen point gets a 40-sample Monte
       Carlo before layout.
     - The rppd of ``rc_test`` (l 2 um) and every rppd of the sizing (``devices.rppd_from_resistance``)
       follow the rule. The command's Monte Carlo ran on the block's schematic before
       layout (``runs/qaf-schematic.md``); the schematic has no wire, so it reads 9.21 deg
       (``boa:monte_carlo_before_layout``).
   * - R12
     - A 10 um sg13_lv_nmos with 1.2 V on its gate draws 0.37 nA of gate current at tt
       and 27 C and 2.4 nA at ff and 125 C, which bounds the attenuator's on width and so
       its on-resistance.
     - medium
     - The width bound is a hard constraint of the attenuator problem, taken from a kit
       ``.op``, and the step-error trade-off is reported early.
     - The attenuator step. Not built yet (pending).
   * - S1
     - Each spiral is an isolated pi model, and neither the sizing, nor Magic's
       extraction, nor any row sees the magnetic coupling between neighbouring spirals.
       Two 40 um spirals 100 um apart couple with k near 0.02 to 0.03, which in the
       plan's example network moves the phase by about 0.9 deg, enough to take a block
       signed off at 3.5 deg past 4 deg.
     - high
     - The block's sizing and its extraction (or the stand-in re-simulation) must carry K
       elements from a numerical partial-inductance sum over all drawn spirals with their
       leads. This rule is written into the spiral model's document.
     - The SG13G2 sizing and layout steps. Not built yet (pending, ``boa:coupling``).
   * - S2
     - A Touchstone load can be read as a load from each pin to ground or as a
       differential one-port. A differential export of 90 fF a pin shows 45 fF, so the
       package would size for half the real load, and every check agrees with itself.
     - medium
     - A design problem with a Touchstone load must say whether its port is pin to
       ground or differential, and the package stops when the key is missing. A test
       holds that equivalent 90 fF and 45 fF files give the same figures.
     - ``boa_phase.search.problem``: a Touchstone load needs ``port = "pin"`` or
       ``"differential"`` and stops without it, and ``tests/test_problem.py`` holds that
       90 fF pin files and 45 fF differential files give the same pin admittance. Only
       the mna solver takes such a load yet (pending, ``boa:touchstone_decks``).
   * - V1
     - The first corner study chose the asymmetric network (B), which has no Raux, so the
       planned raux_short fault has nothing to short. In the hybrid (D) a shorted Raux
       moves the gain error only from 0.142 to 0.148 (it fails the phase row instead),
       and B led D by 0.06 deg while missing the stretch row at 0.172.
     - high
     - The study now ranks points that meet the stretch row first and prints values to
       four digits. The fault is not retargeted: its row stays open with this reason
       until the block's topology is fixed by the SG13G2 sizing.
     - ``runs/corners.md`` and ``boa:fault:raux_short`` on ``signoff/pending``.
   * - V2
     - In the re-centred B, L2 sat on its 1 nH bound and a 1 % change moved the phase
       error by 0.03 deg. Without the Q spirals the network met every binding row and
       the stretch row (2.49 deg, 0.142 in the reviewer's search).
     - medium
     - A value on a bound is flagged in the study, and the topology rc_q (B without L2)
       was added. Re-centred it meets 4 deg, 0.25 and 0.7 at 2.23 deg, 0.135 and 0.807,
       meets the stretch row, and is the study's choice.
     - ``runs/corners.md``; ``tests/test_topology.py`` and the solver tests run every
       topology, rc_q included.
   * - V3
     - The chosen ideal point is sharp: 2 % on C1 or C2, or 5 fF more at the inner I
       node (the L1 spiral's own oxide capacitance is about 10 fF), takes it from 2.84 to
       3.6 to 4.1 deg, and 95 fF of load to 3.8 deg.
     - medium
     - The study prints the worst phase error with every capacitor 2 % high and low, and
       says that the choice holds on ideal elements only. The SG13G2 sizing must carry
       the spirals' resistance and capacitance and keep margin.
     - ``runs/corners.md``; the sizing step (pending).
   * - V4
     - With postsim=1 the extracted spiral keeps no substrate network and Magic's
       capacitance ends on ideal ground: 4.22 fF a side for spiral_150p where the model
       acts like 1.55 fF at 19.5 GHz. The spiral model's document wrongly said that Csi
       and Rsi would be counted twice. The review computed about 0.3 deg and 0.02 of gain
       error between a block judged in the two views.
     - medium
     - The document now says what is dropped and why. Tying Magic's spiral capacitance to
       the model's substrate nodes is open.
     - ``boa:pex:substrate`` on ``signoff/pending``.
   * - V5
     - The two checks of the reconstruction hold for any pair of all-pass bridges with
       unequal node admittances, and no published result is reproduced, so beating the
       published values of a topology proves nothing.
     - medium
     - Recorded in ``runs/variants.md``. The hand-sizing comparison will rely on the
       scripted one-value-at-a-time sweep.
     - ``boa:hand_sizing`` on ``signoff/pending``.
   * - V6
     - The spiral model's document said that every spiral passes 2 nr_r arrays of
       TopVia2 (a single turn passes none), and that k of 0.02 to 0.03 costs a degree;
       at the study's point the review computed at most 0.3 deg for k = 0.03.
     - low
     - Both sentences were corrected.
     - ``doc/spiral-model.md``.
   * - T1
     - The first reconstruction (two bridges a half, four L and four C) meets 1 of the 12
       published figures. A ring of two series RLC resonators meets 8 by the review's
       count, and a load sweep puts variant A's best phase error at 90 fF. C and D keep
       phase errors above 4.4 deg for every place of Raux tried.
     - high
     - The ring is the paper's network (``ring``, ``ring_rs``, ``ring_asym``,
       ``ring_raux``, ``ring_hybrid``), and the bridges stay as our own family. Every
       engine takes both. The difference left for C and D is reported with its likely
       causes.
     - ``runs/variants.md`` (``boa-phase variants``): the ring reproduces 7 of the 12
       figures by that report's rule and the bridges 2, the lowest worst phase error of
       A's load sweep is at 90 fF, and spiral loss is shown to move C's and D's gain
       figures towards the published ones but not their phase errors. The hand
       calculation of the unloaded ring holds the mna solver, the reference and ngspice
       there and in ``tests/test_reference.py``; ``tests/test_topology.py`` holds the
       wiring. The row ``boa:variants`` of ``signoff/pending`` says what still differs.
   * - T2
     - The corner study chose a topology without Raux, so the specification's
       raux_short fault could not be built on the block.
     - high
     - The block is chosen among the topologies with Raux, and the study prints each
       point's worst figures with Raux shorted.
     - ``runs/corners.md`` and ``doc/corner-study.md``: ring_hybrid is the only topology
       with Raux that meets the binding rows at every corner (1.157 deg, 0.0723, 0.828).
       With Raux shorted that point gives 22.4 deg and a gain error of 0.159, inside the
       gain-error row, so the fault stays open on ``signoff/pending``
       (``boa:fault:raux_short``) for the SG13G2 sizing.
   * - T3
     - The search's constraint for gain error read the mean-gain column, so the search
       ignored gain error and only the final filter applied it.
     - high
     - The limits less their margin reach pymoo as constraints, each column read from
       its own figure and scaled by its bound.
     - ``tests/test_optimize.py``: ``_violation`` on a point just inside and just past
       each constraint, in both orders of two points, and a row that violates only the
       gain-error constraint.
   * - T4
     - At a heavier load the search found no design point where a one-value-at-a-time
       sweep found one, "no point meets" printed the best of each figure from different
       points, and a failed run left files.
     - high
     - Constraints, a Nelder-Mead refinement from up to three of the best feasible points
       inside the same evaluation count, and a failure that exits 1, writes nothing and
       names the single point that misses least, with each figure and what it misses by.
     - ``runs/robustness.md`` (``python -m boa_phase.studies.robustness``): seven problems of our
       own (three bands, two loads, two Touchstone loads); ``boa-phase size`` meets the
       limits on every problem that the sweep meets, and fails as stated on the 6 to 30
       GHz band. ``tests/test_cli.py`` holds that a failed run writes nothing and keeps an
       earlier run, and ``tests/test_optimize.py`` the least-missing point in both orders.
   * - T5
     - A band that does not hold 19.5 GHz could not be sized, ``check`` always used 17 to
       22 GHz, and a sizing file did not say what it was sized for.
     - medium
     - The band key ``centre`` (the middle by default, on the grid, refused as
       ``band.centre``); sizing files record topology, element kind, band, centre and
       load; ``check`` recomputes each sizing on its own band and load and compares
       ngspice and the file's figures with the reference.
     - ``tests/test_problem.py``, ``tests/test_figures.py`` and ``tests/test_cli.py``
       (a 24 to 30 GHz problem sized at 27 GHz, and a file whose band was changed fails
       ``check``); the band problems of ``runs/robustness.md``.
   * - T6
     - ``size`` refused every Touchstone load, and the files were read by our own parser.
     - medium
     - scikit-rf reads the files after our reader's checks, the reference takes the
       admittance, and ngspice a subcircuit of R, L and C from scikit-rf's vector fitting,
       whose worst admittance error over the band is printed and stops the run above
       0.5 %. Non-passive files and capacitances outside 1 fF to 10 pF are refused with
       their keys.
     - ``tests/test_load.py`` and ``tests/test_load_equivalence.py`` (mna, reference and
       ngspice agree on a 90 fF file and two cascode-input files, and a 45 fF
       differential file gives the figures of 90 fF a pin), and the two Touchstone
       problems of ``runs/robustness.md``.
   * - T14
     - Seven planted faults survived the tests: a port check's message (pex_netlist), the
       gain-frequency tolerance, ``parse_engineering`` (two), the mean-gain agreement
       tolerance of the corner report, a geometry tolerance, and the constraint column of
       T3.
     - medium
     - A test for each place, each shown to fail on a planted change of that place in a
       scratch copy. ``parse_engineering`` also refused too little (nan, inf and
       non-ASCII digits were read) and now raises on them.
     - ``tests/test_pex_netlist.py`` (a ``.subckt`` with no ports), ``tests/test_figures.py``
       (the gain frequency just inside and outside its tolerance), ``tests/test_inductor.py``
       (``parse_engineering`` and ``check_geometry`` just inside and outside each
       minimum), ``tests/test_study.py`` (``study.agrees`` just inside and outside each
       tolerance) and ``tests/test_optimize.py`` (T3). Two planted changes stayed alive
       and are equivalent in practice: ``<`` for ``<=`` at the exact width limit, which a
       length given in metres cannot reach, and ``index[-1]`` for ``index[0]`` where the
       index has one element.
   * - T7
     - The spiral model's Cox counted plate area only, and the PCell's TopMetal2 nofill
       made Magic drop the fringe: spiral_150p had 4.2 fF a side where area and edge give
       12.6 fF. One turn had no Cs. The characterisation (-1/Y21) could not see shunt
       capacitance.
     - high
     - Cox from the kit's Magic area and edge coefficients for TopMetal2 and TopMetal1,
       Cs from the facing length of same-metal edges with Magic's sidewall form, in the
       model file and in ``boa_phase.sg13g2.inductor`` alike; our cut removes the nofill layers
       before Magic extracts; the bench prints the shunt capacitance at each pin.
     - ``tests/test_inductor.py`` (Cox and Cs of both cells by hand, a factor of 2 in any
       coefficient fails, the facing lengths against the PCell's polygons),
       ``tests/test_characterise.py`` (the schematic's shunt capacitance against a hand
       calculation within 10 %), ``runs/characterisation.md`` and ``runs/extract.md``.
       spiral_150p: 4.86 fF schematic, 5.18 fF extracted. spiral_500p misses (5.85
       against 10.5 and 12.9 fF), listed as ``boa:pex:spiral_500p_shunt``.
   * - T8
     - After extraction the spiral lost its substrate branch and Magic's capacitance ended
       on ideal ground.
     - medium
     - The extracted spiral keeps Rs, Ls and Cs (``postsim=1``), and the builder writes
       the model's Cox in series with Rsi and Csi from each pin in place of Magic's
       capacitance of the spiral metal, keeps the rest of Magic's capacitance, leaves out
       Magic's coupling between the spiral's own nets (the cut's sidewall is part of it),
       and fails where Magic's capacitance falls below 80 % of Cox.
     - ``tests/test_pex_netlist.py`` and ``tests/cases/pex/``; ``signoff run`` passes pex
       on both spiral cells with these netlists. The pending row ``boa:pex:substrate`` is
       closed.
   * - T9
     - The current sheet gives 169 pH for spiral_150p where a thickness-aware filament sum
       gives 146 pH; Rs is about twice a 2-D estimate; the PCell label rounds w and s to
       0.1 um and the extraction copied it.
     - medium
     - The current sheet stays, with a partial-inductance sum over the drawn segments
       printed beside it; the model file states both departures; ``spiral_pcell.py``
       refuses a geometry that the PCell's label does not print exactly, and the cut reads
       the label strictly.
     - ``boa_phase.sg13g2.partial`` and ``tests/test_partial.py`` (bars against Grover, the
       segments against the PCell's polygons, the closed winding at t = 0 within 1 % of
       the current sheet), ``runs/spiral-estimate.md`` (148.5 and 471 pH at the drawn
       thickness, 14 % and 10 % below the model's Ls), ``tests/test_layout_scripts.py``
       (w = 7.25 um refused). The comparison of the closed winding with the current
       sheet was chosen after the open winding was seen to miss 3 % for the smaller
       spirals; the block is not yet simulated at the partial-inductance values.
   * - T10
     - At corner-hardened ring_hybrid points with the spirals' model, a shorted Raux gave a
       gain error of 0.20 to 0.24 and one cap_cmim halved left 2.4 to 3.2 deg, so neither
       layout fault failed its row.
     - high
     - The sizing computes both faults for its design point and prints them; no margin is
       given up to make a fault show, and a fault inside its row is listed.
     - ``runs/qaf-sizing.md``, over the specification's nine corners on the sizing's
       network: both Raux shorted give a gain error of 0.299 and fail the gain-error row;
       CN halved gives 3.446 deg and CP halved 2.612 deg, both inside the phase row
       (5.446 and 3.498 deg over all 21 corners), the second listed as
       ``boa:fault:cmim_halved_CP``. No margin was given up to make a fault show. On the
       drawn layout, extracted with the wires, both layout faults fail their rows in our
       run of the nine corners: both Raux shorted give 0.267 against 0.25 and CN at half
       its length 4.23 deg against 4 (the qaf layout document, section The layout faults).
   * - T11
     - A corner-hardened point sits at a minimum of phase error in the spirals' Q.
     - high
     - The spirals' Rs is a corner variable of our own (the model's value and half of it,
       at -40 C and 125 C), added to the nine corners.
     - ``devices.corner_table`` (13 corners, ``tests/test_devices.py``) and the sizing,
       whose design point holds 1.91 to 2.89 deg at the nine corners with the metal's
       resistance halved.
   * - T12
     - The rppd heads do not follow the sheet-resistance corner.
     - low
     - Corner values for each geometry at each corner's temperature.
     - ``devices.corner_table`` fits body and heads apart from the kit's models at every
       corner; the equivalents agree with ngspice to 1e-6 (``tests/test_devices.py``); a
       2 um body moves from -8.8 % to +9.7 %.
   * - T13
     - An ideal corner-hardened point (L2 near 1 nH) breaks on the spiral model.
     - medium
     - The SG13G2 sizing has the spirals' whole model in the loop.
     - ``boa_phase.qaf.block`` (every spiral as its pi model, its geometry searched);
       ``tests/test_block.py`` holds the network against ngspice at every corner and the
       device equivalents against the kit's own devices.
   * - Y1
     - The first sizing's wire model left out the mutual inductance between wires; the two
       q1 wires carry current the same way along one line (k about -0.25), and with the
       full inductance matrix the first design point failed the phase row (4.81 deg at
       rc_low_cold); it also failed with every wire inductance 10 % high (4.72 deg).
     - high
     - Every inductance of the block is coupled to every other by partial-inductance sums
       over the drawn segments of wires and spirals, and two corners of our own move every
       wire inductance 20 % low and high.
     - ``boa_phase.qaf.block`` (``inductance_matrix``), ``tests/test_block.py`` (the network
       with its full coupling against ngspice at every corner), ``mna`` coupled groups of
       any size (``tests/test_mna.py``). The first design point re-evaluated so gives
       7.9 deg at 20 % wire inductance (the review's run); the present one holds 3.184 deg
       over all 21 corners and 3.179 deg with the wires' inductance 20 % high
       (``runs/qaf-sizing.md``).
   * - Y2
     - The extraction's stand-in would add the floorplan's own wire inductors, so it repeats
       the sizing's assumption and cannot disagree with it.
     - high
     - The extracted netlist takes the wires' inductance from the drawn layout by a method
       of its own.
     - ``layout/wire_inductance.py`` solves the DC current on the drawn metal and sums the
       partial inductances of its filaments; the floorplan only names the branches.
       ``build/pex/qaf_wires.md`` sets the two side by side (single wires 0.59 to 1.30 of
       the floorplan's), and at typical the two networks agree within 0.5 deg and 0.02
       (``runs/qaf-views.md``).
   * - Y3
     - The extraction rule keeps Magic's capacitance of a two-turn spiral beyond the model's
       Cox as a capacitor to vss, which counts the diagonal turns' coupling twice (once in
       Cs); LP is a two-turn spiral.
     - medium
     - Bring the extraction and the sizing's network to the same count of the spiral's
       capacitance.
     - ``layout/pex_netlist.py`` takes off Magic's extraction of each spiral alone, cut the
       same way, rather than the model's Cox (``tests/test_pex_netlist.py``).
   * - Y4
     - The builder's 80 % check compares Cox with the whole pin net's capacitance, which
       in the block holds wires and plates, so it cannot see a lost fringe there.
     - medium
     - Check Magic's capacitance of the spiral metal itself.
     - The builder holds the spiral alone against 80 % of Cox and each whole pin net against
       80 % of the spiral alone, with cases just inside and past both in
       ``tests/test_pex_netlist.py``.
   * - Y5
     - The sizing chose the lowest phase error among points that meet the binding rows,
       where the corner study ranks the stretch row first; a point meeting the stretch row
       was on the same front.
     - medium
     - Among points that meet every binding row with margin, one that meets the stretch row
       comes first.
     - ``optimize.design_point(..., stretch=True)`` with its test in both orders; the design
       point meets the stretch row with 0.1377 over all 21 corners (``runs/qaf-sizing.md``).
   * - Y6
     - The capacitance between wires was left out; at the q1 crossing it moves the phase by
       about 0.8 deg a femtofarad.
     - low-medium
     - Add the crossing's overlap and side capacitance to the network.
     - ``block.crossing_capacitance`` (1.1 fF at the crossing). The capacitance of wires side
       by side is still left out of the sizing and comes with Magic's extraction.
   * - Y7
     - The fault figures were reported over corners that the sign-off does not run.
     - low-medium
     - Report each fault over the specification's nine corners, with all corners beside it.
     - ``runs/qaf-sizing.md``. At the design point both Raux shorted give 0.299 over the
       nine corners, which fails the gain-error row, and CN halved gives 3.446 deg, inside
       the phase row (5.446 deg over all 21 corners). On the drawn layout both fail their
       rows (T10).
   * - Y8
     - The spiral-Rs corners were held at typical R and C only, and left the wires'
       resistance alone.
     - low
     - Every specification corner again with the metal's resistance halved, spirals and
       wires alike.
     - ``devices.corner_table`` (``tests/test_devices.py``) and the sizing over 20 corners.
   * - L1
     - In the sizing's partial-inductance sum the wires on TopMetal1 lay 5.3 m, not 5.3 um,
       below TopMetal2 (a unit slip), so the crossing's TopMetal1 run had no coupling.
     - high
     - Depths in metres, with the metal's own height.
     - ``block.wire_segments`` and ``tests/test_block.py`` (every piece within 12 um of
       TopMetal2). Found by the steps from the sizing toward the extraction
       (``runs/qaf-views.md``).
   * - L2
     - The sizing had no vertical runs down the via stacks. The drawn current drops about
       10.5 um from TopMetal2 to Metal2 at each rppd head, in opposite senses at an rppd's
       two heads, so the floorplan's k between the wires at an rppd's two ends was +0.24
       where the drawn layout gave -0.11.
     - high
     - Each stack is a vertical segment with the stack's section in the sum, and a via
       where the chain changes metal.
     - ``block.wire_segments`` with its tests; the sizing's model with wires agrees with
       the extraction within 0.38 deg and 0.017 at typical (``runs/qaf-views.md``).
   * - L3
     - The sizing counted no resistance in the via stacks, the rppd heads' Via1 row and
       their Metal1 and Metal2 strips, or the landings where a wire changes metal (about
       1.6 ohm at each wide rppd head, 2.7 ohm at each narrow one, 0.55 ohm on each
       spiral's wire through the crossing). The drawn paths read 10 to 20 % above the
       count of cuts and strips.
     - medium
     - Stack and head resistance in series with each device and in the wires, and a corner
       of our own with that resistance 25 % high (21 corners).
     - ``floorplan.terminal_stack_resistance`` and its hand calculations in
       ``tests/test_floorplan.py``, the cut count of the drawn GDS in
       ``tests/test_qaf_layout.py``, ``devices.STACK_R_CORNERS``.
   * - L4
     - The sizing counted no capacitance of the stacks' lower metals and the rppd heads'
       Metal1 to the substrate (2.7 to 5.1 fF at each rppd terminal), nor across each rppd
       between its heads and stacks (1.0 to 1.3 fF).
     - medium
     - Those capacitances in the network from Magic's coefficients.
     - ``floorplan.terminal_capacitance`` and ``floorplan.rppd_head_facing`` with their
       hand calculations in ``tests/test_floorplan.py``.
   * - L5
     - The extracted netlist counted the rppd poly's capacitance twice, once in the kit's
       model and once in Magic's heads and body node.
     - medium
     - Every rppd written with ``postsim=1`` and its body's capacitance folded onto its
       terminals. With ``postsim=1`` the model also takes 4.5 ohm um / w off each head for
       a contact resistance that our extraction does not add, so an rppd reads
       9 ohm um / w low (4.4 ohm on R, 0.4 ohm on Raux); this is left as it is and lies
       inside the stack-resistance corner of L3.
     - ``layout/pex_netlist.py`` (``fold_bodies``) with its tests in
       ``tests/test_pex_netlist.py``.
   * - L6
     - For two turns or more the kit's inductor2 PCell places the mirrored half of each
       crossover via array 0.02 um off centre, and at w = 7.8 and 11.7 um a TopVia2 stands
       closer than 0.5 um to the TopMetal1 edge (TV2.c and TV2.d in the kit's deck).
     - medium
     - The sizing refuses those widths and moves such a width one grid step up.
     - ``inductor.crossover_enclosure`` and ``inductor.check_geometry``, a scan of the
       PCell through the kit's deck from 2 to 16 um, and ``tests/test_inductor.py``.
   * - L7
     - A spiral narrower than its 5 um wire has a lead narrower than the wire end, which the
       layout script refused.
     - low
     - The narrower of lead and wire must lie within the wider.
     - ``layout/qaf.tcl`` and ``tests/test_qaf_layout.py``.
   * - L8
     - The sizing report crashed on a bound whose text held a percent sign.
     - low
     - The sentence is built without format codes.
     - ``report.bounds_sentence`` and ``tests/test_report.py``.
   * - Q1
     - The re-simulation that stands in for the command ran only the specification's nine
       corners, while the sizing holds its own model corners. On the wired netlist the
       wires' inductance 20 % high gives 4.20 deg at typical and the metal's resistance
       halved 4.55 deg, against 3.18 deg in the sizing's model.
     - high
     - Run the sizing's model corners on the extracted netlist and hold each row over them;
       then size against the extracted network's sensitivity.
     - ``boa_phase.studies.resim`` runs the model corners and judges ``ROW/model`` (tests in
       ``tests/test_resim.py``, figures in ``runs/qaf-extracted.md``). The phase row misses
       there and stands on ``signoff/pending`` (``boa:resim:phase_error/model``); sizing
       against it is not done.
   * - Q2
     - The command's entries of the two layout faults are judged on ``qaf.spice``, where
       both rows already fail without the fault, so they can catch nothing.
     - high
     - Judge the layout faults through our own run on the wired netlist, and keep the
       command's entries open.
     - The ``*_resim`` entries of ``signoff/qaf.toml``; the command's own entries stand on
       ``signoff/pending`` as ``qaf:faults:raux_short`` and ``qaf:faults:cmim_halved``. Since
       the command bench (D3-U1) the clean rows pass, and the entries stay open for the
       command's refusal of the faulted extraction (D3-V2).
   * - Q3
     - Both Raux shorted gave a gain error of 0.2468 in the review's copy of the wired
       netlist (Raux replaced by 1 mohm), inside the row's 0.25.
     - medium
     - Build the patched layout and record what the extraction of it gives.
     - The faults check builds the patched layout, and the drawn bar is extracted with its
       own resistance; the figures are on ``signoff/pending`` and in T10.
   * - Q4
     - The views are held together at typical only. At the specification's corners the
       sizing's model and the wired netlist part by up to 0.70 deg (the review's figures),
       more at the model corners.
     - medium
     - Compare at every corner, or say that the check covers typical only.
     - The qaf layout document says that the check covers typical. A comparison at every
       corner is not built (``boa:views:corners``).
   * - Q5
     - The wires' R in the wired netlist had no temperature coefficient, and most of each
       branch's 1 to 4 ohm is stacks and rppd heads.
     - medium
     - Give every drawn branch a temperature coefficient; the sizing's stacks need one too.
     - ``layout/pex_wired.py`` writes TopMetal2's skin-corrected coefficient on every drawn
       branch (tests in ``tests/test_pex_wired.py``). The sizing's stacks still have none
       (``boa:qaf:stack_temperature``).
   * - Q6
     - LP's turn-to-turn capacitance Cs has no second calculation and no corner, and the
       phase error moves about 0.37 deg a femtofarad of it (the review's figure).
     - medium
     - A corner on Cs for spirals of two turns or more, and a second calculation of it.
     - Not built (``boa:spiral:cs_corner``).
   * - Q7
     - ``signoff/pending`` still described the block before its layout.
     - low-medium
     - Write the list again from the layout's runs.
     - ``signoff/pending`` of the layout step.
   * - Q8
     - With ``postsim=1`` the kit's rppd drops 4.5 ohm um / w of contact at each head, and
       our extraction did not add it back; the kit's model with ``postsim=1`` also keeps
       about 1 fF of poly capacitance on a 22.74 um Raux, which Magic's capacitance counts
       again (the review's figure).
     - low
     - Write the contact back as a resistor at each head; take the kit's remaining poly
       capacitance off Magic's.
     - ``layout/pex_wired.py`` writes each head's contact with the kit's coefficient
       (``tests/test_pex_wired.py``). The remaining poly capacitance is not taken off
       (``boa:pex:rppd_poly_remainder``).
   * - Q9
     - The kit's rppd mismatch library draws each deviation as ``gauss(1, 1, 1)``, a mean
       of one sigma where zero is expected, so every sample of R sits about one sigma high
       on average (the review's 16 draws: +0.57 %).
     - low
     - Say so where the Monte Carlo row is reported.
     - A finding in the kit's file, which we do not touch; listed as
       ``boa:kit:rppd_mismatch_offset``.
   * - U1
     - The kit's deck keeps for LU.b only N+ shapes that touch none of its grown ties, and
       grows the ties by an octagon that reaches 21.7 um diagonally, so an N+ strip that
       starts near a tie passes however far it reaches.
     - low (our blocks hold no N+ active)
     - Our own script judges every part of the N+ area against a growth inside the 20 um
       circle.
     - ``layout/rules.py`` with ``tests/test_rules.py`` (a strip whose far end lies 19.9
       and 20.1 um away, points at 22.5 and 45 degrees), on every built layout by ``make
       rules``. The deck's looseness is a find in the kit's file, listed as
       ``boa:kit:lu_b_whole_shapes``.
   * - U2
     - The kit's deck measures the wide-line spacings of the metals against the metal's
       own wide parts with shielding on, so two wide lines facing each other shield the
       pair and a 0.2 um space between two 0.5 um Metal1 lines passes.
     - low (our layouts have no such pair, ``runs/rules.md``)
     - Our script measures without shielding.
     - ``tests/test_rules.py`` (two wide lines reported once) and the planted layout of
       ``runs/rules.md``. Listed as ``boa:kit:wide_line_shielding``.
   * - U3
     - The plan's Metal1 rule (0.22 um beside a line wider than 0.3 um) has no run
       condition, where the kit's M1.e asks for a run above 1 um.
     - low
     - The limit is kept as the plan writes it, so our script is stricter on Metal1 than
       the kit's deck, and the difference is stated.
     - ``layout/rules.py`` (run 0 on M1.e) and ``runs/rules.md``.
   * - D3-U1
     - The command judged the block's rows on ``qaf.spice``, which holds no wire
       inductance (14.99 deg, 0.368, 15.06 deg), and five rows of ``signoff/pending`` said
       ``tool:``. A command bench that adds our wires to the command's netlist passed 7 of 7
       spec items in the review's trial.
     - high
     - The ac bench is a command bench with our drawn wires; the rows that no longer fail
       leave the list.
     - ``benches/qaf_ac_wired.sh``, named for bench ac in ``signoff/qaf.toml``, with
       ``tests/test_qaf_ac_wired.py`` (its figures against our own run of
       ``qaf_wired.spice`` at two corners to six digits, the drawn wires' inductance halved
       moves them, and a garbled netlist, a missing wire table, an ngspice error and a
       missing figure each fail). The command meets every ac row on the wired block
       (``runs/qaf-signoff.md``); ``make resim`` now runs only the model corners.
   * - D3-U2
     - ``boa-phase check`` printed the devices-only network's figures (13.98 deg) beside
       the file's 3.18 and said "agree"; the characterisation's ratios of 1.0000 say
       nothing of the spiral model, because the extraction writes the model's capacitance;
       four rows of this table quoted an earlier design point.
     - medium
     - ``check`` compares the network the file states and names each network; Magic's own
       count of each spiral alone is printed beside the model's and listed while they
       part by more than 10 %; the rows are rewritten.
     - ``boa-phase check`` (ngspice against scikit-rf on the wired network at typical,
       1.28902 deg in both, and the devices-only pair on its own line) with
       ``tests/test_check_block.py``; ``runs/characterisation.md`` and ``make char-check``
       in ``make test`` with ``tests/test_characterise.py`` (LP 25.04 and 27.56 fF against
       the model's Cox of 19.35 fF, Cs 14.87 against 8.99 fF, listed as
       ``boa:spiral:magic_capacitance``); T10, Y1, Y5 and Y7 rewritten from
       ``runs/qaf-sizing.md``. The review's field-solution figures stand on
       ``signoff/pending`` as ``boa:qaf:field_solution`` until the project reproduces them.
   * - D3-U6
     - Three planted faults survived the tests: ``check_optimum.main``'s message on
       disagreement, a collinear join in ``partial.segments``, and the two-point band
       boundary of ``figures.frequencies``.
     - low
     - A test for each that fails on the planted change.
     - ``tests/test_check_optimum.py``, ``tests/test_partial.py`` and
       ``tests/test_figures.py``; each was run against two or three mutants in a scratch
       copy of the package, and failed on every one.
   * - D3-V2
     - Under a layout fault our extraction no longer matches the schematic, and the
       command refuses it before any bench runs, so removing the stand-in entries would
       leave both specified faults uncaught.
     - high
     - The ``fails = "spec:ROW"`` entries stay, each with a ``tool:`` row that quotes the
       refusal; the ``make resim-corners`` entries stand in.
     - ``signoff/qaf.toml`` and ``signoff/pending`` (``qaf:faults:raux_short``,
       ``qaf:faults:cmim_halved``, quoting the refusal of this project's run); the stand-in
       entries catch both faults in the faults check.
   * - D3-U3
     - A field solution (Palace) of the block's spirals and a feed loop put the model's L at
       0.80 to 0.85, its Rs at 0.45 to 0.49 and its shunt C at 1.8 to 2.0 times, and the
       wires' R at 0.34; with those factors the laid-out block gave 6.2 deg at typical and
       7.5 deg at rc_low_cold (the review's figures).
     - high
     - Fit the model's coefficients, keeping its form, to our own field solutions over a
       geometry grid; let the residuals set the model corners; size the block again on it.
     - ``make em`` (``layout/em_*.py``, ``runs/em-spirals.md``: 20 spirals and 2 feed loops
       at 17, 19.5 and 22 GHz, LP at 642 pH, 3.75 ohm and 13.3 fF, close to the review's;
       run again from a clean clone in 52 minutes on 4 cores, which wrote both tables
       identical to the committed ones),
       ``make fit`` (``boa_phase.sg13g2.emfit``, ``models/em/fit.toml``, ``runs/em-fit.md``, the
       fitted form and coefficients in the spiral inductor model document) with
       ``tests/test_emfit.py`` and ``tests/test_em.py``. On the fitted model the laid-out
       block gives 3.08 deg at typical and 4.54 deg at r_high_c_low_cold, and a gain error of
       0.290 (``runs/qaf-fitted.md``), listed as ``boa:resim:phase_error/fitted`` and
       ``boa:resim:gain_error/fitted``. The block sized on the fitted model is not yet built.
   * - D3-V4
     - Once the command meets the rows on the first block, switching the sign-off to the
       fitted model would move the same layout past its rows, and a met row may not return
       to the list.
     - medium
     - The fitted model stays in the sizing and our re-simulation until the block sized on
       it lands; the sign-off's model switches in that landing.
     - ``element_values(..., model="fitted")`` beside the unchanged first set, the default
       staying ``first`` in the sizing, the extraction and ``signoff/qaf.toml``;
       ``make resim-fitted`` in ``make test`` holds the fitted figures against their pending
       rows.
   * - D3-V5
     - A volume mesh of a spiral's metal at the 0.65 um skin depth would need about 36 GB
       (the review's estimate).
     - medium
     - The volume check runs on the feed loop; ``make em`` states each solve's memory and
       time and refuses a mesh estimated above 16 GB.
     - ``layout/em_solve.py`` (the guard, with its test in ``tests/test_em.py``) and
       ``runs/em-spirals.md``. gds2palace's volume mesh with skin layers took 4.3 GB on LP
       and 1.8 GB on the feed loop, so both were run: the metal as a volume gives 1.29
       (LP) and 1.37 (feed loop) times the R of the surface impedance at 19.5 GHz, and the
       fit scales every R of the table by those ratios. No other spiral was solved with its
       metal as a volume.
   * - W1
     - Documents omitted the drive and load the rows need, gave the views' gap as 0.70 deg
       (our runs: 1.28) and called the first model's Q pessimistic.
     - medium
     - Rewrite those passages.
     - README, qaf layout and spiral model documents, ``signoff/pending``.
