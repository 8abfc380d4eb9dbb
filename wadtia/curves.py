"""Datasheet curves: bench runs through signoff sim at the three corners, and their plots."""

import argparse
import glob
import os
import re
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from wadtia import post  # noqa: E402
from wadtia.measure import MeasureError  # noqa: E402
from wadtia.rawfile import RawFileError, last_plot  # noqa: E402

CONFIG = "signoff/wadtia.toml"
RUNS = "build/curves"
PLOTS = "doc/plots"

# each corner at its own temperature, as locked
CORNERS = {"tt": 27, "slow": -20, "fast": 85}
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

BENCHES = ["ac", "noise", "burst", "wake", "ramp", "psrr"]
OFFSET_SAMPLES = 20

# 700 x 450 px
SIZE = (7, 4.5)
DPI = 100


class CurveError(Exception):
    pass


# runs

def simulate(benches, out, corner, temp=None, samples=None, schematic=False, cores=2):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "-j", str(cores), "--out", out]
    if temp is not None:
        command += ["--at", f"temp={temp}"]
    if samples is not None:
        command += ["--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    print(" ".join(command), flush=True)

    # signoff sim says what failed on its own output, which goes to a log beside the runs
    os.makedirs(RUNS, exist_ok=True)
    log = out.rstrip("/") + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CurveError(f"{' '.join(command)} exited with {result.returncode}; see {log}")


def run_folder(out, bench, corner):
    """The one run folder of a bench at a corner in a signoff sim output folder."""
    pattern = os.path.join(out, "spec", bench, f"{corner}_*")
    folders = sorted(glob.glob(pattern)) + sorted(glob.glob(os.path.join(out, "spec", bench, corner)))
    if len(folders) != 1:
        raise CurveError(f"{pattern}: expected one run folder, found {len(folders)}")
    return folders[0]


# readers

def transimpedance(path):
    """Frequency in Hz and transimpedance magnitude in kOhm from bench/ac.sp's ac.raw."""
    plot = last_plot(path)
    return np.real(plot["frequency"]), np.abs(plot["v(out)"]) / 1e3


def noise_density(path):
    """Frequency in Hz and output noise density in nV/rtHz from bench/noise.sp's noise.raw."""
    plot = last_plot(path)
    return np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]) * 1e9


def rejection(path):
    """Frequency in Hz and supply rejection in dB (positive is attenuation) from bench/psrr.sp's psrr.raw."""
    plot = last_plot(path)
    f = np.real(plot["frequency"])
    magnitude = np.abs(plot["v(out)"])
    if np.any(magnitude == 0):
        raise RawFileError(f"{path}: v(out) is zero at some frequency")
    return f, -20 * np.log10(magnitude)


def waveform(path, *names):
    """Time in us and the named vectors of a transient raw file."""
    plot = last_plot(path)
    return (np.real(plot["time"]) * 1e6, *(np.real(plot[name]) for name in names))


def offset_samples(out, count=OFFSET_SAMPLES, corner="tt", name="vos_mv"):
    """One printed figure in mV of each mismatch sample of bench/offset.sp, from its run log.

    vos_mv is the baseline on the pin; vg_mv and ota_mv are its two shares.
    """
    printed = re.compile(rf"^\s*{name}\s*=\s*(\S+)\s*$")
    values = []
    for sample in range(1, count + 1):
        log = os.path.join(out, "spec", "offset", f"{corner}_sample_{sample}", "run.log")
        try:
            with open(log) as handle:
                lines = [line for line in handle if line.split("=")[0].strip() == name]
        except OSError as error:
            raise CurveError(f"{log}: cannot read ({error.strerror})") from error
        if len(lines) != 1:
            raise CurveError(f"{log}: {len(lines)} {name} lines, not one")
        match = printed.match(lines[0])
        try:
            value = float(match.group(1)) if match else None
        except ValueError:
            value = None
        if value is None or not np.isfinite(value):
            raise CurveError(f"{log}: unreadable line {lines[0].strip()!r}")
        values.append(value)

    # one sample more than asked means the folder holds another run
    extra = os.path.join(out, "spec", "offset", f"{corner}_sample_{count + 1}")
    if os.path.exists(extra):
        raise CurveError(f"{extra} exists, so the run had more than {count} samples")
    return np.array(values)


# plots

def _figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def _finish(figure, axes, title, png, source):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, f"made by python3 -m wadtia.curves from {source}", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def _label(corner):
    return f"{corner}, {CORNERS[corner]} C"


def _netlist(schematic):
    return "all schematic" if schematic else "extracted core"


def plot_transimpedance(raws, png, schematic=False):
    figure, axes = _figure()
    for corner, path in raws.items():
        f, zt = transimpedance(path)
        axes.loglog(f, zt, color=COLOURS[corner], label=_label(corner))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance |out / in| (kOhm)")
    axes.legend(fontsize=8)
    _finish(figure, axes, f"Transimpedance with the detector, tt, slow and fast, {_netlist(schematic)}", png, "bench ac")


def plot_noise(raws, png, schematic=False):
    figure, axes = _figure()
    for corner, path in raws.items():
        f, density = noise_density(path)
        axes.loglog(f, density, color=COLOURS[corner], label=_label(corner))
    axes.axvspan(*post.NOISE_BAND, color="gray", alpha=0.08, label="row band, 1 kHz to 20 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/rtHz)")
    axes.legend(fontsize=8)
    _finish(figure, axes, f"Output noise density, tt, slow and fast, {_netlist(schematic)}", png, "bench noise")


def plot_rejection(raws, png, schematic=False):
    figure, axes = _figure()
    for corner, path in raws.items():
        f, db = rejection(path)
        axes.semilogx(f, db, color=COLOURS[corner], label=_label(corner))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection, vdd to out (dB)")
    axes.legend(fontsize=8)
    _finish(figure, axes, f"Supply rejection, trim 1000, tt, slow and fast, {_netlist(schematic)}", png, "bench psrr")


def plot_burst(raws, png, schematic=False):
    figure, axes = _figure()
    for corner, path in raws.items():
        t, out = waveform(path, "v(out)")
        axes.plot(t, out, color=COLOURS[corner], linewidth=1, label=_label(corner))
    axes.set_xlim(1.8, 2.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out (V)")
    axes.legend(fontsize=8)
    _finish(figure, axes, f"100-cell burst (5 pC) at 2 us, tt, slow and fast, {_netlist(schematic)}", png,
            "bench burst")


def plot_wake(raws, png, schematic=False):
    figure, axes = _figure()
    for corner, path in raws.items():
        t, out, vg = waveform(path, "v(out)", "v(xtop.vg)")
        axes.plot(t, out, color=COLOURS[corner], linewidth=1, label=f"out, {_label(corner)}")
        axes.plot(t, vg, color=COLOURS[corner], linewidth=0.8, linestyle="--", label=f"vg, {_label(corner)}")
    axes.axvline(post.WAKE_RELEASE * 1e6, color="gray", linewidth=0.6)
    axes.set_xlabel("time (us), pd released at 1 us")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=7, ncol=3)
    _finish(figure, axes, f"Wake-up from power-down, tt, slow and fast, {_netlist(schematic)}", png, "bench wake")


def plot_ramp(raws, png, schematic=False):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for corner, path in raws.items():
        t, out, bias = waveform(path, "v(out)", post.BIAS_CURRENT)
        upper.plot(t, out, color=COLOURS[corner], linewidth=1, label=_label(corner))
        lower.plot(t, np.abs(bias) * 1e6, color=COLOURS[corner], linewidth=1)
    upper.set_ylabel("out (V)")
    upper.legend(fontsize=8)
    lower.set_ylabel("bias diode (uA)")
    lower.set_xlabel("time (us), vdd ramps from 0 V over the first 1 us")
    lower.grid(True, linewidth=0.3)
    _finish(figure, upper, f"Start-up from a 1 us supply ramp, tt, slow and fast, {_netlist(schematic)}", png,
            "bench ramp")


def plot_offset(values, png, schematic=False, shares=None):
    """Histogram of the baseline's deviation from its mean, with the sigma of each share in the legend text."""
    figure, axes = _figure()
    sigma = np.std(values, ddof=1)
    deviation = values - values.mean()
    axes.hist(deviation, bins=np.arange(np.floor(deviation.min()) - 1, np.ceil(deviation.max()) + 2, 1.0),
              color="tab:blue", edgecolor="white")
    axes.set_xlabel("untrimmed baseline less its mean (mV)")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    text = f"{values.size} samples, mean {values.mean():.1f} mV, sigma {sigma:.2f} mV"
    for label, share in (shares or {}).items():
        text += f"\n{label}: sigma {np.std(share, ddof=1):.2f} mV"
    axes.text(0.02, 0.95, text, transform=axes.transAxes, fontsize=8, va="top")
    _finish(figure, axes, f"Untrimmed baseline under mismatch, tt 27 C, fixed seeds, {_netlist(schematic)}", png,
            "bench offset")


PLOTTERS = {
    "ac": ("ac.raw", plot_transimpedance, "transimpedance.png"),
    "noise": ("noise.raw", plot_noise, "noise.png"),
    "burst": ("burst.raw", plot_burst, "burst_corners.png"),
    "wake": ("wake.raw", plot_wake, "wake_pd.png"),
    "ramp": ("ramp.raw", plot_ramp, "wake_ramp.png"),
    "psrr": ("psrr.raw", plot_rejection, "psrr.png"),
}


def suffix(schematic):
    return "_schematic" if schematic else ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadtia.curves")
    parser.add_argument("--plot-only", action="store_true", help="plot the runs already in build/curves")
    parser.add_argument("--schematic", action="store_true", help="every block as its schematic")
    parser.add_argument("-j", type=int, default=2, help="cores for signoff sim")
    arguments = parser.parse_args(argv)
    tag = suffix(arguments.schematic)
    start = time.monotonic()

    try:
        if not arguments.plot_only:
            for corner, temp in CORNERS.items():
                simulate(BENCHES, os.path.join(RUNS, corner + tag), corner, temp, schematic=arguments.schematic,
                         cores=arguments.j)
            simulate(["offset"], os.path.join(RUNS, "offset" + tag), "tt", samples=OFFSET_SAMPLES,
                     schematic=arguments.schematic, cores=arguments.j)

        os.makedirs(PLOTS, exist_ok=True)
        for bench, (raw, plotter, png) in PLOTTERS.items():
            raws = {corner: os.path.join(run_folder(os.path.join(RUNS, corner + tag), bench, corner), raw)
                    for corner in CORNERS}
            name, extension = os.path.splitext(png)
            plotter(raws, os.path.join(PLOTS, name + tag + extension), arguments.schematic)
            if bench == "psrr":
                for corner, path in raws.items():
                    figures = post.psrr(os.path.dirname(path))
                    print(f"psrr {corner}: " + ", ".join(f"{key} = {value:.4g}" for key, value in figures))
        offset_runs = os.path.join(RUNS, "offset" + tag)
        values = offset_samples(offset_runs)
        shares = {"VG": offset_samples(offset_runs, name="vg_mv"), "OTA (out - vg)": offset_samples(offset_runs, name="ota_mv")}
        plot_offset(values, os.path.join(PLOTS, "offset_histogram" + tag + ".png"), arguments.schematic, shares)
        for label, figure in [("baseline", values), *shares.items()]:
            print(f"offset tt, {label}: {figure.size} samples, mean {figure.mean():.3f} mV, "
                  f"sigma {np.std(figure, ddof=1):.3f} mV")
    except (CurveError, RawFileError, MeasureError) as error:
        print(f"error: curves: {error}", file=sys.stderr)
        return 1

    print(f"curves done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
