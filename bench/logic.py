#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import run as model_run  # noqa: E402

CASES = ROOT / "tests" / "cases"
BLOCKS = CASES / "logic_blocks_typ.txt"
FREF = 125e6
CROSSOVER_HZ = 4.8e6          # the architecture's loop crossover
UNIT_A = 6.25e-6


class CaseError(Exception):
    pass


def expected_code(params, n):
    """Pump code that puts the crossover 2*Icp*R*Krel*fref nearest the
    architecture's, with Krel the ring's slope where the band nearest the
    target holds it."""
    target = n * FREF
    band = min(range(16), key=lambda b: abs(params[f"ring_f0_{b}"] - target))
    f0, k1, k2 = (params[f"ring_{name}_{band}"] for name in ("f0", "k1", "k2"))
    if abs(k2) > 0:
        roots = [(-k1 + sign * math.sqrt(k1 * k1 - 4 * k2 * (f0 - target))) / (2 * k2)
                 for sign in (1, -1)]
        vc = min(roots, key=abs)
    else:
        vc = (target - f0) / k1
    krel = (k1 + 2 * k2 * vc) / target
    icp = 2 * math.pi * CROSSOVER_HZ / (2 * params["filter_r_ohm"] * krel * FREF)
    current = {code: 0.5e-6 * (params[f"pump_up_ua_{code}"] + params[f"pump_dn_ua_{code}"])
               for code in range(1, 32)}
    return min(current, key=lambda code: abs(current[code] - icp))


def parse_case(path, base):
    """(description, block parameters, plusargs, script) of one case file."""
    params = dict(base)
    plusargs = {}
    script = []
    description = ""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("#"):
            if not description:
                description = line.lstrip("# ").strip()
            continue
        where = f"{path.name}:{number}"
        try:
            if words[0] == "param":
                if words[1] not in params:
                    raise CaseError(f"{where}: no block parameter {words[1]}")
                params[words[1]] = float(words[2])
            elif words[0] == "scale":
                names = [name for name in params if name.startswith(words[1])]
                if not names:
                    raise CaseError(f"{where}: no block parameter starts with {words[1]}")
                for name in names:
                    params[name] *= float(words[2])
            elif words[0] == "plusarg":
                plusargs[words[1]] = float(words[2])
            elif words[0] == "trim":
                # The stored code must be within one LSB of the expected trim.
                n = int(words[1])
                code = expected_code(params, n)
                script.append(f"field {0x10 + n - 16} 4 5 {max(code - 1, 1)} {min(code + 1, 31)}")
            else:
                script.append(line.strip())
        except (IndexError, ValueError):
            raise CaseError(f"{where}: cannot read {line.strip()!r}") from None
    if not script:
        raise CaseError(f"{path.name}: no script")
    return description, params, plusargs, script


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--simulator", default="verilator", choices=("verilator", "icarus"))
    parser.add_argument("cases", nargs="*",
                        help="case names (default: every tests/cases/logic_*.txt)")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ".")) / "logic"

    paths = sorted(path for path in CASES.glob("logic_*.txt") if path != BLOCKS)
    if args.cases:
        paths = [CASES / f"logic_{name}.txt" for name in args.cases]
    if not paths:
        sys.exit("bench logic: no cases")

    try:
        base = model_run.read_params(BLOCKS)
        model = model_run.Model(work, args.simulator)
    except (model_run.ModelError, OSError) as error:
        sys.exit(f"bench logic: {error}")

    failures = 0
    for path in paths:
        name = path.stem[len("logic_"):]
        try:
            description, params, plusargs, script = parse_case(path, base)
            params_path = work / f"{name}.params"
            model_run.write_params(params_path, params)
            result = model.run(name, script, params_path, plusargs, max_us=500.0)
            missed = result.failures
            checks = len(result.checks) + len(result.untils)
        except (CaseError, model_run.ModelError, OSError) as error:
            description, missed, checks = "", [f"FAIL {error}"], 0
        failures += len(missed)
        if missed:
            print(f"case {name}: FAIL, {len(missed)} of {max(checks, len(missed))} checks missed: "
                  f"{'; '.join(line[5:] for line in missed)}")
        else:
            print(f"case {name}: pass, {checks} checks ({description})")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
