import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"

SOURCES = ["model_params.sv", "ring_model.sv", "filter_model.sv", "pfd_pump_model.sv",
           "divider_model.sv", "cml2cmos_model.sv", "tspc_div2_model.sv",
           "hoatileclock_model.sv", "hoatileclock_tb.sv"]
TOP = "hoatileclock_tb"

# Delays in the model are computed at run time, and the real-number nets carry
# no drive strength, so these two warnings say nothing about it.
VERILATOR_QUIET = ["-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY", "-Wno-TIMESCALEMOD"]
# The C++ is compiled at -O1 rather than Verilator's default -Os. It builds in about
# a fifth less CPU, and the model runs as fast and prints the same output.
VERILATOR_MAKE = ["-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O1 OPT_GLOBAL=-O1"]

TRACE_FIELDS = ("t_us", "fmean_hz", "phase_ps", "vc", "vcm", "locked", "cal_fail", "band",
                "code", "p", "hold", "state")


class ModelError(Exception):
    pass


def sources():
    files = [MODEL / name for name in SOURCES] + sorted(RTL.glob("*.sv"))
    missing = [str(path) for path in files if not path.exists()]
    if missing or not (RTL / "hoatileclock_ctrl.sv").exists():
        raise ModelError(f"model sources missing: {missing or ['rtl/hoatileclock_ctrl.sv']}")
    return files


class Result:
    """Printed output of one model run, split by kind."""

    def __init__(self, text):
        self.text = text
        self.lines = text.splitlines()
        self.trace = []           # one tuple of TRACE_FIELDS a reference cycle
        self.compares = []        # (t_us, phase error ps) at each detector comparison
        self.marks = []           # (name, t_us)
        self.untils = []          # (signal, value, t_us, waited_us)
        self.reads = []           # (address, value, t_us)
        self.states = []          # (t_us, sequencer state) at each change
        self.checks = []          # PASS and FAIL lines
        self.done = None          # failure count of the script, None if it never ended
        for line in self.lines:
            words = line.split()
            if not words:
                continue
            kind = words[0]
            try:
                if kind == "T":
                    self.trace.append(tuple(float(w) for w in words[1:]))
                elif kind == "C":
                    self.compares.append((float(words[1]), float(words[2])))
                elif kind == "S":
                    self.states.append((float(words[1]), int(words[2])))
                elif kind == "mark":
                    self.marks.append((words[1], float(words[2])))
                elif kind == "until":
                    self.untils.append((words[1], int(words[2]), float(words[3]), float(words[4])))
                elif kind == "read":
                    self.reads.append((int(words[1]), int(words[2], 16), float(words[3])))
                elif kind in ("PASS", "FAIL"):
                    self.checks.append(line)
                elif kind == "done":
                    self.done = int(words[2])
            except (ValueError, IndexError):
                raise ModelError(f"garbled model output line: {line!r}") from None

    @property
    def failures(self):
        return [line for line in self.checks if line.startswith("FAIL")]

    def mark(self, name):
        for mark, time_us in self.marks:
            if mark == name:
                return time_us
        raise ModelError(f"mark {name} missing from the model output")


class Model:
    """The model compiled once, run with any number of scripts."""

    def __init__(self, work, simulator="verilator"):
        self.work = Path(work).resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        self.simulator = simulator
        files = [str(path) for path in sources()]
        log = self.work / "build.log"
        if simulator == "verilator":
            build = self.work / "verilator"
            if build.exists():
                shutil.rmtree(build)
            command = (["verilator", "--binary", "--timing", "-O3", "--top-module", TOP,
                        "-Mdir", str(build), "-o", "model_sim"] + VERILATOR_MAKE + VERILATOR_QUIET
                       + files)
            self.binary = [str(build / "model_sim")]
        elif simulator == "icarus":
            image = self.work / "model.vvp"
            command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + files
            self.binary = ["vvp", "-n", str(image)]
        else:
            raise ModelError(f"unknown simulator {simulator}")
        with open(log, "w") as out:
            status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
        if status.returncode != 0:
            raise ModelError(f"model build failed; see {log}")

    def run(self, name, script, params, knobs=None, max_us=5000.0):
        """Run script (a list of command lines) and return its Result."""
        script_path = self.work / f"{name}.script"
        script_path.write_text("\n".join(script) + "\n")
        arguments = [f"+params={Path(params).resolve()}", f"+script={script_path}",
                     f"+max_us={max_us}"]
        for key, value in (knobs or {}).items():
            arguments.append(f"+{key}={value}")
        log = self.work / f"{name}.log"
        with open(log, "w") as out:
            status = subprocess.run(self.binary + arguments, stdout=out, stderr=subprocess.STDOUT,
                                    cwd=self.work)
        result = Result(log.read_text(errors="replace"))
        if status.returncode != 0 or result.done is None:
            raise ModelError(f"model run {name} ended without finishing its script; see {log}")
        return result


def write_params(path, params):
    """One "name value" line a parameter, in a stable order."""
    lines = []
    for name in sorted(params):
        value = float(params[name])
        if not value == value or value in (float("inf"), float("-inf")):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not re.fullmatch(r"[a-z0-9_]+", words[0]):
            raise ModelError(f"{path}:{number}: not a 'name value' line: {line!r}")
        params[words[0]] = float(words[1])
    return params


def cpu_seconds():
    """CPU time of this process and its finished children."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system
