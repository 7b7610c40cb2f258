#!/usr/bin/env python3
"""Closed-loop transient of the whole PLL at N = 31 with a phase step at PFD enable."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, rawfile  # noqa: E402

BLOCKS = ["bias", "tune_replica", "pfd", "pump", "opamp", "lpf_net", "cmfb", "ring",
          "divider", "cml2cmos", "tspc_div2", "clkout"]

# Band and control that put the ring at 3.875 GHz at each corner; the
# control preset is refined by the first pass.
PRESET = {
    "typ": {"band": 8, "vc": 0.0},
    "slow": {"band": 8, "vc": 0.0},
    "fast": {"band": 8, "vc": 0.0},
}

# Node between R and C1 in each filter. The stand-in has R at the opamp input and
# the real network has C1 there, so the node starts at the input or the output.
C1_NODES = {"behav": ("xlpf.midp", "xlpf.midn", "input"),
            "real": ("xlpf.midp", "xlpf.midn", "output")}

PROBES = ["ref", "fb", "xpll.oscp", "xpll.oscn", "xpll.ctlp", "xpll.ctln", "xpll.vrep",
          "xpll.idle", "xpll.up", "xpll.dn", "xpll.ip", "xpll.in", "xpll.cmc"]


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def top_level(behav):
    text = (ROOT / "ip" / "hoatileclock.sp").read_text()
    for block in behav:
        text = re.sub(rf"(\s){block}\s*$", rf"\1{block}_behav", text, flags=re.M)
    return text


def stand_ins(option):
    names = BLOCKS if option == "all" else [b for b in option.split(",") if b]
    unknown = set(names) - set(BLOCKS)
    if unknown:
        sys.exit(f"no stand-in for {', '.join(sorted(unknown))}")
    return names


def write_deck(path, args, stop_ns, pfd_on_ns, ref_delay_ns, vc, raw):
    env = os.environ
    vdd = float(env.get("SIGNOFF_VDD", "1.2"))
    vddhv = float(env.get("SIGNOFF_VDDHV", "2.5"))
    behav = stand_ins(args.behav)
    lines = [f"hoatileclock closed loop, N = {args.n}"]
    lines.append(f".include {env['SIGNOFF_HEADER']}")
    lines.append(f".include {env['SIGNOFF_NETLIST']}")
    if behav:
        lines.append(f".include {ROOT / 'bench' / 'behav' / 'stand_ins.sp'}")
    if "divider" not in behav:
        lines.append(f".include {ROOT / 'ip' / 'divider.sp'}")
    (Path(path).parent / "top.sp").write_text(top_level(behav))
    lines.append(f".include {Path(path).parent / 'top.sp'}")
    lines.append("")
    lines.append("* SUPPLIES")
    lines.append(f"vdd vdd 0 {vdd}")
    lines.append(f"vddhv vddhv 0 {vddhv}")
    lines.append(f"vdrv drv 0 {vdd}")
    lines.append("")
    lines.append("* REFERENCE THROUGH ITS SOURCE IMPEDANCE")
    period = 1e3 / args.fref_mhz
    if ref_delay_ns is None:
        lines.append("vrefsrc refsrc 0 0")
    else:
        lines.append(f"vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay_ns:.6f}n 40p 40p "
                     f"{period / 2 - 0.04:.6f}n {period:.6f}n)")
    lines.append("rref refsrc ref 200")
    lines.append("")
    lines.append("* STATIC CONTROLS THROUGH 1 KOHM")
    p = args.n - 16
    controls = {"en": 1, "frc_up": 0, "frc_dn": 0, "hold": 0, "div_rst": 0,
                "tspc_rst_n": 1, "clk_en": 1}
    for k, b in enumerate(bits(args.code, 5)):
        controls[f"code{k}"] = b
    for k, b in enumerate(bits(args.band, 4)):
        controls[f"band{k}"] = b
    for k, b in enumerate(bits(p, 4)):
        controls[f"p{k}"] = b
    for name, level in controls.items():
        lines.append(f"v{name}src {name}src 0 {vdd * level}")
        lines.append(f"r{name} {name}src {name} 1k")
    if pfd_on_ns is None:
        lines.append("vpfd_ensrc pfd_ensrc 0 0")
    else:
        lines.append(f"vpfd_ensrc pfd_ensrc 0 pwl(0 0 {pfd_on_ns:.6f}n 0 "
                     f"{pfd_on_ns + 0.05:.6f}n {vdd})")
    lines.append("rpfd_en pfd_ensrc pfd_en 1k")
    lines.append("")
    lines.append("* PLL")
    lines.append("xpll ref en pfd_en frc_up frc_dn code0 code1 code2 code3 code4 hold "
                 "band0 band1 band2 band3 p0 p1 p2 p3 div_rst tspc_rst_n clk_en clk_out fb q qb "
                 "vdd vddhv 0 hoatileclock")
    lines.append("cload clk_out 0 150f")
    lines.append("")
    lines.append("* PRESET CONTROL")
    vrep = args.vrep
    kind = "behav" if "lpf_net" in behav else "real"
    midp, midn, side = C1_NODES[kind]
    vmidp, vmidn = (vrep, vrep) if side == "input" else (vrep + vc / 2, vrep - vc / 2)
    lines.append(f".ic v(xpll.ctlp)={vrep + vc / 2:.5f} v(xpll.ctln)={vrep - vc / 2:.5f} "
                 f"v(xpll.{midp})={vmidp:.5f} v(xpll.{midn})={vmidn:.5f} "
                 f"v(xpll.ip)={vrep:.5f} v(xpll.in)={vrep:.5f} "
                 f"v(xpll.oscp)={vddhv:.3f} v(xpll.oscn)={vddhv - 0.4:.3f}")
    lines.append("")
    lines.append(".options method=trap")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set filetype=binary")
    lines.append("save " + " ".join(f"v({n})" for n in PROBES) + " i(vdd) i(vddhv)")
    tmax = 1.0 / (args.fmax_ghz * args.points)
    lines.append(f"tran {tmax:.4f}n {stop_ns:.3f}n 0 {tmax:.4f}n")
    lines.append(f"write {raw}")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    Path(path).write_text("\n".join(lines) + "\n")


def run_ngspice(deck, log):
    start = time.process_time()
    wall = time.time()
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                                cwd=Path(deck).parent)
    cpu = time.process_time() - start
    text = Path(log).read_text(errors="replace")
    if status.returncode != 0 or re.search(r"^\s*(Error|error):", text, flags=re.M):
        sys.exit(f"ngspice failed on {deck}; see {log}")
    return time.time() - wall


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--n", type=int, default=31)
    parser.add_argument("--fref-mhz", type=float, default=125.0)
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vc", type=float)
    parser.add_argument("--vrep", type=float, default=1.5)
    parser.add_argument("--step-ps", type=float, default=300.0)
    parser.add_argument("--run-ns", type=float, default=500.0)
    parser.add_argument("--start-ns", type=float, default=24.0)
    parser.add_argument("--points", type=float, default=100.0, help="time steps a ring period")
    parser.add_argument("--fmax-ghz", type=float, default=3.875)
    parser.add_argument("--behav", default="", help="blocks replaced by their stand-ins")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    preset = PRESET.get(corner, PRESET["typ"])
    if args.band is None:
        args.band = preset["band"]
    vc = preset["vc"] if args.vc is None else args.vc
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # FIRST PASS, PFD OFF
    deck1 = work / "loop_free.sp"
    write_deck(deck1, args, args.start_ns + 12.0, None, None, vc, work / "free.raw")
    wall1 = run_ngspice(deck1, work / "loop_free.log")
    free = rawfile.read_raw(work / "free.raw")
    fb_edges = edges.crossings(free["time"], free["v(fb)"], vdd / 2, "rising", 0.1 * vdd)
    after = fb_edges[fb_edges > (args.start_ns + 2.0) * 1e-9]
    if len(after) == 0:
        sys.exit("no feedback edge after the start window: the ring or the divider did not start")
    t_fb = after[0] * 1e9
    ref_delay = t_fb - args.step_ps * 1e-3
    pfd_on = t_fb - 2.0
    print(f"first_fb_ns = {t_fb:.4f}")

    # SECOND PASS, LOOP CLOSED
    deck2 = work / "loop.sp"
    write_deck(deck2, args, ref_delay + args.run_ns, pfd_on, ref_delay, vc, work / "loop.raw")
    wall2 = run_ngspice(deck2, work / "loop.log")
    print(f"loop_wall_s = {wall1 + wall2:.1f}")

    status = subprocess.run([sys.executable, "-m", "measure.loop", str(work / "loop.raw"),
                             "--n", str(args.n), "--fref", str(args.fref_mhz * 1e6),
                             "--vdd", str(vdd), "--vddhv", os.environ.get("SIGNOFF_VDDHV", "2.5")]
                            + [f"--{name}=v(xpll.{name})" for name in
                               ("oscp", "oscn", "ctlp", "ctln", "vrep", "idle", "up", "dn")],
                            cwd=ROOT)
    if status.returncode != 0:
        sys.exit("measurement of the loop run failed")


if __name__ == "__main__":
    main()
