import argparse
import math
import sys

import numpy as np

from measure.edges import (MeasureError, average_frequency_hz, clip, crossings, edges_in_window,
                           high_intervals, high_time_s, overlap, window_mean)
from measure.rawfile import RawFileError, read_raw

SPUR_FLOOR_DBC = -200.0
REF_TOLERANCE = 0.01            # measured reference period against 1/fref
LOGIC_HYSTERESIS = 0.1          # share of the logic supply


def last_cycles(time_s, fref_hz, cycles):
    """(start, stop) of the last cycles reference periods of the run, in seconds."""
    time_s = np.asarray(time_s, dtype=float)
    if cycles < 1 or fref_hz <= 0:
        raise MeasureError(f"window of {cycles} cycles at {fref_hz} Hz makes no sense")
    stop_s = float(time_s[-1])
    start_s = stop_s - cycles / fref_hz
    if start_s < time_s[0]:
        raise MeasureError(f"window of {cycles} reference cycles ({cycles / fref_hz:.6g} s) "
                           f"is longer than the run ({stop_s - time_s[0]:.6g} s)")
    return start_s, stop_s


def output_edges_s(time_s, vdiff_v, hysteresis_v=0.02):
    """Rising zero crossings of the differential output."""
    return crossings(time_s, vdiff_v, 0.0, "rising", hysteresis_v)


# FREQUENCY

def lock_error_ppm(time_s, vdiff_v, n, fref_hz, cycles=10, hysteresis_v=0.02):
    start_s, stop_s = last_cycles(time_s, fref_hz, cycles)
    edges = output_edges_s(time_s, vdiff_v, hysteresis_v)
    fout_hz = average_frequency_hz(edges, start_s, stop_s, "output")
    return abs(fout_hz / (n * fref_hz) - 1.0) * 1e6


# PHASE AT THE DETECTOR

def reference_edges_s(time_s, ref_v, vdd_v, fref_hz):
    edges = crossings(time_s, ref_v, 0.5 * vdd_v, "rising", LOGIC_HYSTERESIS * vdd_v)
    if edges.size >= 2:
        period_s = np.median(np.diff(edges))
        if abs(period_s * fref_hz - 1.0) > REF_TOLERANCE:
            raise MeasureError(f"reference runs at {1.0 / period_s:.6g} Hz, "
                               f"not at the given {fref_hz:.6g} Hz")
    return edges


def phase_errors_s(time_s, ref_v, fb_v, vdd_v, fref_hz):
    """(reference edge times, t_fb - t_ref at each) with the nearer feedback edge; positive when
    fb lags. Reference edges with no feedback edge on both sides are left out."""
    ref = reference_edges_s(time_s, ref_v, vdd_v, fref_hz)
    fb = crossings(time_s, fb_v, 0.5 * vdd_v, "rising", LOGIC_HYSTERESIS * vdd_v)
    if fb.size < 2 or ref.size < 1:
        raise MeasureError(f"{ref.size} reference and {fb.size} feedback edges in the run")
    ref = ref[(ref > fb[0] - 0.5 / fref_hz) & (ref < fb[-1] + 0.5 / fref_hz)]
    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    late = fb[after] - ref
    early = fb[after - 1] - ref
    return ref, np.where(np.abs(late) < np.abs(early), late, early)


def phase_error_ps(time_s, ref_v, fb_v, vdd_v, fref_hz, cycles=10):
    """(largest |t_fb - t_ref|, mean of t_fb - t_ref) in ps; positive when fb lags."""
    error_s = window_phase_errors_s(time_s, ref_v, fb_v, vdd_v, fref_hz, cycles)
    return float(np.max(np.abs(error_s)) * 1e12), float(np.mean(error_s) * 1e12)


def window_phase_errors_s(time_s, ref_v, fb_v, vdd_v, fref_hz, cycles=10):
    """Phase error at each reference edge of the last cycles periods."""
    start_s, stop_s = last_cycles(time_s, fref_hz, cycles)
    ref = edges_in_window(reference_edges_s(time_s, ref_v, vdd_v, fref_hz),
                          start_s, stop_s, "reference", minimum=cycles)
    fb_all = crossings(time_s, fb_v, 0.5 * vdd_v, "rising", LOGIC_HYSTERESIS * vdd_v)
    edges_in_window(fb_all, start_s, stop_s, "feedback", minimum=max(cycles - 1, 2))
    at, error_s = phase_errors_s(time_s, ref_v, fb_v, vdd_v, fref_hz)
    return error_s[np.isin(at, ref)]


def largest_phase_step_ps(error_s):
    """Largest change of the phase error between consecutive reference edges, in ps."""
    error_s = np.asarray(error_s, dtype=float)
    if error_s.size < 2:
        raise MeasureError(f"{error_s.size} phase errors, two or more needed")
    return float(np.max(np.abs(np.diff(error_s))) * 1e12)


def settle_time_s(times_s, values, limit, start_s):
    """Time from start_s until |values| stays within limit to the end of the record.
    Raises MeasureError if the last value is still outside."""
    times_s = np.asarray(times_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if times_s.size == 0 or times_s.size != values.size:
        raise MeasureError("settling: no samples, or times and values of unequal length")
    outside = np.flatnonzero(np.abs(values) > limit)
    if outside.size and outside[-1] == values.size - 1:
        raise MeasureError(f"settling: still outside {limit:g} at the end of the record")
    if outside.size == 0:
        return max(float(times_s[0]) - start_s, 0.0)
    return float(times_s[outside[-1] + 1]) - start_s


# FREQUENCY A REFERENCE PERIOD

def cycle_frequency_ppm(out_edges_s, ref_edges_s, n, fref_hz):
    """(end of each reference period, output frequency error over it in ppm of n*fref).
    Output cycles are counted with the fraction interpolated between output edges."""
    out = np.asarray(out_edges_s, dtype=float)
    ref = np.asarray(ref_edges_s, dtype=float)
    ref = ref[(ref >= out[0]) & (ref <= out[-1])] if out.size else ref
    if out.size < 2 or ref.size < 2:
        raise MeasureError(f"{out.size} output and {ref.size} reference edges, too few to count")
    phase = np.interp(ref, out, np.arange(out.size, dtype=float))
    cycles = np.diff(phase)
    return ref[1:], (cycles / np.diff(ref) / (n * fref_hz) - 1.0) * 1e6


def cycles_between(out_edges_s, fb_edges_s):
    """Whole output rising edges counted in each interval between feedback edges."""
    out = np.asarray(out_edges_s, dtype=float)
    fb = np.asarray(fb_edges_s, dtype=float)
    if fb.size < 2:
        raise MeasureError(f"{fb.size} feedback edges, two or more needed to count")
    if out.size == 0 or out[0] > fb[0] or out[-1] < fb[-1]:
        raise MeasureError("output edges do not span the feedback edges")
    return np.diff(np.searchsorted(out, fb))


# CONTROL RIPPLE

def ripple_mv(time_s, ctlp_v, ctln_v, fref_hz, cycles=10):
    """Peak-to-peak differential control over the last cycles periods, in mV."""
    start_s, stop_s = last_cycles(time_s, fref_hz, cycles)
    diff = np.asarray(ctlp_v, dtype=float) - np.asarray(ctln_v, dtype=float)
    _, inside = clip(time_s, diff, start_s, stop_s)
    return float((np.max(inside) - np.min(inside)) * 1e3)


# REFERENCE SPUR

def spur_from_edges_dbc(edges_s, fref_hz, start_s, stop_s):
    """Reference spur of an edge train, narrowband PM, clamped at SPUR_FLOOR_DBC."""
    inside = edges_in_window(edges_s, start_s, stop_s, "output", minimum=8)
    count = inside.size
    index = np.arange(count, dtype=float)
    period_s = (inside[-1] - inside[0]) / (count - 1)

    # Fit the edge grid and the fref tone together. A line fitted alone over whole
    # reference periods still takes up part of a sine tone, about 0.6/M^2 of it.
    grid = (inside - inside[0]) / period_s
    angle = 2.0 * np.pi * fref_hz * (inside - inside[0])
    columns = np.column_stack((np.ones(count), index - index.mean(), np.cos(angle), np.sin(angle)))
    solution = np.linalg.lstsq(columns, grid - index, rcond=None)[0]
    slope = 1.0 + solution[1]
    beta = 2.0 * np.pi * math.hypot(solution[2], solution[3]) / slope

    # A clean run leaves beta at rounding level. The figure is clamped at SPUR_FLOOR_DBC
    # (-200 dBc) to avoid printing -inf.
    return max(20.0 * math.log10(max(beta / 2.0, 1e-300)), SPUR_FLOOR_DBC)


def ref_spur_dbc(time_s, vdiff_v, fref_hz, cycles=16, hysteresis_v=0.02):
    if int(cycles) != cycles:
        raise MeasureError("the spur window must be a whole number of reference periods")
    start_s, stop_s = last_cycles(time_s, fref_hz, int(cycles))
    edges = output_edges_s(time_s, vdiff_v, hysteresis_v)
    return spur_from_edges_dbc(edges, fref_hz, start_s, stop_s)


# SUPPLY AND COMMON MODE

def supply_power_mw(time_s, ilv_a, ihv_a, vdd_v, vddhv_v, fref_hz, cycles=10):
    """Mean power drawn from both supplies; a supplying source shows negative current."""
    start_s, stop_s = last_cycles(time_s, fref_hz, cycles)
    power_w = -(np.asarray(ilv_a, dtype=float) * vdd_v + np.asarray(ihv_a, dtype=float) * vddhv_v)
    return window_mean(time_s, power_w, start_s, stop_s) * 1e3


def cm_error_mv(time_s, ctlp_v, ctln_v, vrep_v, fref_hz, cycles=10):
    start_s, stop_s = last_cycles(time_s, fref_hz, cycles)
    error_v = 0.5 * (np.asarray(ctlp_v, dtype=float) + np.asarray(ctln_v, dtype=float)) \
        - np.asarray(vrep_v, dtype=float)
    return window_mean(time_s, error_v, start_s, stop_s) * 1e3


# CMFB SWITCH

def cmfb_closed_pct(time_s, idle_v, ref_v, vdd_v, vddhv_v, fref_hz, cycles=10):
    """(mean, smallest) share of a reference period with idle high, in percent."""
    time_s = np.asarray(time_s, dtype=float)
    last_cycles(time_s, fref_hz, cycles)
    ref = reference_edges_s(time_s, ref_v, vdd_v, fref_hz)

    # Cut periods half-way between reference edges, so that the pump pulse near an
    # edge (fb may lead ref) never straddles two periods.
    if ref.size < 2:
        raise MeasureError(f"reference: {ref.size} edges in the run")
    half_s = 0.5 * np.median(np.diff(ref))
    cuts = np.append(0.5 * (ref[1:] + ref[:-1]), ref[-1] + half_s)
    cuts = cuts[cuts <= time_s[-1]]
    if cuts.size < cycles + 1:
        raise MeasureError(f"reference: {cuts.size + 1} edges, {cycles + 2} needed "
                           f"for {cycles} whole periods")
    cuts = cuts[-(cycles + 1):]

    intervals = high_intervals(time_s, idle_v, 0.5 * vddhv_v, cuts[0], cuts[-1])
    shares = np.array([high_time_s(intervals, begin, end) / (end - begin)
                       for begin, end in zip(cuts[:-1], cuts[1:])])
    return float(np.mean(shares) * 100.0), float(np.min(shares) * 100.0)


def idle_overlap(time_s, idle_v, up_v, dn_v, vdd_v, vddhv_v, fref_hz, cycles=10):
    """1 if idle was high at any moment while up or dn was high in the window, else 0."""
    start_s, stop_s = last_cycles(time_s, fref_hz, cycles)
    idle = high_intervals(time_s, idle_v, 0.5 * vddhv_v, start_s, stop_s)
    up = high_intervals(time_s, up_v, 0.5 * vdd_v, start_s, stop_s)
    dn = high_intervals(time_s, dn_v, 0.5 * vdd_v, start_s, stop_s)
    return int(overlap(idle, up) or overlap(idle, dn))


# WHOLE LOOP

DEFAULT_NAMES = {
    "oscp": "v(oscp)", "oscn": "v(oscn)", "ref": "v(ref)", "fb": "v(fb)",
    "ctlp": "v(ctlp)", "ctln": "v(ctln)", "vrep": "v(vrep)", "idle": "v(idle)",
    "up": "v(up)", "dn": "v(dn)", "isupply_lv": "i(vdd)", "isupply_hv": "i(vddhv)",
}


def _vector(waves, name):
    try:
        vector = np.asarray(waves[name.lower()])
    except KeyError as error:
        raise MeasureError(str(error) if isinstance(error, RawFileError)
                           else f"no vector {name!r} in the waveforms") from None
    if np.iscomplexobj(vector):
        raise MeasureError(f"vector {name!r} is complex, a transient plot is needed")
    if not np.all(np.isfinite(vector)):
        raise MeasureError(f"vector {name!r} holds NaN or infinite samples")
    return vector.astype(float)


def measure_loop(waves, n, fref_hz, window_cycles=10, spur_cycles=16, vdd_v=1.2,
                 vddhv_v=2.5, names=None, osc_hysteresis_v=0.02):
    """Every loop figure, in print order; raises MeasureError if any cannot be made."""
    names = dict(DEFAULT_NAMES, **(names or {}))
    time_s = _vector(waves, "time")
    vector = {key: _vector(waves, name) for key, name in names.items()}
    vdiff_v = vector["oscp"] - vector["oscn"]
    cycles = window_cycles

    figures = {}
    figures["lock_ppm"] = lock_error_ppm(time_s, vdiff_v, n, fref_hz, cycles, osc_hysteresis_v)
    figures["phase_ps"], figures["phase_mean_ps"] = phase_error_ps(
        time_s, vector["ref"], vector["fb"], vdd_v, fref_hz, cycles)
    figures["spur_dbc"] = ref_spur_dbc(time_s, vdiff_v, fref_hz, spur_cycles, osc_hysteresis_v)
    figures["power_mw"] = supply_power_mw(time_s, vector["isupply_lv"], vector["isupply_hv"],
                                          vdd_v, vddhv_v, fref_hz, cycles)
    figures["cm_err_mv"] = cm_error_mv(time_s, vector["ctlp"], vector["ctln"], vector["vrep"],
                                       fref_hz, cycles)
    figures["cmfb_closed_pct"], figures["cmfb_closed_min_pct"] = cmfb_closed_pct(
        time_s, vector["idle"], vector["ref"], vdd_v, vddhv_v, fref_hz, cycles)
    figures["idle_overlap"] = idle_overlap(time_s, vector["idle"], vector["up"], vector["dn"],
                                           vdd_v, vddhv_v, fref_hz, cycles)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return figures


def next_preset_width(trials, slope, limit, largest_step):
    """Signed force width for the next preset pass from the (width, error) pairs of the
    passes so far. The step follows the secant through the last two passes, or the
    nominal slope after a single pass or when the secant is off the nominal slope by more
    than a factor of two. The step is clamped to largest_step and the width to +-limit."""
    if not trials:
        raise MeasureError("the preset needs at least one pass")
    if not (slope > 0 and limit > 0 and largest_step > 0):
        raise MeasureError("the preset slope, width limit and step limit must be positive")
    width, error = trials[-1]
    if not (math.isfinite(width) and math.isfinite(error)):
        raise MeasureError(f"preset pass gave width {width} and error {error}")
    used = slope
    if len(trials) > 1:
        before, error_before = trials[-2]
        if width != before:
            secant = (error - error_before) / (width - before)
            if 0.5 * slope <= secant <= 2.0 * slope:
                used = secant
    move = min(max(-error / used, -largest_step), largest_step)
    return min(max(width + move, -limit), limit)


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop",
                                     description="Loop figures from an ngspice transient raw file.")
    parser.add_argument("rawfile")
    parser.add_argument("--n", type=int, required=True, help="division ratio")
    parser.add_argument("--fref", type=float, default=125e6, help="reference frequency (Hz)")
    parser.add_argument("--window-cycles", type=int, default=10,
                        help="reference cycles at the end of the run for lock, phase, power")
    parser.add_argument("--spur-cycles", type=int, default=16,
                        help="reference cycles at the end of the run for the spur")
    parser.add_argument("--vdd", type=float, default=1.2, help="logic supply (V)")
    parser.add_argument("--vddhv", type=float, default=2.5, help="high-voltage supply (V)")
    parser.add_argument("--osc-hysteresis", type=float, default=0.02,
                        help="hysteresis of the output zero crossing (V differential)")
    parser.add_argument("--plot", default=None, help="plot name in the raw file (default: transient)")
    for key, name in DEFAULT_NAMES.items():
        parser.add_argument("--" + key.replace("_", "-"), dest=key, default=name,
                            help=f"vector name (default {name})")
    options = parser.parse_args(argv)

    names = {key: getattr(options, key) for key in DEFAULT_NAMES}
    try:
        if options.n < 1:
            raise MeasureError(f"--n must be positive, not {options.n}")
        waves = read_raw(options.rawfile, options.plot)
        figures = measure_loop(waves, options.n, options.fref, options.window_cycles,
                               options.spur_cycles, options.vdd, options.vddhv, names,
                               options.osc_hysteresis)
    except (MeasureError, RawFileError) as error:
        print(f"measure.loop: error: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
