#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop import (C1_NOMINAL, CM_FIRST_NS, CM_SPAN_NS, CM_STEP_NS, CM_TOLERANCE_MV,  # noqa: E402
                  FORCE_DELAY_NS, OPTIONS, PROBES, PULSE_MAX_NS, PULSE_PERIOD_NS, Corner,
                  Schedule, choose_band, cpu_log, loop_arguments, preset, replica_vrep, show,
                  show_phases, write_loop_deck)
from measure import edges, loop as figures, rawfile  # noqa: E402

TSTEP_PS = 5.0
# The whole deck started from a 10 ns supply ramp stops with a NaN in a VBIC thermal node
# when the bias core turns on, with or without self-heating; a 100 ns ramp starts cleanly.
RAMP_NS = 100.0

# At the default tolerances the divider chain stopped every run with a NaN in a VBIC thermal
# node within a few ns of leaving reset. A 2 ns reset edge, xmu = 0.45, gmin = 1e-12, ideal bias
# currents and self-heating off in every device did not help. Gear left reset cleanly but stopped
# the same way at a forced pump pulse, and at reltol = 1e-4 after the start kick at fast. Trap at
# reltol = 1e-4 and trtol = 1 has not stopped at any corner. KLU takes about a third less time a
# step than the default sparse solver.
SOLVER_OPTIONS = f"{OPTIONS} trtol=1 reltol=1e-4 klu"

# CM recovery after the preset train, checked while the ring is still
RECOVERY_FIRST_NS = 40.0
RECOVERY_STEP_NS = 10.0
RECOVERY_SPAN_NS = 20.0
RECOVERY_LIMIT_NS = 200.0
CM_LOST_MV = 100.0            # beyond this at ring_en the filter has left its working range

# The bias shifter turns the ring currents on 8 to 10 ns after ring_en, and the 20 uA PTAT line
# then needs about 20 ns to charge the ring's tail bases. A kick before that decays unseen.
KICK_NS = 35.0
RELEASE_NS = 40.0             # divider out of reset once the ring swings, as the sequencer does
PROBE_NS = 20.0               # release to the first look at the feedback edges

# The ring fit uses ideal bias currents and controls with the divider in reset, and the whole
# deck ran 1.4 to 1.8 % slow of it. The free-running frequency is therefore read from the first
# feedback period and trimmed with forced pump pulses before the reference is placed.
TRIM_TOLERANCE_PCT = 0.1
TRIM_PERIOD_NS = 5.0          # spacing of the trim pulses, each at most PULSE_MAX_NS
# The filter output swings by up to 0.7 V during a trim train and needs about 15 ns to settle
# on its new differential control. An edge taken 2 ns after the train placed the reference
# 460 ps off at fast.
TRIM_SETTLE_NS = 15.0
TRIM_LIMIT_V = 0.2
TRIM_SHORTEST_NS = 0.15

PFD_LEAD_NS = 2.0             # PFD enable ahead of the first feedback edge it sees
STEP_WINDOW_PS = (200.0, 300.0)
PARK_S = 1.0                  # parked sources wait a second, until the control script moves them


def swap_source(text, name, line):
    """Replace the bench source of one control pin in a written deck."""
    pattern = rf"^v{name}src .*$"
    if not re.search(pattern, text, flags=re.M):
        sys.exit(f"ten-cycle deck: no source for {name}")
    return re.sub(pattern, line, text, count=1, flags=re.M)


def parked(name, low, high):
    return f"v{name}src {name}src 0 pulse({low} {high} {PARK_S} 50p 50p 1 2)"


def cm_check(step, span, limit, flag):
    """Control lines that run on from a stop at check until the filter output common mode has
    stayed within CM_TOLERANCE_MV of vrep for span, looking every step up to limit (a control
    expression). All times in s."""
    tolerance = CM_TOLERANCE_MV * 1e-3
    return [f"let {flag} = 0",
            f"while check < {limit}",
            "  let deviation = (v(xpll.ctlp) + v(xpll.ctln)) / 2 - v(xpll.vrep)",
            f"  let since = check - {span:.6e}",
            "  meas tran deviation_top max deviation from=$&since to=$&check",
            "  meas tran deviation_bottom min deviation from=$&since to=$&check",
            f"  if abs(deviation_top) < {tolerance} & abs(deviation_bottom) < {tolerance}",
            f"    let {flag} = 1",
            "    break",
            "  end",
            f"  let check = check + {step:.6e}",
            "  delete all",
            "  stop when time > $&check",
            "  resume",
            "end"]


def feedback_period(after, vdd):
    """Control lines that time two feedback edges after the given moment. A failed meas
    keeps its old value, so both are cleared first, and the run ends without them."""
    half = vdd / 2
    return ["let fb_first = 0",
            "let fb_second = 0",
            f"meas tran fb_first when v(fb)={half:.4f} rise=1 td=$&{after}",
            f"meas tran fb_second when v(fb)={half:.4f} rise=2 td=$&{after}",
            "let fb_period = fb_second - fb_first",
            f"if fb_first <= {after} | fb_period <= 0",
            '  echo "no feedback edges"',
            "  quit",
            "end"]


def mark(name):
    return [f"echo mark {name}", "rusage trantime tranpoints"]


def control_script(corner, args, preset_ns, krel_v, raw, stop_ns, tmax_ps):
    vdd = corner.vdd
    period = 1e3 / args.fref_mhz
    icp = 6.25e-6 * args.code
    lines = ["set num_threads=1", "set filetype=binary",
             "save " + " ".join(f"v({n})" for n in PROBES) + " i(vdd) i(vddhv)",
             f"let check = {CM_FIRST_NS * 1e-9:.6e}",
             "stop when time > $&check",
             f"tran {TSTEP_PS:.3f}p {stop_ns:.3f}n 0 {tmax_ps:.3f}p uic"]

    # COMMON-MODE SETTLE, RING STILL
    lines += cm_check(CM_STEP_NS * 1e-9, CM_SPAN_NS * 1e-9,
                      f"{(args.power_up_ns - 1.0) * 1e-9:.6e}", "settled")

    # HOLD RELEASE AND PRESET TRAIN
    count = math.ceil(abs(preset_ns) / PULSE_MAX_NS) if abs(preset_ns) > 0.05 else 0
    width = abs(preset_ns) / count if count else 0.0
    span = (count - 1) * PULSE_PERIOD_NS + width if count else 0.0
    lines += ["let hold_at = time[length(time) - 1] + 1n",
              f"let force_at = hold_at + {FORCE_DELAY_NS * 1e-9:.6e}",
              f"let force_end = force_at + {span * 1e-9:.6e}",
              'echo "hold_off $&hold_at"', 'echo "cm_settled $&settled"',
              f"alter @vholdsrc[pulse] = [ {vdd} 0 $&hold_at 50p 50p 1 2 ]"]
    if count:
        pin = "up" if preset_ns > 0 else "dn"
        lines.append(f"alter @vfrc_{pin}src[pulse] = [ 0 {vdd} $&force_at 50p 50p "
                     f"{(width - 0.05) * 1e-9:.6e} {PULSE_PERIOD_NS * 1e-9:.6e} {count} ]")
    lines += mark("settle")

    # COMMON-MODE RECOVERY, THEN RING START AND DIVIDER RELEASE
    lines += [f"let check = force_end + {RECOVERY_FIRST_NS * 1e-9:.6e}", "delete all",
              "stop when time > $&check", "resume"]
    lines += cm_check(RECOVERY_STEP_NS * 1e-9, RECOVERY_SPAN_NS * 1e-9,
                      f"force_end + {RECOVERY_LIMIT_NS * 1e-9:.6e}", "recovered")
    lines += ["let deviation = (v(xpll.ctlp) + v(xpll.ctln)) / 2 - v(xpll.vrep)",
              "let deviation_now = deviation[length(deviation) - 1]",
              f"if abs(deviation_now) > {CM_LOST_MV * 1e-3}",
              '  echo "cm_lost $&deviation_now"',
              f"  write {raw}",
              "  quit",
              "end",
              "let ring_at = time[length(time) - 1] + 1n",
              f"let kick_at = ring_at + {KICK_NS * 1e-9:.6e}",
              f"let release = ring_at + {RELEASE_NS * 1e-9:.6e}",
              f"let probe = release + {PROBE_NS * 1e-9:.6e}",
              'echo "ring_on $&ring_at"', 'echo "cm_recovered $&recovered"',
              f"alter @vring_ensrc[pulse] = [ 0 {vdd} $&ring_at 50p 50p 1 2 ]",
              "alter @ikick[pulse] = [ 0 1m $&kick_at 10p 10p 40p 1 ]",
              f"alter @vdiv_rstsrc[pulse] = [ {vdd} 0 $&release 50p 50p 1 2 ]",
              f"alter @vtspc_rst_nsrc[pulse] = [ 0 {vdd} $&release 50p 50p 1 2 ]"]
    lines += mark("ring_on")
    lines += ["delete all", "stop when time > $&probe", "resume"]

    # FREE-RUNNING FREQUENCY FROM THE FEEDBACK PERIOD, ONE TRIM
    lines += feedback_period("release", vdd)
    lines += [f"let error = ({period * 1e-9:.6e} / fb_period - 1) * 100",
              "let settled_at = fb_first",
              'echo "free_check $&fb_first $&fb_second $&error"']
    lines += mark("probe")
    trim = PULSE_MAX_NS * 1e-9
    lines += [f"if abs(error) > {TRIM_TOLERANCE_PCT}",
              f"  let delta = -error / 100 / {krel_v:.6e}",
              f"  if abs(delta) > {TRIM_LIMIT_V}",
              f"    let delta = {TRIM_LIMIT_V} * delta / abs(delta)",
              "  end",
              f"  let width = abs(delta) * {C1_NOMINAL:.6e} / {2 * icp:.6e}",
              f"  if width < {TRIM_SHORTEST_NS * 1e-9:.6e}",
              f"    let width = {TRIM_SHORTEST_NS * 1e-9:.6e}",
              "  end",
              f"  let count = ceil(width / {trim:.6e})",
              "  let plateau = width / count - 50p",
              "  let trim_at = time[length(time) - 1] + 0.5n",
              f"  let trim_end = trim_at + (count - 1) * {TRIM_PERIOD_NS * 1e-9:.6e}"
              " + width / count",
              "  if delta > 0",
              f"    alter @vfrc_upsrc[pulse] = [ 0 {vdd} $&trim_at 50p 50p $&plateau "
              f"{TRIM_PERIOD_NS * 1e-9:.6e} $&count ]",
              "  else",
              f"    alter @vfrc_dnsrc[pulse] = [ 0 {vdd} $&trim_at 50p 50p $&plateau "
              f"{TRIM_PERIOD_NS * 1e-9:.6e} $&count ]",
              "  end",
              f"  let settled_at = trim_end + {TRIM_SETTLE_NS * 1e-9:.6e}",
              "  let look = settled_at + fb_period + 0.5n",
              "  delete all",
              "  stop when time > $&look",
              "  resume",
              "  let fb_after = 0",
              f"  meas tran fb_after when v(fb)={vdd / 2:.4f} rise=1 td=$&settled_at",
              "  if fb_after <= settled_at",
              '    echo "no feedback edges"',
              "    quit",
              "  end",
              '  echo "trim_check $&delta $&width $&settled_at"',
              "  let fb_second = fb_after",
              f"  let fb_period = {period * 1e-9:.6e}",
              "end"]

    # REFERENCE AND PFD ENABLE ONTO A FEEDBACK EDGE
    lines += ["let now = time[length(time) - 1]",
              "let fb_target = fb_second + fb_period",
              f"while fb_target < now + {(PFD_LEAD_NS + 0.5) * 1e-9:.6e}",
              "  let fb_target = fb_target + fb_period",
              "end",
              f"let ref_start = fb_target - {(args.step_ps + 20.0) * 1e-12:.6e}",
              f"let pfd_start = fb_target - {PFD_LEAD_NS * 1e-9:.6e}",
              'echo "fb_period $&fb_period"',
              'echo "ref_at $&ref_start"',
              'echo "settled_at $&settled_at"',
              f"alter @vrefsrc[pulse] = [ 0 {vdd} $&ref_start 40p 40p "
              f"{(period / 2 - 0.04) * 1e-9:.6e} {period * 1e-9:.6e} ]",
              f"alter @vpfd_ensrc[pulse] = [ 0 {vdd} $&pfd_start 50p 50p 1 2 ]",
              f"let run_end = ref_start + {(args.cycles * period + 0.5) * 1e-9:.6e}"]
    lines += mark("place")
    lines += ["delete all", "stop when time > $&run_end", "resume"]
    lines += mark("end")
    lines += [f"write {raw}", "quit"]
    return lines


def run_deck(deck):
    """ngspice with its error stream in a file of its own. Stop messages on the error stream
    otherwise split the rusage lines of the log, and the CPU record could not be read."""
    log, errors = deck.with_suffix(".log"), deck.with_suffix(".err")
    with open(log, "w") as out, open(errors, "w") as err:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=err,
                                cwd=deck.parent)
    text = log.read_text(errors="replace")
    both = text + errors.read_text(errors="replace")
    if re.search(r"^no feedback edges$", text, flags=re.M):
        sys.exit("ten-cycle run: the divider gave no two feedback edges after its release")
    if status.returncode != 0 or re.search(r"^\s*error\b|simulation\(s\) aborted|simulation "
                                           r"aborted|timestep too small", both, flags=re.M | re.I):
        sys.exit(f"ngspice failed on {deck}; see {log} and {errors}")
    return text


def logged(log, name, count=1):
    rows = re.findall(rf"^{name} (\S+(?: \S+)*)$", log, flags=re.M)
    if not rows:
        sys.exit(f"ten-cycle run: the deck did not report {name}")
    return [[float(x) for x in row.split()][:count] for row in rows]


def ten_run(corner, args, band, vc, fit):
    """The whole transistor deck from zero in one transient: ring still through the common-mode
    settle and the C1 preset, ring started, divider released, frequency trimmed, then ten
    reference cycles with the reference placed step_ps ahead of a feedback edge."""
    icp = 6.25e-6 * args.code
    fnom = args.n * args.fref_mhz * 1e6
    krel = (fit[1] + 2 * fit[2] * vc) / fnom
    preset_ns = math.copysign(preset(icp, vc), vc)
    period = 1e3 / args.fref_mhz
    train = math.ceil(abs(preset_ns) / PULSE_MAX_NS) * PULSE_PERIOD_NS
    stop = (args.power_up_ns + FORCE_DELAY_NS + train + RECOVERY_LIMIT_NS + RELEASE_NS
            + PROBE_NS + 2 * period + 20.0 + (args.cycles + 3) * period + 50.0)

    # A short current pulse into one ring node stands in for the noise that starts a real
    # ring. The simulated ring is symmetric and would sit at its balance point.
    kick = [f"ikick xpll.oscp 0 pulse(0 1m {PARK_S} 10p 10p 40p 1)"]
    raw = corner.work / "ten.raw"
    deck = corner.work / "ten.sp"
    placeholder = PARK_S * 1e9
    write_loop_deck(deck, corner, args, {}, band,
                    Schedule(stop, placeholder, None, placeholder, placeholder, ramp=RAMP_NS,
                             ring_on=placeholder),
                    args.tmax_ps, raw, tstep_ps=TSTEP_PS, extra=kick,
                    options=SOLVER_OPTIONS)

    # EVERY EVENT PARKED FOR THE CONTROL SCRIPT
    text = deck.read_text()
    vdd = corner.vdd
    for name, low, high in (("hold", vdd, 0), ("ring_en", 0, vdd), ("div_rst", vdd, 0),
                            ("tspc_rst_n", 0, vdd), ("pfd_en", 0, vdd)):
        text = swap_source(text, name, parked(name, low, high))
    for name in ("frc_up", "frc_dn"):
        text = swap_source(text, name, f"v{name}src {name}src 0 pulse(0 {vdd} {PARK_S} 50p 50p "
                                       f"1n {PULSE_PERIOD_NS}n 1)")
    text = swap_source(text, "ref", f"vrefsrc refsrc 0 pulse(0 {vdd} {PARK_S} 40p 40p "
                                    f"{period / 2 - 0.04:.6f}n {period:.6f}n)")
    head = text[:text.index(".control\n")]
    script = control_script(corner, args, preset_ns, krel, raw, stop, args.tmax_ps)
    deck.write_text(head + "\n".join([".control"] + script + [".endc", ".end"]) + "\n")

    log = run_deck(deck)
    lost = re.search(r"^cm_lost (\S+)$", log, flags=re.M)
    if lost:
        offset = float(lost.group(1)) * 1e3
        sys.exit(f"ten-cycle run: the filter output common mode was {offset:+.0f} mV "
                 f"off vrep when the ring was to start, after the C1 preset with hold open and the "
                 f"PFD disabled, so the run stopped there")
    show_phases("ten", cpu_log(log))
    hold_off = logged(log, "hold_off")[0][0] * 1e9
    ring_on = logged(log, "ring_on")[0][0] * 1e9
    settled = logged(log, "cm_settled")[0][0]
    recovered = logged(log, "cm_recovered")[0][0]
    free_first, free_second, free = logged(log, "free_check", 3)[0]
    trim = re.search(r"^trim_check (\S+) (\S+) \S+$", log, flags=re.M)
    ref_at = logged(log, "ref_at")[0][0] * 1e9 + 0.02
    settled_at = logged(log, "settled_at")[0][0] * 1e9
    print(f"# hold off {hold_off:.1f} ns (common mode settled: {int(settled)}), ring_en "
          f"{ring_on:.1f} ns (recovered after the preset: {int(recovered)}), reference from "
          f"{ref_at:.3f} ns, feedback period {logged(log, 'fb_period')[0][0] * 1e9:.4f} ns",
          flush=True)
    print(f"# free-running error {free:+.4f} %, "
          + (f"trimmed by {float(trim.group(1)) * 1e3:+.1f} mV in "
             f"{float(trim.group(2)) * 1e9:.3f} ns" if trim else "no trim"), flush=True)
    marks = {"ring_on": ring_on, "ref_at": ref_at, "settled_at": settled_at,
             "free_window": (free_first * 1e9, free_second * 1e9)}
    return raw, marks, free, trim is not None


def ten_figures(raw, args, corner, marks, fit, free):
    waves = rawfile.read_raw(raw)
    ref_at = marks["ref_at"]
    fref = args.fref_mhz * 1e6
    t = waves["time"]
    stop = (ref_at + args.cycles * 1e3 / args.fref_mhz) * 1e-9
    if t[-1] < stop:
        sys.exit(f"ten-cycle run: ended at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    result = {}
    vdiff = waves["v(xpll.ctlp)"] - waves["v(xpll.ctln)"]
    common = 0.5 * (waves["v(xpll.ctlp)"] + waves["v(xpll.ctln)"]) - waves["v(xpll.vrep)"]
    result["cm_at_ring_on_mv"] = float(np.interp((marks["ring_on"] - 1.0) * 1e-9, t, common)) * 1e3

    # FIT AGAINST THE FREE-RUNNING RING
    fnom = args.n * fref
    start, end = marks["free_window"]
    control = edges.window_mean(t, vdiff, start * 1e-9, end * 1e-9)
    f0, k1, k2 = fit
    result["free_control_mv"] = control * 1e3
    result["fit_err_pct"] = ((f0 + k1 * control + k2 * control ** 2)
                             / (fnom * (1 + free / 100)) - 1) * 100

    # FREQUENCY AFTER THE TRIM, BEFORE THE FIRST REFERENCE EDGE
    out = figures.output_edges_s(t, waves["v(xpll.oscp)"] - waves["v(xpll.oscn)"])
    after_trim = edges.average_frequency_hz(out, marks["settled_at"] * 1e-9, ref_at * 1e-9,
                                            "output")
    result["preset_err_pct"] = (after_trim / fnom - 1) * 100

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
    before = float(np.interp((ref_at - 0.5) * 1e-9, t, vdiff))
    after = float(np.interp(stop, t, vdiff))

    # A late feedback edge (positive error) needs a faster ring, so the pump must raise the
    # differential control, and an early one must lower it. The phase error must shrink.
    expected = 1.0 if first > 0 else -1.0
    result["count_err"] = int(np.max(np.abs(counts - args.n)))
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
    parser.add_argument("--power-up-ns", type=float, default=1000.0,
                        help="longest hold at power-up, as in the sequencer's common-mode settle")
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--tmax-ps", type=float, default=1000.0)
    args = parser.parse_args()
    corner = Corner()
    wall = time.time()

    # BAND FROM THE TRANSISTOR RING FIT
    vrep = replica_vrep(corner)
    band, vc, fit, _ = choose_band(corner, args, vrep)
    show("band", band)
    show("preset_vc_mv", vc * 1e3)

    # WHOLE DECK ON TRANSISTORS
    raw, marks, free, trimmed = ten_run(corner, args, band, vc, fit)
    show("free_err_pct", free)
    show("trimmed", int(trimmed))
    for name, value in ten_figures(raw, args, corner, marks, fit, free).items():
        show(name, value)
    show("wall_s", time.time() - wall)


if __name__ == "__main__":
    main()
