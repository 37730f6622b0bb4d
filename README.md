# boa-phase

boa-phase sizes passive quadrature networks against the load of the next stage, and
proves them on SG13G2 layouts. The Python package `boa_phase` will take a topology, a
band and a load, write the network as SPICE and xschem, and search its element values
with batches of ngspice runs. Our own blocks are the 17 to 22 GHz RCL quadrature
all-pass network `qaf` and the attenuator step `att_step`, for a phased-array receiver.

The main job today is the block's sizing. `boa-phase size` with no file sizes `qaf` on SG13G2
devices: ring_hybrid (the ring of two series RLC resonators with Raux and unequal resonators,
our reconstruction of the reference paper's network, `doc/topologies.md`, chosen by the corner
study, `doc/corner-study.md`), with two of the kit's inductor2 spirals, rppd and cap_cmim, drawn
by the package's floorplan with its wires, over the specification's nine corners and four of
our own for the spirals. It writes `designs/qaf.sizing.toml` and, with `--report`,
`runs/qaf-sizing.md` (how it works: `doc/sg13g2-sizing.md`). The block's schematic
(`xschem/qaf.sch`) is drawn from that file, and so is its layout: `make layout` draws the
block in Magic from the sizing's floorplan, and `make pex` extracts it twice, as Magic's
netlist with the spirals put back (the cell's `extracted` netlist for `signoff run`) and as
our netlist with the drawn wires' resistance, inductance and coupling added
(`doc/qaf-layout.md`). The command takes no inductor in an extracted netlist, so its ac bench
is a command bench, `benches/qaf_ac_wired.sh`, which adds the drawn wires to the command's
netlist for every corner and sample; the command thus judges every ac row on the block with
its wires (`runs/qaf-signoff.md`). `make resim` runs what the command does not, the sizing's
own model corners on the wired netlist, and fails on a missed row; `make views` sets the
block's figures at typical in every view beside the sizing's own, and `make crossings`
(outside `make test`) runs the crossings of the specification's ranges
(`runs/qaf-extracted.md`, `runs/qaf-views.md`, `runs/qaf-crossings.md`).
The rows hold only as the specification's bench drives and loads the block: inp and inn at
+0.5 V and -0.5 V against vss from sources of zero impedance, 90 fF from every output pin to
vss, and I and Q taken differentially. Common mode at the inputs comes out as a differential
error. A floating source fails the phase and gain error rows, and 2 ohm in series with each
input, 96 fF or 72 fF on every output pin, or 99 fF on the Q pins with 90 fF on the I pins
fails the phase row.

Under the block lie the central cells, each with a schematic, a layout, an extracted netlist
and a characterisation at 19.5 GHz, and the package core: two families of networks (the ring
and a bridge family of our own), evaluated in batch ngspice, in a vectorised nodal solver, in
an lcapy reference and, at device level, in a scikit-rf reference; an optimiser that also sizes
ideal networks against a capacitance or a Touchstone load, on the specification's band or another
(`runs/robustness.md`).

| cell | holds | schematic | layout |
|---|---|---|---|
| `spiral_150p` | one kit inductor2 spiral, 1 turn, w 8 um, d 66 um | `xschem/spiral_150p.sch` | kit KLayout PCell, placed by `layout/spiral.tcl` |
| `spiral_500p` | one kit inductor2 spiral, 2 turns, w 6 um, d 60 um | `xschem/spiral_500p.sch` | kit KLayout PCell, placed by `layout/spiral.tcl` |
| `rc_test` | one rppd (w 6 um, l 2 um) and one cap_cmim (10 um by 10 um) | `xschem/rc_test.sch` | Magic's device generators, `layout/rc_test.tcl` |
| `qaf` | the block: two inductor2 spirals, four rppd, two cap_cmim and their wires | `xschem/qaf.sch` | drawn from the sizing's floorplan by `layout/qaf.tcl` |

The kit ships no model for its spiral, so `models/sg13g2_spiral.lib` is our own lumped
model of it (see `doc/spiral-model.md`), and `xschem/spiral.sym` is our own symbol for it.
`make em` (outside `make test`) solves the kit's spirals and two TopMetal2 feed lines with the
field solver Palace, meshed by gmsh through gds2palace (`runs/em-spirals.md`), and `make fit` fits
the model's coefficients to those solutions (`models/em/fit.toml`, `models/sg13g2_spiral_fitted.lib`).
The sign-off stays on the first model until the block sized on the fitted one lands; `make
resim-fitted` runs the laid-out block on the fitted model (`runs/qaf-fitted.md`).

## Tools

The project needs these tools on the machine: ngspice, Magic, netgen, KLayout (with its
Python module), xschem, GNU make, Python 3.11 (numpy, scipy, jinja2, lcapy, pymoo, matplotlib and scikit-rf, all from PyPI), the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the machine's sign-off command. The field solutions of `make em` also need Palace, gds2palace
and gmsh, from PyPI (`pip install -e ".[em]"`); CI does not run them. `signoff` is the project's sign-off: a block
is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`.
`SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a
sign-off.

## Set-up and use

On a fresh machine, from the project's root:

    make run     # builds the cells and prints their characterisation table
    make test    # rebuilds everything, runs the tests and the sign-off, prints the open list

`.ci/run` installs the Debian and Python packages first (a virtual environment in
`.venv`) and then calls `make test`.

The package's command line:

| command | does |
|---|---|
| `boa-phase variants` | the published variants A to D with 90 fF on the ring and on the bridge family, in ngspice and the reference, beside the paper's figures, with the hand calculation of the unloaded ring and a load sweep of A (`runs/variants.md`) |
| `boa-phase corners` | the corner study of both families on ideal elements with the kit's corner factors, each point also with Raux shorted (`runs/corners.md`) |
| `boa-phase size [FILE] [--report FILE]` | sizes a design problem (the qaf block on SG13G2 without a file): NSGA-II with the limits as constraints, then a local refinement, within a count of evaluations on the mna solver, confirmed in ngspice; writes the design point, with the problem it came from, to `designs/NAME.sizing.toml`, or exits 1, writes nothing and prints the single point that misses least. The block's sizing of 12,000 evaluations takes 10 to 20 minutes and is not part of `make test` |
| `boa-phase check [SIZING...]` | recomputes every sizing on its own band and load and prints each comparison on its own line, named by its network. For a block sizing: ngspice against the scikit-rf reference on the network whose figures the file states (devices, the floorplan's wires and every coupling) at typical, and the kit's own devices against their equivalents with no wire, both within 0.5 deg and 1 %; the file's worst figures against the same network solved again over every corner, within 0.05 deg and 0.1 %. For an ideal sizing: ngspice and the file's figures against the lcapy reference, within 0.05 deg and 0.1 %. Exits 1 on any disagreement |
| `boa-phase netlist TOPOLOGY --out FILE` | a SPICE subcircuit of a topology at its published values, or its sizing for no load |
| `boa-phase schematic TOPOLOGY --out FILE` | the same as an xschem schematic, drawn in the network's own shape; with `--sizing FILE` the block with the kit's devices |

`make rules` measures two of the kit's rules with our own KLayout script, `layout/rules.py`, on every
layout the Makefile builds: LU.b (every part of an N+ area outside a well within 20 um of a substrate
tie) and the spacings beside wide lines on Metal1 to Metal5 and TopMetal2. It fails on a violation, is
part of `make test`, and is set beside the kit's own deck in `runs/rules.md`.

`make check-optimum` holds what a small search reports against the reference. `make study` reruns the
studies (variants, corners, hand sizing, convergence and the robustness study of other bands and loads,
`runs/robustness.md`) and the throughput benchmark; they take minutes and are not part of `make test`. A
design problem is a small TOML file, described in `designs/example_ideal.toml`. Its limits are the
block's specification, from the package's own copy (`src/boa_phase/qaf_limits.toml`, written from the
locked file by `make limits-copy`), unless the problem names a limits file of its own, so a problem sizes
from any folder. Its load is a capacitance on
each output pin or a one-port Touchstone file of the next stage's input, which scikit-rf reads; for ngspice
the file is fitted by vector fitting to a small R, L and C subcircuit, and a fit worse than 0.5 % in
admittance stops the run.

## The package

`src/boa_phase` is split into subpackages, each of which imports only from itself and from those above
it in this table (`tests/test_package.py` holds that, and that no import goes round a circle).

| subpackage | holds |
|---|---|
| `network` | the network core: topologies, the figures, the nodal solver, the lcapy and scikit-rf references, loads and Touchstone files, netlists, ngspice runs and batches, schematics |
| `sg13g2` | the SG13G2 devices: the spiral model and its fit to field solutions, partial inductances, drawn wires, device equivalents at the kit's corners, the floorplan, the package's copy of the specification |
| `search` | design problems, the optimiser and the check of its cost function |
| `qaf` | the block: its device-level network and sizing, the floorplan file the layout reads, the sizing report |
| `commands` | the `size` and `check` commands |
| `studies` | the corner study, hand sizing, convergence, robustness, throughput, our re-simulation of the extracted block, the views and the characterisation |

The command line (`boa_phase.cli`) sits on top of all of them.

## Open items

`signoff/pending` lists every figure, cell, view and fault of the plan that is not met
or not built yet, each with its reason. No release is cut while it holds a row.
