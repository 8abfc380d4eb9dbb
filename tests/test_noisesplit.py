import os
import re
import subprocess

import numpy as np
import pytest

from rawwriter import write_raw
from wadtia import noisesplit
from wadtia.noisesplit import NoiseSplitError, block_of, core_block, core_netlist
from wadtia.rawfile import RawFileError

BAND = 20e6 - 1e3
FREQUENCY = np.logspace(np.log10(500), np.log10(40e6), 99)

CORE = """\
* wadtia_core, extracted by Magic
.subckt wadtia_core vdd vss hold nbias pbias vg trim[3] trim[2] trim[1] trim[0] in fb out
X3 cs vgate d1 in sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.2u
X8 n1 vgate cs vg sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.2u
X1 replica vgate vg vg sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.2u
X15 vss d1 d1 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u
X11 vss n1 out vss sg13_lv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u
X9 out pbias vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u
X12 cs tailgate vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u
X28 t3 fb vss rppd l=33.4u w=0.5u
X30 ncc out vss rppd l=1.2u w=1u
X5 in trim[0] t0 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X50 out holdb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
C0 in vss 1f
.ends
"""

# device: (block, flat density in V/rtHz); the pair's device also has a 1/f part below
DEVICES = {
    "n.xtop.xcore.x3.nsg13_lv_pmos": ("core pair", 20e-9),
    "n.xtop.xcore.x15.nsg13_lv_nmos": ("core mirror", 10e-9),
    "n.xtop.xcore.x28.nr1": ("Rf and trim", 5e-9),
    "n.xtop.xvgref.xmp1.nsg13_lv_pmos": ("VG reference", 15e-9),
    "r.xdet.rqf": ("detector", 3e-9),
}
FLICKER = 1e-12  # V^2 at 1 Hz, on the pair's device


def densities():
    result = {device: np.full(FREQUENCY.size, value) for device, (block, value) in DEVICES.items()}
    pair = "n.xtop.xcore.x3.nsg13_lv_pmos"
    result[pair] = np.sqrt(result[pair] ** 2 + FLICKER / FREQUENCY)
    return result


def expected_powers():
    powers = {block: value**2 * BAND for device, (block, value) in DEVICES.items()}
    powers["core pair"] += FLICKER * np.log(20e6 / 1e3)
    return powers


def split_raw(path, scale_total=1.0):
    """A noise1 plot as the split deck writes it: device totals, their sources (one name with spaces,
    one repeated) and the total."""
    vectors = {"frequency": FREQUENCY, "inoise_spectrum": np.full(FREQUENCY.size, 1e-12)}
    total = np.zeros(FREQUENCY.size)
    for device, density in densities().items():
        vectors[f"onoise_{device}"] = density
        vectors[f"onoise_{device}_thermal_noise"] = density / np.sqrt(2)
        vectors[f"onoise_{device}_flickerx"] = density / 2
        vectors[f"onoise_{device}_flickery"] = density / 2
        total += density**2
    vectors["onoise_spectrum"] = np.sqrt(total) * scale_total
    write_raw(path, [("Noise Spectral Density Curves", vectors)])

    # ngspice writes "nr1_body thermal noise" and PSP's flicker twice
    blob = path.read_bytes().replace(b"_thermal_noise\t", b"_body thermal noise\t")
    path.write_bytes(blob.replace(b"_flickerx\t", b"_flicker\t").replace(b"_flickery\t", b"_flicker\t"))


def noise_row(folder, scale=1.0):
    total = np.sqrt(sum(density**2 for density in densities().values())) * scale
    write_raw(folder / "noise.raw", [("Noise Spectral Density Curves", {"frequency": FREQUENCY,
                                                                          "onoise_spectrum": total})])


@pytest.fixture
def runs(tmp_path):
    split_folder = tmp_path / "split"
    noise_folder = tmp_path / "noise"
    split_folder.mkdir()
    noise_folder.mkdir()
    split_raw(split_folder / "noise_split.raw")
    (split_folder / "cells.spice").write_text(CORE)
    (split_folder / "run.sp").write_text("* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs\n.end\n")
    noise_row(noise_folder)
    return split_folder, noise_folder, tmp_path / "table.md"


def test_split_of_known_spectra(runs):
    split_folder, noise_folder, output = runs
    plot = noisesplit.read_noise_plot(split_folder / "noise_split.raw")
    devices = noisesplit.device_densities(plot)
    assert set(devices) == set(DEVICES)

    powers, blocks = noisesplit.split(np.real(plot["frequency"]), devices, core_netlist(split_folder / "cells.spice"))
    for block, power in expected_powers().items():
        assert blocks[block] == pytest.approx(power, rel=1e-4)
    assert blocks["second stage"] == 0
    assert sum(blocks.values()) == pytest.approx(sum(powers.values()))


def test_table_and_check(runs, capsys):
    split_folder, noise_folder, output = runs
    assert noisesplit.main(["noisesplit", str(split_folder), str(noise_folder), str(output)]) == 0
    text = output.read_text()
    pair_mv = np.sqrt(expected_powers()["core pair"]) * 1e3
    assert f"| core pair | 1 | {pair_mv:.4f} |" in text
    assert "ff, 1.32 V, 85 C" in text
    assert re.search(r"difference [+-]0\.00 %", capsys.readouterr().out)


@pytest.mark.parametrize("scale", [np.sqrt(2), 0.98])
def test_blocks_that_miss_the_noise_row_fail(runs, capsys, scale):
    split_folder, noise_folder, output = runs
    noise_row(noise_folder, scale)
    assert noisesplit.main(["noisesplit", str(split_folder), str(noise_folder), str(output)]) == 1
    assert "differ from the noise row" in capsys.readouterr().err


@pytest.mark.parametrize("nodes, model, block", [
    (["cs", "vgate", "d1", "in"], "sg13_lv_pmos", "core pair"),
    (["n1", "vgate", "cs", "vg"], "sg13_lv_pmos", "core pair"),
    (["in", "in", "in", "in"], "sg13_lv_pmos", "core pair"),
    (["replica", "vgate", "vg", "vg"], "sg13_lv_pmos", "core tail, replica and park"),
    (["n1", "d1", "vss", "vss"], "sg13_lv_nmos", "core mirror"),
    (["vss", "n1", "out", "vss"], "sg13_lv_nmos", "second stage"),
    (["out", "pbias", "vdd", "vdd"], "sg13_lv_pmos", "second stage"),
    (["out", "holdb", "vdd", "vdd"], "sg13_lv_pmos", "core tail, replica and park"),
    (["ncc", "out", "vss"], "rppd", "second stage"),
    (["net_3_8", "net_5_42", "vss"], "rppd", "Rf and trim"),
    (["in", "fb"], "cap_cmim", "Rf and trim"),
    (["in", "trim[0]", "t0", "vss"], "sg13_lv_nmos", "Rf and trim"),
    (["in", "net_75_95", "t3", "vdd"], "sg13_lv_pmos", "Rf and trim"),
    (["cs", "tailgate", "vdd", "vdd"], "sg13_lv_pmos", "core tail, replica and park"),
])
def test_core_blocks_by_terminals(nodes, model, block):
    assert core_block(nodes, model) == block


def test_blocks_by_path(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE)
    core = core_netlist(tmp_path / "cells.spice")
    assert block_of("n.xtop.xbias.xmp2.nsg13_lv_pmos", core) == "bias"
    assert block_of("r.xtop.xinject.xcinj.r1", core) == "injector"
    assert block_of("r.xdet.rqq", core) == "detector"
    assert block_of("rtrim3", core) == "bench pins"
    assert block_of("n.xtop.xcore.x9.nsg13_lv_pmos", core) == "second stage"
    with pytest.raises(NoiseSplitError, match="x999"):
        block_of("n.xtop.xcore.x999.nsg13_lv_pmos", core)
    with pytest.raises(NoiseSplitError, match="no known block"):
        block_of("n.xother.xm1.nsg13_lv_pmos", core)


def test_missing_raw_fails(runs, capsys):
    split_folder, noise_folder, output = runs
    (split_folder / "noise_split.raw").unlink()
    assert noisesplit.main(["noisesplit", str(split_folder), str(noise_folder), str(output)]) == 1
    assert "noise_split.raw" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_variable_list_fails(runs):
    split_folder, noise_folder, output = runs
    path = split_folder / "noise_split.raw"
    path.write_bytes(path.read_bytes().replace(b"\t1\tinoise_spectrum\t", b"\t1 inoise_spectrum ", 1))
    with pytest.raises(RawFileError, match="garbled"):
        noisesplit.read_noise_plot(path)


def test_plot_without_device_noise_fails(tmp_path):
    write_raw(tmp_path / "noise_split.raw", [("Noise Spectral Density Curves",
                                              {"frequency": FREQUENCY, "onoise_spectrum": np.ones(FREQUENCY.size)})])
    plot = noisesplit.read_noise_plot(tmp_path / "noise_split.raw")
    with pytest.raises(NoiseSplitError, match="summary"):
        noisesplit.device_densities(plot)


def test_cells_without_core_fail(runs, capsys):
    split_folder, noise_folder, output = runs
    (split_folder / "cells.spice").write_text(".subckt wadtia_bias vdd vss\n.ends\n")
    assert noisesplit.main(["noisesplit", str(split_folder), str(noise_folder), str(output)]) == 1
    assert "wadtia_core" in capsys.readouterr().err


def test_silent_poly_resistors_fail():
    with pytest.raises(NoiseSplitError, match="make no noise"):
        noisesplit.poly_resistors({"n.xtop.xcore.x28.nr1": 0.0, "r.xdet.rqf": 1e-12})


def test_kit_rppd_makes_thermal_noise(tmp_path):
    # the kit's rppd is an OSDI model, so its noise is checked against 4kTR on a lone resistor
    root = os.environ["PDK_ROOT"]
    models = f"{root}/ihp-sg13g2/libs.tech/ngspice"
    (tmp_path / ".spiceinit").write_text(f"osdi {models}/osdi/r3_cmc.osdi\n")
    (tmp_path / "rppd.sp").write_text(f"""* rppd noise
.lib {models}/models/cornerRES.lib res_typ
.temp 27
vdc a 0 dc 1
xdc a 0 0 rppd w=1u l=28u b=0
vac b 0 dc 0 ac 1
xac b c 0 rppd w=1u l=28u b=0
rload c 0 1e12
.control
op
print -1/i(vdc)
noise v(c) vac lin 3 99k 101k
setplot noise1
print onoise_spectrum[1]
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "rppd.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    values = [float(line.split("=")[1]) for line in run.stdout.splitlines()
              if line.startswith(("-1/i(vdc) =", "onoise_spectrum[1] ="))]
    assert len(values) == 2, run.stdout
    resistance, density = values
    assert 6e3 < resistance < 9e3
    assert density == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300.15 * resistance), rel=0.02)
