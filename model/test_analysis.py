import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import analysis, run  # noqa: E402
from model.analysis import AnalysisError  # noqa: E402

FREF = 125e6


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# CLOSED-LOOP RESPONSE

def second_order(zeta, fn, cycles=3000):
    """Sampled step response of a second-order low-pass and its exact |H| on a grid."""
    wn = 2 * math.pi * fn
    t = np.arange(cycles) / FREF
    wd = wn * math.sqrt(1 - zeta ** 2)
    step = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta * wn / wd * np.sin(wd * t))
    return step


def exact(zeta, fn, freq):
    s = 2j * math.pi * freq
    wn = 2 * math.pi * fn
    return np.abs(wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2))


def test_bandwidth_and_peaking_of_a_known_response():
    zeta, fn = 0.5, 4e6
    freq, magnitude = analysis.closed_loop(second_order(zeta, fn))
    bandwidth, peaking = analysis.bandwidth_and_peaking(freq, magnitude)

    # Against the continuous response, which the 125 MHz sampling barely moves at 6 MHz
    grid = np.logspace(4, 7.5, 20000)
    level = exact(zeta, fn, grid)
    expected_bw = grid[np.flatnonzero(level < 1 / math.sqrt(2))[0]]
    expected_peak = 20 * math.log10(level.max())
    assert bandwidth == pytest.approx(expected_bw, rel=0.03)
    assert peaking == pytest.approx(expected_peak, abs=0.1)
    assert 1.0 < peaking < 1.5


def test_bandwidth_scales_and_peaking_falls_with_damping():
    narrow = analysis.bandwidth_and_peaking(*analysis.closed_loop(second_order(0.5, 3e6)))
    wide = analysis.bandwidth_and_peaking(*analysis.closed_loop(second_order(0.5, 6e6)))
    damped = analysis.bandwidth_and_peaking(*analysis.closed_loop(second_order(0.9, 3e6)))
    assert wide[0] / narrow[0] == pytest.approx(2.0, rel=0.03)
    assert damped[1] < 0.5 * narrow[1]


def test_step_response_orientation():
    # The error jumps by the step and decays, so the output follows from 0 to 1.
    errors = [30.0, 20.0, 10.0, 3.0, 0.0] + [0.0] * 30
    step = analysis.step_response(errors, 0.0, 30.0)
    assert step[0] == pytest.approx(0.0)
    assert step[-1] == pytest.approx(1.0)
    flipped = analysis.step_response(errors, 0.0, -30.0)
    assert flipped[0] == pytest.approx(2.0)


def test_unsettled_or_short_response_fails():
    with pytest.raises(AnalysisError):
        analysis.closed_loop(np.linspace(0, 0.9, 500))
    with pytest.raises(AnalysisError):
        analysis.step_response([1.0, 2.0], 0.0, 30.0)
    with pytest.raises(AnalysisError):
        analysis.step_response([float("nan")] * 40, 0.0, 30.0)


# HOP SETTLING

def test_settle_time_takes_the_last_cycle_outside():
    target = 2e9
    times = np.arange(1, 101) * 0.008
    fmean = np.full(100, target)
    fmean[[3, 40]] = target * (1 + 300e-6)
    assert analysis.settle_time_us(times, fmean, target, 0.0) == pytest.approx(times[40])
    fmean[[3, 40]] = fmean[[40, 3]]
    assert analysis.settle_time_us(times, fmean, target, 0.0) == pytest.approx(times[40])
    fmean[40] = target * (1 - 300e-6)
    assert analysis.settle_time_us(times, fmean, target, 0.0) == pytest.approx(times[40])
    fmean[40] = target * (1 + 90e-6)
    assert analysis.settle_time_us(times, fmean, target, 0.0) == pytest.approx(times[3])
    fmean[-1] = target * 1.01
    assert math.isinf(analysis.settle_time_us(times, fmean, target, 0.0))


def test_settle_time_needs_cycles():
    with pytest.raises(AnalysisError):
        analysis.settle_time_us([0.1], [2e9], 2e9, 0.0)


def test_hops_visit_every_ordered_pair_once():
    hops = analysis.euler_hops()
    assert len(hops) == 240 and len(set(hops)) == 240
    assert all(a != b for a, b in hops)
    assert all(hops[k][1] == hops[k + 1][0] for k in range(239))


# BLOCK FITS

def test_lpf_values_recovered():
    r, c1, c2 = 6000.0, 27.6e-12, 1.1e-12
    freq = np.logspace(4, 8.5, 60)
    s = 2j * np.pi * freq
    admittance = s * c2 + 1 / (r + 1 / (s * c1))
    found = analysis.lpf_values(freq, admittance)
    assert found == pytest.approx((r, c1, c2), rel=1e-6)
    swapped = analysis.lpf_values(freq, s * c1 + 1 / (r + 1 / (s * c2)))
    assert swapped[1] == pytest.approx(c2, rel=1e-6)


def test_unity_crossing():
    freq = np.logspace(3, 9, 200)
    magnitude = 300e6 / freq
    assert analysis.unity_crossing(freq, magnitude, "gain") == pytest.approx(300e6, rel=1e-3)
    with pytest.raises(AnalysisError):
        analysis.unity_crossing(freq, np.full(200, 2.0), "gain")


def test_filter_fit_recovers_the_opamp():
    r, c1, c2 = 6000.0, 27.7e-12, 1.1e-12
    truth = (2300.0, 390e6, 960e6, 500.0, 0.6e-12, 73e-15)
    freq = np.logspace(4, np.log10(3e9), 120)
    out, summing = analysis.filter_response(truth, r, c1, c2, freq)
    guess = (2400.0, 430e6, 860e6, 300.0, 0.4e-12, 200e-15)
    found, misfit = analysis.fit_filter(freq, out, summing, r, c1, c2, guess)
    assert misfit < 1e-4
    assert found == pytest.approx(truth, rel=1e-3)


def test_filter_response_limits():
    r, c1, c2 = 6000.0, 27.7e-12, 1.1e-12
    values = (2300.0, 390e6, 960e6, 500.0, 0.6e-12, 73e-15)
    out, summing = analysis.filter_response(values, r, c1, c2, np.array([10.0, 1e11]))

    # Well inside the loop the output is the pump current through C1 and C2;
    # far above it C2 drives the output the wrong way, against cout.
    assert out[0] == pytest.approx(-1 / (2j * np.pi * 10.0 * (c1 + c2)), rel=1e-3)
    assert (out[1] / summing[1]).real == pytest.approx(c2 / (c2 + values[4]), rel=1e-2)


def test_gain_scenario_steps_each_gain():
    bench = load_bench("model")
    script = bench.gain_scenario([0.8, 1.2])
    marks = [line.split()[1] for line in script if line.startswith("mark ")]
    assert marks == ["step_16_g080", "step_31_g080", "step_16_g120", "step_31_g120"]
    knobs = [line for line in script if line.startswith("knob ")]
    assert knobs[:2] == ["knob pump_scale 0.8", "knob pump_scale 1"]
    first_knob = script.index("knob pump_scale 0.8")
    assert script.index("until locked 1 80.0") < first_knob < script.index("mark step_16_g080")


def test_hold_and_swing():
    bench = load_bench("model")
    r = 6000.0
    time_s = np.linspace(0, 940e-9, 9401)
    current = np.interp(time_s, [0.0, 40e-9, 340e-9, 940e-9], [0.0, 0.0, 300e-6, -300e-6])
    out = np.clip(-2 * (r + 60.0) * current, -1.5, 2.0)
    switch, swing = bench.hold_and_swing(time_s, current, out, r)
    assert switch == pytest.approx(60.0, abs=1.0)
    assert swing == pytest.approx(1.5, abs=0.05)


def test_charge_fit_recovers_shortening():
    bench = load_bench("model")
    icp = 100e-6
    lock = -0.5e-15

    # Each side loses 30 ps at the lock width and 30 ps less at every width
    # beyond 100 ps longer, so the gain near lock is 1.3 Icp.
    def loss_ps(x):
        return 30.0 - 30.0 * min(x, 100.0) / 100.0

    phases, charges = [], []
    for p in (0.0,) + tuple(float(v) for v in bench.CHARGE_PHASES_PS):
        for sign in ((1.0,) if p == 0 else (1.0, -1.0)):
            extra = p - loss_ps(p) + loss_ps(0.0)
            phases.append(sign * p)
            charges.append(sign * icp * extra * 1e-12 + lock)
    params, notes = bench.charge_fit(phases, charges, icp)
    points = int(params["pump_short_points"])
    assert points == len(bench.CHARGE_PHASES_PS) + 1
    for k in range(points):
        x = params[f"pump_short_x_ps_{k}"]
        relative = loss_ps(x) - loss_ps(0.0)
        assert params[f"pump_short_up_ps_{k}"] == pytest.approx(relative + 2.5, abs=1e-6)
        assert params[f"pump_short_dn_ps_{k}"] == pytest.approx(relative - 2.5, abs=1e-6)
    assert "gain 1.300" in notes[0]


def test_charge_fit_needs_every_phase():
    bench = load_bench("model")
    with pytest.raises(bench.BenchError):
        bench.charge_fit([0.0, 20.0], [0.0, 2e-15], 100e-6)


def test_start_steps_split_a_cold_start():
    bench = load_bench("model")
    steps, off = bench.sequencer_steps()
    code = {step: max(c for c, s in steps.items() if s == step) for step in steps.values()}
    text = "\n".join(["mark cold_16 1.0", f"S 1.1 {code['bias']}", f"S 2.1 {code['cm']}",
                      f"S 3.1 {code['band']}", f"S 5.0 {code['trim']}", f"S 20.0 {code['lock']}",
                      "mark warm 40.0", "done failures 0"])
    result = run.Result(text)
    spent = bench.start_steps(result, {16: 21.5})[16]
    assert spent["bias"] == pytest.approx(1.1)
    assert spent["cm"] == pytest.approx(1.0)
    assert spent["band"] == pytest.approx(1.9)
    assert spent["trim"] == pytest.approx(15.0)
    assert spent["lock"] == pytest.approx(2.5)
    assert off in steps


# MODEL OUTPUT

def test_result_parsing():
    text = "\n".join(["mark cold_31 0.1280", "until locked 1 20.1 20.0", "read 31 0x80c3 22.0",
                      "T 1.0 3875000000.0 -0.1 0.01 1.43 1 0 3 12 15 0 11",
                      "C 1.000100 -0.100", "PASS locked is 1", "FAIL slip never reached 1",
                      "done failures 1"])
    result = run.Result(text)
    assert result.mark("cold_31") == pytest.approx(0.128)
    assert result.reads == [(31, 0x80c3, 22.0)]
    assert result.untils[0][:3] == ("locked", 1, 20.1)
    assert len(result.failures) == 1 and result.done == 1
    assert result.trace[0][1] == pytest.approx(3.875e9)


def test_result_garbled_or_unfinished():
    with pytest.raises(run.ModelError):
        run.Result("T 1.0 x")
    assert run.Result("mark a 1.0").done is None
    with pytest.raises(run.ModelError):
        run.Result("mark a 1.0").mark("b")


def test_params_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    run.write_params(path, {"ring_f0_0": 5.0e9, "filter_r_ohm": 6000.0})
    assert run.read_params(path) == {"ring_f0_0": 5.0e9, "filter_r_ohm": 6000.0}
    path.write_text("ring_f0_0 5e9 extra\n")
    with pytest.raises(run.ModelError):
        run.read_params(path)
    with pytest.raises(run.ModelError):
        run.write_params(path, {"x": float("nan")})


# EXPECTED TRIM

def test_expected_code():
    logic = load_bench("logic")
    params = {"filter_r_ohm": 6000.0}
    for band in range(16):
        f0 = 2e9 * 1.1 ** band
        params.update({f"ring_f0_{band}": f0, f"ring_k1_{band}": 0.2 * f0, f"ring_k2_{band}": 0.0})
    for code in range(1, 32):
        params[f"pump_up_ua_{code}"] = params[f"pump_dn_ua_{code}"] = 6.25 * code
    # 2*pi*4.8 MHz / (2 * 6 kohm * Krel * 125 MHz) is 100.5 uA at Krel 0.2
    assert logic.expected_code(params, 16) == 16
    for band in range(16):
        params[f"ring_k1_{band}"] *= 2
    assert logic.expected_code(params, 16) == 8
