"""Model command bench: the block simulations at one corner, the model fitted to them, and its figures."""

import os
import sys
from pathlib import Path

import numpy as np

from wadtia import model, post
from wadtia.post import read_plot, real
from wadtia.measure import MeasureError, baseline, peak, pulse_integral
from wadtia.rawfile import RawFileError
from wadtia.selftest import RunError, run, signoff_paths, write_deck

DECKS = ("bench/ac.sp", "bench/noise.sp", "bench/model_dc.sp", "bench/wake.sp", "bench/model_burst.sp")

# fired cells and fire time in bench/model_burst.sp
BURST_CELLS = 100
BURST_FIRE = 0.5e-6

# poles of the closed loop and the band they are fitted over
ORDER = 5
FIT_MAX = 50e6
FIT_LIMIT = 0.02

FULL_SCALE = 0.4
PARAMETERS = "model.json"


def fit(folder, corner=""):
    """The channel's model from the raw files of the block simulations in folder."""
    ac = read_plot(folder, "ac.raw")
    poles, residues, error = model.fit_poles(real(ac, "frequency"), ac["v(out)"], ORDER, FIT_MAX)
    if error > FIT_LIMIT:
        raise MeasureError(f"{ORDER} poles fit the closed loop only within {error:.1%} up to {FIT_MAX:g} Hz")

    noise = read_plot(folder, "noise.raw")
    dc = read_plot(folder, "model_dc.raw")
    current, output = model.transfer_table(real(dc, dc.names[0]), real(dc, "v(out)"))
    wake = dict(post.wake_settling(folder))["settle_us"] * 1e-6
    channel = model.Channel(model.read_detector(), poles, residues, current, output,
                            real(noise, "frequency"), real(noise, "onoise_spectrum"), wake, corner)
    return channel, error


def transistor_burst(folder):
    """Peak and integral of the transistors' burst, from its baseline before the fire time."""
    plot = read_plot(folder, "model_burst.raw")
    t = real(plot, "time")
    out = real(plot, "v(out)")
    base = baseline(t, out, BURST_FIRE - 0.4e-6, BURST_FIRE - 0.05e-6)
    return peak(t, out, base, -1)[0], pulse_integral(t, out, base, BURST_FIRE - 0.05e-6, t[-1])


def figures(folder, corner=""):
    channel, error = fit(folder, corner)
    t = np.arange(0, 1e-6, 0.1e-9)
    pulse = channel.cell_pulse(t, BURST_CELLS)
    modelled = model.pulse_peak(t, pulse)
    measured, area = transistor_burst(folder)
    yield "peak_error_pct", abs(modelled / measured - 1) * 100
    inl, cells = model.integral_nonlinearity(channel, FULL_SCALE)
    yield "inl_pct", inl

    yield "model_peak_v", modelled
    yield "transistor_peak_v", measured
    yield "integral_error_pct", abs(np.trapezoid(pulse, t) / area - 1) * 100
    yield "full_scale_cells", cells
    yield "gain_kohm", -channel.gain / 1e3
    pairs = [(frequency, quality) for frequency, quality in model.pole_figures(channel.poles) if quality > 0.5]
    if pairs:
        yield "pair_mhz", pairs[0][0] / 1e6
        yield "pair_q", pairs[0][1]
    for number, (frequency, quality) in enumerate(model.pole_figures(channel.poles), 1):
        yield f"pole_{number}_mhz", frequency / 1e6
        yield f"pole_{number}_q", quality
    yield "fit_error_pct", error * 100
    yield "noise_mv", channel.noise_rms() * 1e3
    yield "wake_us", channel.wake * 1e6
    channel.save(Path(folder) / PARAMETERS)


def label(corner, netlist):
    """The corner and where the core came from, for plots made from the saved parameters."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise RunError(f"cannot read the cells {netlist} ({error.strerror})") from error
    return f"{corner}, {'extracted' if 'wadtia_core, extracted' in text else 'schematic'} core"


def main():
    try:
        folder, header, netlist = signoff_paths()
        for deck in DECKS:
            write_deck(folder, deck, header, netlist)
        for deck in DECKS:
            run(folder, deck)
        for name, value in figures(folder, label(os.environ.get("SIGNOFF_CORNER", ""), netlist)):
            print(f"{name} = {value:.6g}")
    except (RunError, MeasureError, RawFileError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
