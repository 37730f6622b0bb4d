# SG13G2 sizing of the qaf block

The block is the corner study's choice, ring_hybrid, drawn with the kit's devices: two
inductor2 spirals (LP and LN, our model), rppd for R and Raux, and cap_cmim for C1 and C2.
`boa-phase size` with no problem file sizes it (`src/boa_phase/default_problem.toml`) and
writes `designs/qaf.sizing.toml`, and with `--report runs/qaf-sizing.md` the report with
its plots. This page says how a candidate is turned into a network, how the search runs,
and what is checked at the design point. The figures are in the report.

## A candidate

The search varies ten numbers. Each maps to drawn geometry by a fixed rule, so that what is
evaluated is what the layout will draw.

| variable | range | drawn as |
|---|---|---|
| R, Raux | 20 to 500 ohm, 20 to 200 ohm | rppd with a 2 um body (b = 0), w from the value at typical, on a 0.01 um grid; l grows only below the minimum width |
| C1, C2 | 20 fF to 1 pF | a square cap_cmim on a 0.01 um grid |
| L1_w, L2_w | 2 to 16 um | spiral width on the PCell label's 0.1 um grid, s fixed at 2.1 um; a width at which the PCell's crossover vias break TV2.c (7.8 and 11.7 um with two turns or more) moves one step up |
| L1_d, L2_d | 20 to 250 um | inner diameter on the label's 0.01 um grid, grown to the PCell's minimum |
| L1_turns, L2_turns | 1 to 3 | whole turns |

Below 20 ohm an rppd with a 2 um body is wider than 30 um, so R and Raux start there.
That lower bound also keeps a shorted Raux visible (see Faults). The resonators share R and
Raux, and their spirals and capacitors differ.

## The network

`floorplan.place` draws each candidate: the spirals side by side at the top with their pins
down, their keep-outs at least 1.65 times the larger winding apart where that is more than
the keep-outs need (so that k stays below 0.01), a crossing of the two q1 nets on the centre
line on TopMetal1 under TopMetal2, and each resonator's Raux, R and C below it, mirrored
about the centre line. Every cap_cmim has its bottom plate (MINUS, Metal5) on the input
side. All pins are on the bottom edge. `block.structure` turns the floorplan into a
device-level network:

| part | in the network |
|---|---|
| spiral | our pi model: Rs and Ls in series, Cs across, Cox in series with Rsi parallel Csi from each end to the substrate |
| rppd | R with its end capacitance to the substrate at each end, the kit's r3_cmc terms |
| cap_cmim | C with 55 mohm in series and the bottom plate's capacitance to the substrate (Magic's Metal5 coefficients on the plate) |
| wire | R and L in series with half its capacitance at each end; chains without a branch are joined into one wire, and the vias where a wire changes metal are in its R |
| via stack | where a wire meets a device on another metal: the cuts of each via layer (Magic's cut rule and the kit's resistance a cut) in series with the device, with an rppd head's Via1 row and the Metal1 and Metal2 strips that carry its current to the stack; the stack's metals below the wire to the substrate (Magic's area and perimeter coefficients), an rppd head's Metal1 too; and across each rppd, the sidewall capacitance of its two heads and of its two stacks |
| crossing | the overlap capacitance of the two q1 wires where they cross, from Magic's TopMetal2 over TopMetal1 coefficients (about 1.1 fF) |
| inductance | every inductance coupled to every other: the wires' own and mutual inductances, and their mutual inductances with the spirals, are partial-inductance sums over the drawn segments (`partial.partial_matrix`), a wire's run down a via stack to the device's lowest metal included as a vertical segment with the stack's section; the spirals keep the model's Ls, and their mutual inductance is the far-field sum of their segments |

The device equivalents come from `devices.corner_table`, which measures the kit's rppd and
cap_cmim models in ngspice at every corner's library and temperature and fits the rppd's
body and heads apart. The table holds 21 corners: the specification's nine, the same nine
with the metal's resistance halved (the spirals' Rs and the wires' R, because the model's
skin factor is about twice a 2-D estimate), the wires' inductance 20 % low and 20 % high
at typical (the wires' mutual inductances move with them), and the via stacks' and rppd
heads' resistance 25 % high at typical (`stacks_r_high`), because the drawn layout's own
solution of those paths reads 10 to 20 % above our count (doc/qaf-layout.md). The equivalents agree with the
kit's models in ngspice to 1e-6 in R and C (`tests/test_devices.py`).

A design review of the first sizing (rows Y1 to Y8 of the design review findings) showed
that the wires' mutual inductance, which the first network left out, took that design point
past the phase row (the two q1 wires carry current the same way along one line, with k near
-0.25), and that the point moved past it with every wire inductance 10 % high. The full
inductance matrix and the wire corners answer that.

## The search

The objectives are the worst phase error and gain error and the least mean gain over all 21
corners, and the area is a fourth figure. The limits less 10 % are constraints (worst gain
error at most 0.225, least mean gain at least 0.77, area at most 225,000 um2). The search is
the package's own (NSGA-II on three quarters of the count, then Nelder-Mead from up to three
of the best feasible points), counted and with a fixed seed. It ranks on every fifth point of
the band with both ends and 19.5 GHz (21 points), which costs about a quarter of the full
band. Every point it reports is then solved again on the full band of 101 points, and the
design point is chosen among those that meet every limit with the margin (worst phase error
at most 3.6 deg included): one that also meets the stretch row's gain error of 0.17 where any
does, as in the corner study, and then the lowest worst phase error. A run that finds none exits 1, writes
nothing, and names the single point that misses least.

## Checks at the design point

`boa-phase size` fails unless all of these hold, and `boa-phase check` repeats the last two
for the sizing file:

- ngspice on the same device-level network at every corner agrees with the nodal solver to
  0.05 deg and 0.1 %;
- the scikit-rf reference of the device equivalents without wires or coupling agrees with
  ngspice on the kit's own rppd and cap_cmim (and our spiral model) at typical to 0.5 deg and
  1 %;
- the figures stated in the sizing file are those of its variables solved again.

## What the sizing computes beside the design point

- **Faults.** Both Raux shorted (a metal bar, the rppd's end capacitance kept), and each
  cap_cmim drawn at half its length in turn. The specification asks the first to fail the
  gain-error row and the second the phase row. The report says for each whether it does at
  the design point over the specification's nine corners, which the sign-off runs, and
  gives the figure over all 21 beside it. The design point is the lowest worst phase error; no margin is given up
  to make a fault show, and a fault that stays inside its row is listed on `signoff/pending`.
- **Partial inductance.** Every spiral at its partial-inductance sum in place of the current
  sheet, so that the cost of the model's choice is known.
- **The schematic's view.** The same devices with no wire and no coupling, which is what
  the schematic holds.

## What is not in the sizing

Mismatch (the sign-off's Monte Carlo runs on the schematic and, with the layout, on the
extracted netlist), the capacitance between wires that run side by side, the skin effect in
the via stacks and rppd heads, the poly contacts' resistance (the kit's rppd model holds it
in its heads), and any EM solution of the spirals or the wires. How far the sizing's network
lies from our extraction of the drawn block, and why, is in doc/qaf-layout.md.
