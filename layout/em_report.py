"""Tables and the run report of layout/em_grid.py: the solutions beside our spiral model, the
checks, each solve's cost and the stack held against the kit's own files."""

import math
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

import em_build  # noqa: E402
import em_grid  # noqa: E402
import em_solve  # noqa: E402
from boa_phase.sg13g2 import inductor  # noqa: E402

REPORT_FREQUENCY = 19.5e9
ITF = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"

# SG13G2 Process Specification: RSBLK (section 2.13) and the substrate and epitaxial layer of
# Fig. 1.1.2 (section 1.1)
SPEC_SUBSTRATE_OHM_CM = (37.5, 50.0, 62.5)
SPEC_BULK_UM = 750.0
SPEC_EPI_UM, SPEC_EPI_OHM_CM = 3.75, 20.0


def read_itf(path=ITF):
    """Bottom height, thickness and sheet resistance of each conductor, and the dielectrics, from the itf.

    The file lists the stack from the top down. A conductor sits on the dielectric listed below
    it, so its bottom is the sum of the dielectric thicknesses below it.
    """
    layers = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}", line)
        if match:
            values = dict(re.findall(r"(\w+)=([\w.]+)", match.group(3)))
            layers.append((match.group(1), match.group(2), values))
    if not layers:
        raise ValueError("%s holds no DIELECTRIC or CONDUCTOR line" % path)
    conductors, dielectrics = {}, []
    for index, (kind, name, values) in enumerate(layers):
        if kind == "CONDUCTOR":
            bottom = sum(float(v["THICKNESS"]) for k, _, v in layers[index + 1:] if k == "DIELECTRIC")
            conductors[name] = {"bottom": bottom, "thickness": float(values["THICKNESS"]),
                                "sheet": float(values["RPSQ"])}
        else:
            dielectrics.append((name, float(values["THICKNESS"]), float(values["ER"])))
    return conductors, dielectrics


def read_xml_stack():
    from gds2palace import stackup_reader
    path = em_build.shipped_stackup()
    materials, dielectrics, metals = stackup_reader.read_substrate(str(path))
    surface = dielectrics.get_by_name("EPI").zmax
    result = {}
    for name in ("TopMetal2", "TopMetal1"):
        metal = metals.getbylayername(name)
        material = materials.get_by_name(metal.material)
        result[name] = {"bottom": metal.zmin - surface, "thickness": metal.thickness, "sigma": material.sigma,
                        "sheet": 1 / (material.sigma * metal.thickness * 1e-6)}
    tree = ElementTree.parse(path)
    permittivity = {m.get("Name"): m.get("Permittivity") for m in tree.getroot().iter("Material")}
    conductivity = {m.get("Name"): m.get("Conductivity") for m in tree.getroot().iter("Material")}
    layers = {d.name: (d.zmin, d.zmax) for d in dielectrics.dielectrics}
    result["oxide_er"] = float(permittivity["SiO2"])
    result["passivation_er"] = float(permittivity["Passive"])
    result["substrate_ohm_cm"] = 100 / float(conductivity["Substrate"])
    result["epi_ohm_cm"] = 100 / float(conductivity["EPI"])
    result["bulk_um"] = layers["Substrate"][1] - layers["Substrate"][0]
    result["epi_um"] = layers["EPI"][1] - layers["EPI"][0]
    result["oxide_top_um"] = layers["SiO2"][1] - surface
    result["passivation_um"] = layers["Passive"][1] - layers["Passive"][0]
    return result


def stack_section():
    xml = read_xml_stack()
    itf, itf_dielectrics = read_itf()
    tm2, tm1 = itf["TopMetal2"], itf["TopMetal1"]
    oxides = sorted({er for name, _, er in itf_dielectrics if name.startswith("ox")})
    passivation = [(name, t, er) for name, t, er in itf_dielectrics if name.startswith("nit") and "Top" in name]
    rows = [
        ("TopMetal2 thickness (um)", "%.2f" % xml["TopMetal2"]["thickness"], "%.2f" % tm2["thickness"]),
        ("TopMetal1 thickness (um)", "%.2f" % xml["TopMetal1"]["thickness"], "%.2f" % tm1["thickness"]),
        ("TopMetal2 bottom above the silicon (um)", "%.2f" % xml["TopMetal2"]["bottom"], "%.2f" % tm2["bottom"]),
        ("TopMetal1 bottom above the silicon (um)", "%.2f" % xml["TopMetal1"]["bottom"], "%.2f" % tm1["bottom"]),
        ("Oxide between TopMetal1 and TopMetal2 (um)",
         "%.2f" % (xml["TopMetal2"]["bottom"] - xml["TopMetal1"]["bottom"] - xml["TopMetal1"]["thickness"]),
         "%.2f" % (tm2["bottom"] - tm1["bottom"] - tm1["thickness"])),
        ("Oxide relative permittivity", "%.2f" % xml["oxide_er"], ", ".join("%.2f" % er for er in oxides)),
        ("Passivation over TopMetal2", "%.2f um of oxide, then %.2f um at er %.1f" % (
            xml["oxide_top_um"] - xml["TopMetal2"]["bottom"] - xml["TopMetal2"]["thickness"],
            xml["passivation_um"], xml["passivation_er"]),
         ", ".join("%.2f um at er %.1f (%s)" % (t, er, name) for name, t, er in passivation)),
        ("TopMetal2 conductivity (MS/m) and sheet resistance (ohm/sq)",
         "%.2f, %.4f" % (xml["TopMetal2"]["sigma"] / 1e6, xml["TopMetal2"]["sheet"]),
         "%.2f, %.4f" % (1e-6 / (tm2["sheet"] * tm2["thickness"] * 1e-6), tm2["sheet"])),
        ("TopMetal1 conductivity (MS/m) and sheet resistance (ohm/sq)",
         "%.2f, %.4f" % (xml["TopMetal1"]["sigma"] / 1e6, xml["TopMetal1"]["sheet"]),
         "%.2f, %.4f" % (1e-6 / (tm1["sheet"] * tm1["thickness"] * 1e-6), tm1["sheet"])),
    ]
    lines = [
        "## Stack",
        "",
        "The solves use gds2palace's SG13G2_FEM_200um.xml as shipped, except for the substrate's conductivity and an added",
        "ground post (see below). The table holds it against the kit's typical interconnect technology file, whose heights",
        "are the sums of the dielectric thicknesses below each conductor. Both count from the top of the silicon.",
        "",
        "| Quantity | gds2palace stack | Kit's technology file |",
        "|---|---|---|",
    ]
    lines += ["| %s | %s | %s |" % row for row in rows]
    lines += [
        "",
        "The technology file holds no substrate. The SG13G2 Process Specification gives the substrate resistivity RSBLK as",
        "%g ohm cm (%g to %g) in section 2.13, and in section 1.1 (Fig. 1.1.2) a %g um epitaxial layer of %g ohm cm on %g um of"
        % (SPEC_SUBSTRATE_OHM_CM[1], SPEC_SUBSTRATE_OHM_CM[0], SPEC_SUBSTRATE_OHM_CM[2], SPEC_EPI_UM, SPEC_EPI_OHM_CM,
           SPEC_BULK_UM),
        "bulk silicon of %g ohm cm. The gds2palace stack has %.2f um of epitaxial layer at %.1f ohm cm on %.2f um of bulk at"
        % (SPEC_SUBSTRATE_OHM_CM[1], xml["epi_um"], xml["epi_ohm_cm"], xml["bulk_um"]),
        "%.1f ohm cm. Its silicon is therefore thinner than the wafer in the specification, and its backside is our ground"
        % xml["substrate_ohm_cm"],
        "(below). The metal thicknesses, the oxide between the top metals and the sheet resistances agree. Both top metals sit",
        "%.2f um lower in the gds2palace stack than in the technology file." % (tm2["bottom"] - xml["TopMetal2"]["bottom"]),
        "The technology file's oxide around TopMetal2 ends at the top of TopMetal2 and its 0.4 um of nitride follows,",
        "while the gds2palace stack has 1.5 um of oxide over TopMetal2 and then 0.4 um of nitride, the two passivation",
        "layers of the process specification (TPASS1 and TPASS2, section 2.16).",
        "",
    ]
    return lines


def model_values(point):
    """Our pi model at the report frequency: Ls, Rs, Q, the shunt C seen at a pin, Cox and Cs."""
    spiral = inductor.element_values(point["w_um"] * 1e-6, point["s_um"] * 1e-6, point["d_um"] * 1e-6, point["turns"])
    y = inductor.y_parameters(spiral, REPORT_FREQUENCY)
    omega = 2 * math.pi * REPORT_FREQUENCY
    return {"l_h": spiral.ls, "r_ohm": spiral.rs, "q": omega * spiral.ls / spiral.rs,
            "c_pin_f": (y[0, 0] + y[1, 0]).imag / omega, "cox_f": spiral.cox, "cs_f": spiral.cs}


# L at 22 GHz more than this over L at 17 GHz marks a solution near its series resonance
RISE_LIMIT = 1.25


def lumped(rows):
    """Whether one pi section holds over the band: L and R positive everywhere and L rising at most RISE_LIMIT."""
    rows = sorted(rows, key=lambda row: row["frequency_hz"])
    if len(rows) < 2:
        raise ValueError("the band needs at least two frequencies")
    if any(row["l_h"] <= 0 for row in rows):
        return False, "L below zero, past the series resonance"
    if any(row["r_ohm"] <= 0 for row in rows):
        return False, "R below zero, near the series resonance"
    rise = rows[-1]["l_h"] / rows[0]["l_h"]
    if rise > RISE_LIMIT:
        return False, "L rises %.3f times over the band" % rise
    return True, ""


def at_report(result):
    rows = [row for row in result["rows"] if abs(row["frequency_hz"] - REPORT_FREQUENCY) < 1.0]
    if len(rows) != 1:
        raise ValueError("no single row at %g Hz" % REPORT_FREQUENCY)
    return rows[0]


def geometry(point):
    if point["structure"] == "spiral":
        return "w %g, d %g um, %d turn%s" % (point["w_um"], point["d_um"], point["turns"], "s" if point["turns"] > 1 else "")
    return "%g by %g um bars, %g um apart" % (point["length_um"], point["w_um"], point["s_um"])


def setup_section(solved):
    lines = [
        "## Ports, ground and substrate",
        "",
        "Every structure is driven as a two-port. Each pin ends in a lumped port of %g ohm on the plane of the bottom of"
        % em_build.PORT_IMPEDANCE,
        "its pin's metal, as wide as the pin and as long as the port gap (2 um unless stated), pointing from the pin to a",
        "ground post. The post is %g um deep, passes the outer pin edges by %g um and runs as one block from the silicon's"
        % (5.0, 2.0),
        "backside to the top of TopMetal2 (gds2palace's PEC via, a 1e10 S/m volume). The backside face of the model is",
        "an ideal conductor, so the post and the backside form the ground, and the silicon touches both. The other five",
        "outer faces absorb (second-order absorbing boundary). The dielectrics reach %g um beyond the metal and the post on"
        % em_build.MARGIN,
        "every side, and the air over the passivation is the stack's own 200 um plus %g um. Metal is modelled by its"
        % em_build.AIR_AROUND[5],
        "surface impedance with its full thickness (gds2palace's `surface` model), and TopVia2 arrays are merged into",
        "blocks of scaled conductivity. Palace solves at 17, 19.5 and 22 GHz with second-order elements.",
        "",
        "From the admittance matrix, the series branch is -1/Y21, so L = Im(-1/Y21)/w, R = Re(-1/Y21) and Q = wL/R, and the",
        "shunt capacitance of each side is Im(Y11 + Y21)/w (side a, pin LA) and Im(Y22 + Y21)/w (side b, pin LB).",
        "",
        "| Solution | Geometry | Ports (metal, width, gap) | Ground | Substrate (ohm cm) | Metal |",
        "|---|---|---|---|---|---|",
    ]
    for point, model, _ in solved:
        ports = model["layout"]["ports"]
        widths = sorted({"%.2f" % (port["box"][2] - port["box"][0]) for port in ports})
        widths = " and ".join(widths)
        lines.append("| %s%s | %s | %s, %s um, %g um | post to backside | %g | %s |" % (
            point["name"], " (%s)" % point["check"] if point.get("check") else "", geometry(point),
            ports[0]["metal"], widths, point["port_gap_um"], point["substrate_ohm_cm"], point["conductor"]))
    lines.append("")
    return lines


def cost_section(solved, refused):
    lines = [
        "## Solves",
        "",
        "Each solve ran alone on cores %s with %d MPI ranks of one thread (`taskset -c %s palace --np %d`). Peak memory is"
        % (em_solve.CORES, em_solve.RANKS, em_solve.CORES, em_solve.RANKS),
        "the largest summed resident size of the process tree, sampled every 0.5 s; Palace's own report of its peak and",
        "/usr/bin/time's largest single rank are beside it. The time is the wall time of meshing and of Palace.",
        "Palace also computes an error estimate for mesh refinement, which we do not use. In the solves marked no in the",
        "column Error estimate, its projection solve was given no iterations (EstimatorMaxIts 0), which shortens the solve",
        "and leaves the fields and S-parameters as they are. The solves marked yes ran it in full.",
        "",
        "| Solution | Mesh (um) | Tetrahedra | Unknowns | Estimate (GB) | Peak (GB) | Palace's peak (GB) | Largest rank (GB) | Mesh time (s) | Solve time (s) | Error estimate |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point, model, result in solved:
        lines.append("| %s%s | %g | %d | %s | %.1f | %.2f | %s | %s | %.0f | %.0f | %s |" % (
            point["name"], " (%s)" % point["check"] if point.get("check") else "", point["mesh_um"],
            result["tetrahedra"], result.get("unknowns", "?"), result["estimate_gb"], result["peak_gb"],
            "%.1f" % result["palace_peak_gb"] if "palace_peak_gb" in result else "?",
            "%.2f" % result["largest_rank_gb"] if "largest_rank_gb" in result else "?",
            model["build_seconds"], result["wall_seconds"], "yes" if model.get("error_estimate", True) else "no"))
    margins = [result["estimate_gb"] / result["peak_gb"] for _, _, result in solved]
    per_tetrahedron = [result["unknowns"] / result["tetrahedra"] for _, _, result in solved
                       if result.get("unknowns") and result["order"] == 2]
    lines += [
        "",
        "The memory guard refuses a mesh whose estimate passes %g GB before Palace starts. It takes %g, %g and %g unknowns"
        % (em_solve.MEMORY_LIMIT_GB, *[em_solve.UNKNOWNS_PER_TETRAHEDRON[k] for k in (1, 2, 3)]),
        "a tetrahedron for orders 1, 2 and 3 (our order-2 meshes gave %.2f to %.2f) and estimates %.1f times"
        % (min(per_tetrahedron), max(per_tetrahedron), em_solve.MEMORY_MARGIN),
        "(%.1f GB + %.3g GB per unknown). Over these solves the estimate was %.2f to %.2f times the measured peak."
        % (em_solve.MEMORY_BASE_GB, em_solve.MEMORY_PER_UNKNOWN_GB, min(margins), max(margins)),
        "",
    ]
    if refused:
        lines += ["The guard refused these meshes:", ""]
        lines += ["- %s: %s" % (point["name"], message) for point, message in refused]
        lines.append("")
    else:
        lines += ["The guard refused no mesh.", ""]
    return lines


def change(value, base):
    return "%+.1f %%" % (100 * (value / base - 1))


def checks_section(solved_grid, solved_checks):
    base = {point["name"]: result for point, _, result in solved_grid}
    lines = [
        "## Checks",
        "",
        "Each check repeats one solution of the grid with one change. The table gives the change in L, R and the shunt C",
        "of each side at 19.5 GHz against the grid's solution.",
        "",
        "| Solution | Change | L (pH) | R (ohm) | C a (fF) | dL | dR | dC a | dC b |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for point, _, result in solved_checks:
        reference = at_report(base[point["name"]])
        row = at_report(result)
        lines.append("| %s | %s | %.1f | %.3f | %.2f | %s | %s | %s | %s |" % (
            point["name"], point["check"], row["l_h"] * 1e12, row["r_ohm"], row["c_a_f"] * 1e15,
            change(row["l_h"], reference["l_h"]), change(row["r_ohm"], reference["r_ohm"]),
            change(row["c_a_f"], reference["c_a_f"]), change(row["c_b_f"], reference["c_b_f"])))
    lines.append("")

    def moved(name, check, key):
        for point, _, result in solved_checks:
            if point["name"] == name and point["check"] == check:
                return abs(at_report(result)[key] / at_report(base[name])[key] - 1) * 100
        raise ValueError("no check %r of %s" % (check, name))

    volume = [point for point, _, _ in solved_checks if point["conductor"] != "surface" and point["structure"] == "feed"]
    rises = [moved(point["name"], point["check"], "r_ohm") for point in volume]
    spiral_rise = [moved(point["name"], point["check"], "r_ohm") for point, _, _ in solved_checks
                   if point["conductor"] != "surface" and point["structure"] == "spiral"]
    lines += [
        "Halving the cell size at the metal edges moved L by %.1f %%, R by %.1f %% and C by %.1f %%, and widening the"
        % tuple(moved("LP", "mesh 1.25 um", key) for key in ("l_h", "r_ohm", "c_a_f")),
        "port gap from 2 to 6 um moved C by %.1f %%, with L and R within %.1f %%. The substrate's range of 37.5 to"
        % (moved("LP", "port gap 6 um", "c_a_f"),
           max(moved("LP", "port gap 6 um", key) for key in ("l_h", "r_ohm"))),
        "62.5 ohm cm moves R by up to %.1f %% and C by up to %.1f %%."
        % (max(moved("LP", check, "r_ohm") for check in ("substrate 37.5 ohm cm", "substrate 62.5 ohm cm")),
           max(moved("LP", check, "c_a_f") for check in ("substrate 37.5 ohm cm", "substrate 62.5 ohm cm"))),
        "",
        "The metal check is the one that matters. With TopMetal2 meshed as a volume, R of the feed loop is %.0f to %.0f %%"
        % (min(rises), max(rises)),
        "above the surface impedance's, at the same L and C, and the two volume models are %.0f %% apart, so the surface"
        % (abs(max(rises) - min(rises)) / (100 + min(rises)) * 100),
        "impedance understates R here. %s" % (
            "LP with volume metal and skin layers gave %.0f %% more R than with the surface impedance, so R and Q of the"
            % spiral_rise[0] if spiral_rise else "No spiral was solved with volume metal, but we expect the same, so R and Q of the"),
        "spirals in the tables, which all come from the surface impedance, are optimistic.",
        "",
    ]
    return lines


def grid_section(solved_grid):
    lines = [
        "## Grid at 19.5 GHz beside our model",
        "",
        "Our model's values come from `boa_phase.inductor.element_values` as the file stood when this report was written.",
        "Its shunt C at a pin is Im(Y11 + Y21)/w of the model at 19.5 GHz, Cox in series with the substrate branch, the",
        "same quantity as the solution's C (Cs between the pins is part of the series branch in both). Ratios are the",
        "solution over the model.",
        "",
        "The last column tells whether one pi section describes the solution over 17 to 22 GHz. It does not where L or",
        "R of the series branch fall below zero at one of the three frequencies or L rises more than %.2f times from"
        % RISE_LIMIT,
        "17 to 22 GHz. Those solutions lie at or past the resonance of the series branch, their L and R at 19.5 GHz are",
        "no inductor's values, and a fit of L, R and C over the grid should leave them out.",
        "",
        "| Solution | Geometry | L (pH) | R (ohm) | Q | C a / C b (fF) | Model Ls (pH) | Model Rs (ohm) | Model Q | Model C at pin (fF) | Model Cox (fF) | L ratio | R ratio | C ratio | One pi section |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    feeds, held = [], []
    for point, _, result in solved_grid:
        row = at_report(result)
        if point["structure"] != "spiral":
            feeds.append((point, row))
            continue
        model = model_values(point)
        holds, reason = lumped(result["rows"])
        c_ratio = (row["c_a_f"] + row["c_b_f"]) / 2 / model["c_pin_f"]
        if holds:
            held.append((row["l_h"] / model["l_h"], row["r_ohm"] / model["r_ohm"], c_ratio))
        lines.append("| %s | %s | %.1f | %.3f | %.1f | %.2f / %.2f | %.1f | %.3f | %.1f | %.2f | %.2f | %.2f | %.2f | %.2f | %s |" % (
            point["name"], geometry(point), row["l_h"] * 1e12, row["r_ohm"], row["q"], row["c_a_f"] * 1e15,
            row["c_b_f"] * 1e15, model["l_h"] * 1e12, model["r_ohm"], model["q"], model["c_pin_f"] * 1e15,
            model["cox_f"] * 1e15, row["l_h"] / model["l_h"], row["r_ohm"] / model["r_ohm"],
            c_ratio, "yes" if holds else "no: " + reason))
    if held:
        lines += ["", "Where one pi section holds, the solution's L is %.2f to %.2f times our model's Ls, its R (surface impedance)"
                  % (min(r[0] for r in held), max(r[0] for r in held)),
                  "%.2f to %.2f times Rs, and its shunt C %.2f to %.2f times the model's C at a pin."
                  % (min(r[1] for r in held), max(r[1] for r in held), min(r[2] for r in held), max(r[2] for r in held))]
    lines += ["", "The feed loops have no model of their own in the package; their solutions at 19.5 GHz are:", "",
              "| Solution | Geometry | L (pH) | R (ohm) | Q | C a / C b (fF) |", "|---|---|---|---|---|---|"]
    for point, row in feeds:
        lines.append("| %s | %s | %.1f | %.3f | %.1f | %.2f / %.2f |" % (
            point["name"], geometry(point), row["l_h"] * 1e12, row["r_ohm"], row["q"], row["c_a_f"] * 1e15,
            row["c_b_f"] * 1e15))
    lines.append("")
    return lines


UNCERTAIN = [
    "## What remains uncertain",
    "",
    "- Element order. Every solve uses second-order elements. The mesh check halves the cell size at the metal edges",
    "  but keeps the order, and no third-order solve was run.",
    "- Outer boundary. The dielectrics end 100 um beyond the metal with absorbing faces, and the air 210 um above the",
    "  passivation. Neither distance was varied.",
    "- Port inductance. The ports close the loop through the ground post over the port gap, so L and R include that",
    "  short loop, and C includes the fringe of the pin ends towards the post (see the port-gap check).",
    "- Substrate ties and ground post. The silicon is tied only at the post beside the pins and at the backside. In the",
    "  block the substrate is tied by the ties and guard rings around the spirals, at other distances. The process",
    "  specification's wafer is 750 um thick against the model's 180 um of bulk, and whether its backside is a ground",
    "  depends on the assembly. The substrate check moved C by less than 1 %, but neither tie was moved.",
    "- Conductor loss. The surface impedance gave a lower R than volume metal (see the checks). The grid was solved",
    "  with the surface impedance only, so its R carries that difference, measured on the feed loop and on LP alone.",
    "",
]


def write(solved_grid, solved_checks, refused):
    first = ("# Generated by make em (layout/em_grid.py); field solutions (Palace) of SG13G2 inductor2 spirals and "
             "TopMetal2 feed loops at 17, 19.5 and 22 GHz: series L, R and Q from -1/Y21, shunt C of each side from "
             "Y11 + Y21 and Y22 + Y21, SI units; see runs/em-spirals.md")
    grid_rows = [row for point, _, result in solved_grid for row in em_grid.table_rows(point, result)]
    em_grid.write_table(em_grid.SOLUTIONS, first, em_grid.COLUMNS, grid_rows)
    check_first = first.replace("field solutions", "convergence checks, each one change (column check) of a solution in "
                                                   "models/em/solutions.csv, as field solutions")
    check_rows = [row for point, _, result in solved_checks for row in em_grid.table_rows(point, result, with_check=True)]
    em_grid.write_table(em_grid.CHECKS, check_first, em_grid.CHECK_COLUMNS, check_rows)

    import gds2palace
    import gmsh
    lines = [
        "<!-- Generated by `make em` (layout/em_grid.py); rerun it rather than editing this file. -->",
        "# Field solutions of the spirals",
        "",
        "We solve the kit's inductor2 spiral, as its PCell draws it, and two TopMetal2 feed loops with Palace %s"
        % palace_version(),
        "(the palace-solver wheel), meshed by gmsh %s through gds2palace %s. The results are in models/em/solutions.csv"
        % (gmsh.__version__, gds2palace.__version__),
        "and, for the checks, models/em/checks.csv. The sections below give the stack, the ports and ground, the cost of",
        "each solve, the checks and the grid beside our lumped model (doc/spiral-model.md).",
        "",
    ]
    lines += stack_section()
    lines += setup_section(solved_grid + solved_checks)
    lines += cost_section(solved_grid + solved_checks, refused)
    lines += checks_section(solved_grid, solved_checks)
    lines += grid_section(solved_grid)
    lines += UNCERTAIN
    em_grid.REPORT.write_text("\n".join(lines))


def palace_version():
    from importlib import metadata
    return metadata.version("palace-solver")
