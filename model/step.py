import argparse
import sys
import tempfile
from pathlib import Path

from model import run

FREF = 125e6


def script(n, step_ps, cycles, band=None, code=None):
    """Lock at N, then move the reference step_ps earlier. With band and code
    the table entry is written and the loop starts from it, without a search
    or a trim."""
    table = 0x10 + n - 16
    lines = [f"write 1 {n - 16}"]
    if band is not None:
        lines.append(f"write {table} {(1 << 15) | (code << 4) | band}")
    lines += ["write 0 1", "until locked 1 80", "wait 4", "trace on", "wait 0.2", "mark step",
              f"shift {step_ps}", f"wait {(cycles + 5) / FREF * 1e6}", "trace off",
              f"read {table}"]
    return lines


def response(result, step_ps, cycles):
    """(baseline, [(time from the step in ns, error in ps)]) of the detector
    comparisons from the first one that sees the step."""
    start = result.mark("step")
    before = [e for t, e in result.compares if t < start]
    after = [(t, e) for t, e in result.compares if t > start]
    if len(before) < 5:
        raise run.ModelError("too few detector comparisons before the step")
    baseline = sum(before[-5:]) / 5
    moved = [k for k, (_, e) in enumerate(after) if abs(e - baseline) > 0.5 * abs(step_ps)]
    if not moved:
        raise run.ModelError("the step never reached the detector")
    after = after[moved[0]:moved[0] + cycles]
    if len(after) < cycles:
        raise run.ModelError(f"{len(after)} comparisons after the step, {cycles} asked for")
    first = after[0][0]
    return baseline, [((t - first) * 1e3, e) for t, e in after]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.step",
        description="Detector phase error at each reference edge after a reference phase step "
                    "from lock, on the loop model.")
    parser.add_argument("--params", required=True, help="block parameter file")
    parser.add_argument("--step-ps", type=float, default=300.0,
                        help="reference moved this much earlier (ps)")
    parser.add_argument("--cycles", type=int, default=100, help="reference cycles printed")
    parser.add_argument("--n", type=int, default=31, help="division ratio, 16 to 31")
    parser.add_argument("--band", type=int, help="start from this band instead of calibrating")
    parser.add_argument("--code", type=int, help="pump code with --band")
    parser.add_argument("--work", help="folder for the build and the run (default: a new one)")
    parser.add_argument("--simulator", default="verilator", choices=("verilator", "icarus"))
    args = parser.parse_args(argv)
    if not 16 <= args.n <= 31 or (args.band is None) != (args.code is None):
        parser.error("N must be 16 to 31, and --band and --code go together")
    if args.band is not None and not (0 <= args.band <= 15 and 1 <= args.code <= 31):
        parser.error("band 0 to 15, code 1 to 31")

    work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="model_step_"))
    try:
        run.read_params(args.params)
        model = run.Model(work, args.simulator)
        result = model.run("step", script(args.n, args.step_ps, args.cycles, args.band, args.code),
                           Path(args.params).resolve(), max_us=400.0)
        if result.failures:
            raise run.ModelError("; ".join(result.failures))
        baseline, points = response(result, args.step_ps, args.cycles)
    except (run.ModelError, OSError) as error:
        print(f"model.step: error: {error}", file=sys.stderr)
        return 1

    entry = result.reads[-1][1]
    print(f"# N = {args.n}, band {entry & 15}, code {(entry >> 4) & 31}, step {args.step_ps} ps, "
          f"error before the step {baseline:.3f} ps")
    print("# cycle  time_ns  error_ps")
    for cycle, (time_ns, error) in enumerate(points):
        print(f"{cycle} {time_ns:.3f} {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
