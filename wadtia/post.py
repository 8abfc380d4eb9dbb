"""Figures of the wadtia benches from the raw files that their decks write."""

import os
import re
import sys

import numpy as np

from wadtia import netlist
from wadtia.measure import (MeasureError, baseline, crossing, f3db, held_max, linear_response, nearest, noise_rms,
                            peak, phase_margin, pulse_integral, rejection_db, settle_time, settled_final, worst)
from wadtia.rawfile import RawFileError, last_plot, read_raw

# fired cells, charge a cell and fire time, as in bench/burst.sp and bench/sipm.spice
BURST_CELLS = 100
CELL_CHARGE = 50e-15
BURST_FIRE = 2e-6

# release of power-down in bench/wake.sp
WAKE_RELEASE = 1e-6

# the VG reference's bypass control, probed in bench/wake.sp
BYPASS = "v(xtop.xvgref.bypass)"

# the bias block's hand-over from its start phase, which rises once the amplifier holds the loop
SETTLE = "v(xtop.xbias.settle)"

# bench/start.sp: release of power-down, entry again once hold has fallen, and the least record after entry
START_RELEASE = 0.2e-6
START_ENTRY = 2.7e-6
START_AFTER = 0.3e-6

# the bias block's MOS devices, judged in bench/start.sp against the kit's rating for the thin-oxide
# devices; the bench wires the block's ports through wadtia_top to these vectors, and vss is ground
BIAS_CELL = "wadtia_bias"
BIAS_PORTS = {"vdd": "v(vdd)", "vss": None, "pd": "v(pd)", "nbias": "v(xtop.nbias)", "pbias": "v(xtop.pbias)",
              "hold": "v(hold)", "ploop": "v(xtop.ploop)"}
BIAS_NODE = "v(xtop.xbias.{})"
MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")

# a voltage across an oxide counts once it has lasted this long
STRESS_HOLD = 10e-9

# bench/glitch.sp: release at 1 us, a pd pulse in the bias start phase, then one while running
GLITCH_RELEASE = 1e-6
GLITCH_START = (1.13e-6, 1.16e-6)
GLITCH_RUN = (11.0e-6, 11.1e-6)

# fire time of the 0.4 V pulse in bench/pulse.sp, after its supply ramp and power-down
PULSE_FIRE = 6.5e-6

# bench/dip.sp: a 50 mV supply step, then a dip that is back at full supply at DIP_RETURN,
# and a record that goes on for at least DIP_RECORD after it
DIP_STEP = (4e-6, 5.02e-6)
DIP_START = 6e-6
DIP_RETURN = 7.2e-6
DIP_RECORD = 20e-6

# bench/ripple.sp: 20 mV of 10 MHz on the supply from RIPPLE_START, a 0.4 V pulse at RIPPLE_FIRE, and
# hold, which must stay low from RIPPLE_CHECK to the end
RIPPLE_START = 4e-6
RIPPLE_CHECK = 3.5e-6
RIPPLE_FIRE = 6e-6
RIPPLE_AMPLITUDE = 20e-3

# self-test: eight pulses against charge x 5 kOhm x closed-loop shaping
SELFTEST_PULSES = 8
SELFTEST_RF = 5e3
INJECTOR_CURRENT = "i(@r.xtop.xinject.xcinj.r1[i])"

# the self-test decks' raw files, how each enters test mode, and the prefix of its figures
SELFTEST_DECKS = (("selftest", "pd", "steady"), ("selftest_ramp", "supply", "ramp"))

# trim search in bench/trim.sp: 16 codes in order, two tester levels each, through 100 kOhm
TRIM_CODES = 16
TRIM_TARGET = 5e3
TESTER_RESISTOR = 100e3

# the beta multiplier's diode, probed in bench/ramp.sp
BIAS_CURRENT = "i(@n.xtop.xbias.xmn1.nsg13_lv_nmos[ids])"

# frequency at which the pad cell's shunt capacitance is read, and the bandwidth row's limit
PAD_CAP_FREQUENCY = 1e6
PAD_BANDWIDTH = 3e6

# band of the noise row
NOISE_BAND = (1e3, 20e6)

# spot frequencies of the supply rejection in bench/psrr.sp, and the band of its worst figure
PSRR_POINTS = {"psrr_1k_db": 1e3, "psrr_100k_db": 100e3, "psrr_1m_db": 1e6, "psrr_10m_db": 10e6}
PSRR_BAND = (100, 20e6)

# current in VG's reference resistor, from the r3_cmc instance inside xr1, in bench/supply.sp
IREF_CURRENT = "i(@n.xtop.xvgref.xr1.nr1[ibody])"


def read_plot(folder, name):
    return last_plot(os.path.join(folder, name))


def real(plot, name):
    return np.real(plot[name])


# a settling bench's final value must not move by more than 0.5 mV over its last 5 us
SETTLED_SPAN = 5e-6
SETTLED_DRIFT = 0.5e-3


def _settled(t, v):
    return settled_final(t, v, SETTLED_SPAN, SETTLED_DRIFT)


# the bias current's final value, refused while it moves by more than 0.1 % over the same span
BIAS_DRIFT = 1e-3


def _settled_current(t, current):
    span = np.asarray(current, dtype=float)[np.asarray(t, dtype=float) >= t[-1] - SETTLED_SPAN]
    level = abs(float(np.mean(span))) if span.size else 0.0
    if not level > 0:
        raise MeasureError("the bias current is zero at the end of the record")
    return settled_final(t, current, SETTLED_SPAN, BIAS_DRIFT * level)


def _loop_current(t, current):
    """The loop current in the sense of its final value, and that value."""
    current = np.asarray(current, dtype=float)
    final = _settled_current(t, current)
    return current * np.sign(final), abs(final)


def loop_figures(t, current, settle, supply, start):
    """Peak of the loop current over its final value from start, and its worst distance from final in %
    from the last rise of settle to the end."""
    t = np.asarray(t, dtype=float)
    current, final = _loop_current(t, current)
    after = t >= start
    if not np.any(after):
        raise MeasureError(f"the record ends before {start:g} s")
    yield "loop_peak", float(np.max(current[after])) / final

    handed = last_rise(t, settle, supply, "settle", start)
    band = np.concatenate(([np.interp(handed, t, current)], current[t > handed]))
    yield "loop_band_pct", float(np.max(np.abs(band / final - 1))) * 100


def _above_half(t, level, supply):
    """Time and the level's height above half of supply, as checked 1-D records."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(level, dtype=float) - np.asarray(supply, dtype=float) / 2
    if not (t.shape == above.shape and t.ndim == 1 and t.size >= 2):
        raise MeasureError("time, level and supply must be 1-D records of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(above))):
        raise MeasureError("the record contains NaN or infinity")
    return t, above


def _last_edge(t, level, supply, what, after, rising):
    t, above = _above_half(t, level, supply)
    high, low = (above[1:] > 0, above[:-1] <= 0) if rising else (above[:-1] > 0, above[1:] <= 0)
    edges = np.flatnonzero(high & low & (t[1:] > after))
    if edges.size == 0:
        raise MeasureError(f"{what} never {'rises' if rising else 'falls'} after {after:g} s")
    if (above[-1] > 0) != rising:
        raise MeasureError(f"{what} is {'low' if rising else 'high'} at the end of the record")
    index = int(edges[-1])
    fraction = above[index] / (above[index] - above[index + 1])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def last_fall(t, level, supply, what, after=0.0):
    """Time of the last fall of level through half of supply, interpolated; level must end low."""
    return _last_edge(t, level, supply, what, after, rising=False)


def last_rise(t, level, supply, what, after=0.0):
    """Time of the last rise of level through half of supply, interpolated; level must end high."""
    return _last_edge(t, level, supply, what, after, rising=True)


def forward_bias(plot):
    """Worst forward bias over the record of M1 (bulk on in) and M2 (bulk on vg) against the pair's source."""
    source = real(plot, "v(xtop.xcore.cs)")
    forward = [np.max(source - real(plot, "v(in)")), np.max(source - real(plot, "v(xtop.vg)"))]
    return worst(forward, "max")[0]


def ac(folder):
    plot = read_plot(folder, "ac.raw")
    f = real(plot, "frequency")
    magnitude = np.abs(plot["v(out)"])
    zt_100k = np.exp(np.interp(np.log(100e3), np.log(f), np.log(magnitude)))
    yield "zt_100k_kohm", zt_100k / 1e3
    yield "f3db_mhz", f3db(f, magnitude, magnitude[0]) / 1e6


def ac_pad(folder):
    yield from ac(folder)

    # the cell's admittance at the pin, read as a capacitance
    plot = read_plot(folder, "ac.raw")
    f = real(plot, "frequency")
    if not f[0] <= PAD_CAP_FREQUENCY <= f[-1]:
        raise MeasureError(f"{PAD_CAP_FREQUENCY:g} Hz lies outside the grid {f[0]:g} to {f[-1]:g} Hz")
    admittance = plot["i(vpad)"] / plot["v(pad)"]
    susceptance = np.interp(np.log(PAD_CAP_FREQUENCY), np.log(f), np.imag(admittance))
    if susceptance <= 0:
        raise MeasureError(f"the pad cell's susceptance at {PAD_CAP_FREQUENCY:g} Hz is {susceptance:g} S, "
                           "not a capacitance")
    yield "pad_cap_pf", susceptance / (2 * np.pi * PAD_CAP_FREQUENCY) * 1e12

    # the loop takes the leakage through the feedback, so it moves the baseline by leakage x Zt
    leakage = -real(read_plot(folder, "pad_op.raw"), "i(vpad)")[0]
    yield "pad_leak_na", leakage * 1e9
    yield "pad_shift_uv", -leakage * np.abs(plot["v(out)"][0]) * 1e6


def pad_series(folder):
    """Series resistance between detector and pin at which the bandwidth falls to the row's limit."""
    plots = read_raw(os.path.join(folder, "pad_series.raw"))
    if len(plots) < 2:
        raise MeasureError(f"pad_series.raw holds {len(plots)} sweeps, at least 2 are needed")

    # each sweep's resistance is read back from its own low-frequency drop and current
    resistances, bandwidths = [], []
    for plot in plots:
        f = real(plot, "frequency")
        drop = plot["v(in)"][0] - plot["v(pad)"][0]
        resistances.append(float(np.real(drop / plot["i(vseries)"][0])))
        magnitude = np.abs(plot["v(out)"])
        bandwidths.append(f3db(f, magnitude, magnitude[0]))
    if np.any(np.diff(resistances) <= 0):
        raise MeasureError(f"the sweeps' resistances do not rise: {resistances}")

    below = np.flatnonzero(np.array(bandwidths) < PAD_BANDWIDTH)
    if below.size == 0:
        raise MeasureError(f"the bandwidth stays above {PAD_BANDWIDTH / 1e6:g} MHz up to {resistances[-1]:g} Ohm")
    index = int(below[0])
    if index == 0:
        raise MeasureError(f"the bandwidth is below {PAD_BANDWIDTH / 1e6:g} MHz already at {resistances[0]:g} Ohm")
    fraction = (bandwidths[index - 1] - PAD_BANDWIDTH) / (bandwidths[index - 1] - bandwidths[index])
    yield "series_limit_ohm", resistances[index - 1] + fraction * (resistances[index] - resistances[index - 1])
    yield "f3db_series_0_mhz", bandwidths[0] / 1e6


def noise(folder):
    plot = read_plot(folder, "noise.raw")
    rms = noise_rms(real(plot, "frequency"), real(plot, "onoise_spectrum"), *NOISE_BAND)
    yield "vn_out_mv", rms * 1e3


def psrr(folder):
    plot = read_plot(folder, "psrr.raw")
    f = real(plot, "frequency")
    transfer = plot["v(out)"]
    for name, frequency in PSRR_POINTS.items():
        yield name, rejection_db(f, transfer, frequency)

    band = (f >= PSRR_BAND[0] * (1 - 1e-9)) & (f <= PSRR_BAND[1] * (1 + 1e-9))
    rejection = [rejection_db(f, transfer, frequency) for frequency in f[band]]
    lowest, index = worst(rejection, "min")
    yield "psrr_min_db", lowest
    yield "psrr_min_khz", f[band][index] / 1e3


def supply(folder):
    plot = read_plot(folder, "supply.raw")
    v = real(plot, "v(vdd)")
    current = real(plot, IREF_CURRENT)
    nominal = real(plot, "v(high)")
    if not all(np.all(np.isfinite(vector)) for vector in (v, current, nominal)):
        raise MeasureError("supply.raw holds NaN or infinity")
    if v.size < 3 or np.any(np.diff(v) <= 0):
        raise MeasureError("the supply sweep must rise through at least three points")
    if np.ptp(nominal) > 1e-6 * abs(nominal[0]):
        raise MeasureError("node high moved during the sweep, so it does not give the nominal supply")
    if not v[0] <= nominal[0] <= v[-1]:
        raise MeasureError(f"nominal supply {nominal[0]:g} V lies outside the sweep [{v[0]:g}, {v[-1]:g}] V")

    # the sign of ibody follows the terminal order, so only a current that keeps one sign is accepted
    if not (np.all(current > 0) or np.all(current < 0)):
        raise MeasureError("the reference current is zero or changes sign over the sweep")
    current = np.abs(current)
    at_nominal = np.interp(nominal[0], v, current)

    # slope between neighbouring points, relative to the current at nominal
    slopes = np.diff(current) / np.diff(v) / at_nominal * 100
    yield "iref_sens_pct_v", worst(np.abs(slopes), "max")[0]
    yield "iref_ua", at_nominal * 1e6


def loop_gain(voltage, current):
    """Return ratio from Tian's two injections at one break: a voltage run and a current run."""
    v_v, i_v = voltage["v(fb)"], voltage["i(vprobe)"]
    v_i, i_i = current["v(fb)"], current["i(vprobe)"]
    return -1 / (1 - 1 / (2 * (i_v * v_i - v_v * i_i) + v_v + i_i))


def _tian(folder, stem, vectors=None):
    """Phase margin and unity frequency from a bench's two injection runs, stem_voltage and stem_current."""
    voltage = read_plot(folder, f"{stem}_voltage.raw")
    current = read_plot(folder, f"{stem}_current.raw")
    f = real(voltage, "frequency")
    if not np.array_equal(f, real(current, "frequency")):
        raise MeasureError("the two injections were run on different frequency grids")
    runs = (voltage, current)
    if vectors:
        runs = [{"v(fb)": plot[vectors[0]], "i(vprobe)": plot[vectors[1]]} for plot in runs]
    unity, margin = phase_margin(f, loop_gain(*runs))
    yield "pm_deg", margin
    yield "unity_mhz", unity / 1e6


def loop(folder):
    yield from _tian(folder, "loop")


def bias_loop(folder):
    yield from _tian(folder, "bias_loop", ("vload", "iprobe"))


def pulse(folder):
    plot = read_plot(folder, "pulse.raw")
    t = real(plot, "time")
    out = real(plot, "v(out)")
    yield "vsb_fwd_v", forward_bias(plot)

    # the wake-up before the pulse swings further, so the peak is looked for only after the fire time
    base = baseline(t, out, PULSE_FIRE - 0.5e-6, PULSE_FIRE - 0.05e-6)
    after = t >= PULSE_FIRE
    lowest = peak(t[after], out[after], base, -1)[0]
    yield "peak_v", lowest
    yield "depth_v", -lowest


def _wake_settling(plot):
    t = real(plot, "time")
    out = real(plot, "v(out)")
    vg = real(plot, "v(xtop.vg)")
    yield "settle_us", settle_time(t, out, _settled(t, out), 5e-3, WAKE_RELEASE) * 1e6
    yield "vg_settle_us", settle_time(t, vg, _settled(t, vg), 1e-3, WAKE_RELEASE) * 1e6


def wake_settling(folder):
    """Settling of out and vg alone, for the model bench, which needs no start-up figure."""
    yield from _wake_settling(read_plot(folder, "wake.raw"))


def wake(folder):
    plot = read_plot(folder, "wake.raw")
    yield from _wake_settling(plot)
    t = real(plot, "time")
    supply = real(plot, "v(vdd)")

    # a sample whose hold stays high never wakes, so it fails here rather than reading short
    hold_fall = last_fall(t, real(plot, "v(hold)"), supply, "hold", WAKE_RELEASE)
    yield "hold_fall_us", (hold_fall - WAKE_RELEASE) * 1e6

    # distance of the bias current from final when the VG reference's filters close
    bypass_end = last_fall(t, real(plot, BYPASS), supply, "the VG reference's bypass", WAKE_RELEASE)
    bias = np.abs(real(plot, BIAS_CURRENT))
    final = _settled_current(t, bias)
    yield "bypass_bias_pct", abs(np.interp(bypass_end, t, bias) - final) / final * 100

    yield from loop_figures(t, real(plot, BIAS_CURRENT), real(plot, SETTLE), supply, WAKE_RELEASE)
    loop, final = _loop_current(t, real(plot, BIAS_CURRENT))
    yield "bias_within_us", settle_time(t, loop, final, 0.1 * final, WAKE_RELEASE) * 1e6


def ramp(folder):
    plot = read_plot(folder, "ramp.raw")
    t = real(plot, "time")
    out = real(plot, "v(out)")
    yield "settle_us", settle_time(t, out, _settled(t, out), 5e-3, 0) * 1e6

    bias = np.abs(real(plot, BIAS_CURRENT))
    final = _settled_current(t, bias)
    yield "bias_start_us", settle_time(t, bias, final, 0.1 * final, 0) * 1e6

    # the supply starts at 0 V, so settle is judged against half of the supply as it rises
    yield from loop_figures(t, real(plot, BIAS_CURRENT), real(plot, SETTLE), real(plot, "v(vdd)"), 0)


def _pd_pulse(t, pd, first, last, low=False):
    """Refuse a record whose pd pin is not high between first and last and low on either side, or the
    other way round with low."""
    level = np.max(pd) - pd if low else pd
    high = np.max(level)
    quarter = (last - first) / 4
    inside = (t > first + quarter) & (t < last - quarter)
    around = ((t > first - 30e-9) & (t < first - 5e-9)) | ((t > last + 10e-9) & (t < last + 30e-9))
    if not (np.any(inside) and np.any(around)):
        raise MeasureError(f"the record holds no samples around the pd pulse at {first:g} s")
    if np.min(level[inside]) < 0.8 * high or np.max(level[around]) > 0.2 * high:
        raise MeasureError(f"pd is not {'low' if low else 'high'} from {first:g} to {last:g} s "
                           f"and {'high' if low else 'low'} on either side")


def glitch(folder):
    plot = read_plot(folder, "glitch.raw")
    t = real(plot, "time")
    out = real(plot, "v(out)")
    pd = real(plot, "v(pd)")
    for first, last in (GLITCH_START, GLITCH_RUN):
        _pd_pulse(t, pd, first, last)

    # the first glitch settles against the baseline just before the second
    before = t <= GLITCH_RUN[0]
    first_final = _settled(t[before], out[before])
    yield "start_settle_us", settle_time(t[before], out[before], first_final, 5e-3, GLITCH_START[1]) * 1e6
    yield "run_settle_us", settle_time(t, out, _settled(t, out), 5e-3, GLITCH_RUN[1]) * 1e6

    yield "vsb_fwd_v", forward_bias(plot)


def high_time(t, level, supply, t0, t1):
    """Time within [t0, t1] during which level is above half of supply, crossings interpolated."""
    t, above = _above_half(t, level, supply)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is empty or leaves the record [{t[0]:g}, {t[-1]:g}] s")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, above)], above[inside], [np.interp(t1, t, above)]))
    start, end = values[:-1], values[1:]
    span = np.diff(times)

    # a segment that crosses half supply counts up to its interpolated crossing
    fraction = np.where((start > 0) & (end > 0), 1.0, 0.0)
    rising = (start <= 0) & (end > 0)
    falling = (start > 0) & (end <= 0)
    fraction[rising] = end[rising] / (end[rising] - start[rising])
    fraction[falling] = start[falling] / (start[falling] - end[falling])
    return float(np.sum(fraction * span))


def _hold_record(folder, name):
    """A record of a bench that judges hold against the supply: the plot, time, out, vdd and hold."""
    plot = read_plot(folder, name)
    return plot, real(plot, "time"), real(plot, "v(out)"), real(plot, "v(vdd)"), real(plot, "v(hold)")


def dip(folder):
    plot, t, out, supply, hold = _hold_record(folder, "dip.raw")

    # the supply must show the step and the dip where this function looks for them
    full = supply[-1]
    step = (t >= DIP_STEP[0]) & (t <= DIP_STEP[1])
    if not np.any(step) or abs(full - np.min(supply[step]) - 0.05) > 5e-3:
        raise MeasureError(f"vdd does not step down by 50 mV between {DIP_STEP[0]:g} and {DIP_STEP[1]:g} s")
    during = (t >= DIP_START) & (t <= DIP_RETURN)
    if not np.any(during) or full - np.min(supply[during]) < 0.04:
        raise MeasureError(f"vdd does not dip between {DIP_START:g} and {DIP_RETURN:g} s")
    if np.max(np.abs(supply[t >= DIP_RETURN] - full)) > 1e-3:
        raise MeasureError(f"vdd is not back at {full:g} V from {DIP_RETURN:g} s")
    if t[-1] < DIP_RETURN + DIP_RECORD:
        raise MeasureError(f"the record ends {(t[-1] - DIP_RETURN) * 1e6:g} us after vdd returns, "
                           f"short of {DIP_RECORD * 1e6:g} us")

    yield "settle_us", settle_time(t, out, _settled(t, out), 5e-3, DIP_RETURN) * 1e6

    yield "vsb_fwd_v", forward_bias(plot)

    yield "hold_high_us", high_time(t, hold, supply, DIP_START, t[-1]) * 1e6
    yield "step_hold_high_us", high_time(t, hold, supply, DIP_STEP[0], DIP_START) * 1e6


def ripple(folder):
    _, t, out, supply, hold = _hold_record(folder, "ripple.raw")

    # the record must hold the ripple and the pulse that this function judges hold against
    if t[-1] < RIPPLE_FIRE + 1e-6:
        raise MeasureError(f"the record ends at {t[-1]:g} s, before 1 us after the pulse at {RIPPLE_FIRE:g} s")
    rippling = (t >= RIPPLE_START) & (t <= RIPPLE_FIRE)
    before = (t >= RIPPLE_CHECK) & (t < RIPPLE_START)
    if not (np.any(rippling) and np.any(before)):
        raise MeasureError("the record holds no samples before or during the ripple")
    swing = np.max(supply[rippling]) - np.min(supply[rippling])
    if abs(swing - 2 * RIPPLE_AMPLITUDE) > 0.2 * RIPPLE_AMPLITUDE:
        raise MeasureError(f"vdd swings by {swing * 1e3:g} mV peak to peak, not {2 * RIPPLE_AMPLITUDE * 1e3:g} mV")
    if np.ptp(supply[before]) > 1e-3:
        raise MeasureError(f"vdd already moves before {RIPPLE_START:g} s")
    base = baseline(t, out, RIPPLE_FIRE - 0.5e-6, RIPPLE_FIRE - 0.05e-6)
    after = t >= RIPPLE_FIRE
    if base - np.min(out[after]) < 0.3:
        raise MeasureError(f"out falls by {(base - np.min(out[after])) * 1e3:g} mV after {RIPPLE_FIRE:g} s, not a pulse")

    yield "hold_high_us", high_time(t, hold, supply, RIPPLE_CHECK, t[-1]) * 1e6


def bias_mos(text):
    """Ports of the bias block in a run's netlist, and its MOS devices as (name, drain, gate, source, body)."""
    try:
        ports, instances = netlist.subckt(text, BIAS_CELL)
    except netlist.NetlistError as error:
        raise MeasureError(str(error)) from error
    devices = []
    for name, nets, model in instances:
        if not MOS_MODEL.fullmatch(model):
            if name.startswith("m") or "mos" in model:
                raise MeasureError(f"{name} in {BIAS_CELL} is a MOS device of unknown model {model!r}")
            continue
        if len(nets) != 4:
            raise MeasureError(f"{name} in {BIAS_CELL} has {len(nets)} terminals, not drain, gate, source and body")
        devices.append((name, *nets))
    if not devices:
        raise MeasureError(f"{BIAS_CELL} holds no MOS device")
    return ports, devices


def gate_stress(plot, text):
    """Largest gate-source, gate-drain or gate-body voltage of the bias block's MOS devices that lasts
    STRESS_HOLD, as (volts, device, terminal)."""
    ports, devices = bias_mos(text)
    if ports != list(BIAS_PORTS):
        raise MeasureError(f"{BIAS_CELL}'s ports {ports} are not the {list(BIAS_PORTS)} that the bench wires")
    t = real(plot, "time")

    def node(net):
        if net in BIAS_PORTS:
            return np.zeros_like(t) if BIAS_PORTS[net] is None else real(plot, BIAS_PORTS[net])
        return real(plot, BIAS_NODE.format(net))

    stress = []
    for name, drain, gate, source, body in devices:
        for terminal, net in (("source", source), ("drain", drain), ("body", body)):
            volts = held_max(t, np.abs(node(gate) - node(net)), STRESS_HOLD)
            stress.append((volts, name, terminal))
    return max(stress, key=lambda item: item[0])


def start(folder):
    """Time that hold is high from the release of power-down to the next entry, and the bias block's
    gate stress through both."""
    plot = read_plot(folder, "start.raw")
    t = real(plot, "time")
    supply = real(plot, "v(vdd)")
    hold = real(plot, "v(hold)")
    pd = real(plot, "v(pd)")
    if t[-1] < (START_ENTRY + START_AFTER) * (1 - 1e-6):
        raise MeasureError(f"the record ends {(t[-1] - START_ENTRY) * 1e6:g} us after the entry, "
                           f"short of {START_AFTER * 1e6:g} us")

    # pd must be high before the release and after the entry, and low between them
    _pd_pulse(t, pd, START_RELEASE, START_ENTRY, low=True)

    # a hold that is already low at the release would pass this row without any start-up
    if np.interp(START_RELEASE, t, hold - supply / 2) <= 0:
        raise MeasureError("hold is low at the release of power-down")
    yield "hold_high_us", high_time(t, hold, supply, START_RELEASE, START_ENTRY) * 1e6

    # the netlist that the run simulated, which a fault's patch has also reached
    try:
        text = netlist.read(os.path.join(folder, "cells.spice"))
    except netlist.NetlistError as error:
        raise MeasureError(str(error)) from error
    yield "gate_stress_v", gate_stress(plot, text)[0]


def burst(folder):
    plot = read_plot(folder, "burst.raw")
    t = real(plot, "time")
    out = real(plot, "v(out)")
    base = baseline(t, out, BURST_FIRE - 0.5e-6, BURST_FIRE - 0.05e-6)
    charge = BURST_CELLS * CELL_CHARGE

    # pulses go negative, so the gain is the integral's magnitude over the charge
    area = pulse_integral(t, out, base, BURST_FIRE - 0.05e-6, t[-1])
    yield "charge_gain_kohm", -area / charge / 1e3
    yield "peak_v", peak(t, out, base, -1)[0]


def selftest_pulses(f, transfer, t, out, inj, injected, start):
    """Measured peak, injected charge and predicted peak of the eight injections after start.

    `injected` is the current into the input. The prediction convolves it with the
    closed-loop transfer normalised to its low-frequency value and scales by 5 kOhm.
    """
    shaping = transfer / np.abs(transfer[0])
    level = (np.max(inj) + np.min(inj)) / 2
    edge = start
    for number in range(SELFTEST_PULSES):
        edge = crossing(t, inj, level, "rise", after=edge + 1e-9)
        window = (t >= edge - 50e-9) & (t <= edge + 450e-9)
        base = baseline(t, out, edge - 200e-9, edge - 10e-9)
        measured = peak(t[window], out[window], base, -1)[0]
        charge = pulse_integral(t, injected, 0, edge - 50e-9, edge + 450e-9)
        grid, response = linear_response(f, shaping, t[window], injected[window], 0.25e-9)
        predicted = SELFTEST_RF * peak(grid, response, 0, -1)[0]
        yield measured, charge, predicted


def selftest_start(plot, entry):
    """Time after which a self-test deck's injections are searched, by the deck's kind of entry."""
    t = real(plot, "time")
    if entry == "pd":
        # entry is pd falling; the sequencer's outputs start at 0 for the first few ns
        pd = real(plot, "v(pd)")
        return crossing(t, pd, (np.max(pd) + np.min(pd)) / 2, "fall", after=100e-9)
    if entry == "supply":
        # test is high from the start, so the search begins once the supply is up
        supply = real(plot, "v(vdd)")
        return crossing(t, supply, 0.99 * supply[-1], "rise")
    raise MeasureError(f"unknown self-test entry {entry!r}")


def trim_transimpedances(folder):
    """DC transimpedance of each trim code, from the sweep of two tester levels that bench/trim.sp writes."""
    plots = read_raw(os.path.join(folder, "trim.raw"))
    if len(plots) != TRIM_CODES:
        raise MeasureError(f"trim.raw holds {len(plots)} sweeps, not {TRIM_CODES}")

    values = []
    for code, plot in enumerate(plots):
        supply = real(plot, "v(vdd)")
        if len(supply) != 2:
            raise MeasureError(f"sweep {code} holds {len(supply)} tester levels, not 2")
        for level in range(2):
            bits = sum(1 << bit for bit in range(4) if real(plot, f"v(t{bit})")[level] > supply[level] / 2)
            if bits != code:
                raise MeasureError(f"sweep {code} ran code {bits:04b}, not {code:04b}")

        # the current comes from the source and the resistor; the source's own
        # ammeter only checks that the resistor matches TESTER_RESISTOR
        current = (real(plot, "v(tester)") - real(plot, "v(in)")) / TESTER_RESISTOR
        for ammeter, value in zip(-real(plot, "i(vtester)"), current):
            if abs(ammeter - value) > 1e-3 * abs(value):
                raise MeasureError(f"tester current {value:g} A disagrees with its ammeter {ammeter:g} A")
        change = current[1] - current[0]
        if abs(change) < 1e-6:
            raise MeasureError(f"code {code:04b}: the two tester levels differ by only {change:g} A")
        out = real(plot, "v(out)")
        values.append(-(out[1] - out[0]) / change)
    return values


def trim(folder, held=None):
    """Trim code and its DC transimpedance: the code closest to 5.0 kOhm, or the held one."""
    values = trim_transimpedances(folder)
    if held is None:
        code, value = nearest(values, TRIM_TARGET)
    elif held in range(TRIM_CODES):
        code, value = held, values[held]
    else:
        raise MeasureError(f"held trim code {held!r} is not one of 0 to {TRIM_CODES - 1}")
    yield "trim_code", code
    yield "trim_zt_kohm", value / 1e3

    # the ends show how much range is left on either side
    yield "trim_zt_0_kohm", values[0] / 1e3
    yield "trim_zt_15_kohm", values[-1] / 1e3


def selftest(folder):
    ac_plot = read_plot(folder, "ac.raw")
    errors = []
    for stem, entry, prefix in SELFTEST_DECKS:
        plot = read_plot(folder, f"{stem}.raw")
        t = real(plot, "time")

        # the cap's series resistor carries current from the input into the cap
        injected = -real(plot, INJECTOR_CURRENT)
        pulses = list(selftest_pulses(real(ac_plot, "frequency"), ac_plot["v(out)"], t, real(plot, "v(out)"),
                                      real(plot, "v(inj)"), injected, selftest_start(plot, entry)))
        deck_errors = []
        for number, (measured, charge, predicted) in enumerate(pulses, 1):
            yield f"{prefix}_peak_{number}_mv", measured * 1e3
            yield f"{prefix}_charge_{number}_pc", charge * 1e12
            deck_errors.append(abs(measured / predicted - 1) * 100)
        yield f"{prefix}_pulse_error_pct", worst(deck_errors, "max")[0]
        errors += deck_errors
    yield "pulse_error_pct", worst(errors, "max")[0]


BENCHES = {"ac": ac, "noise": noise, "loop": loop, "pulse": pulse, "wake": wake, "ramp": ramp, "burst": burst,
           "selftest": selftest, "trim": trim, "psrr": psrr, "ac_pad": ac_pad, "loop_pad": loop,
           "pad_series": pad_series, "dip": dip, "supply": supply, "glitch": glitch, "ripple": ripple,
           "bias_loop": bias_loop, "start": start}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m wadtia.post {{{'|'.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        for name, value in BENCHES[argv[1]](folder):
            print(f"{name} = {value:.6g}")
    except (MeasureError, RawFileError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
