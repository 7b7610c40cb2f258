import math
import re
from pathlib import Path

import numpy as np
import pytest

from bench import noise
from measure.edges import MeasureError
from measure.rawfile import Waveforms

PERIOD = 258e-12
ROOT = Path(__file__).resolve().parent.parent


# EDGE TRAINS

def edge_train(count, kicks, shifts, drift=2e-18, fall_offset=0.7e-12, start=1e-9):
    """Alternating rising and falling edges with a quadratic drift, a falling-edge offset
    and a step of shifts[k] in every edge after kicks[k]."""
    index = np.arange(count, dtype=float)
    times = start + index * PERIOD / 2 + drift * index ** 2
    sense = np.where(index % 2 == 0, 1.0, -1.0)
    times = times + np.where(sense < 0, fall_offset, 0.0)
    for kick, shift in zip(kicks, shifts):
        times = times + np.where(times > kick, shift, 0.0)
    return times, sense


def kick_times(count, start=1e-9, cycles=5):
    return start + (np.arange(count) * cycles + 2.3) * PERIOD


def test_kick_shifts_recovers_steps_with_sign():
    kicks = kick_times(4)
    shifts = np.array([1.2e-12, -0.8e-12, 2.0e-12, -0.1e-12])
    times, sense = edge_train(60, kicks, shifts)
    found, residual = noise.kick_shifts(times, sense, kicks, 2 * PERIOD, 10e-12)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16


def test_kick_shifts_ignores_the_settling_edges():
    kicks = kick_times(3)
    shifts = np.array([1e-12, 1e-12, -1e-12])
    times, sense = edge_train(50, kicks, shifts)
    for kick in kicks:
        first = np.flatnonzero(times > kick)[:2]
        times[first] += 0.5e-12 * np.array([1.0, 0.4])
    found, _ = noise.kick_shifts(times, sense, kicks, 2 * PERIOD, 10e-12)
    assert found == pytest.approx(shifts, abs=1e-15)


def test_kick_shifts_rejects_a_missing_edge():
    kicks = kick_times(2)
    times, sense = edge_train(40, kicks, [1e-12, 1e-12])
    with pytest.raises(MeasureError):
        noise.kick_shifts(np.delete(times, 20), np.delete(sense, 20), kicks, 2 * PERIOD, 10e-12)


def test_kick_shifts_rejects_kicks_without_settled_edges_between():
    kicks = np.array([2e-9, 2.1e-9])
    times, sense = edge_train(40, kicks, [1e-12, 1e-12])
    with pytest.raises(MeasureError):
        noise.kick_shifts(times, sense, kicks, 2 * PERIOD, 10e-12)


def test_kick_phases_after_the_last_rising_edge():
    rising = 1e-9 + np.arange(10) * PERIOD
    kicks = rising[[3, 6]] + np.array([0.25, 0.8]) * PERIOD
    assert noise.kick_phases(rising, kicks) == pytest.approx([0.25, 0.8])
    with pytest.raises(MeasureError):
        noise.kick_phases(rising, [rising[0] + 0.1 * PERIOD])


@pytest.mark.parametrize("error", [-0.005, -0.0025, 0.0, 0.0025, 0.005])
def test_kick_schedule_spreads_each_node_over_the_cycle(error):
    period = 258e-12
    kicks = noise.kick_schedule(1e-9, period, 25, 4)
    assert sorted(kicks) == sorted(noise.KICKED)
    times = np.sort(np.concatenate([kicks[node] for node in kicks]))
    assert np.min(np.diff(times)) > 3 * period
    actual = period * (1 + error)
    rising = 0.2e-9 + np.arange(400) * actual
    for node in kicks:
        assert noise.largest_gap(noise.kick_phases(rising, kicks[node])) <= noise.KICK_GAP


def test_largest_gap_around_the_cycle():
    assert noise.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert noise.largest_gap([0.05, 0.95]) == pytest.approx(0.9)


def test_periodic_interp_wraps():
    xp = [0.1, 0.4, 0.9]
    fp = [1.0, 4.0, 9.0]
    assert noise.periodic_interp([0.4, 0.0, 0.95, 1.4], xp, fp) == pytest.approx(
        [4.0, 5.0, 7.0, 4.0])


# LOOP AND INTEGRATION

def test_integrated_jitter_of_a_flat_spectrum():
    freq = np.geomspace(1e4, 1e9, 51)
    level = 1e-12
    expected = math.sqrt(level * (62.5e6 - 100e3)) / (2 * math.pi * 3.875e9)
    found = noise.integrated_jitter_s(freq, np.full(freq.size, level), (100e3, 62.5e6), 3.875e9)
    assert found == pytest.approx(expected, rel=1e-3)


def test_integrated_jitter_of_a_falling_spectrum():
    freq = np.geomspace(1e4, 1e9, 51)
    s_phi = 1e-4 / freq ** 2
    expected = math.sqrt(1e-4 * (1 / 100e3 - 1 / 62.5e6)) / (2 * math.pi * 3.875e9)
    found = noise.integrated_jitter_s(freq, s_phi, (100e3, 62.5e6), 3.875e9)
    assert found == pytest.approx(expected, rel=1e-3)


def test_integrated_jitter_rejects_short_or_bad_spectra():
    freq = np.geomspace(1e6, 1e9, 31)
    with pytest.raises(MeasureError):
        noise.integrated_jitter_s(freq, np.ones(freq.size), (100e3, 62.5e6), 3.875e9)
    freq = np.geomspace(1e4, 1e9, 31)
    bad = np.ones(freq.size)
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        noise.integrated_jitter_s(freq, bad, (100e3, 62.5e6), 3.875e9)


def test_loop_gain_crosses_at_the_design_formula():
    icp, resistor, krel, fref, n = 75e-6, 6e3, 0.27, 125e6, 31
    expected = 2 * icp * resistor * krel * fref / (2 * math.pi)
    freq = np.geomspace(1e5, 1e9, 4001)
    gain = noise.loop_gain(freq, icp, np.full(freq.size, resistor), krel * n * fref, n)
    _, _, crossover = noise.closed_loop_figures(freq, gain)
    assert crossover == pytest.approx(expected, rel=5e-3)
    assert np.angle(gain[0]) == pytest.approx(-math.pi / 2)


def test_sampled_phase_psd_integrates_to_the_edge_variance():
    jitter, fref = 0.3e-12, 125e6
    total = noise.sampled_phase_psd(jitter, fref) * fref / 2
    assert total == pytest.approx((2 * math.pi * fref * jitter) ** 2)


def test_pump_in_lock_gates_white_by_duty_and_flicker_by_its_square():
    freq = np.geomspace(1e4, 1e9, 21)
    off = np.full(freq.size, 1e-25)
    white = 9e-24
    flicker = 4e-23 * (1e4 / freq)
    found = noise.pump_in_lock(freq, off + white + flicker, off, 0.03)
    expected = off + 0.03 * white + 0.03 ** 2 * flicker
    assert found[:8] == pytest.approx(expected[:8], rel=0.02)
    assert found[0] < off[0] + 0.03 * (white + flicker[0])


# FILES AND NOISE GROUPS

def test_group_noise_adds_device_totals_by_group():
    freq = np.array([1e6, 1e7])
    waves = Waveforms({
        "frequency": freq,
        "onoise_n.xop.xm3.nsg13_hv_nmos": np.array([3.0, 3.0]),
        "onoise_n.xop.xm3.nsg13_hv_nmos_flicker": np.array([2.0, 1.0]),
        "onoise_n.xlpf.xr1.nr1": np.array([4.0, 4.0]),
        "onoise_n.xlpf.xr1.nr1_body": np.array([4.0, 4.0]),
        "onoise_q.xcm.xq1.qnpn13g2": np.array([1.0, 2.0]),
        "onoise_spectrum": np.sqrt(np.array([26.0, 29.0])),
    })
    groups = noise.group_noise(waves, {"opamp": r"\.xop\.", "resistor": r"\.xlpf\..*\.nr1$"})
    assert groups["opamp"] == pytest.approx([9.0, 9.0])
    assert groups["resistor"] == pytest.approx([16.0, 16.0])
    assert groups["other"] == pytest.approx([1.0, 4.0])
    waves["onoise_spectrum"] = np.array([10.0, 10.0])
    with pytest.raises(MeasureError):
        noise.group_noise(waves, {"opamp": r"\.xop\."})


def test_bias_groups_cover_the_ring_bias_network_once():
    ring = (ROOT / "ip" / "ring.sp").read_text()
    network = ring[:ring.index("* STAGE 1")]
    kinds = {"npn13G2": "q", "sg13_hv_pmos": "n", "rppd": "n"}
    names = []
    for line in network.splitlines():
        words = line.split()
        if len(words) > 4 and words[0].startswith("X") and not words[0].startswith("XC"):
            model = next(w for w in words[1:] if w in kinds)
            names.append(f"onoise_{kinds[model]}.xring.{words[0].lower()}.x")
    assert len(names) > 20
    for name in names:
        hits = [g for g, pattern in noise.BIAS_GROUPS.items() if re.search(pattern, name)]
        assert len(hits) == 1, name


def test_read_columns_rejects_garbled_and_missing_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1e4 2e-12\n 1e5 1e-12\n")
    assert noise.read_columns(good, 2)[1, 1] == pytest.approx(1e-12)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1e4 2e-12\n 1e5 nan\n")
    with pytest.raises(MeasureError):
        noise.read_columns(garbled, 2)
    with pytest.raises(MeasureError):
        noise.read_columns(good, 3)
    with pytest.raises(MeasureError):
        noise.read_columns(tmp_path / "absent.txt", 2)


def test_instance_connects_ports_by_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt blk a b\n+ c vss params: w=1\nr1 a b 1k\n.ends\n")
    assert noise.subckt_ports(netlist, "blk") == ["a", "b", "c", "vss"]
    line = noise.instance(netlist, "blk", "x1", {"vss": "0", "c": "n3", "b": "n2", "a": "n1"})
    assert line == "x1 n1 n2 n3 0 blk"
    with pytest.raises(SystemExit):
        noise.instance(netlist, "blk", "x1", {"a": "n1"})
