"""Cs-137 spectrum of a CHC scintillator through the channel's model, and its plot."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wadtia import model  # noqa: E402
from wadtia.measure import MeasureError  # noqa: E402

# Photons of a 662 keV gamma in Cs2HfCl6 (CHC), from "A Bulk Driven Transimpedance CMOS Amplifier
# for SiPM Based Detection", section 4.3; all of them are taken to reach the sensor.
PHOTONS = 3600

# Photon detection efficiency of 0.6, as in "Multimodal simulation of large area silicon
# photomultipliers for time resolution optimization", section 1.
PDE = 0.6

# No cited reference gives CHC's decay time, so 4.4 us is assumed.
DECAY = 4.4e-6

# Counting is assumed too: 1000 line events a second, in 100 intervals of 100 ms after each power-up.
RATE = 1000
INTERVAL = 0.1
INTERVALS = 100
SEED = 137


def simulate(channel, seed=SEED):
    """Pulse integrals of the line's events, with the events lost to wake-up."""
    rng = np.random.default_rng(seed)
    lost = 0
    events = 0
    for _ in range(INTERVALS):
        times, missed = model.arrivals(rng, RATE, INTERVAL, channel.wake)
        events += times.size
        lost += missed
    counts = model.photoelectrons(rng, PHOTONS * PDE, events)
    return model.light_integrals(channel, rng, counts, DECAY), lost


def plot(integrals, fit, channel, png_path):
    centre, fwhm, ratio = fit
    scale = 1e9
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    counts, edges, _ = axes.hist(integrals * scale, bins=100, color="tab:blue", alpha=0.7)
    x = np.linspace(edges[0], edges[-1], 400)
    sigma = fwhm / model.FWHM_PER_SIGMA * scale
    height = integrals.size * (edges[1] - edges[0]) / (sigma * np.sqrt(2 * np.pi))
    axes.plot(x, height * np.exp(-0.5 * ((x - centre * scale) / sigma) ** 2), color="tab:red", linewidth=1)
    axes.set_xlabel("pulse integral (nV s)")
    axes.set_ylabel("events per bin")
    axes.set_title(f"Cs-137 662 keV in CHC, model at {channel.corner or 'its corner'}", fontsize=10)
    axes.text(0.03, 0.92, f"FWHM / peak = {ratio * 100:.2f} %", transform=axes.transAxes, fontsize=9)
    axes.text(0.03, 0.84, f"{PHOTONS} photons, PDE {PDE}, decay {DECAY * 1e6:g} us (assumed)", transform=axes.transAxes,
              fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, "made by make spectrum: bench model at tt, then python3 -m wadtia.spectrum", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(png_path)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m wadtia.spectrum MODEL_JSON PNG", file=sys.stderr)
        return 2
    try:
        channel = model.Channel.load(argv[1])
        integrals, lost = simulate(channel)
        fit = model.resolution(integrals)
    except MeasureError as error:
        print(f"error: spectrum: {error}", file=sys.stderr)
        return 1
    plot(integrals, fit, channel, argv[2])
    centre, fwhm, ratio = fit
    print(f"corner = {channel.corner}")
    print(f"events = {integrals.size}")
    print(f"lost_to_wake = {lost}")
    print(f"mean_photoelectrons = {PHOTONS * PDE:g}")
    print(f"peak_nvs = {centre * 1e9:.6g}")
    print(f"fwhm_nvs = {fwhm * 1e9:.6g}")
    print(f"resolution_pct = {ratio * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
