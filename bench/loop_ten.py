#!/usr/bin/env python3
import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop import (OPTIONS, Corner, Schedule, choose_band, cpu_log, loop_arguments,  # noqa: E402
                  preset, replica_vrep, run_ngspice, show, show_phases, step_source,
                  write_loop_deck)
from measure import edges, loop as figures, rawfile  # noqa: E402

TSTEP_PS = 5.0
# The whole deck started from a 10 ns supply ramp stops with a NaN in a VBIC thermal node
# when the bias core turns on, with or without self-heating; a 100 ns ramp starts cleanly.
RAMP_NS = 100.0

# The bias shifter turns the ring currents on 8 to 10 ns after ring_en, and the 20 uA PTAT line
# then needs about 20 ns to charge the ring's tail bases. A kick before that decays unseen.
KICK_NS = 40.0
RELEASE_NS = 50.0             # divider out of reset once the ring swings, as the sequencer does
# At the default reltol the divider chain stopped every run with a NaN in a VBIC thermal node
# within a few ns of leaving reset, with the ring still or running, and so it did at 1e-4 with
# the default trtol. Its own bench runs at 1e-4 too.
SOLVER = "trtol=1 reltol=1e-4"
PROBE_PERIODS = 2.5           # feedback periods after release before the reference is placed
PFD_LEAD_NS = 2.0             # PFD enable ahead of the first feedback edge it sees
STEP_WINDOW_PS = (200.0, 300.0)


def swap_source(text, name, line):
    """Replace the bench source of one control pin in a written deck."""
    pattern = rf"^v{name}src .*$"
    if not re.search(pattern, text, flags=re.M):
        sys.exit(f"ten-cycle deck: no source for {name}")
    return re.sub(pattern, line, text, count=1, flags=re.M)


def placement_commands(corner, args, release, probe):
    """Control lines run at the probe mark. They time the free-running feedback from its first two
    edges after release, move the reference and the PFD enable onto the first feedback edge at
    least PFD_LEAD_NS ahead, and end the run once the counted cycles are done."""
    period = 1e3 / args.fref_mhz
    half = corner.vdd / 2
    return [
        f"meas tran fb_first when v(fb)={half:.4f} rise=1 td={release:.3f}n",
        f"meas tran fb_second when v(fb)={half:.4f} rise=2 td={release:.3f}n",
        "let fb_period = fb_second - fb_first",
        f"let fb_count = ceil(({probe + PFD_LEAD_NS + 0.5:.3f}n - fb_second) / fb_period)",
        "let fb_target = fb_second + fb_count * fb_period",
        f"let ref_start = fb_target - {args.step_ps * 1e-3 + 0.02:.4f}n",
        f"let pfd_start = fb_target - {PFD_LEAD_NS:.3f}n",
        'echo "fb_period $&fb_period"',
        'echo "ref_at $&ref_start"',
        'echo "pfd_on $&pfd_start"',
        f"alter @vrefsrc[pulse] = [ 0 {corner.vdd} $&ref_start 40p 40p "
        f"{period / 2 - 0.04:.6f}n {period:.6f}n ]",
        f"alter @vpfd_ensrc[pulse] = [ 0 {corner.vdd} $&pfd_start 50p 50p 1u 2u ]",
        f"let run_end = ref_start + {args.cycles * period + 0.5:.3f}n",
        "stop when time > $&run_end",
    ]


def logged_time(log, name):
    match = re.search(rf"^{name} (\S+)$", log, flags=re.M)
    if match is None:
        sys.exit(f"ten-cycle run: the deck did not report {name}")
    return float(match.group(1)) * 1e9


def ten_run(corner, args, band, vc):
    """The whole transistor deck from zero in one transient: ring still through the common-mode
    settle, C1 preset, ring started, divider released, then ten reference cycles with the
    reference placed step_ps ahead of a feedback edge."""
    icp = 6.25e-6 * args.code
    hold_off = args.power_up_ns
    width = preset(icp, vc)
    force = (hold_off + 20.0, width, "up" if vc > 0 else "dn") if width > 0.05 else None
    ring_on = hold_off + 20.0 + width + 30.0
    release = ring_on + RELEASE_NS
    feedback_period = 1e3 / args.fref_mhz
    probe = release + PROBE_PERIODS * feedback_period
    stop = probe + PFD_LEAD_NS + 2 * feedback_period + args.cycles * feedback_period

    # A short current pulse into one ring node stands in for the noise that starts a real
    # ring. The simulated ring is symmetric and would sit at its balance point.
    kick = [f"ikick xpll.oscp 0 pulse(0 1m {ring_on + KICK_NS:.3f}n 10p 10p 40p 1)"]
    raw = corner.work / "ten.raw"
    deck = corner.work / "ten.sp"
    placeholder = stop + 100.0
    marks = (("ring_on", ring_on), ("probe", probe))
    write_loop_deck(deck, corner, args, {}, band,
                    Schedule(stop, hold_off, force, None, placeholder, ramp=RAMP_NS,
                             ring_on=ring_on, marks=marks),
                    args.tmax_ps, raw, tstep_ps=TSTEP_PS, extra=kick,
                    options=f"{OPTIONS} {SOLVER}")

    # DIVIDER RELEASE AND MOVABLE PFD ENABLE
    text = deck.read_text()
    text = swap_source(text, "div_rst", step_source("div_rst", corner, high_until=release,
                                                    start_high=True)[0])
    text = swap_source(text, "tspc_rst_n",
                       step_source("tspc_rst_n", corner, low_until=release)[0])
    text = swap_source(text, "pfd_en", f"vpfd_ensrc pfd_ensrc 0 pulse(0 {corner.vdd} "
                                       f"{placeholder:.3f}n 50p 50p 1u 2u)")

    # REFERENCE PLACEMENT AT THE PROBE MARK
    lines = text.split("\n")
    at = lines.index("echo mark probe")
    resume = lines.index("resume", at)
    lines[resume:resume] = placement_commands(corner, args, release, probe)
    deck.write_text("\n".join(lines))

    log = run_ngspice(deck, corner.work / "ten.log")
    show_phases("ten", cpu_log(log))
    ref_at = logged_time(log, "ref_at") + 0.02
    print(f"# ring_en {ring_on:.3f} ns, divider release {release:.3f} ns, "
          f"reference from {ref_at:.3f} ns, feedback period {logged_time(log, 'fb_period'):.4f} ns",
          flush=True)
    return raw, ref_at


def ten_figures(raw, args, corner, ref_at):
    waves = rawfile.read_raw(raw)
    fref = args.fref_mhz * 1e6
    t = waves["time"]
    stop = (ref_at + args.cycles * 1e3 / args.fref_mhz) * 1e-9
    if t[-1] < stop:
        sys.exit(f"ten-cycle run: ended at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    out = figures.output_edges_s(t, waves["v(xpll.oscp)"] - waves["v(xpll.oscn)"])
    fb = edges.crossings(t, waves["v(fb)"], corner.vdd / 2, "rising", 0.1 * corner.vdd)
    fb = fb[(fb > (ref_at - 1.0) * 1e-9) & (fb < stop)]
    counts = figures.cycles_between(out, fb)
    if counts.size < args.cycles - 1:
        sys.exit(f"ten-cycle run: {counts.size} feedback periods counted, "
                 f"{args.cycles - 1} needed")
    print("# output cycles a feedback period: " + " ".join(str(c) for c in counts), flush=True)
    at, error_s = figures.phase_errors_s(t, waves["v(ref)"], waves["v(fb)"], corner.vdd, fref)
    error_s = error_s[at < stop]
    print("# phase error at each reference edge, ps: "
          + " ".join(f"{e * 1e12:.1f}" for e in error_s), flush=True)
    first = float(error_s[0] * 1e12)
    if not STEP_WINDOW_PS[0] <= abs(first) <= STEP_WINDOW_PS[1]:
        sys.exit(f"ten-cycle run: the first reference edge is {first:.1f} ps off the feedback "
                 f"edge, outside {STEP_WINDOW_PS[0]:.0f} to {STEP_WINDOW_PS[1]:.0f} ps")
    vdiff = waves["v(xpll.ctlp)"] - waves["v(xpll.ctln)"]
    before = float(np.interp((ref_at - 0.5) * 1e-9, t, vdiff))
    after = float(np.interp(stop, t, vdiff))

    # A leading reference means a late feedback edge, so the ring must speed up. The pump must
    # raise the differential control, and the phase error must shrink.
    expected = 1.0 if args.step_ps > 0 else -1.0
    result = {"count_err": int(np.max(np.abs(counts - args.n)))}
    result["control_step_mv"] = (after - before) * 1e3
    result["phase_first_ps"] = first
    result["phase_last_ps"] = float(error_s[-1] * 1e12)
    result["correction_ok"] = int((after - before) * expected > 0
                                  and abs(error_s[-1]) < abs(error_s[0]))
    return result


def main():
    parser = argparse.ArgumentParser()
    loop_arguments(parser)
    parser.add_argument("--step-ps", type=float, default=250.0,
                        help="reference ahead of the feedback edge")
    parser.add_argument("--power-up-ns", type=float, default=600.0)
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--tmax-ps", type=float, default=1000.0)
    args = parser.parse_args()
    corner = Corner()
    wall = time.time()

    # BAND FROM THE TRANSISTOR RING FIT
    vrep = replica_vrep(corner)
    band, vc, _, _ = choose_band(corner, args, vrep)
    show("band", band)
    show("preset_vc_mv", vc * 1e3)

    # WHOLE DECK ON TRANSISTORS
    raw, ref_at = ten_run(corner, args, band, vc)
    for name, value in ten_figures(raw, args, corner, ref_at).items():
        show(name, value)
    show("wall_s", time.time() - wall)


if __name__ == "__main__":
    main()
