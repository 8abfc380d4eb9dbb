import shutil
import subprocess

import numpy as np
import pytest

from rawwriter import write_raw
from wadtia import measure
from wadtia.rawfile import RawFileError, read_raw


TIME = np.linspace(0, 1e-6, 11)
FREQUENCY = np.logspace(3, 7, 9)
PLOTS = [
    ("Transient Analysis", {"time": TIME, "V(OUT)": np.sin(TIME * 1e7), "i(vdd)": -1e-3 * TIME / 1e-6}),
    ("AC Analysis", {"frequency": FREQUENCY + 0j, "v(out)": 5e3 / (1 + 1j * FREQUENCY / 1e6)}),
    ("Noise Spectral Density Curves", {"frequency": FREQUENCY, "onoise_spectrum": 1e-8 / np.sqrt(FREQUENCY)}),
]


@pytest.fixture(params=["binary", "ascii"])
def several_plots(request, tmp_path):
    path = tmp_path / f"several_{request.param}.raw"
    write_raw(path, PLOTS, ascii=request.param == "ascii")
    return path


# reading

def test_reads_every_plot(several_plots):
    plots = read_raw(several_plots)
    assert [plot.plotname for plot in plots] == [plotname for plotname, _ in PLOTS]
    tran, ac, noise = plots

    assert tran.title == "* raw file test"
    assert tran.names == ["time", "v(out)", "i(vdd)"]
    assert not tran.complex
    np.testing.assert_allclose(tran["v(out)"], np.sin(TIME * 1e7), rtol=1e-15)
    np.testing.assert_allclose(tran["I(VDD)"], PLOTS[0][1]["i(vdd)"], rtol=1e-15)

    assert ac.complex and ac.types[0] == "frequency"
    assert not np.iscomplexobj(ac["frequency"])
    np.testing.assert_allclose(ac["frequency"], FREQUENCY, rtol=1e-15)
    np.testing.assert_allclose(ac["v(out)"], PLOTS[1][1]["v(out)"], rtol=1e-15)

    assert noise.names == ["frequency", "onoise_spectrum"]
    np.testing.assert_allclose(noise.scale, FREQUENCY, rtol=1e-15)


def test_missing_vector_names_the_plot(several_plots):
    with pytest.raises(RawFileError, match="Transient Analysis.*v\\(in\\)"):
        read_raw(several_plots)[0]["v(in)"]


# faults

def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawFileError, match="absent.raw"):
        read_raw(path)


@pytest.mark.parametrize("cut", [1, 8, 8 * 3 * 11])
def test_truncated_binary(tmp_path, cut):
    path = tmp_path / "short.raw"
    write_raw(path, PLOTS[:1])
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(RawFileError, match="short.raw.*truncated"):
        read_raw(path)


def test_extra_binary_bytes(tmp_path):
    path = tmp_path / "long.raw"
    write_raw(path, PLOTS[:1])
    path.write_bytes(path.read_bytes() + bytes(8))
    with pytest.raises(RawFileError, match="byte count"):
        read_raw(path)


@pytest.mark.parametrize(
    "old, new, fault",
    [
        (b"No. Variables: 3", b"No. Variables: three", "No. Variables"),
        (b"No. Points: 11", b"No. Points:", "No. Points"),
        (b"Flags: real", b"Flags: sideways", "flags"),
        (b"Plotname: Transient Analysis\n", b"", "Plotname"),
        (b"Title:", b"Tilte:", "Title"),
        (b"\t1\tV(OUT)", b"\t7\tV(OUT)", "variable 1"),
        (b"Binary:", b"Binery:", "Binary"),
        (b"Date: Thu", b"Date Thu", "garbled header"),
        (b"No. Variables: 3", b"No. Variables: 0", "no variables"),
        (b"No. Points: 11", b"No. Points: 0", "zero points"),
    ],
)
def test_garbled_header(tmp_path, old, new, fault):
    path = tmp_path / "header.raw"
    write_raw(path, PLOTS[:1])
    blob = path.read_bytes()
    assert blob.count(old) == 1
    path.write_bytes(blob.replace(old, new))
    with pytest.raises(RawFileError, match=f"header.raw.*{fault}"):
        read_raw(path)


@pytest.mark.parametrize("plot", [0, 1])
def test_garbled_ascii_number(tmp_path, plot):
    path = tmp_path / "number.raw"
    write_raw(path, PLOTS[plot : plot + 1], ascii=True)
    lines = path.read_text().splitlines(keepends=True)
    row = next(index for index, line in enumerate(lines) if line.startswith(" 3\t"))
    lines[row + 1] = lines[row + 1].replace("e", "x", 1)
    path.write_text("".join(lines))
    with pytest.raises(RawFileError, match=f"number.raw.*line {row + 2}: unparsable number"):
        read_raw(path)


def test_truncated_ascii(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, PLOTS[:1], ascii=True)
    text = path.read_text()
    path.write_text(text[: text.rindex(" 10\t")])
    with pytest.raises(RawFileError, match="cut.raw.*truncated"):
        read_raw(path)


# a real file from ngspice

RC_DECK = """* rc raw file check
v1 in 0 dc 0 pulse(0 1 1u 1n 1n 50u 100u) ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 5u
write rc.raw v(out) i(v1)
set appendwrite
ac dec 20 1k 10meg
write rc.raw v(out)
unset appendwrite
set filetype=ascii
setplot tran1
write rc_ascii.raw v(out) i(v1)
set appendwrite
setplot ac1
write rc_ascii.raw v(out)
.endc
.end
"""


def test_ngspice_rc(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "rc.sp").write_text(RC_DECK)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    tran, ac = read_raw(tmp_path / "rc.raw")
    assert (tran.plotname, ac.plotname) == ("Transient Analysis", "AC Analysis")
    assert tran.names == ["time", "v(out)", "i(v1)"]
    assert ac.complex and ac.names == ["frequency", "v(out)"]

    ascii_tran, ascii_ac = read_raw(tmp_path / "rc_ascii.raw")
    np.testing.assert_allclose(ascii_tran["v(out)"], tran["v(out)"], rtol=1e-14, atol=1e-20)
    np.testing.assert_allclose(ascii_ac["v(out)"], ac["v(out)"], rtol=1e-14)

    # tau = 1 us after a step at 1 us with a 1 ns edge
    t = tran["time"]
    half = 1e-6 + 0.5e-9 + 1e-6 * np.log(2)
    assert measure.crossing(t, tran["v(out)"], 0.5, "rise") == pytest.approx(half, rel=2e-3)
    current, _ = measure.peak(t, tran["i(v1)"], 0.0, -1)
    assert current == pytest.approx(-1e-3, rel=1e-2)

    magnitude = np.abs(ac["v(out)"])
    corner = 1 / (2 * np.pi * 1e3 * 1e-9)
    assert measure.f3db(ac["frequency"], magnitude, 1.0) == pytest.approx(corner, rel=2e-3)


def test_ngspice_streamed_ac(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = RC_DECK.split(".control")[0] + ".options num_threads=1\n.ac dec 20 1k 10meg\n.end\n"
    (tmp_path / "stream.sp").write_text(deck)
    run = subprocess.run(
        ["ngspice", "-b", "-r", "stream.raw", "stream.sp"], cwd=tmp_path, capture_output=True, text=True
    )
    assert run.returncode == 0, run.stdout + run.stderr

    (ac,) = read_raw(tmp_path / "stream.raw")
    assert ac.names == ["frequency", "v(in)", "v(out)", "i(v1)"]
    assert not np.iscomplexobj(ac["frequency"])
    np.testing.assert_allclose(ac["frequency"], np.logspace(3, 7, 81), rtol=1e-12)
    np.testing.assert_allclose(ac["v(out)"], 1 / (1 + 2j * np.pi * ac["frequency"] * 1e-6), rtol=1e-9)
