"""Field solutions of our spirals and feed loops over the sizing's range, and their checks.

Every point is drawn, meshed (layout/em_build.py) and solved (layout/em_solve.py) in a folder
of its own under build/em/, one solve at a time on the cores of EM_CORES (2 to 5 by default). A folder whose model and
result match the point is reused. The script then writes models/em/solutions.csv,
models/em/checks.csv and runs/em-spirals.md.
"""

import argparse
import csv
import json
import math
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "src"))

import em_solve  # noqa: E402

BUILD = ROOT / "build" / "em"
SOLUTIONS = ROOT / "models" / "em" / "solutions.csv"
CHECKS = ROOT / "models" / "em" / "checks.csv"
REPORT = ROOT / "runs" / "em-spirals.md"
COMMAND = "make em"

COLUMNS = ("structure", "name", "w_um", "s_um", "d_um", "turns", "length_um", "pitch_um", "frequency_hz",
           "l_h", "r_ohm", "q", "c_a_f", "c_b_f", "mesh_um", "substrate_ohm_cm", "port_gap_um", "order")
CHECK_COLUMNS = COLUMNS + ("check",)

SPACE = 2.1
BASE = {"mesh_um": 2.5, "port_gap_um": 2.0, "substrate_ohm_cm": 50.0, "order": 2, "conductor": "surface"}


def spiral(name, w, d, turns, **changes):
    point = dict(BASE, structure="spiral", name=name, w_um=w, s_um=SPACE, d_um=d, turns=turns,
                 length_um=None, pitch_um=None)
    point.update(changes)
    return point


def feed(name, length, width, spacing, **changes):
    point = dict(BASE, structure="feed", name=name, w_um=width, s_um=spacing, d_um=None, turns=None,
                 length_um=length, pitch_um=width + spacing)
    point.update(changes)
    return point


# The block's two spirals, the two test cells and a spread over w 2 to 16 um, d 20 to 250 um and
# one to three turns, each at or above the PCell's minimum diameter.
GRID = [
    spiral("LP", 6.3, 77.89, 2),
    spiral("LN", 11.2, 59.18, 1),
    spiral("spiral_150p", 8.0, 66.0, 1),
    spiral("spiral_500p", 6.0, 60.0, 2),
    spiral("w2_d20_n1", 2.0, 20.0, 1),
    spiral("w4_d150_n1", 4.0, 150.0, 1),
    spiral("w14_d90_n1", 14.0, 90.0, 1),
    spiral("w16_d250_n1", 16.0, 250.0, 1),
    spiral("w2_d30_n2", 2.0, 30.0, 2),
    spiral("w3_d200_n2", 3.0, 200.0, 2),
    spiral("w12_d240_n2", 12.0, 240.0, 2),
    spiral("w16_d160_n2", 16.0, 160.0, 2),
    spiral("w2_d50_n3", 2.0, 50.0, 3),
    spiral("w5_d180_n3", 5.0, 180.0, 3),
    spiral("w8_d130_n3", 8.0, 130.0, 3),
    spiral("w16_d250_n3", 16.0, 250.0, 3, fallback=spiral("w16_d230_n3", 16.0, 230.0, 3)),
    # the largest points above reach the series resonance within the band, so these add smaller
    # spirals of two and three turns
    spiral("w10_d120_n2", 10.0, 120.0, 2),
    spiral("w3_d60_n3", 3.0, 60.0, 3),
    spiral("w4_d75_n3", 4.0, 75.0, 3),
    spiral("w6_d100_n3", 6.0, 100.0, 3),
    feed("feed_113", 113.0, 5.0, 15.0),
    feed("feed_226", 226.0, 5.0, 15.0),
]

CHECK_POINTS = [
    spiral("LP", 6.3, 77.89, 2, mesh_um=1.25, check="mesh 1.25 um"),
    spiral("LP", 6.3, 77.89, 2, port_gap_um=6.0, check="port gap 6 um"),
    spiral("LP", 6.3, 77.89, 2, substrate_ohm_cm=37.5, check="substrate 37.5 ohm cm"),
    spiral("LP", 6.3, 77.89, 2, substrate_ohm_cm=62.5, check="substrate 62.5 ohm cm"),
    feed("feed_113", 113.0, 5.0, 15.0, conductor="solve_inside", check="metal as volume"),
    feed("feed_113", 113.0, 5.0, 15.0, conductor="solve_inside_skin", check="metal as volume with skin layers"),
    spiral("LP", 6.3, 77.89, 2, conductor="solve_inside_skin", check="metal as volume with skin layers"),
]

BUILT_KEYS = ("structure", "w_um", "s_um", "d_um", "turns", "length_um", "pitch_um", "mesh_um", "port_gap_um",
              "substrate_ohm_cm", "order", "conductor")


def folder_name(point):
    parts = [point["name"], "m%g" % point["mesh_um"], "g%g" % point["port_gap_um"],
             "r%g" % point["substrate_ohm_cm"], "o%d" % point["order"]]
    if point["conductor"] != "surface":
        parts.append(point["conductor"])
    return "_".join(parts)


def built(point):
    return {key: point[key] for key in BUILT_KEYS}


def build_arguments(point, folder):
    arguments = [str(folder), "--structure", point["structure"], "--w", "%g" % point["w_um"],
                 "--mesh", "%g" % point["mesh_um"], "--gap", "%g" % point["port_gap_um"],
                 "--rho", "%g" % point["substrate_ohm_cm"], "--order", str(point["order"]),
                 "--conductor", point["conductor"]]
    if point["structure"] == "spiral":
        arguments += ["--s", "%g" % point["s_um"], "--d", "%g" % point["d_um"], "--turns", str(point["turns"])]
    else:
        arguments += ["--s", "%g" % point["s_um"], "--length", "%g" % point["length_um"],
                      "--pitch", "%g" % point["pitch_um"]]
    return arguments


def cached(point, folder):
    try:
        model = json.loads((folder / "model.json").read_text())
        result = json.loads((folder / "result.json").read_text())
    except (OSError, ValueError):
        return None
    if {key: model["structure"].get(key) for key in BUILT_KEYS} != built(point):
        return None
    return model, result


def run_point(point, log):
    """Model and result of one point, solving it unless its folder already holds both."""
    folder = BUILD / folder_name(point)
    found = cached(point, folder)
    if found:
        log("reused %s" % folder.name)
        return found
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("model.json", "result.json"):
        (folder / stale).unlink(missing_ok=True)
    command = ["taskset", "-c", em_solve.CORES, sys.executable, str(ROOT / "layout" / "em_build.py")]
    with open(folder / "build.out", "w") as out:
        code = subprocess.run(command + build_arguments(point, folder), cwd=ROOT, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise SystemExit("em_grid: building %s failed (see %s)" % (folder.name, folder / "build.out"))
    model = json.loads((folder / "model.json").read_text())
    log("built %s: mesh %g um at the metal edges, %d tetrahedra in %.0f s" % (
        folder.name, point["mesh_um"], model["mesh"]["tetrahedra"], model["build_seconds"]))
    result = em_solve.solve(folder)
    log("solved %s: %s unknowns, peak %.2f GB (estimate %.1f GB), %.0f s" % (
        folder.name, result.get("unknowns"), result["peak_gb"], result["estimate_gb"], result["wall_seconds"]))
    return model, result


def solve_all(points, log):
    """(point, model, result) for every point; a point refused by the memory guard is replaced by its fallback."""
    solved, refused = [], []
    for point in points:
        current = point
        while True:
            try:
                model, result = run_point(current, log)
                break
            except em_solve.MemoryGuard as error:
                refused.append((current, str(error)))
                log("%s: %s" % (current["name"], error))
                current = current.get("fallback")
                if current is None:
                    break
        if current is not None:
            solved.append((current, model, result))
    return solved, refused


# tables

def format_value(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError("%r is not a finite number" % (value,))
    if isinstance(value, int) or (value == round(value) and abs(value) < 1e15):
        return "%d" % value
    return "%.6g" % value


def write_table(path, first_line, columns, rows):
    """A CSV file with a comment line, a header and one line a row; every row must hold exactly the columns."""
    if not first_line.startswith("# "):
        raise ValueError("the first line must be a comment beginning with '# '")
    lines = []
    for number, row in enumerate(rows):
        missing = [name for name in columns if name not in row]
        extra = [name for name in row if name not in columns]
        if missing or extra:
            raise ValueError("row %d: missing columns %s, unknown columns %s" % (number, missing, extra))
        lines.append([format_value(row[name]) for name in columns])
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(first_line + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(lines)


def table_rows(point, result, with_check=False):
    rows = []
    for values in result["rows"]:
        row = {key: point[key] for key in ("structure", "name", "w_um", "s_um", "d_um", "turns", "length_um",
                                           "pitch_um", "mesh_um", "substrate_ohm_cm", "port_gap_um", "order")}
        row.update({key: float(values[key]) for key in ("frequency_hz", "l_h", "r_ohm", "q", "c_a_f", "c_b_f")})
        if with_check:
            row["check"] = point["check"]
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Field solutions of the spiral grid and its checks")
    parser.add_argument("--report-only", action="store_true", help="write the tables and report from solved folders")
    arguments = parser.parse_args(argv)
    BUILD.mkdir(parents=True, exist_ok=True)

    def log(text):
        print("%s %s" % (time.strftime("%H:%M:%S"), text), flush=True)

    if arguments.report_only:
        grid = []
        refusals = BUILD / "refused.json"
        refused = json.loads(refusals.read_text()) if refusals.exists() else []
        for point in GRID + CHECK_POINTS:
            candidates = [point] + ([point["fallback"]] if point.get("fallback") else [])
            for candidate in candidates:
                found = cached(candidate, BUILD / folder_name(candidate))
                if found:
                    grid.append((candidate,) + found)
                    break
            else:
                raise SystemExit("em_grid: %s has no solved folder; run without --report-only" % point["name"])
        solved_grid = [item for item in grid if "check" not in item[0]]
        solved_checks = [item for item in grid if "check" in item[0]]
    else:
        solved_grid, refused = solve_all(GRID, log)
        solved_checks, refused_checks = solve_all(CHECK_POINTS, log)
        refused += refused_checks
        (BUILD / "refused.json").write_text(json.dumps(refused, indent=1))

    import em_report
    em_report.write(solved_grid, solved_checks, refused)
    log("wrote %s, %s and %s" % (SOLUTIONS.relative_to(ROOT), CHECKS.relative_to(ROOT), REPORT.relative_to(ROOT)))


if __name__ == "__main__":
    main()
