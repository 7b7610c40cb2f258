import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import edges, loop, rawfile
from measure.edges import MeasureError
from measure.rawfile import MissingVectorError, RawFileError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREF = 125e6
TREF = 1.0 / FREF
N = 31
VDD = 1.2
VDDHV = 2.5


# RAW FILE WRITER

def write_raw(path, vectors, binary=True, plotname="Transient Analysis", points=None,
              append=False):
    """Write vectors (name -> array, time first) in the ngspice raw layout."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name]) for name in names])
    is_complex = np.iscomplexobj(table)
    count = table.shape[0] if points is None else points
    kinds = {"time": "time", "frequency": "frequency"}
    lines = ["Title: measure test", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {count}", "Variables:"]
    for index, name in enumerate(names):
        kind = kinds.get(name.lower(), "current" if name.lower().startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "ab" if append else "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            data = table.astype(complex if is_complex else float)
            handle.write(data.astype("<c16" if is_complex else "<f8").tobytes())
            return
        body = []
        for point, row in enumerate(table):
            text = [f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                    for value in row]
            body.append(f" {point}\t" + "\n\t".join(text) + "\n")
        handle.write(("\n".join(lines) + "\nValues:\n" + "\n".join(body) + "\n").encode())


def small_vectors():
    time = np.linspace(0.0, 1e-9, 11)
    return {"time": time, "V(Ref)": np.sin(time * 1e9), "i(vdd)": -1e-3 - time * 1e6}


# WAVEFORM BUILDERS

def pwl_logic(rises, falls, high, transition=40e-12):
    """Corner points of a logic waveform with linear edges centred on the given times."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = 0.0 if events[0][1] == 1 else high
    times, values = [0.0], [level]
    for moment, rising in events:
        target = high if rising else 0.0
        times += [moment - transition / 2, moment + transition / 2]
        values += [level, target]
        level = target
    return np.array(times), np.array(values)


def on_grid(grid, corners):
    times, values = corners
    return np.interp(grid, times, values)


def union(*corner_sets, stop):
    grid = np.concatenate([np.asarray(corners[0]) for corners in corner_sets] + [[0.0, stop]])
    grid = np.unique(grid[(grid >= 0) & (grid <= stop)])
    return grid


def oscillator(stop, fout, beta=0.0, fmod=FREF, theta=0.0, points=100, amplitude=0.3):
    time = np.arange(0.0, stop, 1.0 / (fout * points))
    time = np.append(time, stop) if time[-1] < stop else time
    phase = 2 * np.pi * fout * time + beta * np.sin(2 * np.pi * fmod * time + theta)
    return time, amplitude * np.sin(phase), -amplitude * np.sin(phase)


def ref_edges(cycles):
    return (np.arange(cycles) + 0.25) * TREF


# RAW FILE

@pytest.mark.parametrize("binary", [True, False])
def test_raw_roundtrip_real(tmp_path, binary):
    vectors = small_vectors()
    path = tmp_path / "real.raw"
    write_raw(path, vectors, binary)
    waves = rawfile.read_raw(path)
    assert sorted(waves) == ["i(vdd)", "time", "v(ref)"]
    assert waves.plotname == "Transient Analysis"
    np.testing.assert_allclose(waves["time"], vectors["time"], rtol=1e-14, atol=0)
    np.testing.assert_allclose(waves["v(ref)"], vectors["V(Ref)"], rtol=1e-14)
    np.testing.assert_allclose(waves["i(vdd)"], vectors["i(vdd)"], rtol=1e-14)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_roundtrip_complex(tmp_path, binary):
    frequency = np.logspace(6, 9, 7)
    gain = 1.0 / (1.0 + 1j * frequency / 1e8)
    path = tmp_path / "ac.raw"
    write_raw(path, {"frequency": frequency + 0j, "v(out)": gain}, binary, "AC Analysis")
    waves = rawfile.read_raw(path)
    np.testing.assert_allclose(waves["frequency"].real, frequency, rtol=1e-14)
    np.testing.assert_allclose(waves["v(out)"], gain, rtol=1e-14)


def test_raw_picks_transient_of_several_plots(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(path, {"v(out)": np.array([0.7])}, plotname="Operating Point")
    write_raw(path, small_vectors(), plotname="Transient Analysis", append=True)
    assert rawfile.read_raw(path)["time"].size == 11
    assert rawfile.read_raw(path, "operating")["v(out)"][0] == 0.7
    assert len(rawfile.read_plots(path)) == 2


def test_raw_branch_alias(tmp_path):
    path = tmp_path / "branch.raw"
    write_raw(path, {"time": np.arange(3.0), "vddhv#branch": np.array([-1.0, -2.0, -3.0])})
    np.testing.assert_array_equal(rawfile.read_raw(path)["i(vddhv)"], [-1.0, -2.0, -3.0])


def test_raw_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        rawfile.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_truncated(tmp_path, binary):
    path = tmp_path / "short.raw"
    write_raw(path, small_vectors(), binary, points=12)
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_cut_mid_point(tmp_path, binary):
    path = tmp_path / "cut.raw"
    write_raw(path, small_vectors(), binary)
    data = path.read_bytes()
    path.write_bytes(data[:-30])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read_raw(path)


@pytest.mark.parametrize("old, new", [
    ("No. Variables: 3", "No. Variables: three"),
    ("No. Variables: 3", "No. Variables: 4"),
    ("No. Points: 11", "No. Pts 11"),
    ("Flags: real", "Flags: packed"),
    ("Plotname: Transient Analysis", "Plotname Transient Analysis"),
    ("\t1\tV(Ref)\tvoltage", "\t7\tV(Ref)\tvoltage"),
])
def test_raw_garbled_header(tmp_path, old, new):
    path = tmp_path / "garbled.raw"
    write_raw(path, small_vectors())
    data = path.read_bytes()
    assert old.encode() in data
    path.write_bytes(data.replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawFileError):
        rawfile.read_raw(path)


def test_raw_unknown_format(tmp_path):
    path = tmp_path / "table.raw"
    path.write_text("time v(ref)\n0 0\n1 1\n")
    with pytest.raises(RawFileError, match="not an ngspice raw file"):
        rawfile.read_raw(path)


def test_raw_missing_vector(tmp_path):
    path = tmp_path / "real.raw"
    write_raw(path, small_vectors())
    waves = rawfile.read_raw(path)
    with pytest.raises(MissingVectorError, match="v\\(fb\\)"):
        waves["v(fb)"]
    with pytest.raises(KeyError):
        waves["v(fb)"]
    assert waves["V(REF)"] is waves["v(ref)"]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_raw_from_ngspice(tmp_path):
    shutil.copy(CASES / "rc_pulse.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_pulse.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    binary = rawfile.read_raw(tmp_path / "rc_binary.raw")
    ascii_ = rawfile.read_raw(tmp_path / "rc_ascii.raw")
    for name in ("time", "v(ref)", "v(fb)", "i(vdd)"):
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-13, atol=1e-30)
    assert binary["time"][-1] == pytest.approx(20e-9)
    assert binary["i(vdd)"][0] == pytest.approx(-1.2e-4)
    rise = edges.crossings(binary["time"], binary["v(ref)"], 0.6, "rising")
    np.testing.assert_allclose(rise, [1.025e-9, 9.025e-9, 17.025e-9], atol=1e-15)
    ac = rawfile.read_raw(tmp_path / "rc_ac.raw")
    assert np.iscomplexobj(ac["v(fb)"]) and ac["frequency"].size == 7


# EDGES

def test_crossings_rising_and_falling():
    time = np.linspace(0.0, 3e-9, 3001)
    values = np.sin(2 * np.pi * 1e9 * time + 0.3)
    rising = edges.crossings(time, values, 0.0, "rising")
    falling = edges.crossings(time, values, 0.0, "falling")
    both = edges.crossings(time, values, 0.0, "both")
    shift = 0.3 / (2 * np.pi * 1e9)
    np.testing.assert_allclose(rising, np.array([1, 2, 3]) * 1e-9 - shift, atol=1e-15)
    np.testing.assert_allclose(falling, np.array([0.5, 1.5, 2.5]) * 1e-9 - shift, atol=1e-15)
    assert both.size == 6 and np.all(np.diff(both) > 0)


def test_crossings_hysteresis_on_noisy_edge():
    time = np.linspace(0.0, 2e-9, 20001)
    ramp = np.interp(time, [0, 0.5e-9, 1.5e-9, 2e-9], [0.0, 1.2, 1.2, 0.0])
    noisy = ramp + 0.05 * np.sin(2 * np.pi * 40e9 * time)
    assert edges.crossings(time, noisy, 0.6, "rising").size > 1
    rising = edges.crossings(time, noisy, 0.6, "rising", hysteresis=0.2)
    falling = edges.crossings(time, noisy, 0.6, "falling", hysteresis=0.2)
    assert rising.size == 1 and falling.size == 1
    assert rising[0] == pytest.approx(0.25e-9, abs=20e-12)
    assert falling[0] == pytest.approx(1.75e-9, abs=20e-12)


def test_average_frequency_and_periods():
    crossing = np.arange(100) / 3e9 + 1e-10
    assert edges.average_frequency_hz(crossing, 0.0, 33.2e-9) == pytest.approx(3e9, rel=1e-12)
    np.testing.assert_allclose(edges.periods(crossing[:4]), 1 / 3e9, rtol=1e-9)
    with pytest.raises(MeasureError, match="stop short"):
        edges.average_frequency_hz(crossing, 0.0, 60e-9)


def test_window_mean_uneven_steps():
    time = np.concatenate((np.linspace(0, 1e-9, 3), np.linspace(1.001e-9, 2e-9, 1000)))
    values = np.where(time <= 1e-9, 1.0, 3.0)
    assert np.mean(values) > 2.9
    assert edges.window_mean(time, values, 0.0, 2e-9) == pytest.approx(2.0, abs=1e-3)


def test_waveform_with_nan_fails():
    time = np.linspace(0, 1e-9, 11)
    values = np.sin(time * 1e10)
    values[4] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        edges.crossings(time, values, 0.0)


# LOCK

@pytest.mark.parametrize("offset_ppm", [50.0, -50.0, 7.0])
def test_lock_ppm(offset_ppm):
    fout = N * FREF * (1 + offset_ppm * 1e-6)
    time, oscp, oscn = oscillator(12 * TREF + 0.37e-9, fout, points=64)
    ppm = loop.lock_error_ppm(time, oscp - oscn, N, FREF, cycles=10)
    assert ppm == pytest.approx(abs(offset_ppm), abs=0.5)


def test_lock_window_longer_than_run():
    time, oscp, oscn = oscillator(8 * TREF, N * FREF, points=20)
    with pytest.raises(MeasureError, match="longer than the run"):
        loop.lock_error_ppm(time, oscp - oscn, N, FREF, cycles=10)


def test_lock_dead_oscillator():
    time, oscp, oscn = oscillator(12 * TREF, N * FREF, points=20)
    oscp[time > 8 * TREF] = 0.0
    oscn[time > 8 * TREF] = 0.0
    with pytest.raises(MeasureError, match="output"):
        loop.lock_error_ppm(time, oscp - oscn, N, FREF, cycles=10)


# PHASE

def phase_bench(delays_ps, cycles=14):
    """ref at 50 % duty and fb at 30 % duty, fb rising delays_ps after each ref edge."""
    rises = ref_edges(cycles)
    delays = np.zeros(cycles)
    delays[-len(delays_ps):] = np.array(delays_ps) * 1e-12
    delays[-len(delays_ps) - 1] = 150e-12
    ref = pwl_logic(rises, rises + 0.5 * TREF, VDD)
    fb = pwl_logic(rises + delays, rises + delays + 0.3 * TREF, VDD)
    stop = cycles * TREF
    grid = union(ref, fb, stop=stop)
    return grid, on_grid(grid, ref), on_grid(grid, fb)


@pytest.mark.parametrize("lag_ps", [37.0, -37.0])
def test_phase_constant(lag_ps):
    time, ref, fb = phase_bench([lag_ps] * 10)
    worst, mean = loop.phase_error_ps(time, ref, fb, VDD, FREF, cycles=10)
    assert worst == pytest.approx(37.0, abs=0.01)
    assert mean == pytest.approx(lag_ps, abs=0.01)


@pytest.mark.parametrize("delays", [
    [-70, 12, 5, 20, 33, 3, 8, 1, 0, 2],
    [2, 12, 5, 20, 33, 3, 8, 1, 0, -70],
])
def test_phase_worst_either_order(delays):
    time, ref, fb = phase_bench(delays)
    worst, mean = loop.phase_error_ps(time, ref, fb, VDD, FREF, cycles=10)
    assert worst == pytest.approx(70.0, abs=0.01)
    assert mean == pytest.approx(np.mean(delays), abs=0.01)


def test_phase_wrong_fref():
    time, ref, fb = phase_bench([10] * 10)
    with pytest.raises(MeasureError, match="reference runs at"):
        loop.phase_error_ps(time, ref, fb, VDD, 100e6, cycles=10)


@pytest.mark.parametrize("delays, jump", [
    ([0, 4, 10, 9, 30, 2, 1, 0, 0, 0], 28.0),
    ([0, 0, 0, 1, 2, 30, 9, 10, 4, 0], 28.0),
    ([5, -5, 5, -5, 5, -5, 5, -5, 5, -5], 10.0),
])
def test_phase_step_either_order(delays, jump):
    time, ref, fb = phase_bench(delays)
    errors = loop.window_phase_errors_s(time, ref, fb, VDD, FREF, cycles=10)
    np.testing.assert_allclose(errors * 1e12, delays, atol=0.01)
    assert loop.largest_phase_step_ps(errors) == pytest.approx(jump, abs=0.01)


def test_phase_step_needs_two():
    with pytest.raises(MeasureError):
        loop.largest_phase_step_ps([1e-12])


def test_phase_errors_sign():
    time, ref, fb = phase_bench([-40] * 10)
    at, errors = loop.phase_errors_s(time, ref, fb, VDD, FREF)
    assert np.all(errors[-10:] * 1e12 == pytest.approx(-40.0, abs=0.01))
    assert at.size == errors.size


# SETTLING

def test_settle_time_last_excursion():
    times = np.arange(10) * 1e-9
    values = np.array([500, -300, 120, 90, -101, 40, 20, -5, 3, 1.0])
    assert loop.settle_time_s(times, values, 100.0, 0.0) == pytest.approx(5e-9)
    assert loop.settle_time_s(times, values[::-1] * 0 + 1.0, 100.0, 2e-9) == pytest.approx(0.0)


def test_settle_time_never():
    with pytest.raises(MeasureError, match="still outside"):
        loop.settle_time_s(np.arange(4.0), [1, 2, 3, 400], 100.0, 0.0)
    with pytest.raises(MeasureError):
        loop.settle_time_s([], [], 1.0, 0.0)


@pytest.mark.parametrize("offset_ppm", [250.0, -1000.0])
def test_cycle_frequency(offset_ppm):
    fout = N * FREF * (1 + offset_ppm * 1e-6)
    out = np.arange(0, 12 * TREF * fout) / fout + 3e-12
    ref = np.arange(11) * TREF + 0.1e-9
    ends, ppm = loop.cycle_frequency_ppm(out, ref, N, FREF)
    assert ends.size == 10
    np.testing.assert_allclose(ppm, offset_ppm, atol=1e-3)


def test_cycle_frequency_too_few():
    with pytest.raises(MeasureError):
        loop.cycle_frequency_ppm([1e-9], np.arange(5) * TREF, N, FREF)


def test_cycles_between():
    out = np.arange(200) * 0.25e-9
    fb = np.array([1.1, 8.85, 17.1]) * 1e-9
    np.testing.assert_array_equal(loop.cycles_between(out, fb), [31, 33])
    with pytest.raises(MeasureError, match="span"):
        loop.cycles_between(out[10:], fb)
    with pytest.raises(MeasureError):
        loop.cycles_between(out, fb[:1])


# CONTROL RIPPLE

def test_ripple_window_only():
    time = np.linspace(0, 14 * TREF, 14001)
    diff = 0.010 * np.sin(2 * np.pi * FREF * time)
    diff[time < 3 * TREF] += 0.5
    ctlp = 1.5 + diff / 2
    ctln = 1.5 - diff / 2
    assert loop.ripple_mv(time, ctlp, ctln, FREF, 10) == pytest.approx(20.0, abs=0.01)
    assert loop.ripple_mv(time, ctln, ctlp, FREF, 10) == pytest.approx(20.0, abs=0.01)
    with pytest.raises(MeasureError):
        loop.ripple_mv(time, ctlp, ctln, FREF, 20)


# SPUR

@pytest.mark.parametrize("beta, theta", [(0.02, 0.0), (0.02, 1.1), (0.004, 2.5)])
def test_spur_from_waveform(beta, theta):
    time, oscp, oscn = oscillator(18 * TREF, N * FREF, beta=beta, theta=theta)
    spur = loop.ref_spur_dbc(time, oscp - oscn, FREF, cycles=16)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.2)


def test_spur_uses_rising_edges():
    period = 1.0 / (N * FREF)
    count = N * 18
    rises = np.arange(count) * period + 0.1 * period
    rises += 0.02 / (2 * np.pi * N * FREF) * np.sin(2 * np.pi * FREF * rises)
    falls = np.arange(count) * period + 0.6 * period
    times, values = pwl_logic(rises, falls, 0.6, transition=20e-12)
    spur = loop.ref_spur_dbc(times, values - 0.3, FREF, cycles=16)
    assert spur == pytest.approx(-40.0, abs=0.2)


def test_spur_ignores_other_tones():
    time, oscp, oscn = oscillator(18 * TREF, N * FREF, beta=0.02, fmod=2 * FREF)
    assert loop.ref_spur_dbc(time, oscp - oscn, FREF, cycles=16) < -80


def test_spur_clean_waveform_at_resolution():
    time, oscp, oscn = oscillator(18 * TREF, N * FREF)
    assert loop.ref_spur_dbc(time, oscp - oscn, FREF, cycles=16) < -100


def test_spur_floor_on_ideal_edges():
    crossing = np.arange(N * 18) / (N * FREF) + 1e-11
    stop = 18 * TREF
    spur = loop.spur_from_edges_dbc(crossing, FREF, stop - 16 * TREF, stop)
    assert spur == loop.SPUR_FLOOR_DBC


def test_spur_off_frequency_output():
    fout = N * FREF * (1 + 300e-6)
    time, oscp, oscn = oscillator(18 * TREF, fout, beta=0.02)
    spur = loop.ref_spur_dbc(time, oscp - oscn, FREF, cycles=16)
    assert spur == pytest.approx(-40.0, abs=0.2)


# POWER AND COMMON MODE

def test_power():
    stop = 12 * TREF
    time = np.unique(np.concatenate((np.linspace(0, stop, 97),
                                     *[t + np.linspace(0, 200e-12, 41) for t in ref_edges(12)])))
    ilv = np.full(time.size, -10e-3)
    pulse_times, pulse_values = [0.0], [0.0]
    for edge in ref_edges(12):
        pulse_times += [edge, edge + 100e-12, edge + 200e-12]
        pulse_values += [0.0, -4e-3, 0.0]
    ihv = -8e-3 + np.interp(time, pulse_times + [stop], pulse_values + [0.0])
    assert loop.supply_power_mw(time, ilv, ihv, VDD, VDDHV, FREF, 10) == pytest.approx(
        12.0 + 2.5 * 8.05, abs=1e-6)


def test_cm_error():
    time = np.linspace(0, 12 * TREF, 4001)
    vrep = 1.5 + 0.02 * np.sin(2 * np.pi * FREF * time)
    swing = 0.25 * np.sin(2 * np.pi * 3e6 * time)
    ctlp = vrep + swing + 0.004
    ctln = vrep - swing + 0.010
    assert loop.cm_error_mv(time, ctlp, ctln, vrep, FREF, 10) == pytest.approx(7.0, abs=1e-6)


# CMFB SWITCH

def idle_bench(open_before_ps, open_after_ps, cycles=14):
    """idle low from before to after each ref edge; up and dn inside the low time."""
    rises = ref_edges(cycles)
    before = np.full(cycles, 100e-12)
    after = np.full(cycles, 400e-12)
    before[-len(open_before_ps):] = np.array(open_before_ps) * 1e-12
    after[-len(open_after_ps):] = np.array(open_after_ps) * 1e-12
    before[-len(open_before_ps) - 1] = 2000e-12
    idle = pwl_logic(rises + after, rises - before, VDDHV, 50e-12)
    up = pwl_logic(rises - 20e-12, rises + 180e-12, VDD)
    dn = pwl_logic(rises + 10e-12, rises + 190e-12, VDD)
    stop = cycles * TREF
    grid = union(idle, up, dn, stop=stop)
    return grid, on_grid(grid, idle), on_grid(grid, up), on_grid(grid, dn), rises, stop


@pytest.mark.parametrize("after", [
    [900, 400, 400, 400, 400, 400, 400, 400, 400, 600],
    [600, 400, 400, 400, 400, 400, 400, 400, 400, 900],
])
def test_cmfb_closed_share(after):
    time, idle, up, dn, rises, stop = idle_bench([100] * 10, after)
    ref = on_grid(time, pwl_logic(rises, rises + 0.5 * TREF, VDD))
    mean, least = loop.cmfb_closed_pct(time, idle, ref, VDD, VDDHV, FREF, 10)
    shares = 100.0 * (1 - (np.array(after) + 100.0) * 1e-12 / TREF)
    assert mean == pytest.approx(np.mean(shares), abs=1e-6)
    assert least == pytest.approx(np.min(shares), abs=1e-6)
    assert least == pytest.approx(87.5, abs=1e-6)
    assert loop.idle_overlap(time, idle, up, dn, VDD, VDDHV, FREF, 10) == 0


@pytest.mark.parametrize("cycle, before, after", [
    (0, 100, 150), (9, 100, 150),   # both
    (4, 100, 185),                  # dn only
    (6, 15, 400),                   # up only
])
def test_idle_overlap(cycle, before, after):
    befores, afters = [100] * 10, [400] * 10
    befores[cycle], afters[cycle] = before, after
    time, idle, up, dn, _, _ = idle_bench(befores, afters)
    assert loop.idle_overlap(time, idle, up, dn, VDD, VDDHV, FREF, 10) == 1


def test_idle_overlap_outside_window():
    time, idle, up, dn, _, _ = idle_bench([100] * 10, [400] * 10)
    early = time < 2 * TREF
    idle = np.where(early, VDDHV, idle)
    assert loop.idle_overlap(time, idle, up, dn, VDD, VDDHV, FREF, 10) == 0


# COMMAND LINE

def loop_vectors(stop_cycles=20):
    stop = stop_cycles * TREF
    osc_time, oscp, oscn = oscillator(stop, N * FREF * (1 + 20e-6), beta=0.004, points=64)
    rises = ref_edges(stop_cycles)
    ref = pwl_logic(rises, rises + 0.5 * TREF, VDD)
    fb = pwl_logic(rises + 25e-12, rises + 25e-12 + 0.3 * TREF, VDD)
    idle = pwl_logic(rises + 400e-12, rises - 100e-12, VDDHV, 50e-12)
    up = pwl_logic(rises - 20e-12, rises + 180e-12, VDD)
    dn = pwl_logic(rises + 10e-12, rises + 190e-12, VDD)
    time = np.union1d(osc_time, union(ref, fb, idle, up, dn, stop=stop))
    return {
        "time": time,
        "v(oscp)": np.interp(time, osc_time, oscp),
        "v(oscn)": np.interp(time, osc_time, oscn),
        "v(ref)": on_grid(time, ref), "v(fb)": on_grid(time, fb),
        "v(ctlp)": np.full(time.size, 1.75), "v(ctln)": np.full(time.size, 1.26),
        "v(vrep)": np.full(time.size, 1.5),
        "v(idle)": on_grid(time, idle), "v(up)": on_grid(time, up), "v(dn)": on_grid(time, dn),
        "i(vdd)": np.full(time.size, -5e-3), "i(vddhv)": np.full(time.size, -12e-3),
    }


def parse_figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.strip().splitlines())}


@pytest.mark.parametrize("binary", [True, False])
def test_cli_figures(tmp_path, capsys, binary):
    path = tmp_path / "loop.raw"
    write_raw(path, loop_vectors(), binary)
    assert loop.main([str(path), "--n", "31", "--fref", "125e6"]) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert list(figures) == ["lock_ppm", "phase_ps", "phase_mean_ps", "spur_dbc", "power_mw",
                             "cm_err_mv", "cmfb_closed_pct", "cmfb_closed_min_pct",
                             "idle_overlap"]
    assert figures["lock_ppm"] == pytest.approx(20.0, abs=1.0)
    assert figures["phase_ps"] == pytest.approx(25.0, abs=0.01)
    assert figures["phase_mean_ps"] == pytest.approx(25.0, abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(0.002), abs=0.2)
    assert figures["power_mw"] == pytest.approx(6.0 + 30.0, abs=1e-4)
    assert figures["cm_err_mv"] == pytest.approx(5.0, abs=1e-4)
    assert figures["cmfb_closed_pct"] == pytest.approx(100 * (1 - 500e-12 / TREF), abs=1e-4)
    assert figures["cmfb_closed_min_pct"] == pytest.approx(93.75, abs=1e-4)
    assert figures["idle_overlap"] == 0


def test_cli_renamed_vectors(tmp_path, capsys):
    vectors = loop_vectors()
    vectors["i(vsupply)"] = vectors.pop("i(vdd)")
    path = tmp_path / "renamed.raw"
    write_raw(path, vectors)
    assert loop.main([str(path), "--n", "31", "--isupply-lv", "i(vsupply)"]) == 0
    assert parse_figures(capsys.readouterr().out)["power_mw"] == pytest.approx(36.0, abs=1e-4)


def test_cli_missing_vector(tmp_path, capsys):
    vectors = loop_vectors()
    del vectors["v(vrep)"]
    path = tmp_path / "missing.raw"
    write_raw(path, vectors)
    assert loop.main([str(path), "--n", "31"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "v(vrep)" in captured.err


def test_cli_window_longer_than_run(tmp_path, capsys):
    path = tmp_path / "short.raw"
    write_raw(path, loop_vectors(stop_cycles=12))
    assert loop.main([str(path), "--n", "31"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "longer than the run" in captured.err


def test_cli_nan(tmp_path, capsys):
    vectors = loop_vectors()
    vectors["v(ctlp)"][-5] = np.nan
    path = tmp_path / "nan.raw"
    write_raw(path, vectors)
    assert loop.main([str(path), "--n", "31"]) != 0
    assert capsys.readouterr().out == ""


def test_cli_truncated_file(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, loop_vectors())
    path.write_bytes(path.read_bytes()[:-4000])
    result = subprocess.run([sys.executable, "-m", "measure.loop", str(path), "--n", "31"],
                            cwd=pathlib.Path(__file__).resolve().parent.parent,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == "" and "truncated" in result.stderr


# PHASE-DOMAIN OSCILLATOR

def test_phase_edges_offset_grid():
    fnom = 3.875e9
    t = np.linspace(0.0, 20e-9, 4001)
    phase = 0.25 + 1e-4 * fnom * t          # 100 ppm fast, a quarter cycle ahead
    found = edges.phase_edges(t, phase, fnom)
    expected = (np.arange(1, found.size + 1) - 0.25) / (fnom * (1 + 1e-4))
    assert found.size == int(np.floor(0.25 + fnom * 1.0001 * 20e-9))
    assert np.max(np.abs(found - expected)) < 1e-15
    fout = edges.average_frequency_hz(found, 2e-9, 18e-9)
    assert fout / fnom - 1 == pytest.approx(1e-4, rel=1e-6)


def test_phase_edges_slow_oscillator():
    fnom = 3.875e9
    t = np.linspace(0.0, 10e-9, 2001)
    found = edges.phase_edges(t, -0.5e-4 * fnom * t, fnom)
    assert np.diff(found) == pytest.approx(1 / (fnom * (1 - 0.5e-4)), rel=1e-9)


def test_phase_edges_reversing_phase_fails():
    t = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(MeasureError):
        edges.phase_edges(t, -2.0 * 3.875e9 * t, 3.875e9)


# C1 PRESET PASSES

def preset_passes(error_of, slope, passes=6, limit=60.0, largest_step=25.0):
    trials = [(10.0, error_of(10.0))]
    for _ in range(passes):
        width = loop.next_preset_width(trials, slope, limit, largest_step)
        trials.append((width, error_of(width)))
    return trials


@pytest.mark.parametrize("gain, offset", [(1.0, 0.0), (0.6, 0.3), (1.8, -0.5), (1.0, 2.0)])
def test_preset_converges(gain, offset):
    # True response of the error (%) to the signed force width (ns); nominal slope 0.08 %/ns.
    trials = preset_passes(lambda w: gain * 0.08 * (w - 12.0) + offset, 0.08)
    assert abs(trials[-1][1]) < 1e-3


def test_preset_step_clamped():
    # A large error moves the width by no more than the step limit in one pass.
    trials = preset_passes(lambda w: 0.08 * (w - 500.0), 0.08, passes=1, largest_step=5.0)
    assert abs(trials[1][0] - trials[0][0]) == pytest.approx(5.0)


def test_preset_width_limit():
    trials = preset_passes(lambda w: 0.08 * (w - 500.0), 0.08, passes=8)
    assert max(abs(w) for w, _ in trials) == pytest.approx(60.0)


def test_preset_untrusted_secant_uses_nominal():
    # The secant between these passes has the wrong sign; the nominal slope is used instead.
    width = loop.next_preset_width([(10.0, 1.0), (12.0, 2.0)], 0.5, 60.0, 25.0)
    assert width == pytest.approx(12.0 - 2.0 / 0.5)


def test_preset_needs_a_pass():
    with pytest.raises(MeasureError):
        loop.next_preset_width([], 0.08, 60.0, 25.0)
    with pytest.raises(MeasureError):
        loop.next_preset_width([(1.0, float("nan"))], 0.08, 60.0, 25.0)
