# The qaf layout, its extraction and its sign-off

The block is drawn from its sizing (`designs/qaf.sizing.toml`), extracted by our own flow
with its wires and their coupling, and judged against the locked specification by the
sign-off command, with our own re-simulation only where the command does not run.
This page says how, what each view holds, and where the views part. The figures are in the
runs it names.

## Layout

`make layout` builds `build/gds/qaf.gds` from source; nothing built is committed.

1. `python -m boa_phase.sg13g2.floorplan designs/qaf.sizing.toml --tcl build/gds/qaf_plan.tcl`
   writes the sizing's floorplan as Tcl: every device with its place and orientation,
   every terminal, wire (path, width, metal and its grid-snapped shapes), the crossing of
   the two q1 nets, the via stacks, the guard-ring strap and the seven pins. The floorplan
   is the one the sizing evaluated, so every wire drawn is a wire the sizing held.
2. `layout/spiral_pcell.py` writes each spiral with the kit's KLayout inductor2 PCell.
3. `layout/qaf.tcl` draws the block in Magic: rppd (bar 0, guard ring) and cap_cmim from
   Magic's device generators, each spiral read after `gds readonly true`, the wires on
   TopMetal2 and TopMetal1 as the floorplan says, the stacks, the strap and the pins,
   labelled on metal in the top cell. It stops where a generator changes a size or where
   a PCell's pin does not lie under its wire's end.
4. `layout/add_extblock.py` adds EXTBlock over the rppd, which Magic leaves out.

`tests/test_qaf_layout.py` reads the built GDS in KLayout and holds it to the floorplan:
each wire's metal covers its path at its width, no metal lies outside what the floorplan
draws, the q1 nets meet only at the crossing, the pins are labelled once on their squares,
and the stacks hold the cuts that the sizing counts (within 10 % in resistance).

Two findings of the first layout changed the sizing's geometry rules:

- **The PCell's crossover vias.** For two turns or more, the kit's inductor2 PCell draws
  the mirrored half of each crossover via array 0.02 um off its own centring. Where the
  centring leaves less than that to spare, a TopVia2 stands closer than 0.5 um to the
  TopMetal1 edge and the kit's deck flags TV2.c and TV2.d. A scan of the PCell through the
  kit's deck, 2 to 16 um in 0.1 um steps, flagged w = 7.8 and 11.7 um, which is what
  `inductor.crossover_enclosure` gives from the PCell's code. `inductor.check_geometry`
  refuses those widths, and `block.geometry` moves such a width one step up the grid.
- **Leads narrower than the wire.** A spiral narrower than the 5 um wire has a lead
  narrower than the wire end; the layout script then requires the narrower of the two to
  lie within the wider.

The command's DRC and LVS run on `build/gds/qaf.gds`; for a cell with an inductor2 its LVS
runs the kit's KLayout deck.

## Extraction

`make pex` writes two netlists of the drawn block.

**`build/pex/qaf.spice`**, the command's `extracted` netlist. `layout/pex_cut.py` flattens
the layout, cuts every spiral's TopMetal2 at its electrical midpoint and labels the cut;
Magic extracts the cut layout, and each spiral alone cut the same way. `layout/pex_netlist.py`
then:

- puts each spiral back as one inductor2 with postsim=1 between its pin nets, with the
  model's substrate branch (Cox, Rsi parallel Csi) from each pin;
- keeps of Magic's capacitance on a spiral's pin nets only what lies beyond Magic's own
  extraction of that spiral alone (design review Y3, Y4): the spiral metal's capacitance is
  the model's, and what the wires, stacks and devices on those nets add stays;
- writes every rppd with postsim=1, so that the kit's model leaves out the poly's
  capacitance to the substrate that Magic extracts, and folds the rppd body, which Magic
  gives as a node of its own joined to nothing but capacitors, onto the resistor's two
  terminals, half to each. Without this the poly's capacitance stood in the netlist twice,
  once in the model and once in Magic's heads and body node. With postsim=1 the kit's model
  also takes 4.5 ohm um / w off each head for the contact resistance that an extraction
  with resistance would add. This netlist adds no resistance, so here an rppd reads
  9 ohm um / w low (4.4 ohm on the 2.05 um wide R, 0.4 ohm on each Raux); the netlist
  with the wires puts the contacts back;
- gives metal on no device 1e15 ohm to ground, as the command's own extraction does.

This netlist holds no wire resistance, inductance or coupling.

**`build/pex/qaf_wired.spice`**, our netlist with the wires. `layout/wire_inductance.py`
reads the drawn GDS in KLayout and, for every branch of every net between the floorplan's
terminals and junctions, solves the DC current on a grid of the drawn metal (via stacks,
tabs and landings included, each via layer's cuts at the kit's resistance a cut) and sums
the partial inductances of the current's filaments (Hoer and Love's bar formulas, the
centre distance beyond four section sizes). The floorplan names only the branches: every
length and position comes from the layout, so this is a second calculation beside the
floorplan's, not a copy of it (design review Y2). `layout/pex_wired.py` then splits each
net of `qaf.spice` into those branches, each an R (at 19.5 GHz, with the metals' skin
factor) and an L, couples every inductance to every other (the spirals with their model's
Ls, written out as Rs, L and Cs with the model's values) and lumps Magic's capacitance of
a net at its junction. Every branch's R carries TopMetal2's skin-corrected temperature
coefficient (about 1990 ppm/K), stacks and heads included, and every rppd gets back the
contact of each head that the kit's model leaves out under postsim=1 (4.5 ohm um / w at
-950 ppm/K, the kit's own values). `build/pex/qaf_wires.md` sets the drawn wires beside the
floorplan's.

## What the sign-off judges, and what stands in

`signoff run signoff/qaf.toml` judges DRC, LVS and area on the layout, and every ac row on
the block with its drawn wires. The command takes no L or K element in a cell's extracted
netlist, so `build/pex/qaf.spice` (Magic's netlist with the spirals put back) stays the
cell's `extracted` netlist, and the ac bench is a command bench, `benches/qaf_ac_wired.sh`.
For every corner and Monte Carlo sample the command hands it its own copy of `qaf.spice`
(`$SIGNOFF_NETLIST`) and its header (`$SIGNOFF_HEADER`: the corner's libraries, the mismatch
libraries and seed of a sample, the temperature and our spiral model). The script runs
`layout/pex_wired.py` on that netlist with `build/pex/qaf_drawn.json`, which adds the drawn
wires' R, L and coupling exactly as `make pex` writes `qaf_wired.spice`, includes the header
and the wired netlist before the body of `benches/qaf_ac.sp`, and runs ngspice in
`$SIGNOFF_DIR`. It exits non-zero when the wiring fails, when ngspice fails or reports an
error, and when a figure is not printed exactly once as a finite number. The figures it
gives at typical and at r_high_c_low_hot equal our own run of `qaf_wired.spice` to six
digits (`tests/test_qaf_ac_wired.py`). `benches/qaf_ac.sp` itself stays a plain deck that
`signoff sim` and our own runs can use.

So the command judges the nine corners and the Monte Carlo row (40 samples at each of its
five corners, the command's own seeds) on the wired network. Every row is met there on the
first spiral model (runs/qaf-signoff.md); on the fitted model the phase and gain rows fail
(signoff/pending).

The rows hold only as the specification's bench drives and loads the block: inp and inn
at +0.5 V and -0.5 V against vss from sources of zero impedance, 90 fF from every output
pin to vss, and I and Q taken differentially. Common mode at the inputs comes out as a
differential error. A floating source fails the phase and gain error rows, and 2 ohm in
series with each input, 96 fF or 72 fF on every output pin, or 99 fF on the Q pins with
90 fF on the I pins fails the phase row.

`make resim` runs only what the command does not: the sizing's own model corners on
`qaf_wired.spice`. These are every specification corner with the metal's series resistance
halved (both spirals' Rs and every drawn branch, whose stacks and heads cannot be told apart
from its metal there, so this is harsher than the sizing's corner), the wires' inductance
20 % low and high, and every drawn branch 25 % more resistive, the last three at typical.
Each row is judged over those as ROW/model. The run fails on a missed row that
`signoff/pending` does not hold as `boa:resim:ROW`, and on a row held there that is met. It
is part of `make test`.

At the model corners the phase row is missed (4.55 deg with the metal's resistance halved,
4.20 deg with the wires' inductance 20 % high, runs/qaf-extracted.md), where the sizing's own
network gives 3.18 deg, so the drawn block is more sensitive to its wires than the network it
was sized on. That row stands on `signoff/pending`.

## The views at typical

`python -m boa_phase.studies.views` sets the block's figures at typical side by side: the sizing's
network by mna with the wires and without them, the schematic, `qaf.spice` and
`qaf_wired.spice`, and then the steps from the sizing's network toward the extraction,
each putting one drawn part in place of the sizing's own (runs/qaf-views.md).

The first comparison of a sized block with its extraction parted by about 2 deg of phase
error at typical. Its steps found, in the sizing's network:

- the wires on TopMetal1 placed 5.3 m rather than 5.3 um below TopMetal2 in the partial
  inductance sum (a unit slip), which took away the coupling of the crossing's TopMetal1
  run; mended, with a test that every piece lies within 12 um of TopMetal2;
- no vertical runs down the via stacks: the drawn current drops about 10.5 um from
  TopMetal2 to Metal2 at each rppd head, and the two heads of one rppd carry it in
  opposite senses, so the floorplan's k between the wires at an rppd's two ends was +0.24
  where the drawn layout gave -0.11. The stacks are now vertical segments with the
  stack's section;
- no resistance of the via stacks, the rppd heads' Via1 row and their Metal1 and Metal2
  strips, or the landings where a wire changes metal: about 1.6 ohm at each wide rppd
  head, 2.7 ohm at each narrow one, 0.55 ohm on each spiral's wire through the crossing.
  Now in series with the devices and in the wires;
- no capacitance of the stacks' lower metals and of the rppd heads' Metal1 to the
  substrate (2.7 to 5.1 fF at each rppd terminal), nor across each rppd between its heads
  and stacks (1.0 to 1.3 fF). Now in the network;

and in the extraction, the rppd poly counted twice (above).

What is left between the two at typical is in runs/qaf-views.md. The check covers typical
only. At the specification's corners the two part by up to 1.28 deg, at r_high_c_low_hot
(1.275 deg in the sizing, 2.552 deg on the wired netlist; runs/qaf-sizing.md,
runs/qaf-signoff.md), and no comparison at every corner is built (pending). The drawn
paths' resistance reads 10 to 20 % above the sizing's count of cuts and strips (the skin
effect in the stacks and the crowding where a wire enters a stack), which is why the sizing
now holds a corner with that resistance 25 % high.

## The layout faults

`tests/faults/raux_short.patch` paints a Metal2 bar from head to head of both Raux in the
layout script, and `tests/faults/cmim_halved.patch` draws CN at half its length. Each
rebuilds with `make layout pex` in the command's copy, which also remakes
`build/pex/qaf_drawn.json`, so the command bench would read the drawn fault. The extraction
writes what is drawn: CN keeps its drawn size, and the bar becomes a drawn branch from head
to head of each Raux with its own R and L.

The entries with `fails = "spec:gain_error"` and `fails = "spec:phase_error"` cannot catch
anything, because the command refuses the faulted copy's extraction before any bench runs:
"XCN is cap_cmim area=378.69 in the schematic and area=189.35 in the layout", and "rppd: 2 in
the layout, 4 in the schematic (parallel ones as one); 7 nets in the layout, 9 in the
schematic". Every run of the row then gives no value, and no item goes from pass to fail.
Both entries stay, each with a `tool:` row on `signoff/pending` that quotes the refusal. The
entries with `command = "make resim-corners"` stand in: our run of the copy's wired netlist
at the nine corners, which fails on the missed row.

Our run on each fault's wired netlist (built in a copy of the tree, as the faults check does):

| fault | phase error (deg) | gain error | mean gain | named row |
|---|---|---|---|---|
| none | 2.55 | 0.133 | 0.809 | |
| both Raux shorted | 38.81 | 0.267 | 0.748 | gain_error fails (0.267 against 0.25) |
| CN at half its length | 4.23 | 0.160 | 0.785 | phase_error fails (4.23 against 4) |

Both catches are narrow. In the sizing's own model both Raux shorted give 0.299 and CN
halved 3.45 deg, inside the phase row (runs/qaf-sizing.md), so the cmim fault is caught only
because the drawn block is more sensitive than the sizing's network (see the model corners
above). The figures come from `python -m boa_phase.studies.resim` run, before the command bench
landed, in a copy of the tree with each patch applied and built with `make layout pex`
(runs/qaf-fault-raux_short.md, runs/qaf-fault-cmim_halved.md); their nine-corner rows are what
`make resim-corners` judges now.

## The crossings

`make crossings` runs the ac bench once on `qaf_wired.spice` at every res corner against
every cap corner at -40, 27 and 125 C (27 crossings, the specification's nine among them);
the block has no transistor and one supply. It is run outside CI (runs/qaf-crossings.md).
