# Our rule script against the kit's KLayout deck

`layout/rules.py` measures LU.b and the wide-line spacings itself (`make rules`, on every
layout the Makefile builds). Here its results are set beside the kit's KLayout DRC deck
for the same rules, on the qaf block and on a layout drawn for the purpose. Both runs were
made on 2026-12-24 with KLayout 0.30.8 and the deck `ihp-sg13g2.drc` of the installed kit.

## The qaf block

Our script on `build/gds/qaf.gds` (`build/rules/qaf.md`) and the deck as the command ran it
in `signoff run signoff/qaf.toml` (`build/signoff/qaf/drc/front.lyrdb` for LU.b,
`back.lyrdb` for the metals, both with the recommended rules on):

| rule | layers | our script | the kit's deck |
|---|---|---|---|
| LU.b | Activ, pSD, NWell | 0 violations (0 N+ areas outside wells, 5 ties) | 0 items |
| M1.e | Metal1 | 0 (9 polygons, 1 part wider than 0.3 um) | 0 |
| M2.e to M5.e | Metal2 to Metal5 | 0 (9, 9, 9 and 11 polygons, all wider than 0.39 um) | 0 on each |
| M1.f, M2.f to M5.f | Metal1 to Metal5 | 0 (2 parts wider than 10 um, on Metal5) | 0 on each |
| TM2.bR | TopMetal2 | 0 (11 polygons, 4 parts wider than 5 um) | 0 |

The two agree, but the block has no N+ active at all (every Activ shape is a guard ring
under pSD), so LU.b judged nothing there, and no two wide lines come near each other. A
comparison of two zeros cannot show that either calculation finds a violation, which is
why the layout below was drawn.

## A layout with cases at each limit

`layout/rules_planted.py` draws one case just inside and one just past each rule, and a
few where the rule as we measure it and the kit's deck differ on purpose. It was run as:

    $PYTHON_EXE layout/rules_planted.py build/rules_compare/planted.gds
    $PYTHON_EXE layout/rules.py build/rules_compare/planted.gds planted --out build/rules_compare/ours.md
    klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc \
        -rd input=build/rules_compare/planted.gds -rd report=build/rules_compare/kit.lyrdb \
        -rd topcell=planted -rd run_mode=flat -rd no_recommended=false -rd no_offgrid=true \
        -rd no_angle=true -rd no_pin=true -rd no_forbidden=true

| case | our script | the kit's deck |
|---|---|---|
| LU.b, N+ whose far end is 19.9 um from a tie | passes | passes |
| LU.b, N+ strip whose far end is 20.1 um from a tie | flags the last 0.1 um (20.100 um) | passes |
| LU.b, N+ 23 to 25 um from a tie | flags it (25.000 um) | flags it |
| M1.e, 0.215 um beside a 0.5 um line, run 5 um | flags it | flags it |
| M1.e, 0.215 um beside a 0.5 um line, run 0.5 um | flags it | passes |
| M1.e, 0.225 um beside a 0.5 um line | passes | passes |
| M1.e, two 0.5 um lines 0.2 um apart | flags it once | passes |
| M2.e, 0.235 um beside a 0.5 um line, run 1.01 um | flags it | flags it |
| M2.e, the same with a run of 0.99 um | passes | passes |
| M3.f, 0.55 um beside a 10.5 um line, run 15 um | flags it | flags it |
| M3.f, the same with a run of 9.9 um | passes | passes |
| TM2.bR, 4.9 um beside a 6 um line, run 60 um | flags it | flags it |
| TM2.bR, the same with a run of 49.9 um | passes | passes |

In all, our script reports 8 violations and the deck 5. Where both flag a case, the
positions agree to the nanometre (the deck's edge pairs and our boxes have the same
corners), and the measured spaces are the same. The three differences each have a reason:

- **LU.b on a long strip.** The deck keeps only N+ shapes that touch none of its grown
  ties, so a strip that starts near a tie passes however far it reaches. Our limit is on
  every part of the N+ area, so we flag the part beyond 20 um. The deck's growth is also an
  octagon of 40 steps of 0.5 um, which reaches up to 21.7 um diagonally; ours is a polygon
  inside the 20 um circle.
- **M1.e with a short run.** The deck holds 0.22 um on Metal1 only over a parallel run above
  1 um. Our limit for Metal1 has no run condition, so any facing run counts.
- **Two wide lines facing each other.** The deck measures the metal against its own wide
  parts with shielding on, so where both lines are wide the metal's edges sit on the wide
  parts' edges and shield the pair. Our check turns shielding off and finds the 0.2 um space.

Each difference makes our script the stricter of the two. In every case drawn here our
script is at least as strict as the deck, but that it is never looser was not proven. The deck's other rules (minimum widths, areas
and densities, which it also reports on this layout) were not compared.
