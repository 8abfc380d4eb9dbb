import numpy as np
import pytest

from rawwriter import write_raw
from wadtia import model, modelbench
from wadtia.measure import MeasureError
from wadtia.rawfile import RawFileError

R = 5e3
TAU_LOOP = 40e-9
DETECTOR = model.Detector(cells=2500, cd=20e-15, cq=0.0, rq=600e3, cell_charge=50e-15)


def linear_table(gain):
    current = np.linspace(-50e-6, 150e-6, 201)
    return current, 0.7 + gain * current


def single_pole(detector=DETECTOR, output=None):
    """H(s) = -R / (1 + s TAU_LOOP), written as r / (s - p)."""
    current, out = linear_table(-R) if output is None else output
    f = np.array([1e3, 1e9])
    return model.Channel(detector, np.array([-1 / TAU_LOOP + 0j]), np.array([-R / TAU_LOOP + 0j]), current, out,
                         f, np.full(2, 1e-8), 1e-6, "test")


def three_poles(f, gain=-5e3, f0=4e6, quality=0.75, fp=60e6):
    s = 2j * np.pi * f
    w0, wp = 2 * np.pi * f0, 2 * np.pi * fp
    return gain * w0 ** 2 / (s ** 2 + s * w0 / quality + w0 ** 2) / (1 + s / wp)


# detector

def test_detector_from_the_bench():
    detector = model.read_detector()
    assert detector.tau_slow == pytest.approx(12e-9)
    assert detector.fast_share == pytest.approx(0.1)
    assert detector.cell_charge == pytest.approx(50e-15)
    assert detector.cells == 2500


def test_detector_missing_or_without_values(tmp_path):
    with pytest.raises(MeasureError):
        model.read_detector(tmp_path / "nothing.spice")
    (tmp_path / "sipm.spice").write_text(".subckt sipm out cathode\n.param cd=18f\n.ends\n")
    with pytest.raises(MeasureError, match="ncell"):
        model.read_detector(tmp_path / "sipm.spice")


@pytest.mark.parametrize("text, value", [("18f", 18e-15), ("600k", 600e3), ("10meg", 10e6), ("2.5", 2.5)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(MeasureError):
        model.spice_number("18ff")


# pulses with known answers

def test_cell_pulse_through_one_pole():
    # Q / tau exp(-t / tau) into -R / (1 + s T) gives -R Q (exp(-t / tau) - exp(-t / T)) / (tau - T)
    channel = single_pole()
    tau = DETECTOR.tau_slow
    charge = 100 * DETECTOR.cell_charge
    t = np.arange(0, 1e-6, 0.05e-9)
    pulse = channel.cell_pulse(t, 100)
    expected = -R * charge * (np.exp(-t / tau) - np.exp(-t / TAU_LOOP)) / (tau - TAU_LOOP)
    assert np.max(np.abs(pulse - expected)) < 1e-6

    # peak at tau T ln(T / tau) / (T - tau)
    when = tau * TAU_LOOP * np.log(TAU_LOOP / tau) / (TAU_LOOP - tau)
    height = -R * charge * (np.exp(-when / tau) - np.exp(-when / TAU_LOOP)) / (tau - TAU_LOOP)
    assert model.pulse_peak(t, pulse) == pytest.approx(height, rel=1e-4)
    assert height == pytest.approx(-0.37307, rel=1e-4)
    assert np.trapezoid(pulse, t) == pytest.approx(-R * charge, rel=1e-3)


def test_fast_share_arrives_at_once():
    detector = model.Detector(cells=2500, cd=18e-15, cq=2e-15, rq=600e3, cell_charge=50e-15)
    channel = single_pole(detector)
    charge = 10 * detector.cell_charge
    t = np.array([-1e-9, 0.0, 2e-6])
    pulse = channel.cell_pulse(t, 10)

    # nothing before the fire, the Cq share through the loop's pole at once, and the whole charge in the integral
    assert pulse[0] == 0
    assert pulse[1] == pytest.approx(-R * 0.1 * charge / TAU_LOOP, rel=1e-9)
    dense = np.arange(0, 2e-6, 0.02e-9)
    assert np.trapezoid(channel.cell_pulse(dense, 10), dense) == pytest.approx(-R * charge, rel=2e-3)


def test_light_pulse_integral_and_sign():
    channel = single_pole(model.Detector(cells=2500, cd=18e-15, cq=2e-15, rq=600e3, cell_charge=50e-15))
    t = np.arange(0, 40e-6, 1e-9)
    pulse = channel.light_pulse(t, [1000, 2000], 4.4e-6)
    areas = np.trapezoid(pulse, t, axis=1)
    assert areas == pytest.approx([-R * 1000 * 50e-15, -R * 2000 * 50e-15], rel=2e-3)

    # a slow light is a current, so the peak is R q N / decay, less the 4% that the light decays while the pole rises
    assert pulse[1].min() == pytest.approx(-R * 2000 * 50e-15 / 4.4e-6 * 0.958, rel=0.01)


def test_large_signal_transfer_applies_and_refuses_the_outside():
    current, out = linear_table(-R)
    bent = out + 2e3 * current ** 2 * 1e3
    channel = single_pole(output=(current, bent))
    assert channel.large_signal(-0.25) == pytest.approx(-0.25 + 2e6 * (50e-6) ** 2, rel=1e-3)
    with pytest.raises(MeasureError):
        channel.large_signal(-1.0)


@pytest.mark.parametrize("current, output", [
    ([0, 1e-6, 1e-6], [0.7, 0.69, 0.68]),
    ([0, 1e-6, 2e-6], [0.7, 0.71, 0.72]),
    ([0, 1e-6], [0.7, 0.69]),
])
def test_transfer_table_refuses_garbled_sweeps(current, output):
    with pytest.raises(MeasureError):
        model.transfer_table(current, output)


# fitting

def test_fit_finds_known_poles_and_gain():
    f = np.logspace(3, 9, 301)
    poles, residues, error = model.fit_poles(f, three_poles(f), 3, 50e6)
    figures = model.pole_figures(poles)
    assert error < 1e-6
    assert figures[0] == pytest.approx((4e6, 0.75), rel=1e-5)
    assert figures[1] == pytest.approx((60e6, 0.5), rel=1e-5)
    assert np.real(-np.sum(residues / poles)) == pytest.approx(-5e3, rel=1e-6)


def test_fit_at_the_bench_order_keeps_the_gain():
    f = np.logspace(3, 9, 301)
    poles, residues, error = model.fit_poles(f, three_poles(f, gain=-4.5e3), modelbench.ORDER, modelbench.FIT_MAX)
    assert error < 1e-3
    assert np.real(-np.sum(residues / poles)) == pytest.approx(-4.5e3, rel=1e-4)


def test_pairing_takes_the_dust_off_a_slow_real_pole():
    # poles as the eigenvalue solver gave them for a fit at fast: 0.015 of dust on a 7.6 kHz real pole
    poles = np.array([-4.27e8 + 1.7e-3j, 6.74e7 + 0.108j, -2.05e7 - 2.17e7j, -2.05e7 + 2.17e7j, 7.62e3 + 0.0152j])
    paired = model._paired(poles)
    assert np.all(paired[:3].imag == 0)
    assert sorted(paired[:3].real) == pytest.approx([-4.27e8, 7.62e3, 6.74e7])
    assert paired[3] == pytest.approx(-2.05e7 + 2.17e7j) and paired[4] == np.conj(paired[3])


def test_pairing_refuses_an_unpaired_complex_pole():
    with pytest.raises(MeasureError, match="conjugate pairs"):
        model._paired(np.array([-1e6 + 2e5j, -1e6 + 3e5j, -5e5 - 2e5j]))


def test_fit_refuses_short_or_broken_data():
    f = np.logspace(3, 9, 301)
    with pytest.raises(MeasureError):
        model.fit_poles(f[:4], three_poles(f[:4]), 3, 50e6)
    broken = three_poles(f)
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        model.fit_poles(f, broken, 3, 50e6)


# statistics and figures

def test_poisson_counts_with_a_fixed_seed():
    counts = model.photoelectrons(np.random.default_rng(7), 2160, 40000)
    assert counts.mean() == pytest.approx(2160, abs=3 * np.sqrt(2160 / 40000))
    assert counts.var() == pytest.approx(2160, rel=0.03)
    again = model.photoelectrons(np.random.default_rng(7), 2160, 40000)
    assert np.array_equal(counts, again)
    with pytest.raises(MeasureError):
        model.photoelectrons(np.random.default_rng(7), 0, 10)


def test_arrivals_lose_the_wake_up():
    times, lost = model.arrivals(np.random.default_rng(3), 1e6, 1e-3, 100e-6)
    assert lost == pytest.approx(100, abs=40)
    assert times.size == pytest.approx(900, abs=100)
    assert times.min() >= 100e-6


def test_noise_follows_its_density():
    channel = single_pole()
    channel.noise_f = np.array([1e3, 20e6])
    channel.noise_density = np.full(2, 100e-9)
    records = channel.noise(np.random.default_rng(5), 20, 8192, 5e-9)
    expected = 100e-9 * np.sqrt(20e6 - 1e3)
    assert np.std(records) == pytest.approx(expected, rel=0.03)
    assert channel.noise_rms() == pytest.approx(100e-9 * np.sqrt(20e6 - 1e3), rel=1e-6)


def test_resolution_of_a_known_line():
    values = np.random.default_rng(11).normal(500.0, 10.0, 50000)
    centre, fwhm, ratio = model.resolution(values)
    assert centre == pytest.approx(500.0, rel=2e-3)
    assert fwhm == pytest.approx(23.548, rel=0.03)
    assert ratio == pytest.approx(0.047096, rel=0.03)


def test_resolution_refuses_too_few_or_broken_values():
    with pytest.raises(MeasureError):
        model.resolution(np.ones(50))
    with pytest.raises(MeasureError):
        model.resolution(np.append(np.ones(200), np.nan))


@pytest.mark.parametrize("order", [1, -1])
def test_line_deviation_in_both_orders(order):
    x = np.array([1.0, 2.0, 3.0, 4.0])[::order]
    y = np.array([1.0, 2.0, 3.0, 3.8])[::order]
    slope = np.sum(x * y) / np.sum(x * x)
    worst = np.max(np.abs(y - slope * x)) / 3.8 * 100
    assert model.line_deviation(x, y) == pytest.approx(worst)
    assert model.line_deviation(x, y) == pytest.approx(2.456, abs=0.001)


def test_nonlinearity_of_a_linear_and_a_bent_channel():
    inl, cells = model.integral_nonlinearity(single_pole())
    assert inl < 0.01

    # 0.4 V at the peak of a 40 ns pole and a 12 ns cell
    assert cells == pytest.approx(0.4 / 0.37307 * 100, rel=1e-3)

    current, out = linear_table(-R)
    bent = out + 0.05 / 80e-6 ** 2 * np.clip(current, 0, None) ** 2
    inl, _ = model.integral_nonlinearity(single_pole(output=(current, bent)))
    assert 1 < inl < 10


def test_parameters_survive_the_file(tmp_path):
    channel = single_pole()
    channel.save(tmp_path / "model.json")
    again = model.Channel.load(tmp_path / "model.json")
    assert again.gain == pytest.approx(channel.gain)
    assert again.detector == channel.detector
    (tmp_path / "broken.json").write_text('{"poles": [1, 2')
    with pytest.raises(MeasureError):
        model.Channel.load(tmp_path / "broken.json")
    with pytest.raises(MeasureError):
        model.Channel.load(tmp_path / "missing.json")


# the command bench on synthetic raw files

def write_bench_raws(folder, burst_scale=1.0):
    f = np.logspace(3, np.log10(2e9), 400)
    transfer = three_poles(f)
    write_raw(folder / "ac.raw", [("AC Analysis", {"frequency": f + 0j, "v(out)": transfer})])
    spectrum = np.logspace(np.log10(500), np.log10(40e6), 100)
    write_raw(folder / "noise.raw", [("Noise Spectral Density Curves",
                                       {"frequency": spectrum, "onoise_spectrum": np.full(spectrum.size, 1e-7)})])
    current, out = linear_table(-5e3)
    write_raw(folder / "model_dc.raw", [("DC transfer characteristic", {"i(i-sweep)": current, "v(out)": out})])

    t = np.linspace(0, 22e-6, 22001)
    settling = np.where(t > 1e-6, np.exp(-np.clip(t - 1e-6, 0, None) / 0.2e-6), 1.0)
    write_raw(folder / "wake.raw", [("Transient Analysis",
                                     {"time": t, "v(out)": 0.7 + 0.5 * settling, "v(xtop.vg)": 0.7 + 0.5 * settling})])

    # the burst follows the fitted model, so its peak error is 0 when unscaled
    poles, residues, _ = model.fit_poles(f, transfer, modelbench.ORDER, modelbench.FIT_MAX)
    channel = model.Channel(model.read_detector(), poles, residues, current, out, spectrum,
                            np.full(spectrum.size, 1e-7), 1e-6)
    t = np.arange(0, 1.5e-6, 0.2e-9)
    burst = 0.7 + burst_scale * channel.cell_pulse(t - modelbench.BURST_FIRE, modelbench.BURST_CELLS)
    write_raw(folder / "model_burst.raw", [("Transient Analysis", {"time": t, "v(out)": burst})])


def test_bench_figures_on_a_known_channel(tmp_path):
    write_bench_raws(tmp_path)
    figures = dict(modelbench.figures(tmp_path, "test"))
    assert figures["peak_error_pct"] == pytest.approx(0, abs=0.05)
    assert figures["integral_error_pct"] == pytest.approx(0, abs=0.1)
    assert figures["inl_pct"] < 0.01
    assert figures["gain_kohm"] == pytest.approx(5.0, rel=1e-4)
    assert figures["pole_1_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["noise_mv"] == pytest.approx(1e-7 * np.sqrt(20e6 - 1e3) * 1e3, rel=1e-3)
    assert figures["wake_us"] == pytest.approx(0.2 * np.log(0.5 / 5e-3), rel=0.02)
    assert (tmp_path / modelbench.PARAMETERS).is_file()


def test_bench_sees_a_burst_twice_the_model(tmp_path):
    write_bench_raws(tmp_path, burst_scale=2.0)
    figures = dict(modelbench.figures(tmp_path))
    assert figures["peak_error_pct"] == pytest.approx(50, abs=0.1)


def test_bench_sees_an_inverted_burst(tmp_path):
    # only the small undershoot after the burst goes negative, so the error is large
    write_bench_raws(tmp_path, burst_scale=-1.0)
    assert dict(modelbench.figures(tmp_path))["peak_error_pct"] > 100


@pytest.mark.parametrize("name", ["ac.raw", "noise.raw", "model_dc.raw", "wake.raw", "model_burst.raw"])
def test_bench_fails_on_a_missing_raw_file(tmp_path, name):
    write_bench_raws(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(RawFileError):
        dict(modelbench.figures(tmp_path))


@pytest.mark.parametrize("name", ["ac.raw", "noise.raw", "model_dc.raw", "wake.raw", "model_burst.raw"])
def test_bench_exits_non_zero_on_a_garbled_raw_file(tmp_path, monkeypatch, capsys, name):
    write_bench_raws(tmp_path)
    blob = (tmp_path / name).read_bytes()
    (tmp_path / name).write_bytes(blob[: len(blob) // 2])

    # the simulations are left out; the raw files above stand for them
    monkeypatch.setattr(modelbench, "write_deck", lambda *args: None)
    monkeypatch.setattr(modelbench, "run", lambda *args: "")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    (tmp_path / "cells.spice").write_text("* wadtia_core\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert modelbench.main() == 1
    assert "error: model" in capsys.readouterr().err


def test_bench_exits_zero_on_good_raw_files(tmp_path, monkeypatch, capsys):
    write_bench_raws(tmp_path)
    monkeypatch.setattr(modelbench, "write_deck", lambda *args: None)
    monkeypatch.setattr(modelbench, "run", lambda *args: "")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    (tmp_path / "cells.spice").write_text("* wadtia_core, extracted by Magic\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert modelbench.main() == 0
    assert "peak_error_pct = " in capsys.readouterr().out
    assert model.Channel.load(tmp_path / modelbench.PARAMETERS).corner == "tt, extracted core"


def test_bench_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main() == 1
    assert "not set" in capsys.readouterr().err
