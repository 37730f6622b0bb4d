"""Runs Palace on a model folder written by layout/em_build.py and reduces its S-parameters.

A solve is refused before it starts when the memory estimated from the mesh passes the limit.
Palace runs under its wheel's own MPI launcher, pinned to the given cores, with one OpenMP
thread a rank. Peak memory is sampled as the summed resident size of the whole process tree,
beside Palace's own report and /usr/bin/time's largest single rank.
"""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
PALACE = ROOT / ".venv" / "bin" / "palace"
MEMORY_LIMIT_GB = 16.0
# the cores every solve and mesh is pinned to, and its MPI ranks; make em passes EM_CORES and EM_RANKS
CORES = os.environ.get("EM_CORES", "2-5")
RANKS = int(os.environ.get("EM_RANKS", "4"))

# Unknowns per tetrahedron of Nedelec elements, with the 1.35 edges and 2.1 faces a tetrahedron
# of our meshes. Order 1 has one unknown an edge, order 2 two an edge and two a face, order 3
# three an edge, six a face and three inside.
UNKNOWNS_PER_TETRAHEDRON = {1: 1.4, 2: 7.0, 3: 20.0}
# Summed peak resident memory of four ranks: a line above our order-2 solves, which took 0.7 to
# 9.9 GB for 36k to 758k unknowns (13 to 19 kB an unknown), with a margin on top
MEMORY_BASE_GB = 0.5
MEMORY_PER_UNKNOWN_GB = 1.4e-5
MEMORY_MARGIN = 1.3


class MemoryGuard(RuntimeError):
    pass


def estimate_memory_gb(tetrahedra, order):
    """Summed peak memory of a solve on four ranks, from the mesh's tetrahedra and the element order."""
    if isinstance(tetrahedra, bool) or not isinstance(tetrahedra, int) or tetrahedra < 1:
        raise ValueError("tetrahedra=%r is not a positive count" % (tetrahedra,))
    if order not in UNKNOWNS_PER_TETRAHEDRON:
        raise ValueError("order=%r is not one of %s" % (order, sorted(UNKNOWNS_PER_TETRAHEDRON)))
    unknowns = UNKNOWNS_PER_TETRAHEDRON[order] * tetrahedra
    return MEMORY_MARGIN * (MEMORY_BASE_GB + MEMORY_PER_UNKNOWN_GB * unknowns)


def guard(tetrahedra, order, limit_gb=MEMORY_LIMIT_GB):
    """The estimate, or MemoryGuard where it passes the limit."""
    estimate = estimate_memory_gb(tetrahedra, order)
    if not estimate <= limit_gb:
        raise MemoryGuard("refused: %d tetrahedra at order %d are estimated at %.1f GB, past the %.0f GB limit"
                          % (tetrahedra, order, estimate, limit_gb))
    return estimate


# S to L, R, Q and C

S_COLUMNS = ["f (GHz)", "|S[1][1]| (dB)", "arg(S[1][1]) (deg.)", "|S[2][1]| (dB)", "arg(S[2][1]) (deg.)",
             "|S[1][2]| (dB)", "arg(S[1][2]) (deg.)", "|S[2][2]| (dB)", "arg(S[2][2]) (deg.)"]


def _normal(text):
    return re.sub(r"\s+", "", text)


def read_s(path):
    """Frequencies (Hz) and 2 x 2 S matrices from Palace's port-S.csv."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise ValueError("%s is empty" % path)
    header = [_normal(cell) for cell in lines[0].split(",")]
    expected = [_normal(name) for name in S_COLUMNS]
    if header != expected:
        raise ValueError("%s does not have the columns of a two-port port-S.csv: %s" % (path, lines[0]))
    frequencies, matrices = [], []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split(",")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise ValueError("%s line %d is garbled: %r" % (path, number, line)) from None
        if len(values) != len(expected) or not all(math.isfinite(value) for value in values):
            raise ValueError("%s line %d is garbled: %r" % (path, number, line))

        def entry(magnitude_db, phase_deg):
            return 10 ** (magnitude_db / 20) * complex(math.cos(math.radians(phase_deg)), math.sin(math.radians(phase_deg)))
        s11, s21, s12, s22 = (entry(values[k], values[k + 1]) for k in (1, 3, 5, 7))
        frequencies.append(values[0] * 1e9)
        matrices.append(np.array([[s11, s12], [s21, s22]]))
    if not frequencies:
        raise ValueError("%s holds no frequency" % path)
    return frequencies, matrices


def y_from_s(s, z0):
    """Admittance matrix of a two-port from its S matrix, with z0 at both ports."""
    s = np.asarray(s, dtype=complex)
    if s.shape != (2, 2) or not np.all(np.isfinite(s)):
        raise ValueError("S is not a finite 2 x 2 matrix: %r" % (s,))
    if not (z0 > 0 and math.isfinite(z0)):
        raise ValueError("z0=%r is not a positive impedance" % (z0,))
    identity = np.eye(2)
    return (identity - s) @ np.linalg.inv(identity + s) / z0


def pi_values(y, frequency):
    """Series L, R, Q and the shunt C at each side of a pi network, from its admittance matrix.

    The series branch is -1/Y21 and each shunt branch Y11 + Y21 (side a) or Y22 + Y21 (side b).
    """
    y = np.asarray(y, dtype=complex)
    if y.shape != (2, 2) or not np.all(np.isfinite(y)):
        raise ValueError("Y is not a finite 2 x 2 matrix: %r" % (y,))
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError("frequency=%r is not a positive frequency" % (frequency,))
    if y[1, 0] == 0:
        raise ValueError("Y21 is zero, so the two ports are not connected")
    omega = 2 * math.pi * frequency
    series = -1 / y[1, 0]
    return {"l_h": series.imag / omega, "r_ohm": series.real,
            "q": series.imag / series.real if series.real else math.inf,
            "c_a_f": (y[0, 0] + y[1, 0]).imag / omega, "c_b_f": (y[1, 1] + y[1, 0]).imag / omega}


def reduce(path, z0):
    return [dict(frequency_hz=frequency, **pi_values(y_from_s(s, z0), frequency))
            for frequency, s in zip(*read_s(path))]


# running Palace

def _tree_rss_kb(root_pid):
    """Summed VmRSS of a process and all its descendants."""
    parents = {}
    for entry in os.listdir("/proc"):
        if entry.isdigit():
            try:
                with open("/proc/%s/stat" % entry) as handle:
                    fields = handle.read().rsplit(")", 1)[1].split()
                parents[int(entry)] = int(fields[1])
            except (OSError, IndexError, ValueError):
                continue
    members = {root_pid}
    grown = True
    while grown:
        grown = False
        for pid, parent in parents.items():
            if parent in members and pid not in members:
                members.add(pid)
                grown = True
    total = 0
    for pid in members:
        try:
            with open("/proc/%d/status" % pid) as handle:
                for line in handle:
                    if line.startswith("VmRSS:"):
                        total += int(line.split()[1])
        except OSError:
            continue
    return total


def _parse_log(text, time_text):
    found = {}
    match = re.search(r"ND \(p = \d\): (\d+)", text)
    if match:
        found["unknowns"] = int(match.group(1))
    match = re.search(r"^Total\s+\S+\s+\S+\s+(\S+)\s*$", text.split("Peak Memory")[-1], re.M) if "Peak Memory" in text else None
    if match:
        value = match.group(1)
        scale = {"K": 1e-6, "M": 1e-3, "G": 1.0}.get(value[-1], None)
        if scale:
            found["palace_peak_gb"] = float(value[:-1]) * scale
    match = re.search(r"Maximum resident set size \(kbytes\): (\d+)", time_text)
    if match:
        found["largest_rank_gb"] = int(match.group(1)) / 1e6
    return found


def solve(folder, cores=CORES, ranks=RANKS, limit_gb=MEMORY_LIMIT_GB):
    folder = pathlib.Path(folder).resolve()
    model = json.loads((folder / "model.json").read_text())
    tetrahedra = model["mesh"]["tetrahedra"]
    order = model["structure"]["order"]
    estimate = guard(tetrahedra, order, limit_gb)

    output = folder / model["output"]
    for stale in output.glob("*.csv"):
        stale.unlink()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = ["taskset", "-c", cores, "/usr/bin/time", "-v", "-o", str(folder / "time.txt"),
               str(PALACE), "--np", str(ranks), model["config"]]
    started = time.monotonic()
    peak = [0]
    with open(folder / "palace.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)

        def sample():
            while process.poll() is None:
                peak[0] = max(peak[0], _tree_rss_kb(process.pid))
                time.sleep(0.5)
        sampler = threading.Thread(target=sample, daemon=True)
        sampler.start()
        code = process.wait()
        sampler.join()
    wall = time.monotonic() - started
    text = (folder / "palace.log").read_text()
    time_text = (folder / "time.txt").read_text() if (folder / "time.txt").exists() else ""
    if code != 0:
        raise SystemExit("em_solve: Palace ended with %d in %s:\n%s" % (code, folder, text[-3000:]))
    rows = reduce(output / "port-S.csv", model["port_impedance_ohm"])
    record = {"estimate_gb": estimate, "peak_gb": peak[0] / 1e6, "wall_seconds": wall, "cores": cores,
              "ranks": ranks, "tetrahedra": tetrahedra, "order": order, "rows": rows}
    record.update(_parse_log(text, time_text))
    (folder / "result.json").write_text(json.dumps(record, indent=1))
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Solve one model folder with Palace")
    parser.add_argument("folder")
    parser.add_argument("--cores", default=CORES)
    parser.add_argument("--ranks", type=int, default=RANKS)
    arguments = parser.parse_args(argv)
    try:
        record = solve(arguments.folder, arguments.cores, arguments.ranks)
    except MemoryGuard as error:
        raise SystemExit("em_solve: %s: %s" % (arguments.folder, error))
    print("em_solve: %s: %d tetrahedra, %s unknowns, estimate %.1f GB, peak %.2f GB, %.0f s"
          % (arguments.folder, record["tetrahedra"], record.get("unknowns"), record["estimate_gb"],
             record["peak_gb"], record["wall_seconds"]))
    for row in record["rows"]:
        print("  %.2f GHz: L %.1f pH, R %.3f ohm, Q %.2f, C %.2f / %.2f fF" % (
            row["frequency_hz"] / 1e9, row["l_h"] * 1e12, row["r_ohm"], row["q"], row["c_a_f"] * 1e15, row["c_b_f"] * 1e15))


if __name__ == "__main__":
    main()
