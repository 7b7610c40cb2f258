#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, loop as figures, rawfile  # noqa: E402

BLOCKS = ["bias", "tune_replica", "pfd", "pump", "opamp", "lpf_net", "cmfb", "ring",
          "divider", "cml2cmos", "tspc_div2", "clkout"]

# Band that holds N*fref nearest zero control at each corner, from the ring fits
# of the loop bench. The fit moves on to a neighbour when it needs 0.2 V or more.
PRESET_BAND = {"typ": 4, "slow": 1, "fast": 7}

PROBES = ["ref", "fb", "xpll.oscp", "xpll.oscn", "xpll.ctlp", "xpll.ctln", "xpll.vrep",
          "xpll.idle", "xpll.up", "xpll.dn", "xpll.ip", "xpll.in", "xpll.cmc"]

NAMES = {k: f"v(xpll.{k})" for k in ("oscp", "oscn", "ctlp", "ctln", "vrep", "idle", "up", "dn")}

OPTIONS = "method=trap gmin=1e-15 rshunt=1e10 itl1=1000"
C1_NOMINAL = 27.6e-12

FIT_RANGE = (-0.4, 0.4)       # differential control swept by the ring fit, V
FIT_SETTLE_NS = 11.0
FIT_SWEEP_NS = 16.0


class Corner:
    def __init__(self):
        env = os.environ
        self.name = env.get("SIGNOFF_CORNER", "typ")
        self.vdd = float(env.get("SIGNOFF_VDD", "1.2"))
        self.vddhv = float(env.get("SIGNOFF_VDDHV", "2.5"))
        self.header = env["SIGNOFF_HEADER"]
        self.netlist = env["SIGNOFF_NETLIST"]
        self.work = Path(env.get("SIGNOFF_DIR", "."))


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def stand_ins():
    return {name: f"{name}_behav" for name in BLOCKS}


def top_level(replace):
    text = (ROOT / "ip" / "hoatileclock.sp").read_text()
    for block, stand_in in replace.items():
        text = re.sub(rf"(\s){block}\s*$", lambda match: match.group(1) + stand_in, text,
                      flags=re.M)
    return text


def includes(corner, replace, name):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    if replace:
        lines.append(f".include {ROOT / 'bench' / 'behav' / 'stand_ins.sp'}")
    if "divider" not in replace:
        lines.append(f".include {ROOT / 'ip' / 'divider.sp'}")
    top = corner.work / f"{name}_top.sp"
    top.write_text(top_level(replace))
    lines.append(f".include {top}")
    return lines


def static_sources(corner, settings):
    lines = []
    for name, level in settings.items():
        lines.append(f"v{name}src {name}src 0 {corner.vdd * level}")
        lines.append(f"r{name} {name}src {name} 1k")
    return lines


def control_settings(args, band):
    settings = {"en": 1, "frc_up": 0, "frc_dn": 0, "hold": 0, "div_rst": 0,
                "tspc_rst_n": 1, "clk_en": 1}
    for k, b in enumerate(bits(args.code, 5)):
        settings[f"code{k}"] = b
    for k, b in enumerate(bits(band, 4)):
        settings[f"band{k}"] = b
    for k, b in enumerate(bits(args.n - 16, 4)):
        settings[f"p{k}"] = b
    return settings


def run_ngspice(deck, log, strict=True):
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                                cwd=Path(deck).parent)
    text = Path(log).read_text(errors="replace")
    failed = strict and re.search(r"^\s*error\b", text, flags=re.M | re.I)
    if status.returncode != 0 or failed:
        sys.exit(f"ngspice failed on {deck}; see {log}")
    return text


# RING FIT AT THE CORNER

def fit_ring(corner, args, band, vrep):
    """Quadratic f(vc) of the transistor ring at one band, with its real loads, from one
    slow sweep of the control. Returns f0, k1, k2, the points and the mean power."""
    sweep = (FIT_SETTLE_NS, FIT_SETTLE_NS + FIT_SWEEP_NS)
    low, high = FIT_RANGE
    lines = [f"ring fit, band {band}"]
    lines += [f".include {corner.header}", f".include {corner.netlist}",
              f".include {ROOT / 'ip' / 'divider.sp'}"]

    # The bias sources sit on their own supply, so the two rails carry the ring,
    # divider and output buffer alone. The circuit powers up from zero, and a short
    # burst charges the ring's PTAT line, which 20 uA alone would take 15 ns to do.
    lines += [f"vdd vdd 0 pwl(0 0 1n {corner.vdd})", f"vddhv vddhv 0 pwl(0 0 1n {corner.vddhv})",
              f"vbias vbias 0 pwl(0 0 1n {corner.vddhv})"]
    lines.append("iiptat vbias iptat pwl(0 0 1n 20u 1.05n 1m 1.35n 1m 1.4n 20u)")
    for pin in ("iflat", "iclk", "idiv0", "idiv1", "idiv2", "idiv3"):
        lines.append(f"i{pin} vbias {pin} 20u")
    half = [(0.0, low / 2), (sweep[0], low / 2), (sweep[1], high / 2)]
    lines.append(f"vcp ctlp0 0 pwl({' '.join(f'{t}n {vrep + v:.5f}' for t, v in half)})")
    lines.append(f"vcn ctln0 0 pwl({' '.join(f'{t}n {vrep - v:.5f}' for t, v in half)})")
    lines.append("rcp ctlp0 ctlp 1k")
    lines.append("rcn ctln0 ctln 1k")
    lines += static_sources(corner, {f"band{k}": b for k, b in enumerate(bits(band, 4))})
    lines += static_sources(corner, {f"p{k}": b for k, b in enumerate(bits(args.n - 16, 4))})
    lines.append(f"vrst rst 0 pwl(0 0 1n {corner.vdd})")
    lines.append("xring ctlp ctln band0 band1 band2 band3 iptat iflat oscp oscn vdd vddhv 0 ring")
    lines.append("xdiv oscp oscn p0 p1 p2 p3 rst idiv0 idiv1 idiv2 idiv3 fbp fbn vdd vddhv 0 divider")
    lines.append("xclk oscp oscn vdd iclk clk_out vdd vddhv 0 clkout")
    lines.append("cload clk_out 0 150f")
    lines.append("ikick oscp 0 pulse(0 1m 2n 10p 10p 40p 1)")
    lines.append(f".options {OPTIONS}")
    raw = corner.work / f"fit_band{band}.raw"
    lines += [".control", "set num_threads=1", "set filetype=binary",
              "save v(oscp) v(oscn) v(ctlp) v(ctln) i(vdd) i(vddhv)",
              f"tran 5p {sweep[1]}n 0 5p uic", f"write {raw}", "quit", ".endc", ".end"]
    deck = corner.work / f"fit_band{band}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, corner.work / f"fit_band{band}.log")

    waves = rawfile.read_raw(raw)
    t = waves["time"]
    out = figures.output_edges_s(t, waves["v(oscp)"] - waves["v(oscn)"])
    out = out[out > sweep[0] * 1e-9]
    if out.size < 20:
        sys.exit(f"ring fit at band {band}: the ring did not oscillate during the sweep")
    middle = 0.5 * (out[1:] + out[:-1])
    freq = 1.0 / np.diff(out)
    vc = np.interp(middle, t, waves["v(ctlp)"] - waves["v(ctln)"])
    k2, k1, f0 = np.polyfit(vc, freq, 2)
    start, stop = sweep[0] * 1e-9, float(t[-1])
    power = -(edges.window_mean(t, waves["i(vddhv)"], start, stop) * corner.vddhv
              + edges.window_mean(t, waves["i(vdd)"], start, stop) * corner.vdd)
    points = [(v, k2 * v * v + k1 * v + f0) for v in (low, 0.0, high)]
    return f0, k1, k2, points, power


def replica_vrep(corner):
    """vrep of tune_replica on an ideal 20 uA flat input at this corner."""
    lines = ["replica", f".include {corner.header}", f".include {corner.netlist}",
             f"vddhv vddhv 0 {corner.vddhv}", "irep vddhv irep 20u",
             "xreplica irep vrep vddhv 0 tune_replica", f".options {OPTIONS}", ".control",
             "set num_threads=1", "op", 'echo "vrep $&v(vrep)"', "quit", ".endc", ".end"]
    deck = corner.work / "replica.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = run_ngspice(deck, corner.work / "replica.log")
    match = re.search(r"^vrep (\S+)$", log, flags=re.M)
    if match is None:
        sys.exit("the replica operating point gave no vrep")
    return float(match.group(1))


def control_for(f0, k1, k2, target):
    """Control that gives target from the fitted quadratic, or None outside the fit range."""
    roots = np.roots([k2, k1, f0 - target]) if abs(k2) > 0 else np.array([(target - f0) / k1])
    roots = [r.real for r in np.atleast_1d(roots) if abs(r.imag) < 1e-12]
    inside = [r for r in roots if FIT_RANGE[0] - 0.1 <= r <= FIT_RANGE[1] + 0.1]
    return min(inside, key=abs) if inside else None


# CLOSED-LOOP DECK

class Schedule:
    """Bench events of one closed-loop run, in ns."""

    def __init__(self, stop, hold_off=None, force=None, pfd_on=None, ref_at=None, ramp=10.0):
        self.stop = stop
        self.hold_off = hold_off      # hold asserted until then (C1 shorted, control at zero)
        self.force = force            # (start, width, "up" or "dn") on the PFD force pins
        self.pfd_on = pfd_on          # PFD enable rises
        self.ref_at = ref_at          # first reference edge
        self.ramp = ramp              # supplies ramp from zero


def step_source(name, corner, low_until=None, high_until=None, start_high=False):
    """A logic level through 1 kohm with 50 ps edges at the given times."""
    high, low = corner.vdd, 0.0
    first = high if start_high else low
    points = [(0.0, first)]
    edge = low_until if not start_high else high_until
    if edge is not None:
        points += [(edge, first), (edge + 0.05, low if start_high else high)]
    text = " ".join(f"{t:.4f}n {v:.4g}" for t, v in points)
    return [f"v{name}src {name}src 0 pwl({text})", f"r{name} {name}src {name} 1k"]


def write_loop_deck(path, corner, args, replace, band, schedule, tmax_ps, raw, fit=None):
    lines = [f"hoatileclock closed loop, N = {args.n}"]
    instances = dict(replace)
    if fit is not None:
        instances["ring"] = "ring_phase_behav fnom={fit_fnom} f0={fit_f0} k1={fit_k1} k2={fit_k2}"
        instances["divider"] = f"divider_phase_behav n={args.n} fnom={{fit_fnom}}"
    lines += includes(corner, instances, path.stem)

    lines += ["", "* SUPPLIES, RAMPED FROM ZERO"]
    lines += [f"vdd vdd 0 pwl(0 0 {schedule.ramp}n {corner.vdd})",
              f"vddhv vddhv 0 pwl(0 0 {schedule.ramp}n {corner.vddhv})"]

    lines += ["", "* REFERENCE THROUGH ITS SOURCE IMPEDANCE"]
    period = 1e3 / args.fref_mhz
    if schedule.ref_at is None:
        lines.append("vrefsrc refsrc 0 0")
    else:
        lines.append(f"vrefsrc refsrc 0 pulse(0 {corner.vdd} {schedule.ref_at - 0.02:.6f}n 40p 40p "
                     f"{period / 2 - 0.04:.6f}n {period:.6f}n)")
    lines.append("rref refsrc ref 200")

    lines += ["", "* CONTROLS THROUGH 1 KOHM"]
    settings = control_settings(args, band)
    for name in ("hold", "frc_up", "frc_dn"):
        del settings[name]
    lines += static_sources(corner, settings)
    lines += step_source("hold", corner, high_until=schedule.hold_off, start_high=True)
    for name in ("up", "dn"):
        if schedule.force is not None and schedule.force[2] == name:
            start, width, _ = schedule.force
            lines.append(f"vfrc_{name}src frc_{name}src 0 pwl(0 0 {start:.4f}n 0 {start + 0.05:.4f}n "
                         f"{corner.vdd} {start + width:.4f}n {corner.vdd} {start + width + 0.05:.4f}n 0)")
            lines.append(f"rfrc_{name} frc_{name}src frc_{name} 1k")
        else:
            lines += static_sources(corner, {f"frc_{name}": 0})
    lines += step_source("pfd_en", corner, low_until=schedule.pfd_on)

    lines += ["", "* PLL"]
    lines.append("xpll ref en pfd_en frc_up frc_dn code0 code1 code2 code3 code4 hold "
                 "band0 band1 band2 band3 p0 p1 p2 p3 div_rst tspc_rst_n clk_en clk_out fb q qb "
                 "vdd vddhv 0 hoatileclock")
    lines.append("cload clk_out 0 150f")
    if fit is not None:
        f0, k1, k2 = fit
        fnom = args.n * args.fref_mhz * 1e6
        lines.append(f".param fit_f0={f0:.9e} fit_k1={k1:.9e} fit_k2={k2:.9e} fit_fnom={fnom:.9e}")

    lines += ["", f".options {OPTIONS}", ".control", "set num_threads=1", "set filetype=binary"]
    lines.append("save " + " ".join(f"v({n})" for n in PROBES) + " i(vdd) i(vddhv)")
    lines.append(f"tran {tmax_ps:.3f}p {schedule.stop:.3f}n 0 {tmax_ps:.3f}p uic")
    lines.append("rusage totiter traniter tranpoints trantime")
    lines += [f"write {raw}", "quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def first_edge_after(raw, vector, threshold, after_s):
    waves = rawfile.read_raw(raw)
    times = edges.crossings(waves["time"], waves[vector], threshold, "rising", 0.2 * threshold)
    later = times[times > after_s]
    if later.size == 0:
        sys.exit(f"no rising edge of {vector} after {after_s * 1e9:.3f} ns in {raw}")
    return float(later[0])


def settle_run(corner, args, band, vc, fit, replace, tmax_ps):
    """Power-up with C1 shorted, control preset by a forced pump pulse, then a
    first pass to find the feedback edge and a second with the reference placed
    step_ps ahead of it."""
    icp = 6.25e-6 * args.code
    width = abs(vc) * C1_NOMINAL / (2 * icp) * 1e9
    hold_off = args.power_up_ns
    force = (hold_off + 20.0, width, "up" if vc > 0 else "dn") if width > 0.05 else None
    pfd_window = hold_off + 20.0 + width + 60.0

    free = corner.work / "settle_free.raw"
    deck = corner.work / "settle_free.sp"
    write_loop_deck(deck, corner, args, replace, band,
                    Schedule(pfd_window + 20.0, hold_off, force), tmax_ps, free, fit)
    started = time.time()
    run_ngspice(deck, corner.work / "settle_free.log")
    t_fb = first_edge_after(free, "v(fb)", corner.vdd / 2, pfd_window * 1e-9) * 1e9

    ref_at = t_fb - args.step_ps * 1e-3
    raw = corner.work / "settle.raw"
    deck = corner.work / "settle.sp"
    write_loop_deck(deck, corner, args, replace, band,
                    Schedule(ref_at + args.run_ns, hold_off, force, t_fb - 2.0, ref_at), tmax_ps,
                    raw, fit)
    log = run_ngspice(deck, corner.work / "settle.log")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    return raw, ref_at, time.time() - started, int(points.group(1)) if points else -1


# FIGURES

def settle_figures(raw, args, corner):
    waves = rawfile.read_raw(raw)
    fref = args.fref_mhz * 1e6
    fnom = args.n * fref
    t = waves["time"]
    out = edges.phase_edges(t, waves["v(xpll.oscp)"], fnom)
    start, stop = figures.last_cycles(t, fref, args.window)
    fout = edges.average_frequency_hz(out, start, stop, "output")
    result = {"lock_ppm": abs(fout / fnom - 1) * 1e6}
    result["phase_ps"], result["phase_mean_ps"] = figures.phase_error_ps(
        t, waves["v(ref)"], waves["v(fb)"], corner.vdd, fref, args.window)
    start16, stop16 = figures.last_cycles(t, fref, args.spur_window)
    result["spur_dbc"] = figures.spur_from_edges_dbc(out, fref, start16, stop16)
    result.update(common_figures(waves, args, corner))
    return result


def common_figures(waves, args, corner):
    fref = args.fref_mhz * 1e6
    t = waves["time"]
    result = {}
    result["cm_err_mv"] = figures.cm_error_mv(t, waves["v(xpll.ctlp)"], waves["v(xpll.ctln)"],
                                              waves["v(xpll.vrep)"], fref, args.window)
    result["cmfb_closed_pct"], result["cmfb_closed_min_pct"] = figures.cmfb_closed_pct(
        t, waves["v(xpll.idle)"], waves["v(ref)"], corner.vdd, corner.vddhv, fref, args.window)
    return result


def show(name, value):
    print(figures.format_figures({name: value}), flush=True)


# FORMS

def settle_replacement():
    return {"ring": "ring_phase_behav", "divider": "divider_phase_behav",
            "clkout": "clkout_load_behav"}


def choose_band(corner, args, vrep):
    """Fit bands from the corner's preset towards the target until one holds it, then
    keep the neighbour that needs less control if it holds it too, as the search would."""
    target = args.n * args.fref_mhz * 1e6
    band = PRESET_BAND.get(corner.name, 4) if args.band is None else args.band
    found = {}
    while 0 <= band <= 15 and band not in found:
        f0, k1, k2, points, power = fit_ring(corner, args, band, vrep)
        for vc_point, freq in points:
            print(f"# band {band}, vc {vc_point:+.2f} V: {freq * 1e-9:.4f} GHz", flush=True)
        vc = control_for(f0, k1, k2, target)
        found[band] = (vc, (f0, k1, k2), power)
        # Band 0 is the fastest, so a target above the band's zero-control frequency
        # needs a lower code.
        step = -1 if target > f0 else 1
        if vc is not None and (abs(vc) < 0.2 or len(found) > 1 or args.band is not None):
            break
        band += step
    usable = {b: v for b, v in found.items() if v[0] is not None}
    if not usable:
        sys.exit(f"no band holds {target * 1e-9:.4f} GHz within the fitted control range")
    band = min(usable, key=lambda b: abs(usable[b][0]))
    vc, fit, power = usable[band]
    return band, vc, fit, power


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--n", type=int, default=31)
    parser.add_argument("--fref-mhz", type=float, default=125.0)
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--band", type=int)
    parser.add_argument("--step-ps", type=float, default=300.0)
    parser.add_argument("--run-ns", type=float, default=500.0)
    parser.add_argument("--power-up-ns", type=float, default=2500.0)
    parser.add_argument("--window", type=int, default=10)
    parser.add_argument("--spur-window", type=int, default=16)
    parser.add_argument("--behav", action="store_true",
                        help="every block as its behavioural stand-in")
    args = parser.parse_args()
    corner = Corner()
    fref = args.fref_mhz * 1e6
    fnom = args.n * fref
    wall = time.time()

    if args.behav:
        replace = stand_ins()
        raw, ref_at, seconds, points = settle_run(corner, args, args.band or 3, 0.0, None, replace,
                                                  1e12 / fnom / 50)
        show("run_s", seconds)
        for name, value in figures.measure_loop(rawfile.read_raw(raw), args.n, fref, args.window,
                                                args.spur_window, corner.vdd, corner.vddhv,
                                                NAMES).items():
            show(name, value)
        return

    # FIT OF THE TRANSISTOR RING AT THIS CORNER
    vrep = replica_vrep(corner)
    band, vc, fit, ring_power = choose_band(corner, args, vrep)
    show("band", band)
    show("preset_vc_mv", vc * 1e3)
    show("krel_per_v", (fit[1] + 2 * fit[2] * vc) / fnom)
    show("ring_divider_clkout_mw", ring_power * 1e3)

    # SETTLING RUN, PHASE-DOMAIN OSCILLATOR AND DIVIDER
    raw, ref_at, seconds, points = settle_run(corner, args, band, vc, fit, settle_replacement(), 100.0)
    show("settle_run_s", seconds)
    show("settle_timepoints", points)
    for name, value in settle_figures(raw, args, corner).items():
        show(name, value)
    waves = rawfile.read_raw(raw)
    core = figures.supply_power_mw(waves["time"], waves["i(vdd)"], waves["i(vddhv)"], corner.vdd,
                                   corner.vddhv, fref, args.window)
    show("core_mw", core)
    show("power_mw", core + ring_power * 1e3)
    show("loop_wall_s", time.time() - wall)


if __name__ == "__main__":
    main()
