import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rawwriter import write_raw
from wadtia import post
from wadtia.measure import MeasureError
from wadtia.rawfile import RawFileError

CASES = Path(__file__).resolve().parent / "cases"


def figures(generator):
    return dict(generator)


def two_pole_margin():
    """Phase margin and unity frequency of T(s) = gm R1 / ((1 + s R1 C1)(1 + s R2 C2)), solved for |T| = 1."""
    f = np.logspace(6, 9, 200001)
    s = 2j * np.pi * f
    gain = 100 / ((1 + s * 100e3 * 1.59e-12) * (1 + s * 1e3 * 1.59e-12))
    index = np.argmin(np.abs(np.abs(gain) - 1))
    expected = 180 + np.degrees(np.angle(gain[index]))
    return expected, f[index]


def test_loop_margin_of_known_two_pole_loop(tmp_path):
    shutil.copy(CASES / "tian_two_pole.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_two_pole.sp"], cwd=tmp_path, check=True, capture_output=True)

    expected, unity = two_pole_margin()

    result = figures(post.loop(tmp_path))
    assert result["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert result["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)


def run_break_resistor_case(folder):
    shutil.copy(CASES / "tian_break_resistor.sp", folder)
    subprocess.run(["ngspice", "-b", "tian_break_resistor.sp"], cwd=folder, check=True, capture_output=True)


def test_bias_loop_margin_across_break_resistor(tmp_path):
    run_break_resistor_case(tmp_path)

    # the same loop as the plain two-pole case, with its second pole's 1 kOhm as the break
    expected, unity = two_pole_margin()

    result = figures(post.bias_loop(tmp_path))
    assert result["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert result["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)


def test_bias_loop_swapped_injections_fail(tmp_path):
    run_break_resistor_case(tmp_path)
    voltage = tmp_path / "bias_loop_voltage.raw"
    current = tmp_path / "bias_loop_current.raw"
    voltage.rename(tmp_path / "swap.raw")
    current.rename(voltage)
    (tmp_path / "swap.raw").rename(current)
    with pytest.raises(MeasureError):
        figures(post.bias_loop(tmp_path))


def test_bias_loop_missing_run_fails(tmp_path):
    run_break_resistor_case(tmp_path)
    (tmp_path / "bias_loop_current.raw").unlink()
    with pytest.raises(RawFileError):
        figures(post.bias_loop(tmp_path))


def test_bias_loop_grids_must_match(tmp_path):
    f = np.logspace(3, 9, 61)
    for name, grid in (("bias_loop_voltage.raw", f), ("bias_loop_current.raw", f * 1.01)):
        write_raw(tmp_path / name, [("AC Analysis", {"frequency": grid, "vload": np.ones(61) + 0j,
                                                     "iprobe": np.ones(61) + 0j})])
    with pytest.raises(MeasureError):
        figures(post.bias_loop(tmp_path))


def burst_raw(path, amplitude, tau_fall=40e-9, tau_rise=10e-9):
    t = np.linspace(0, 4e-6, 40001)
    after = np.clip(t - post.BURST_FIRE, 0, None)
    shape = np.exp(-after / tau_fall) - np.exp(-after / tau_rise)
    write_raw(path, [("Transient Analysis", {"time": t, "v(out)": 0.7 + amplitude * shape})])
    return amplitude * (tau_fall - tau_rise)


def test_burst_charge_gain(tmp_path):
    area = burst_raw(tmp_path / "burst.raw", -0.3)
    result = figures(post.burst(tmp_path))
    charge = post.BURST_CELLS * post.CELL_CHARGE
    assert result["charge_gain_kohm"] == pytest.approx(-area / charge / 1e3, rel=1e-3)
    assert result["charge_gain_kohm"] == pytest.approx(1.8, rel=1e-3)
    # e^(-t/40) - e^(-t/10) peaks at t = 40 ns * ln(4) / 3 with 0.4725
    assert result["peak_v"] == pytest.approx(-0.3 * 0.47247, rel=1e-3)


def test_burst_positive_pulse_fails(tmp_path):
    burst_raw(tmp_path / "burst.raw", +0.3)
    with pytest.raises(MeasureError):
        figures(post.burst(tmp_path))


def test_ac_single_pole(tmp_path):
    f = np.logspace(3, 9, 301)
    zt = 5e3 / (1 + 1j * f / 4e6)
    write_raw(tmp_path / "ac.raw", [("AC Analysis", {"frequency": f + 0j, "v(out)": zt})])
    result = figures(post.ac(tmp_path))
    assert result["zt_100k_kohm"] == pytest.approx(abs(5 / (1 + 1j * 0.025)), rel=1e-4)
    assert result["f3db_mhz"] == pytest.approx(4.0, rel=0.01)


def test_noise_flat_density(tmp_path):
    f = np.logspace(np.log10(500), np.log10(40e6), 201)
    density = np.full_like(f, 50e-9)
    write_raw(tmp_path / "noise.raw", [("Noise Spectral Density Curves", {"frequency": f, "onoise_spectrum": density})])
    result = figures(post.noise(tmp_path))
    assert result["vn_out_mv"] == pytest.approx(50e-9 * np.sqrt(20e6 - 1e3) * 1e3, rel=1e-6)


def gauss(t, center, width):
    return np.exp(-(((t - center) / width) ** 2))


def pulse_raw(path, m1_dip, m2_dip, drop=None, depth=0.4):
    """A pulse-bench record: a sag of in or vg during the ramp, a wake dip of 0.6 V, then a pulse of depth."""
    t = np.linspace(0, 7.2e-6, 14401)
    out = 0.7 - 0.6 * gauss(t, 3.7e-6, 40e-9) - depth * gauss(t, post.PULSE_FIRE + 50e-9, 30e-9)
    source = np.full_like(t, 0.72)
    vin = 0.70 - m1_dip * gauss(t, 0.6e-6, 50e-9)
    vg = 0.70 - m2_dip * gauss(t, 0.8e-6, 50e-9)
    vectors = {"time": t, "v(out)": out, "v(in)": vin, "v(xtop.vg)": vg, "v(xtop.xcore.cs)": source}
    if drop:
        del vectors[drop]
    write_raw(path, [("Transient Analysis", vectors)])


@pytest.mark.parametrize("m1_dip, m2_dip", [(0.2, 0.1), (0.1, 0.2)])
def test_pulse_forward_bias_is_the_worse_device_over_the_whole_run(tmp_path, m1_dip, m2_dip):
    # the sag during the ramp sets the figure; idle and the pulse give only 0.02 V
    pulse_raw(tmp_path / "pulse.raw", m1_dip, m2_dip)
    result = figures(post.pulse(tmp_path))
    assert result["vsb_fwd_v"] == pytest.approx(0.22, abs=1e-6)


@pytest.mark.parametrize("depth", [0.4, 0.2])
def test_pulse_peak_and_depth_ignore_the_wake_dip(tmp_path, depth):
    pulse_raw(tmp_path / "pulse.raw", 0.2, 0.1, depth=depth)
    result = figures(post.pulse(tmp_path))
    assert result["peak_v"] == pytest.approx(-depth, rel=1e-3)
    assert result["depth_v"] == pytest.approx(depth, rel=1e-3)


def test_pulse_that_rises_has_no_depth(tmp_path):
    pulse_raw(tmp_path / "pulse.raw", 0.2, 0.1, depth=-0.4)
    result = figures(post.pulse(tmp_path))
    assert 0 < result["depth_v"] < 1e-3


def test_pulse_without_common_source_fails(tmp_path, capsys):
    pulse_raw(tmp_path / "pulse.raw", 0.2, 0.1, drop="v(xtop.xcore.cs)")
    assert post.main(["post", "pulse", str(tmp_path)]) == 1
    assert "xtop.xcore.cs" in capsys.readouterr().err


def settling(t, start, final, step, tau):
    after = np.clip(t - start, 0, None)
    return np.where(t < start, final + step, final + step * np.exp(-after / tau))


def edge(t, time, rising):
    """A 0-to-1 step at time with a 10 ns ramp, or its complement."""
    step = np.clip((t - time) / 10e-9 + 0.5, 0, 1)
    return step if rising else 1 - step


def settle_level(t, edges):
    """settle from low through each (time, rising) edge of edges, 10 ns each."""
    level = np.zeros_like(t)
    for time, rising in edges:
        level = np.where(t >= time - 5e-9, edge(t, time, rising), level)
    return level


def wake_raw(path, out_step=0.5, vg_step=0.5, hold_falls=(1.4e-6,), hold_rise=None, bypass_fall=2.6e-6,
             bias_error=0.004, drift=0.0, ring=0.0, drop=None, full=1.2, loop=None, settle=((1.3e-6, True),)):
    """A wake-bench record to 22 us: out and vg settle from release, hold and bypass fall, the bias rings out.

    loop, a function of time, replaces the bias current's relative error; settle is a list of its edges."""
    t = np.linspace(0, 22e-6, 22001)
    out = settling(t, post.WAKE_RELEASE, 0.7, out_step, 0.2e-6) + drift * t / 22e-6
    out += ring * np.sin(2 * np.pi * t / 0.3e-6)
    vg = settling(t, post.WAKE_RELEASE, 0.69, vg_step, 0.1e-6)

    # hold is high in power-down and falls at each entry of hold_falls, rising again 0.1 us later but after the last
    hold = edge(t, hold_falls[-1], rising=False)
    for fall in hold_falls[:-1]:
        hold = np.maximum(hold, edge(t, fall, rising=False) * edge(t, fall + 0.1e-6, rising=True))
    if hold_rise:
        hold = np.maximum(hold, edge(t, hold_rise, rising=True))
    bypass = np.where(t < post.WAKE_RELEASE, 0, edge(t, bypass_fall, rising=False))

    # the bias current decays linearly from 10 % to bias_error at the bypass fall and is final 1 us later
    final = 10e-6
    error = np.interp(t, [0, bypass_fall, bypass_fall + 1e-6, 22e-6], [0.1, bias_error, 0, 0])
    current = final * (1 + (loop(t) if loop else error))
    vectors = {"time": t, "v(out)": out, "v(xtop.vg)": vg, "v(vdd)": np.full_like(t, full), "v(hold)": hold * full,
               post.BYPASS: bypass * full, post.SETTLE: settle_level(t, settle) * full, post.BIAS_CURRENT: current}
    if drop:
        del vectors[drop]
    write_raw(path, [("Transient Analysis", vectors)])


@pytest.mark.parametrize("step", [0.5, -0.3])
def test_wake_settling_from_release(tmp_path, step):
    wake_raw(tmp_path / "wake.raw", out_step=step, vg_step=step)
    result = figures(post.wake(tmp_path))
    assert result["settle_us"] == pytest.approx(0.2 * np.log(abs(step) / 5e-3), rel=1e-3)
    assert result["vg_settle_us"] == pytest.approx(0.1 * np.log(abs(step) / 1e-3), rel=1e-3)


def test_wake_hold_fall_is_the_last_one(tmp_path):
    wake_raw(tmp_path / "wake.raw", hold_falls=(1.2e-6, 1.7e-6))
    result = figures(post.wake(tmp_path))
    assert result["hold_fall_us"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("error", [0.004, -0.002])
def test_wake_bias_distance_at_the_end_of_the_bypass(tmp_path, error):
    # the bias rings down linearly, so a fall read 0.1 us early or late would give another figure
    wake_raw(tmp_path / "wake.raw", bias_error=error)
    result = figures(post.wake(tmp_path))
    assert result["bypass_bias_pct"] == pytest.approx(100 * abs(error), rel=2e-2)


def test_wake_that_never_settles_fails(tmp_path, capsys):
    wake_raw(tmp_path / "wake.raw", ring=0.02)
    assert post.main(["post", "wake", str(tmp_path)]) == 1
    assert "moves" in capsys.readouterr().err


def test_wake_that_still_drifts_fails(tmp_path, capsys):
    # 2 mV over 22 us is 0.45 mV over the last 5 us, so 3 mV is refused
    wake_raw(tmp_path / "wake.raw", drift=2e-3)
    assert figures(post.wake(tmp_path))["settle_us"] > 0
    wake_raw(tmp_path / "wake.raw", drift=3e-3)
    assert post.main(["post", "wake", str(tmp_path)]) == 1
    assert "moves" in capsys.readouterr().err


@pytest.mark.parametrize("falls, rise", [((30e-6,), None), ((1.4e-6,), 21.5e-6)])
def test_wake_where_hold_stays_high_fails(tmp_path, capsys, falls, rise):
    # hold that never falls, or that falls and rises again near the end, leaves the channel parked
    wake_raw(tmp_path / "wake.raw", hold_falls=falls, hold_rise=rise)
    assert post.main(["post", "wake", str(tmp_path)]) == 1
    assert "hold" in capsys.readouterr().err


@pytest.mark.parametrize("vector", ["v(vdd)", post.BYPASS, post.BIAS_CURRENT, post.SETTLE])
def test_wake_without_a_vector_fails(tmp_path, vector):
    wake_raw(tmp_path / "wake.raw", drop=vector)
    with pytest.raises(RawFileError):
        figures(post.wake(tmp_path))


def test_wake_of_out_and_vg_alone_gives_the_settling_only(tmp_path):
    t = np.linspace(0, 22e-6, 22001)
    out = settling(t, post.WAKE_RELEASE, 0.7, 0.5, 0.2e-6)
    write_raw(tmp_path / "wake.raw", [("Transient Analysis", {"time": t, "v(out)": out, "v(xtop.vg)": out})])
    assert set(figures(post.wake_settling(tmp_path))) == {"settle_us", "vg_settle_us"}
    with pytest.raises(RawFileError):
        figures(post.wake(tmp_path))


def test_last_fall_interpolates_at_half_supply():
    t = np.array([0, 1e-6, 2e-6, 3e-6, 4e-6])
    level = np.array([1.2, 0, 1.2, 0.9, 0.3])
    assert post.last_fall(t, level, np.full(5, 1.2), "x") == pytest.approx(3.5e-6, rel=1e-9)
    assert post.last_fall(t, level, np.full(5, 1.2), "x", after=0) == pytest.approx(3.5e-6, rel=1e-9)
    with pytest.raises(MeasureError, match="never falls"):
        post.last_fall(t, level, np.full(5, 1.2), "x", after=4e-6)
    with pytest.raises(MeasureError, match="high at the end"):
        post.last_fall(t, level[::-1], np.full(5, 1.2), "x")


def test_last_rise_interpolates_at_half_supply():
    t = np.array([0, 1e-6, 2e-6, 3e-6, 4e-6])
    level = np.array([0, 1.2, 0, 0.3, 0.9])
    supply = np.full(5, 1.2)
    assert post.last_rise(t, level, supply, "x") == pytest.approx(3.5e-6, rel=1e-9)
    with pytest.raises(MeasureError, match="never rises"):
        post.last_rise(t, level, supply, "x", after=4e-6)
    with pytest.raises(MeasureError, match="low at the end"):
        post.last_rise(t, level[::-1], supply, "x")
    with pytest.raises(MeasureError, match="NaN"):
        post.last_rise(t, np.array([0, 1.2, np.nan, 0.3, 0.9]), supply, "x")


def ramp_raw(path, current, settle=((1.5e-6, True),), drop=None):
    """A ramp-bench record to 21 us: the supply ramps from 0 to 1.2 V over 1 us, out settles from 1.5 us."""
    t = np.linspace(0, 21e-6, 21001)
    supply = np.interp(t, [0, 1e-6, 21e-6], [0, 1.2, 1.2])
    vectors = {"time": t, "v(vdd)": supply, "v(out)": settling(t, 1.5e-6, 0.7, -0.6, 0.3e-6),
               post.SETTLE: settle_level(t, settle) * supply, post.BIAS_CURRENT: current(t)}
    if drop:
        del vectors[drop]
    write_raw(path, [("Transient Analysis", vectors)])


def test_ramp_settling_and_bias_start(tmp_path):
    ramp_raw(tmp_path / "ramp.raw", lambda t: settling(t, 0.8e-6, -10e-6, 10e-6, 0.1e-6))
    result = figures(post.ramp(tmp_path))
    assert result["settle_us"] == pytest.approx(1.5 + 0.3 * np.log(0.6 / 5e-3), rel=1e-3)
    assert result["bias_start_us"] == pytest.approx(0.8 + 0.1 * np.log(10), rel=1e-3)


def test_ramp_with_a_moving_bias_fails(tmp_path):
    # 0.2 % of current over the last 5 us is more than the 0.1 % allowed
    ramp_raw(tmp_path / "ramp.raw", lambda t: 10e-6 * (1 + 0.002 * np.clip(t - 16e-6, 0, None) / 5e-6))
    with pytest.raises(MeasureError, match="moves"):
        figures(post.ramp(tmp_path))


# the loop current's excursion in the wake and ramp benches

def bumps(t, *pairs):
    """Sum of 30 ns Gaussian bumps, each given as (time, height)."""
    return sum(height * gauss(t, time, 30e-9) for time, height in pairs)


@pytest.mark.parametrize("first, second", [(0.6, 0.3), (0.3, 0.6)])
@pytest.mark.parametrize("sign", [1, -1])
def test_wake_loop_peak_is_the_highest_after_release(tmp_path, first, second, sign):
    # a spike before the release and a dip below final are no peak; ids may come out negative
    def loop(t):
        rise = np.clip((t - post.WAKE_RELEASE) / 20e-9, 0, 1)
        return rise * (1 + bumps(t, (1.1e-6, first), (1.3e-6, -0.7), (1.5e-6, second))) - 1 + bumps(t, (0.5e-6, 3))

    wake_raw(tmp_path / "wake.raw", loop=loop if sign > 0 else lambda t: -2 - loop(t))
    result = figures(post.wake(tmp_path))
    assert result["loop_peak"] == pytest.approx(1.6, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.04, -0.02), (-0.02, 0.04), (-0.04, 0.02), (0.02, -0.04)])
def test_wake_loop_band_is_the_worst_side_after_settle(tmp_path, first, second):
    # the bump of 20 % before settle's rise lies outside the band
    wake_raw(tmp_path / "wake.raw", loop=lambda t: bumps(t, (1.2e-6, 0.2), (1.8e-6, first), (2.2e-6, second)),
             settle=((1.5e-6, True),))
    result = figures(post.wake(tmp_path))
    assert result["loop_band_pct"] == pytest.approx(4.0, abs=1e-3)
    assert result["loop_peak"] == pytest.approx(1.2, abs=1e-3)


def test_wake_loop_band_starts_at_the_last_rise_of_settle(tmp_path):
    # settle rises, falls as the detector restarts the order, and rises again; the restart's bump is left out
    wake_raw(tmp_path / "wake.raw", loop=lambda t: bumps(t, (1.5e-6, 0.25), (1.8e-6, -0.2), (2.5e-6, 0.03)),
             settle=((1.3e-6, True), (1.6e-6, False), (2.0e-6, True)))
    assert figures(post.wake(tmp_path))["loop_band_pct"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("step", [0.5, -0.5])
@pytest.mark.parametrize("sign", [1, -1])
def test_wake_bias_within_10_percent(tmp_path, step, sign):
    # the current starts from zero 0.2 us after release and decays onto final with 0.1 us
    def loop(t):
        after = t >= 1.2e-6
        decay = np.exp(-np.clip(t - 1.2e-6, 0, None) / 0.1e-6)
        return np.where(after, step * decay, -1.0)

    wake_raw(tmp_path / "wake.raw", loop=loop if sign > 0 else lambda t: -2 - loop(t))
    result = figures(post.wake(tmp_path))
    assert result["bias_within_us"] == pytest.approx(0.2 + 0.1 * np.log(5), rel=1e-3)


@pytest.mark.parametrize("settle, match", [((), "never rises"), (((1.3e-6, True), (21e-6, False)), "low at the end"),
                                           (((0.5e-6, True),), "never rises")])
def test_wake_where_settle_does_not_end_the_hand_over_fails(tmp_path, capsys, settle, match):
    # a rise before the release is the last power-down's, not this start-up's
    wake_raw(tmp_path / "wake.raw", settle=settle)
    assert post.main(["post", "wake", str(tmp_path)]) == 1
    assert match in capsys.readouterr().err


def test_wake_with_no_loop_current_at_the_end_fails(tmp_path, capsys):
    wake_raw(tmp_path / "wake.raw", loop=lambda t: np.where(t < 5e-6, 0.0, -1.0))
    assert post.main(["post", "wake", str(tmp_path)]) == 1
    assert "zero" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(0.5, -0.04), (-0.04, 0.5)])
def test_ramp_loop_peak_and_band_from_the_start(tmp_path, first, second):
    # settle follows the rising supply, so its rise is read against half of that supply
    def current(t):
        rise = np.clip(t / 0.3e-6, 0, 1)
        return -10e-6 * rise * (1 + bumps(t, (0.6e-6, 0.3), (1.0e-6, -0.5), (2.0e-6, first), (2.5e-6, second)))

    ramp_raw(tmp_path / "ramp.raw", current, settle=((0.4e-6, True), (0.9e-6, False), (1.5e-6, True)))
    result = figures(post.ramp(tmp_path))
    assert result["loop_peak"] == pytest.approx(1.5, abs=1e-3)
    assert result["loop_band_pct"] == pytest.approx(50, abs=1e-2)


def test_ramp_loop_band_ignores_the_start_phase(tmp_path):
    ramp_raw(tmp_path / "ramp.raw", lambda t: 10e-6 * (1 + bumps(t, (0.6e-6, 0.8), (2.0e-6, 0.03))))
    result = figures(post.ramp(tmp_path))
    assert result["loop_peak"] == pytest.approx(1.8, abs=1e-3)
    assert result["loop_band_pct"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("vector", ["v(vdd)", post.SETTLE])
def test_ramp_without_a_vector_fails(tmp_path, vector):
    ramp_raw(tmp_path / "ramp.raw", lambda t: np.full_like(t, 10e-6), drop=vector)
    with pytest.raises(RawFileError):
        figures(post.ramp(tmp_path))


def test_ramp_where_settle_never_rises_fails(tmp_path):
    ramp_raw(tmp_path / "ramp.raw", lambda t: np.full_like(t, 10e-6), settle=())
    with pytest.raises(MeasureError, match="settle never rises"):
        figures(post.ramp(tmp_path))


# short start-up for the faults, and the bias block's gate stress through release and entry

START_CELLS = CASES / "start" / "cells.spice"


def start_raw(path, edges=((1.2e-6, False),), end=3.0e-6, drop=None, inner=None, pd=None):
    """A start-bench record: hold high from t = 0, then through each (time, rising) edge of edges until the
    entry, and high again after it; inner gives the stand-in netlist's inner nets as functions of time."""
    t = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    supply = np.full_like(t, 1.2)
    entry = edge(t, post.START_ENTRY, rising=True)
    hold = np.maximum(1 - settle_level(t, [(time, not rising) for time, rising in edges]), entry)
    pd = pd if pd is not None else edge(t, post.START_RELEASE, rising=False) + entry
    vectors = {"time": t, "v(vdd)": supply, "v(hold)": hold * supply, "v(pd)": pd * supply}
    for net in ("a", "b", "g2"):
        vectors[f"v(xtop.xbias.{net})"] = (inner or {}).get(net, lambda t: 0.6 + 0 * t)(t)
    if drop:
        del vectors[drop]
    write_raw(path / "start.raw", [("Transient Analysis", vectors)])
    shutil.copy(START_CELLS, path / "cells.spice")


@pytest.mark.parametrize("edges, high", [(((1.2e-6, False),), 1.0), (((0.5e-6, False),), 0.3),
                                         (((0.8e-6, False), (1.5e-6, True), (1.9e-6, False)), 1.0),
                                         ((), 2.5)])
def test_start_hold_high_from_release_to_entry(tmp_path, edges, high):
    # a hold that never falls reads the whole time to the entry, which fails its row
    start_raw(tmp_path, edges)
    assert figures(post.start(tmp_path))["hold_high_us"] == pytest.approx(high, abs=2e-3)


def test_start_where_hold_is_low_at_release_fails(tmp_path):
    start_raw(tmp_path, ((0.1e-6, False),))
    with pytest.raises(MeasureError, match="low at the release"):
        figures(post.start(tmp_path))


def test_start_record_cut_short_fails(tmp_path):
    start_raw(tmp_path, end=2.9e-6)
    with pytest.raises(MeasureError, match="short of"):
        figures(post.start(tmp_path))


@pytest.mark.parametrize("pd", [lambda t: edge(t, post.START_RELEASE, rising=False),
                                lambda t: edge(t, post.START_RELEASE, rising=True) * edge(t, post.START_ENTRY, False)])
def test_start_without_the_entry_or_with_pd_inverted_fails(tmp_path, pd):
    t = np.linspace(0, 3.0e-6, 3001)
    start_raw(tmp_path, pd=pd(t))
    with pytest.raises(MeasureError, match="pd is not low from"):
        figures(post.start(tmp_path))


@pytest.mark.parametrize("vector", ["v(vdd)", "v(hold)", "v(pd)", "v(xtop.xbias.g2)"])
def test_start_without_a_vector_fails(tmp_path, capsys, vector):
    start_raw(tmp_path, drop=vector)
    assert post.main(["post", "start", str(tmp_path)]) == 1
    assert "start" in capsys.readouterr().err


def test_start_garbled_raw_fails(tmp_path):
    start_raw(tmp_path)
    data = (tmp_path / "start.raw").read_bytes()
    (tmp_path / "start.raw").write_bytes(data[:len(data) // 2])
    assert post.main(["post", "start", str(tmp_path)]) == 1


def test_start_without_the_runs_netlist_fails(tmp_path):
    start_raw(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="netlist"):
        figures(post.start(tmp_path))


def pulse_at(time, width, height, level=0.6):
    return lambda t: np.where((t >= time) & (t <= time + width), height, level)


@pytest.mark.parametrize("a_dip, g2_dip, worst", [(-0.8, -0.6, (2.0, "xm1", "drain")),
                                                   (-0.6, -0.8, (2.0, "xm2", "source")),
                                                   (-1.5, 0.6, (1.2, "xm1", "source"))])
def test_start_gate_stress_is_the_worst_device_and_terminal(tmp_path, a_dip, g2_dip, worst):
    # xm1's drain a dips for 40 ns in power-down, with 1.2 V on its gate pd; xm2's gate g2 dips for 40 ns
    # while running, 1.2 V below its source at vdd. A dip of 5 ns does not last the 10 ns, which leaves
    # pd's 1.2 V against xm1's source at vss through power-down.
    a = pulse_at(0.1e-6, 40e-9 if a_dip > -1 else 5e-9, a_dip)
    start_raw(tmp_path, inner={"a": a, "g2": pulse_at(1.0e-6, 40e-9, g2_dip)})
    assert figures(post.start(tmp_path))["gate_stress_v"] == pytest.approx(worst[0], abs=1e-3)
    stress = post.gate_stress(post.read_plot(tmp_path, "start.raw"), START_CELLS.read_text())
    assert stress[0] == pytest.approx(worst[0], abs=1e-3)
    assert stress[1:] == worst[1:]


def test_start_gate_stress_counts_a_gate_above_its_source(tmp_path):
    start_raw(tmp_path, inner={"g2": pulse_at(1.0e-6, 40e-9, 3.0)})
    assert figures(post.start(tmp_path))["gate_stress_v"] == pytest.approx(2.4, abs=1e-3)


@pytest.mark.parametrize("old, new, match", [
    ("vss pd nbias", "vss nbias pd", "ports"),
    ("sg13_lv_pmos w", "sg13_lv_pmosx w", "unknown model"),
    ("xm1 a pd vss vss", "xm1 a pd vss", "terminals"),
    (".subckt wadtia_bias", ".subckt wadtia_bias2", "no subcircuit wadtia_bias"),
    (".ends wadtia_bias", "", "no subcircuit wadtia_bias that ends"),
    ("xm1 a pd vss vss sg13_lv_nmos", "xr2 a pd vss rppd", None),
])
def test_gate_stress_netlist_that_cannot_be_read_fails(tmp_path, old, new, match):
    start_raw(tmp_path)
    text = START_CELLS.read_text().replace(old, new)
    if match is None:
        # with xm1 gone and xm2 made a resistor too, the block holds no MOS device
        text = text.replace("xm2 b g2 vdd\n+ vdd sg13_lv_pmos", "xr3 b g2 vdd rppd")
        match = "no MOS device"
    with pytest.raises(MeasureError, match=match):
        post.gate_stress(post.read_plot(tmp_path, "start.raw"), text)


def glitch_raw(path, start_offset=0.03, run_offset=-0.02, m1_bump=0.15, m2_bump=0.1, pulses=None, drop=None):
    """A glitch-bench record: out steps away at the end of each pd pulse and settles with 0.3 us."""
    full = 1.2
    t = np.linspace(0, 21e-6, 42001)
    pulses = pulses if pulses is not None else (post.GLITCH_START, post.GLITCH_RUN)
    pd = np.zeros_like(t)
    for first, last in pulses:
        pd = np.maximum(pd, edge(t, first, rising=True) * edge(t, last, rising=False))
    pd = np.maximum(pd, edge(t, post.GLITCH_RELEASE, rising=False)) * full

    # the baseline before the second glitch is 2 mV above the final one
    out = np.full_like(t, 0.64)
    first_end, run_end = post.GLITCH_START[1], post.GLITCH_RUN[1]
    out += np.where((t > first_end) & (t <= post.GLITCH_RUN[0]), 2e-3 + start_offset * np.exp(-(t - first_end) / 0.3e-6), 0)
    out += np.where(t > run_end, run_offset * np.exp(-(t - run_end) / 0.3e-6), 0)

    source = np.full_like(t, 0.65)
    vin = 0.64 - m1_bump * gauss(t, 11.2e-6, 50e-9)
    vg = 0.64 - m2_bump * gauss(t, 1.3e-6, 50e-9)
    vectors = {"time": t, "v(pd)": pd, "v(out)": out, "v(in)": vin, "v(xtop.vg)": vg, "v(xtop.xcore.cs)": source}
    if drop:
        del vectors[drop]
    write_raw(path, [("Transient Analysis", vectors)])


@pytest.mark.parametrize("start_offset, run_offset", [(0.03, -0.02), (-0.02, 0.03)])
def test_glitch_settling_after_each_pulse(tmp_path, start_offset, run_offset):
    glitch_raw(tmp_path / "glitch.raw", start_offset, run_offset)
    result = figures(post.glitch(tmp_path))
    assert result["start_settle_us"] == pytest.approx(0.3 * np.log(abs(start_offset) / 5e-3), rel=1e-3)
    assert result["run_settle_us"] == pytest.approx(0.3 * np.log(abs(run_offset) / 5e-3), rel=1e-3)


@pytest.mark.parametrize("m1_bump, m2_bump", [(0.15, 0.1), (0.1, 0.15)])
def test_glitch_forward_bias_is_the_worse_device(tmp_path, m1_bump, m2_bump):
    glitch_raw(tmp_path / "glitch.raw", m1_bump=m1_bump, m2_bump=m2_bump)
    assert figures(post.glitch(tmp_path))["vsb_fwd_v"] == pytest.approx(0.16, abs=1e-6)


@pytest.mark.parametrize("pulses", [(post.GLITCH_START,), ((1.13e-6, 1.3e-6), post.GLITCH_RUN),
                                    (post.GLITCH_START, (11.05e-6, 11.1e-6))])
def test_glitch_without_its_pulses_fails(tmp_path, capsys, pulses):
    glitch_raw(tmp_path / "glitch.raw", pulses=pulses)
    assert post.main(["post", "glitch", str(tmp_path)]) == 1
    assert "pd" in capsys.readouterr().err


def test_glitch_unsettled_before_the_second_pulse_fails(tmp_path):
    # a 30 us time constant still moves by far more than 0.5 mV when the second pulse comes
    glitch_raw(tmp_path / "glitch.raw")
    plot = {name: np.real(vector) for name, vector in post.read_plot(tmp_path, "glitch.raw").vectors.items()}
    t = plot["time"]
    plot["v(out)"] = plot["v(out)"] + np.where(t < post.GLITCH_RUN[0], 0.01 * np.exp(-t / 30e-6), 0)
    write_raw(tmp_path / "glitch.raw", [("Transient Analysis", plot)])
    with pytest.raises(MeasureError, match="moves"):
        figures(post.glitch(tmp_path))


def test_glitch_without_common_source_fails(tmp_path):
    glitch_raw(tmp_path / "glitch.raw", drop="v(xtop.xcore.cs)")
    with pytest.raises(RawFileError):
        figures(post.glitch(tmp_path))


def test_missing_raw_fails(tmp_path, capsys):
    assert post.main(["post", "burst", str(tmp_path)]) == 1
    assert "burst" in capsys.readouterr().err


def test_garbled_raw_fails(tmp_path, capsys):
    burst_raw(tmp_path / "burst.raw", -0.3)
    data = (tmp_path / "burst.raw").read_bytes().replace(b"No. Points: 40001", b"No. Points: 4000x")
    (tmp_path / "burst.raw").write_bytes(data)
    assert post.main(["post", "burst", str(tmp_path)]) == 1


def test_unknown_bench_is_refused():
    assert post.main(["post", "nosuchbench"]) == 2


# trim search

def trim_raw(path, resistance, codes=range(post.TRIM_CODES), tester=post.TESTER_RESISTOR, vdd=1.08,
             levels=(0.3, 0.9)):
    """Tester sweeps as bench/trim.sp writes them, for a channel of DC transimpedance resistance(code)."""
    plots = []
    for code in codes:
        vectors = {}
        for source in levels:
            # virtual ground with a finite loop gain of 1000 and an output offset
            rf = resistance(code)
            current = (source - 0.55) / (tester + rf / 1000)
            ground = 0.55 + current * rf / 1000
            point = {"v(out)": 0.56 - current * rf, "v(in)": ground, "v(tester)": source,
                     "i(vtester)": -current, "v(vdd)": vdd}
            point.update({f"v(t{bit})": vdd * (code >> bit & 1) for bit in range(4)})
            for name, value in point.items():
                vectors.setdefault(name, []).append(value)
        plots.append(("DC transfer characteristic", {name: np.array(value) for name, value in vectors.items()}))
    write_raw(path, plots)


def slow_rf(code):
    return 5500 / (1 + 0.034 * (code - 8))


def test_trim_picks_the_code_nearest_5k(tmp_path):
    trim_raw(tmp_path / "trim.raw", slow_rf)
    result = figures(post.trim(tmp_path))
    assert result["trim_code"] == 11
    assert result["trim_zt_kohm"] == pytest.approx(slow_rf(11) / 1e3, rel=1e-9)
    assert result["trim_zt_0_kohm"] == pytest.approx(slow_rf(0) / 1e3, rel=1e-9)
    assert result["trim_zt_15_kohm"] == pytest.approx(slow_rf(15) / 1e3, rel=1e-9)


def test_trim_holds_a_code(tmp_path):
    trim_raw(tmp_path / "trim.raw", slow_rf)
    result = figures(post.trim(tmp_path, held=8))
    assert result["trim_code"] == 8
    assert result["trim_zt_kohm"] == pytest.approx(5.5, rel=1e-9)
    with pytest.raises(MeasureError):
        figures(post.trim(tmp_path, held=16))


def test_trim_out_of_reach_fails(tmp_path):
    trim_raw(tmp_path / "trim.raw", lambda code: 6200 / (1 + 0.034 * (code - 8)))
    with pytest.raises(MeasureError, match="outside the span"):
        figures(post.trim(tmp_path))


@pytest.mark.parametrize("codes", [range(15), [*range(8), 9, 8, *range(10, 16)]])
def test_trim_missing_or_swapped_code_fails(tmp_path, codes):
    trim_raw(tmp_path / "trim.raw", slow_rf, codes=codes)
    with pytest.raises(MeasureError):
        figures(post.trim(tmp_path))


def test_trim_wrong_tester_resistor_fails(tmp_path):
    trim_raw(tmp_path / "trim.raw", slow_rf, tester=50e3)
    with pytest.raises(MeasureError, match="ammeter"):
        figures(post.trim(tmp_path))


def test_trim_sweep_of_one_level_fails(tmp_path):
    trim_raw(tmp_path / "trim.raw", slow_rf, levels=(0.3,))
    with pytest.raises(MeasureError, match="tester levels"):
        figures(post.trim(tmp_path))


def test_trim_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError):
        figures(post.trim(tmp_path))


# self-test: eight injections in each of two decks

SELFTEST_TAU = 10e-9
SELFTEST_CHARGE = 0.6e-12


def selftest_raws(folder, steady_errors, ramp_errors, ramp_pulses=8):
    """ac.raw with a flat -5 kOhm response, and both self-test decks with pulses off by the given fractions."""
    f = np.logspace(3, 9.5, 400)
    write_raw(folder / "ac.raw", [("AC Analysis", {"frequency": f, "v(out)": np.full(f.size, -5e3 + 0j)})])

    t = np.arange(0, 14e-6, 0.5e-9)
    for stem, start, errors, count in (("selftest", 1.2e-6, steady_errors, 8),
                                       ("selftest_ramp", 1.0e-6, ramp_errors, ramp_pulses)):
        current = np.zeros_like(t)
        out = np.full_like(t, 0.7)
        inj = np.zeros_like(t)
        for number in range(count):
            edge = start + 2.6e-6 + number * 1e-6
            after = np.clip(t - edge, 0, None)
            shape = SELFTEST_CHARGE * after / SELFTEST_TAU ** 2 * np.exp(-after / SELFTEST_TAU)
            current += shape
            out -= 5e3 * (1 + errors[number]) * shape
            inj[(t >= edge) & (t < edge + 500e-9)] = 1.2
        vectors = {"time": t, "v(out)": out, "v(inj)": inj}
        if stem == "selftest":
            vectors["v(pd)"] = np.where((t > 10e-9) & (t < start), 1.2, 0.0)
        else:
            vectors["v(vdd)"] = np.clip(t / 1e-6, 0, 1) * 1.2
        # the resistor's current runs from the input into the cap, against the injected charge
        vectors[post.INJECTOR_CURRENT] = -current
        write_raw(folder / f"{stem}.raw", [("Transient Analysis", vectors)])


LOW = [0.01, -0.005, 0.002, 0.0, 0.004, -0.003, 0.001, 0.002]
HIGH = [0.01, -0.03, 0.002, 0.0, 0.004, -0.003, 0.001, 0.02]


@pytest.mark.parametrize("steady, ramp", [(LOW, HIGH), (HIGH, LOW)])
def test_selftest_worst_over_both_decks(tmp_path, steady, ramp):
    selftest_raws(tmp_path, steady, ramp)
    result = figures(post.selftest(tmp_path))
    assert result["steady_pulse_error_pct"] == pytest.approx(100 * max(map(abs, steady)), abs=0.02)
    assert result["ramp_pulse_error_pct"] == pytest.approx(100 * max(map(abs, ramp)), abs=0.02)
    assert result["pulse_error_pct"] == pytest.approx(3.0, abs=0.02)


def test_selftest_peaks_and_charges(tmp_path):
    selftest_raws(tmp_path, LOW, HIGH)
    result = figures(post.selftest(tmp_path))

    # q t / tau^2 e^(-t / tau) peaks at q / (e tau), 22.07 uA for 0.6 pC in 10 ns
    top = SELFTEST_CHARGE / (np.e * SELFTEST_TAU)
    for prefix, errors in (("steady", LOW), ("ramp", HIGH)):
        for number in (1, 2, 8):
            assert result[f"{prefix}_peak_{number}_mv"] == pytest.approx(-5e3 * top * (1 + errors[number - 1]) * 1e3,
                                                                         rel=1e-3)
            assert result[f"{prefix}_charge_{number}_pc"] == pytest.approx(0.6, rel=1e-3)


def test_selftest_missing_ramp_deck_fails(tmp_path):
    selftest_raws(tmp_path, LOW, LOW)
    (tmp_path / "selftest_ramp.raw").unlink()
    with pytest.raises(RawFileError):
        figures(post.selftest(tmp_path))


def test_selftest_ramp_deck_short_of_pulses_fails(tmp_path):
    selftest_raws(tmp_path, LOW, LOW, ramp_pulses=7)
    with pytest.raises(MeasureError, match="never crosses"):
        figures(post.selftest(tmp_path))


def test_selftest_unknown_entry_fails(tmp_path):
    selftest_raws(tmp_path, LOW, LOW)
    with pytest.raises(MeasureError, match="entry"):
        post.selftest_start(post.read_plot(tmp_path, "selftest.raw"), "clock")


def pad_ac_raw(folder, capacitance=0.3e-12, leakage=1e-9):
    """ac_pad's files: a 5 kOhm single pole at 4 MHz, a pad cell of capacitance, leakage into the pin."""
    f = np.logspace(3, np.log10(2e9), 301)
    pin = 1e-3 * (1 + 1j * f / 1e5)
    vectors = {"frequency": f + 0j, "v(out)": 5e3 / (1 + 1j * f / 4e6), "v(pad)": pin,
               "i(vpad)": 2j * np.pi * f * capacitance * pin}
    write_raw(folder / "ac.raw", [("AC Analysis", vectors)])
    point = {"v(out)": np.array([0.7]), "v(pad)": np.array([0.7]), "i(vpad)": np.array([-leakage])}
    write_raw(folder / "pad_op.raw", [("Operating Point", point)])


@pytest.mark.parametrize("leakage", [1e-9, -0.5e-9])
def test_ac_pad_capacitance_leakage_and_shift(tmp_path, leakage):
    pad_ac_raw(tmp_path, leakage=leakage)
    result = figures(post.ac_pad(tmp_path))
    assert result["f3db_mhz"] == pytest.approx(4.0, rel=0.01)
    assert result["pad_cap_pf"] == pytest.approx(0.3, rel=1e-3)
    assert result["pad_leak_na"] == pytest.approx(leakage * 1e9, rel=1e-6)

    # current into the pin leaves through Rf, so the output falls
    assert result["pad_shift_uv"] == pytest.approx(-leakage * 5e3 * 1e6, rel=1e-3)


def test_ac_pad_inductive_cell_fails(tmp_path):
    pad_ac_raw(tmp_path, capacitance=-0.3e-12)
    with pytest.raises(MeasureError):
        figures(post.ac_pad(tmp_path))


def test_ac_pad_without_operating_point_fails(tmp_path, capsys):
    pad_ac_raw(tmp_path)
    (tmp_path / "pad_op.raw").unlink()
    assert post.main(["post", "ac_pad", str(tmp_path)]) == 1
    assert "pad_op.raw" in capsys.readouterr().err


def pad_series_raw(path, resistances, bandwidth=lambda ohms: 3.6e6 - 2e3 * ohms):
    """pad_series.raw: one sweep a resistance, each a single pole at bandwidth(ohms)."""
    f = np.logspace(3, 8, 251)
    plots = []
    for ohms in resistances:
        current = 0.999 + 0.01j
        pin = 1e-3 + 0j
        vectors = {"frequency": f + 0j, "v(out)": 5.4e3 / (1 + 1j * f / bandwidth(ohms)),
                   "v(in)": np.full(f.size, pin + ohms * current), "v(pad)": np.full(f.size, pin),
                   "i(vseries)": np.full(f.size, current)}
        plots.append(("AC Analysis", vectors))
    write_raw(path, plots)


def test_pad_series_limit(tmp_path):
    # 3.6 MHz less 2 kHz an Ohm reaches 3 MHz at 300 Ohm
    pad_series_raw(tmp_path / "pad_series.raw", [1e-3, 100, 200, 250, 350, 400])
    result = figures(post.pad_series(tmp_path))
    assert result["series_limit_ohm"] == pytest.approx(300, rel=1e-3)
    assert result["f3db_series_0_mhz"] == pytest.approx(3.6, rel=1e-3)


def test_pad_series_that_never_reaches_the_limit_fails(tmp_path):
    pad_series_raw(tmp_path / "pad_series.raw", [1e-3, 100, 200])
    with pytest.raises(MeasureError, match="stays above"):
        figures(post.pad_series(tmp_path))


def test_pad_series_out_of_order_fails(tmp_path):
    pad_series_raw(tmp_path / "pad_series.raw", [1e-3, 400, 200])
    with pytest.raises(MeasureError, match="do not rise"):
        figures(post.pad_series(tmp_path))


# supply dip

def dip_raw(path, settle_tau=0.4e-6, offset=-0.03, m1_bump=0.15, m2_bump=0.1, hold_span=(6.3e-6, 7.7e-6),
            step_hold=None, drop=None, dip_depth=0.3, ringing=0.0, drift=0.0, end=27.5e-6):
    """A dip-bench record: the 50 mV step, a dip of dip_depth, hold high over hold_span, then out settling."""
    full = 1.08
    t = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    supply = np.interp(t, [0, 4e-6, 4.01e-6, 5.01e-6, 5.02e-6, 6e-6, 6.1e-6, 7.1e-6, post.DIP_RETURN, end],
                       [full, full, full - 0.05, full - 0.05, full, full, full - dip_depth, full - dip_depth, full, full])

    after = np.clip(t - post.DIP_RETURN, 0, None)
    out = np.where(t < post.DIP_RETURN, 0.64, 0.64 + offset * np.exp(-after / settle_tau))
    out += ringing * np.cos(2 * np.pi * after / 0.3e-6)
    out += drift * after / 20e-6

    # the source sits 10 mV above its wells except for one bump under each device
    source = np.full_like(t, 0.65)
    vin = 0.64 - m1_bump * gauss(t, 7.5e-6, 50e-9)
    vg = 0.64 - m2_bump * gauss(t, 2e-6, 50e-9)

    # hold follows the supply while high, with 10 ns edges
    hold = np.zeros_like(t)
    for first, last in [hold_span] + ([step_hold] if step_hold else []):
        hold = np.maximum(hold, np.clip(np.minimum(t - first + 5e-9, last + 5e-9 - t) / 10e-9, 0, 1))
    hold *= supply

    vectors = {"time": t, "v(out)": out, "v(in)": vin, "v(xtop.vg)": vg, "v(xtop.xcore.cs)": source,
               "v(hold)": hold, "v(vdd)": supply}
    if drop:
        del vectors[drop]
    write_raw(path, [("Transient Analysis", vectors)])


@pytest.mark.parametrize("offset", [-0.03, 0.02])
def test_dip_settling_from_the_return_of_vdd(tmp_path, offset):
    dip_raw(tmp_path / "dip.raw", offset=offset)
    result = figures(post.dip(tmp_path))
    assert result["settle_us"] == pytest.approx(0.4 * np.log(abs(offset) / 5e-3), rel=1e-3)


@pytest.mark.parametrize("m1_bump, m2_bump", [(0.15, 0.1), (0.1, 0.15)])
def test_dip_forward_bias_is_the_worse_device_over_the_whole_run(tmp_path, m1_bump, m2_bump):
    dip_raw(tmp_path / "dip.raw", m1_bump=m1_bump, m2_bump=m2_bump)
    result = figures(post.dip(tmp_path))
    assert result["vsb_fwd_v"] == pytest.approx(0.16, abs=1e-6)


def test_dip_hold_time_at_half_the_dipped_supply(tmp_path):
    dip_raw(tmp_path / "dip.raw", hold_span=(6.3e-6, 7.7e-6))
    result = figures(post.dip(tmp_path))
    assert result["hold_high_us"] == pytest.approx(1.4, abs=2e-3)
    assert result["step_hold_high_us"] == 0


def test_dip_hold_during_the_step_is_counted_apart(tmp_path):
    dip_raw(tmp_path / "dip.raw", step_hold=(4.2e-6, 4.45e-6))
    result = figures(post.dip(tmp_path))
    assert result["step_hold_high_us"] == pytest.approx(0.25, abs=2e-3)
    assert result["hold_high_us"] == pytest.approx(1.4, abs=2e-3)


def test_dip_where_hold_never_rises(tmp_path):
    dip_raw(tmp_path / "dip.raw", hold_span=(40e-6, 41e-6))
    result = figures(post.dip(tmp_path))
    assert result["hold_high_us"] == 0
    assert result["step_hold_high_us"] == 0


def test_high_time_interpolates_the_crossings():
    # a triangle from 0 to 1.2 V and back over 2 us on a 1.2 V supply sits above 0.6 V for 1 us
    t = np.array([0, 1e-6, 2e-6, 3e-6])
    level = np.array([0, 1.2, 0, 0])
    supply = np.full(4, 1.2)
    assert post.high_time(t, level, supply, 0, 3e-6) == pytest.approx(1e-6, rel=1e-9)
    assert post.high_time(t, level, supply, 1e-6, 3e-6) == pytest.approx(0.5e-6, rel=1e-9)


@pytest.mark.parametrize("window", [(-1e-6, 2e-6), (1e-6, 4e-6), (2e-6, 1e-6)])
def test_high_time_outside_the_record_fails(window):
    t = np.array([0, 1e-6, 2e-6, 3e-6])
    with pytest.raises(MeasureError):
        post.high_time(t, np.zeros(4), np.full(4, 1.2), *window)


def test_high_time_with_nan_fails():
    t = np.array([0, 1e-6, 2e-6, 3e-6])
    with pytest.raises(MeasureError):
        post.high_time(t, np.array([0, np.nan, 0, 0]), np.full(4, 1.2), 0, 3e-6)


def test_dip_missing_from_the_record_fails(tmp_path):
    dip_raw(tmp_path / "dip.raw", dip_depth=0.0)
    with pytest.raises(MeasureError, match="does not dip"):
        figures(post.dip(tmp_path))


def test_dip_that_never_settles_fails(tmp_path, capsys):
    dip_raw(tmp_path / "dip.raw", ringing=0.02)
    assert post.main(["post", "dip", str(tmp_path)]) == 1
    assert "still moves" in capsys.readouterr().err


def test_dip_final_value_that_still_drifts_fails(tmp_path, capsys):
    # 2 mV over the last 20 us is 0.5 mV over the last 5 us and a little more, so it is refused
    dip_raw(tmp_path / "dip.raw", drift=2.2e-3)
    assert post.main(["post", "dip", str(tmp_path)]) == 1
    assert "still moves" in capsys.readouterr().err


def test_dip_final_value_with_a_small_drift_is_taken(tmp_path):
    # 1.6 mV over 20 us moves 0.4 mV over the last 5 us; the final value is the mean of the last 0.5 us
    dip_raw(tmp_path / "dip.raw", drift=1.6e-3)
    result = figures(post.dip(tmp_path))
    final = 0.64 + 1.6e-3 * (20.3e-6 - 0.25e-6) / 20e-6
    assert result["settle_us"] == pytest.approx(0.4 * np.log(0.03 / (5e-3 - (final - 0.64))), rel=0.02)


def test_dip_record_shorter_than_20_us_after_the_return_fails(tmp_path, capsys):
    dip_raw(tmp_path / "dip.raw", end=26e-6)
    assert post.main(["post", "dip", str(tmp_path)]) == 1
    assert "short of 20 us" in capsys.readouterr().err


def test_dip_without_hold_fails(tmp_path, capsys):
    dip_raw(tmp_path / "dip.raw", drop="v(hold)")
    assert post.main(["post", "dip", str(tmp_path)]) == 1
    assert "v(hold)" in capsys.readouterr().err


def test_dip_missing_or_garbled_raw_fails(tmp_path):
    assert post.main(["post", "dip", str(tmp_path)]) == 1
    dip_raw(tmp_path / "dip.raw")
    data = (tmp_path / "dip.raw").read_bytes()
    (tmp_path / "dip.raw").write_bytes(data[: len(data) // 2])
    assert post.main(["post", "dip", str(tmp_path)]) == 1


# supply sweep of the reference current

def supply_raw(path, slopes, nominal=1.2, drop=None, sign=-1):
    """A DC sweep from 1.08 to 1.32 V whose current changes by slopes[0] %/V below nominal and slopes[1] above."""
    v = np.linspace(1.08, 1.32, 25)
    relative = np.where(v < nominal, slopes[0] * (v - nominal), slopes[1] * (v - nominal)) / 100
    vectors = {"v(vdd)": v, "v(high)": np.full_like(v, nominal), post.IREF_CURRENT: sign * 20e-6 * (1 + relative)}
    if drop:
        del vectors[drop]
    write_raw(path, [("DC transfer characteristic", vectors)])


@pytest.mark.parametrize("slopes", [(0.3, -0.8), (-0.8, 0.3)])
def test_supply_worst_slope_either_side(tmp_path, slopes):
    supply_raw(tmp_path / "supply.raw", slopes)
    result = figures(post.supply(tmp_path))
    assert result["iref_sens_pct_v"] == pytest.approx(0.8, rel=1e-6)
    assert result["iref_ua"] == pytest.approx(20.0, rel=1e-9)


def test_supply_slope_is_relative_to_nominal(tmp_path):
    # 2 %/V about a nominal of 1.08 V, the slow corner's own supply
    supply_raw(tmp_path / "supply.raw", (2.0, 2.0), nominal=1.08, sign=1)
    result = figures(post.supply(tmp_path))
    assert result["iref_sens_pct_v"] == pytest.approx(2.0, rel=1e-6)
    assert result["iref_ua"] == pytest.approx(20.0, rel=1e-9)


def test_supply_current_changing_sign_fails(tmp_path):
    supply_raw(tmp_path / "supply.raw", (0.0, 0.0))
    data = post.read_plot(tmp_path, "supply.raw")
    vectors = {name: np.real(data[name]) for name in ("v(vdd)", "v(high)", post.IREF_CURRENT)}
    vectors[post.IREF_CURRENT][5] = 1e-6
    write_raw(tmp_path / "supply.raw", [("DC transfer characteristic", vectors)])
    with pytest.raises(MeasureError, match="sign"):
        figures(post.supply(tmp_path))


def test_supply_nominal_outside_sweep_fails(tmp_path):
    supply_raw(tmp_path / "supply.raw", (0.1, 0.1), nominal=1.4)
    with pytest.raises(MeasureError, match="outside"):
        figures(post.supply(tmp_path))


def test_supply_without_current_fails(tmp_path, capsys):
    supply_raw(tmp_path / "supply.raw", (0.1, 0.1), drop=post.IREF_CURRENT)
    assert post.main(["post", "supply", str(tmp_path)]) == 1
    assert "ibody" in capsys.readouterr().err


def test_supply_nan_fails(tmp_path):
    supply_raw(tmp_path / "supply.raw", (0.1, 0.1))
    data = post.read_plot(tmp_path, "supply.raw")
    vectors = {name: np.real(data[name]) for name in ("v(vdd)", "v(high)", post.IREF_CURRENT)}
    vectors[post.IREF_CURRENT][3] = np.nan
    write_raw(tmp_path / "supply.raw", [("DC transfer characteristic", vectors)])
    with pytest.raises(MeasureError, match="NaN"):
        figures(post.supply(tmp_path))


# supply ripple and a pulse, neither of which may raise hold

def ripple_raw(path, hold_spans=(), amplitude=0.02, depth=0.4, drop=None, end=7.5e-6):
    """A ripple-bench record: 20 mV at 10 MHz on the supply from 4 us, a pulse of depth at 6 us."""
    full = 1.2
    t = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    supply = full + np.where(t >= post.RIPPLE_START, amplitude * np.sin(2 * np.pi * 10e6 * (t - post.RIPPLE_START)), 0)
    out = 0.64 - depth * gauss(t, post.RIPPLE_FIRE + 50e-9, 30e-9)

    # hold is high in power-down until 1.4 us and over each span, with 10 ns edges
    hold = np.zeros_like(t)
    for first, last in ((0, 1.4e-6),) + tuple(hold_spans):
        hold = np.maximum(hold, np.clip(np.minimum(t - first + 5e-9, last + 5e-9 - t) / 10e-9, 0, 1))
    hold *= supply

    vectors = {"time": t, "v(out)": out, "v(hold)": hold, "v(vdd)": supply}
    if drop:
        del vectors[drop]
    write_raw(path, [("Transient Analysis", vectors)])


def test_ripple_that_leaves_hold_low(tmp_path):
    ripple_raw(tmp_path / "ripple.raw")
    assert figures(post.ripple(tmp_path))["hold_high_us"] == 0


@pytest.mark.parametrize("spans, high", [(((4.5e-6, 4.8e-6),), 0.3), (((6.1e-6, 6.7e-6), (3.6e-6, 3.7e-6)), 0.7)])
def test_ripple_counts_each_rise_of_hold(tmp_path, spans, high):
    ripple_raw(tmp_path / "ripple.raw", hold_spans=spans)
    assert figures(post.ripple(tmp_path))["hold_high_us"] == pytest.approx(high, abs=3e-3)


def test_ripple_where_hold_never_falls(tmp_path):
    ripple_raw(tmp_path / "ripple.raw", hold_spans=((1.4e-6, 7.5e-6),))
    assert figures(post.ripple(tmp_path))["hold_high_us"] == pytest.approx(4.0, abs=3e-3)


@pytest.mark.parametrize("amplitude", [0.0, 0.01, 0.04])
def test_ripple_of_the_wrong_size_fails(tmp_path, amplitude):
    ripple_raw(tmp_path / "ripple.raw", amplitude=amplitude)
    with pytest.raises(MeasureError, match="swings"):
        figures(post.ripple(tmp_path))


@pytest.mark.parametrize("depth", [0.0, -0.4])
def test_ripple_without_a_falling_pulse_fails(tmp_path, depth):
    ripple_raw(tmp_path / "ripple.raw", depth=depth)
    with pytest.raises(MeasureError, match="not a pulse"):
        figures(post.ripple(tmp_path))


def test_ripple_record_that_stops_at_the_pulse_fails(tmp_path):
    ripple_raw(tmp_path / "ripple.raw", end=6.5e-6)
    with pytest.raises(MeasureError, match="record ends"):
        figures(post.ripple(tmp_path))


@pytest.mark.parametrize("vector", ["v(hold)", "v(vdd)"])
def test_ripple_without_a_vector_fails(tmp_path, capsys, vector):
    ripple_raw(tmp_path / "ripple.raw", drop=vector)
    assert post.main(["post", "ripple", str(tmp_path)]) == 1
