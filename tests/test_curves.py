import os

import numpy as np
import pytest

from rawwriter import write_raw
from wadtia import curves, post
from wadtia.measure import MeasureError, rejection_db
from wadtia.rawfile import RawFileError


def figures(generator):
    return dict(generator)


# supply rejection

def supply_raw(path, transfer, f=None):
    f = np.logspace(2, 8, 121) if f is None else f
    write_raw(path, [("AC Analysis", {"frequency": f + 0j, "v(out)": transfer(f)})])


def test_rejection_of_a_tenth_is_plus_20_db():
    f = np.logspace(2, 8, 61)
    assert rejection_db(f, np.full(f.size, 0.1 + 0j), 1e3) == pytest.approx(20.0, abs=1e-9)
    assert rejection_db(f, np.full(f.size, -0.5j), 1e6) == pytest.approx(6.0206, abs=1e-4)


def test_rejection_off_the_grid_fails():
    f = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        rejection_db(f, np.full(f.size, 0.1 + 0j), 100)


def test_psrr_figures_of_a_supply_zero(tmp_path):
    # out/vdd rises from 0.01 at a zero at 100 kHz, so the rejection falls 20 dB a decade above it
    supply_raw(tmp_path / "psrr.raw", lambda f: 0.01 * (1 + 1j * f / 100e3))
    result = figures(post.psrr(tmp_path))
    assert result["psrr_1k_db"] == pytest.approx(40.0, abs=0.01)
    assert result["psrr_100k_db"] == pytest.approx(40 - 3.0103, abs=0.01)
    assert result["psrr_1m_db"] == pytest.approx(40 - 20 * np.log10(np.sqrt(101)), abs=0.01)
    assert result["psrr_10m_db"] == pytest.approx(40 - 20 * np.log10(np.sqrt(10001)), abs=0.01)


@pytest.mark.parametrize("low, high", [(0.3, 0.02), (0.02, 0.3)])
def test_psrr_worst_is_the_least_rejection_in_either_order(tmp_path, low, high):
    # a gain of low up to 10 kHz and of high above, so the worst sits at either end
    supply_raw(tmp_path / "psrr.raw", lambda f: np.where(f < 10e3, low, high) + 0j)
    result = figures(post.psrr(tmp_path))
    assert result["psrr_min_db"] == pytest.approx(-20 * np.log10(max(low, high)), abs=1e-6)
    assert (result["psrr_min_khz"] < 10) == (low > high)


def test_psrr_missing_raw_fails(tmp_path, capsys):
    assert post.main(["post", "psrr", str(tmp_path)]) == 1
    assert "psrr.raw" in capsys.readouterr().err


def test_psrr_garbled_raw_fails(tmp_path):
    supply_raw(tmp_path / "psrr.raw", lambda f: 0.1 + 0 * f + 0j)
    data = (tmp_path / "psrr.raw").read_bytes()
    (tmp_path / "psrr.raw").write_bytes(data[: len(data) // 2])
    assert post.main(["post", "psrr", str(tmp_path)]) == 1


# readers

def test_rejection_reader_sign(tmp_path):
    supply_raw(tmp_path / "psrr.raw", lambda f: 0.25 + 0 * f + 0j)
    f, db = curves.rejection(tmp_path / "psrr.raw")
    assert f[0] == pytest.approx(100)
    assert db == pytest.approx(np.full(f.size, 12.0412), abs=1e-4)


def test_transimpedance_reader_in_kohm(tmp_path):
    f = np.logspace(3, 9, 61)
    write_raw(tmp_path / "ac.raw", [("AC Analysis", {"frequency": f + 0j, "v(out)": -5e3 + 0 * f + 0j})])
    _, zt = curves.transimpedance(tmp_path / "ac.raw")
    assert zt == pytest.approx(np.full(f.size, 5.0))


def test_noise_reader_in_nv(tmp_path):
    f = np.logspace(3, 7, 41)
    write_raw(tmp_path / "noise.raw", [("Noise Spectral Density Curves",
                                         {"frequency": f, "onoise_spectrum": np.full(f.size, 40e-9)})])
    _, density = curves.noise_density(tmp_path / "noise.raw")
    assert density == pytest.approx(np.full(f.size, 40.0))


READERS = [
    ("ac.raw", curves.transimpedance),
    ("noise.raw", curves.noise_density),
    ("psrr.raw", curves.rejection),
    ("burst.raw", lambda path: curves.waveform(path, "v(out)")),
]


@pytest.mark.parametrize("name, reader", READERS)
def test_reader_missing_raw_fails(tmp_path, name, reader):
    with pytest.raises(RawFileError):
        reader(tmp_path / name)


@pytest.mark.parametrize("name, reader", READERS)
def test_reader_garbled_raw_fails(tmp_path, name, reader):
    f = np.logspace(3, 7, 41)
    write_raw(tmp_path / name, [("AC Analysis", {"frequency": f + 0j, "v(out)": 0.1 + 0 * f + 0j})])
    data = (tmp_path / name).read_bytes().replace(b"No. Points: 41", b"No. Points: 4x")
    (tmp_path / name).write_bytes(data)
    with pytest.raises(RawFileError):
        reader(tmp_path / name)


def test_reader_without_its_vector_fails(tmp_path):
    t = np.linspace(0, 7e-6, 101)
    write_raw(tmp_path / "wake.raw", [("Transient Analysis", {"time": t, "v(out)": 0.7 + 0 * t})])
    with pytest.raises(RawFileError):
        curves.waveform(tmp_path / "wake.raw", "v(out)", "v(xtop.vg)")


# offset samples

def offset_logs(out, values, line="vos_mv = {:.9e}"):
    for sample, value in enumerate(values, 1):
        folder = out / "spec" / "offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 1\n{line.format(value)}\nvg_mv = {value + 3:.9e}\n"
                                        f"ota_mv = -3.0e+00\nvsb_fwd_v = 1.0e-02\n")


def test_offset_samples_read_in_order(tmp_path):
    values = np.linspace(650, 730, 20)
    offset_logs(tmp_path, values)
    assert curves.offset_samples(tmp_path) == pytest.approx(values)


def test_offset_share_read_by_name(tmp_path):
    values = np.linspace(650, 730, 20)
    offset_logs(tmp_path, values)
    assert curves.offset_samples(tmp_path, name="vg_mv") == pytest.approx(values + 3)
    assert curves.offset_samples(tmp_path, name="ota_mv") == pytest.approx(np.full(20, -3.0))


def test_offset_sample_missing_fails(tmp_path):
    offset_logs(tmp_path, np.zeros(19))
    with pytest.raises(curves.CurveError):
        curves.offset_samples(tmp_path)


def test_offset_sample_extra_fails(tmp_path):
    offset_logs(tmp_path, np.zeros(21))
    with pytest.raises(curves.CurveError):
        curves.offset_samples(tmp_path)


@pytest.mark.parametrize("line", ["vos_mv = -3.8e+00x", "vos_mv = nan", "vos_mv -3.8"])
def test_offset_sample_garbled_fails(tmp_path, line):
    offset_logs(tmp_path, np.zeros(20), line=line)
    with pytest.raises(curves.CurveError):
        curves.offset_samples(tmp_path)


# run folders and plots

def test_run_folder_needs_exactly_one(tmp_path):
    (tmp_path / "spec" / "ac" / "tt_temp_27.0").mkdir(parents=True)
    assert curves.run_folder(tmp_path, "ac", "tt").endswith("tt_temp_27.0")
    (tmp_path / "spec" / "ac" / "tt_temp_85.0").mkdir()
    with pytest.raises(curves.CurveError):
        curves.run_folder(tmp_path, "ac", "tt")
    with pytest.raises(curves.CurveError):
        curves.run_folder(tmp_path, "ac", "slow")


def test_rejection_plot_is_written_at_700_by_450(tmp_path):
    raws = {}
    for corner, gain in zip(curves.CORNERS, (0.1, 0.2, 0.3)):
        raws[corner] = tmp_path / f"{corner}.raw"
        supply_raw(raws[corner], lambda f, gain=gain: gain + 0 * f + 0j)
    curves.plot_rejection(raws, tmp_path / "psrr.png")
    image = matplotlib_image(tmp_path / "psrr.png")
    assert image.shape[:2] == (450, 700)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'ac tt: ngspice stopped' >&2\nexit 1\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(curves.CurveError):
        curves.simulate(["ac"], "build/curves/tt", "tt", 27)
    assert "ngspice stopped" in (tmp_path / "build" / "curves" / "tt.log").read_text()


def matplotlib_image(path):
    import matplotlib.image

    return matplotlib.image.imread(path)
