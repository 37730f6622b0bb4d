"""Builds one Palace model of a spiral or a feed loop with gds2palace and gmsh.

The layout comes from the kit's PCell (layout/spiral_pcell.py) or is drawn as two bars, and
layout/em_draw.py adds a port under each pin and a ground post. The stack is gds2palace's
SG13G2_FEM_200um.xml with the substrate resistivity set and the post added as a
nearly ideal conductor (gds2palace's PEC via) from the backside to the top of TopMetal2. The folder gets the mesh, Palace's
config.json and model.json, which records what was built.
"""

import argparse
import json
import math
import os
import pathlib
import subprocess
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
STACKUP = "SG13G2_FEM_200um.xml"
POST_NAME = "GroundPost"
POST_LAYER = 260
FREQUENCIES = (17e9, 19.5e9, 22e9)
PORT_IMPEDANCE = 50.0
# dielectric margin around the metal and the post, in um
MARGIN = 100.0
# the post's edges need no fine mesh, because no current crowds along a ground post
POST_CELLSIZE = 10.0
# via arrays closer than this (um) are merged into one block of scaled conductivity
VIA_MERGE = 1.5
# Air beyond the dielectrics: none at the sides and below, and a thin layer over the stack's
# own 200 um of air, because gds2palace needs some air box to cut the dielectrics from.
AIR_AROUND = [0.0, 0.0, 0.0, 0.0, 0.0, 10.0]
# outer faces: xmin, xmax, ymin, ymax, zmin (backside metal), zmax
BOUNDARY = ["ABC", "ABC", "ABC", "ABC", "PEC", "ABC"]
CONDUCTOR_MODELS = ("surface", "solve_inside", "solve_inside_skin")


def kit_klayout():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def run(command, log):
    environment = dict(os.environ, KLAYOUT_PATH=str(kit_klayout()))
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
    with open(log, "a") as handle:
        handle.write("$ %s\n%s%s" % (" ".join(command), result.stdout, result.stderr))
    # klayout -r reports a Python error with exit code 0, so its output is read too
    if result.returncode != 0 or "Error" in result.stderr or "Traceback" in result.stderr:
        raise SystemExit("em_build: %s failed (see %s):\n%s" % (command[0], log, result.stderr.strip()[-2000:]))
    return result.stdout


def draw(structure, folder):
    """Writes folder/layout.gds and layout.json for the structure."""
    log = folder / "build.log"
    gds = folder / "layout.gds"
    common = ["-rd", "gap=%g" % structure["port_gap_um"], "-rd", "out=%s" % gds]
    if structure["structure"] == "spiral":
        pcell = folder / "pcell.gds"
        run(["klayout", "-zz", "-rd", "cell=em", "-rd", "w=%gu" % structure["w_um"], "-rd", "s=%gu" % structure["s_um"],
             "-rd", "d=%gu" % structure["d_um"], "-rd", "nr=%d" % structure["turns"], "-rd", "out=%s" % pcell,
             "-r", str(ROOT / "layout" / "spiral_pcell.py")], log)
        run(["klayout", "-zz", "-rd", "kind=spiral", "-rd", "pcell=%s" % pcell] + common
            + ["-r", str(ROOT / "layout" / "em_draw.py")], log)
    else:
        run(["klayout", "-zz", "-rd", "kind=feed", "-rd", "length=%g" % structure["length_um"],
             "-rd", "width=%g" % structure["w_um"], "-rd", "pitch=%g" % structure["pitch_um"]] + common
            + ["-r", str(ROOT / "layout" / "em_draw.py")], log)
    return gds, json.loads((folder / "layout.json").read_text())


def shipped_stackup():
    from gds2palace import utilities
    return pathlib.Path(utilities.get_stackup_path(STACKUP))


def write_stackup(path, resistivity_ohm_cm):
    """The shipped stack with the substrate's resistivity and our ground post; returns what was set."""
    from gds2palace import stackup_reader

    if not (isinstance(resistivity_ohm_cm, (int, float)) and math.isfinite(resistivity_ohm_cm) and resistivity_ohm_cm > 0):
        raise ValueError("substrate resistivity %r is not a positive number of ohm cm" % (resistivity_ohm_cm,))
    source = shipped_stackup()
    _, dielectrics, metals = stackup_reader.read_substrate(str(source))
    top = metals.getbylayername("TopMetal2").zmax
    bottom = dielectrics.get_by_name("Substrate").zmin

    tree = ElementTree.parse(source)
    root = tree.getroot()
    substrate = [m for m in root.iter("Material") if m.get("Name") == "Substrate"]
    if len(substrate) != 1:
        raise SystemExit("em_build: %s has %d Substrate materials, not one" % (source, len(substrate)))
    shipped_conductivity = float(substrate[0].get("Conductivity"))
    substrate[0].set("Conductivity", "%.6g" % (100.0 / resistivity_ohm_cm))
    layers = root.find("ELayers/Layers")
    # A via and not a conductor: a hollow conductor would leave its bottom face, on the backside,
    # as a boundary face of no element, which MFEM refuses.
    ElementTree.SubElement(layers, "Layer", Name=POST_NAME, Type="via", Material="PEC",
                           Layer=str(POST_LAYER), Zmin="%.4f" % bottom, Zmax="%.4f" % top)
    tree.write(path, encoding="UTF-8", xml_declaration=True)
    return {"stackup": STACKUP, "shipped_substrate_s_per_m": shipped_conductivity,
            "substrate_s_per_m": 100.0 / resistivity_ohm_cm, "post_z_um": [bottom, top]}


def count_elements(mesh):
    """Tetrahedra, triangles and nodes of a gmsh 2.2 ASCII mesh."""
    counts = {"nodes": 0, "tetrahedra": 0, "triangles": 0}
    with open(mesh) as handle:
        section = None
        remaining = 0
        for line in handle:
            if line.startswith("$"):
                section = line.strip()
                remaining = -1
                continue
            if remaining == -1 and section in ("$Nodes", "$Elements"):
                remaining = int(line)
                if section == "$Nodes":
                    counts["nodes"] = remaining
                continue
            if section == "$Elements":
                kind = line.split(None, 2)[1]
                if kind == "4":
                    counts["tetrahedra"] += 1
                elif kind == "2":
                    counts["triangles"] += 1
    if counts["tetrahedra"] == 0:
        raise SystemExit("em_build: %s holds no tetrahedra" % mesh)
    return counts


def build(structure, folder):
    """Draws, meshes and writes Palace's config for one structure into folder."""
    from gds2palace import gds_reader, simulation_setup, stackup_reader

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "build.log").write_text("")
    if structure["conductor"] not in CONDUCTOR_MODELS:
        raise SystemExit("em_build: conductor model %r is not one of %s" % (structure["conductor"], CONDUCTOR_MODELS))
    started = time.monotonic()
    gds, drawn = draw(structure, folder)
    stack = write_stackup(folder / "stackup.xml", structure["substrate_ohm_cm"])

    ports = simulation_setup.all_simulation_ports()
    for number, port in enumerate(drawn["ports"], start=1):
        # both ports point from their pin to the post
        ports.add_port(simulation_setup.simulation_port(portnumber=number, voltage=1, port_Z0=PORT_IMPEDANCE,
                                                        source_layernum=port["layer"], target_layername=port["metal"],
                                                        direction="-y"))
    materials, dielectrics, metals = stackup_reader.read_substrate(str(folder / "stackup.xml"))
    layers = metals.getlayernumbers()
    layers.extend(ports.portlayers)
    polygons = gds_reader.read_gds(str(gds), layers, purposelist=[0], metals_list=metals,
                                   preprocess=False, merge_polygon_size=VIA_MERGE)

    settings = {
        "unit": 1e-6,
        "margin": MARGIN,
        "air_around": AIR_AROUND,
        "fpoint": list(FREQUENCIES),
        "adaptive_sweep": False,
        "refined_cellsize": structure["mesh_um"],
        "refined_cellsize_override": [(POST_NAME, POST_CELLSIZE)],
        "conductor_model": structure["conductor"],
        "fill_factor_correction": True,
        "cells_per_wavelength": 10,
        "meshsize_max": 70,
        "adaptive_mesh_iterations": 0,
        "order": structure["order"],
        "boundary": BOUNDARY,
        "no_gui": True,
        "simulation_ports": ports,
        "materials_list": materials,
        "dielectrics_list": dielectrics,
        "metals_list": metals,
        "layernumbers": layers,
        "allpolygons": polygons,
        "sim_path": str(folder),
        "model_basename": "model",
    }
    config, output = simulation_setup.create_palace(ports.all_active_excitations(), settings)

    # Palace's error estimate takes as long as the solve and only serves mesh refinement, which
    # we do not use, so its projection solve is given no iterations.
    configuration = json.loads(pathlib.Path(config).read_text())
    configuration["Solver"]["Linear"]["EstimatorMaxIts"] = 0
    pathlib.Path(config).write_text(json.dumps(configuration, indent=4))
    counts = count_elements(folder / "model.msh")
    record = {
        "structure": structure,
        "layout": drawn,
        "stack": stack,
        "frequencies_hz": list(FREQUENCIES),
        "port_impedance_ohm": PORT_IMPEDANCE,
        "margin_um": MARGIN,
        "boundary": BOUNDARY,
        "via_merge_um": VIA_MERGE,
        "config": pathlib.Path(config).name,
        "output": output,
        "mesh": counts,
        "error_estimate": False,
        "build_seconds": time.monotonic() - started,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build one Palace model of a spiral or feed loop")
    parser.add_argument("folder")
    parser.add_argument("--structure", choices=("spiral", "feed"), required=True)
    parser.add_argument("--w", type=float, required=True, help="trace or bar width, um")
    parser.add_argument("--s", type=float, default=2.1, help="spacing, um")
    parser.add_argument("--d", type=float, help="inner diameter, um")
    parser.add_argument("--turns", type=int)
    parser.add_argument("--length", type=float, help="bar length, um")
    parser.add_argument("--pitch", type=float, help="bar centre spacing, um")
    parser.add_argument("--mesh", type=float, default=2.5, help="cell size at the metal edges, um")
    parser.add_argument("--gap", type=float, default=2.0, help="port gap, um")
    parser.add_argument("--rho", type=float, default=50.0, help="substrate resistivity, ohm cm")
    parser.add_argument("--order", type=int, default=2)
    parser.add_argument("--conductor", choices=CONDUCTOR_MODELS, default="surface")
    arguments = parser.parse_args(argv)
    structure = {"structure": arguments.structure, "w_um": arguments.w, "s_um": arguments.s, "d_um": arguments.d,
                 "turns": arguments.turns, "length_um": arguments.length, "pitch_um": arguments.pitch,
                 "mesh_um": arguments.mesh, "port_gap_um": arguments.gap, "substrate_ohm_cm": arguments.rho,
                 "order": arguments.order, "conductor": arguments.conductor}
    record = build(structure, arguments.folder)
    print("em_build: %s: %d tetrahedra, %d nodes, %.0f s" % (arguments.folder, record["mesh"]["tetrahedra"],
                                                           record["mesh"]["nodes"], record["build_seconds"]))


if __name__ == "__main__":
    main()
