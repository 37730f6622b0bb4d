"""boa-phase size: a design problem sized and written with the problem it came from."""
import os
import shutil
from pathlib import Path

from boa_phase.network import topology
from boa_phase.qaf import block, report
from boa_phase.search import optimize, problem

DEFAULT_PROBLEM = Path(__file__).resolve().parents[1] / "default_problem.toml"

def _loads(case):
    """The load for the mna solver and the reference, and the load for the ngspice decks."""
    if case.capacitance is not None:
        return case.capacitance, case.capacitance
    return case.pin_admittance(), case.load

def _recorded_load(case, sizing_path):
    if case.capacitance is not None:
        return dict(capacitance=case.capacitance)
    touchstone = (Path(case.path).parent / case.touchstone).resolve()
    return dict(touchstone=os.path.relpath(touchstone, Path(sizing_path).resolve().parent), port=case.port)

def size(arguments):
    path = arguments.problem or DEFAULT_PROBLEM
    case = problem.load(path)
    if case.elements == "sg13g2":
        return size_block(arguments, path, case)
    evaluations = arguments.evaluations or case.evaluations
    seed = case.seed if arguments.seed is None else arguments.seed
    name = arguments.name or (Path(path).stem if arguments.problem else "default")
    out = Path(arguments.out or "designs/%s.sizing.toml" % name)
    search_load, spice_load = _loads(case)

    # everything goes to a work folder first, so that a failed run leaves nothing behind
    final = Path("build/size") / name
    work = Path("build/size") / (".%s.work" % name)
    shutil.rmtree(work, ignore_errors=True)
    try:
        result = optimize.search(case.topology, case.freqs, search_load, bounds=case.bounds, evaluations=evaluations,
                                 seed=seed, constraints=optimize.limit_constraints(), centre=case.centre)
        point = optimize.design_point(result)
        optimize.confirm(result, work / "confirm", spice_load=spice_load)
        optimize.write_front(result, work / "front.csv", work / "front.png")
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    shutil.rmtree(final, ignore_errors=True)
    work.rename(final)

    command = "boa-phase size %s--evaluations %d --seed %d" % (
        "%s " % arguments.problem if arguments.problem else "", evaluations, seed)
    record = optimize.sizing_problem(case.elements, case.freqs, case.centre, _recorded_load(case, out))
    optimize.write_sizing(point, case.topology, out, command, record)
    print("design point of %s after %d evaluations: %s" % (case.topology.name, result.evaluations,
                                                             topology.format_values(point.values)))
    print("  phase error %.3f deg, gain error %.4f, mean gain %.4f at %g GHz; front in %s" % (
        point.figures["phase_error_deg"], point.figures["gain_error"], point.figures["gain_mean"],
        case.centre / 1e9, final))
    print("wrote %s" % out)
    return 0

def size_block(arguments, path, case):
    """The SG13G2 block: the search over the corner table, the design point on the full band, ngspice and the
    reference at that point, then the sizing file and the report."""
    if case.topology.name != block.TOPOLOGY:
        raise ValueError("%s: topology %r: the SG13G2 block is sized as %s only" % (path, case.topology.name,
                                                                                  block.TOPOLOGY))
    if case.bounds != case.topology.bounds:
        raise ValueError("%s: [bounds]: an sg13g2 problem searches the block's own variables, so it takes no bounds"
                         % path)
    evaluations = arguments.evaluations or case.evaluations
    seed = case.seed if arguments.seed is None else arguments.seed
    name = arguments.name or (Path(path).stem if arguments.problem else "qaf")
    out = Path(arguments.out or "designs/%s.sizing.toml" % name)
    final = Path("build/size") / name
    work = Path("build/size") / (".%s.work" % name)
    shutil.rmtree(work, ignore_errors=True)
    try:
        sized = block.size(case, evaluations, seed, work)
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    shutil.rmtree(final, ignore_errors=True)
    work.rename(final)
    command = "boa-phase size %s--evaluations %d --seed %d" % (
        "%s " % arguments.problem if arguments.problem else "", evaluations, seed)
    record = optimize.sizing_problem(case.elements, case.freqs, case.centre, _recorded_load(case, out))
    block.write_sizing(sized.evaluated, out, command, record)
    if arguments.report:
        report.block_sizing(sized, arguments.report, command, final)
        print("wrote %s" % arguments.report)
    point = sized.evaluated.worst
    print("design point of the block after %d evaluations: worst over %d corners %.3f deg, %.4f, %.4f, %.0f um2"
          % (sized.result.evaluations, len(sized.evaluated.corners), point["phase_error_deg"], point["gain_error"],
             point["gain_mean"], point["area_um2"]))
    print("wrote %s" % out)
    return 0
