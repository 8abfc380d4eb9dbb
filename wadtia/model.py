"""Pulse model of the wadtia channel, with parameters fitted to its block simulations at one corner."""

import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from wadtia.measure import MeasureError, noise_rms, peak

ROOT = Path(__file__).resolve().parents[1]
SIPM = ROOT / "bench" / "sipm.spice"

FWHM_PER_SIGMA = 2 * np.sqrt(2 * np.log(2))
NOISE_BAND = (1e3, 20e6)

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


def spice_number(text):
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * _SUFFIX.get((match.group(2) or "").lower(), 1.0)


# detector

@dataclass(frozen=True)
class Detector:
    cells: int
    cd: float
    cq: float
    rq: float
    cell_charge: float

    @property
    def tau_slow(self):
        return self.rq * (self.cd + self.cq)

    @property
    def fast_share(self):
        # Cq passes its share of the charge at once, the rest follows through Rq
        return self.cq / (self.cd + self.cq)


def read_detector(path=SIPM):
    """Micro-cell values and the charge a cell, from the .param line of the benches' SiPM subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the detector ({error.strerror})") from error
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            params.update((name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
    missing = [name for name in ("ncell", "cd", "cq", "rq", "qcell") if name not in params]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} in its .param lines")
    return Detector(int(spice_number(params["ncell"])), spice_number(params["cd"]), spice_number(params["cq"]),
                    spice_number(params["rq"]), spice_number(params["qcell"]))


# closed-loop poles

def fit_poles(f, transfer, order, f_max, iterations=30):
    """Poles and residues of H(s) = sum r / (s - p), fitted to a sampled transfer up to f_max.

    Vector fitting with relative weights, so the pass band and the roll-off count
    alike. The conjugate half of the data is fitted too, which keeps the poles in
    conjugate pairs and the time response real. Returns (poles, residues, worst
    relative error over the fitted band).
    """
    f = np.asarray(f, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if f.shape != transfer.shape or f.ndim != 1:
        raise MeasureError(f"f has shape {f.shape} but the transfer has {transfer.shape}")
    if not np.all(np.isfinite(transfer)) or np.any(transfer == 0):
        raise MeasureError("transfer contains zero, NaN or infinity")
    keep = (f > 0) & (f <= f_max)
    if np.count_nonzero(keep) < 2 * order:
        raise MeasureError(f"{np.count_nonzero(keep)} points up to {f_max:g} Hz are too few for {order} poles")
    s = 2j * np.pi * f[keep]
    s = np.concatenate((s, -s))
    data = np.concatenate((transfer[keep], np.conj(transfer[keep])))
    weight = 1 / np.abs(data)

    # starting poles: lightly damped pairs spread in log frequency, and a real pole for an odd order
    lowest = 2 * np.pi * f[keep][0]
    highest = 2 * np.pi * f_max
    pairs = np.geomspace(10 * lowest, highest, order // 2)
    poles = np.concatenate((-pairs / 100 + 1j * pairs, -pairs / 100 - 1j * pairs))
    if order % 2:
        poles = np.append(poles, -highest / 10)

    for _ in range(iterations):
        basis = 1 / (s[:, None] - poles[None, :])
        system = np.hstack((basis, -data[:, None] * basis)) * weight[:, None]
        solution = np.linalg.lstsq(system, data * weight, rcond=None)[0]
        poles = _paired(np.linalg.eigvals(np.diag(poles) - np.outer(np.ones(order), solution[order:])))

        # an unstable pole is mirrored into the left half-plane
        poles = np.where(poles.real > 0, -np.conj(poles), poles)

    basis = 1 / (s[:, None] - poles[None, :])
    residues = np.linalg.lstsq(basis * weight[:, None], data * weight, rcond=None)[0]
    error = float(np.max(np.abs(basis @ residues / data - 1)))
    order_by = np.argsort(np.abs(poles))
    return poles[order_by], residues[order_by], error


def _paired(poles):
    """Poles snapped to exact conjugate pairs, with rounding's imaginary dust taken off the real ones."""
    # the eigenvalue solver's dust scales with the largest pole, so a slow real pole can carry more of
    # it than a millionth of its own size
    dust = 1e-9 * np.max(np.abs(poles))
    real = (np.abs(poles.imag) <= 1e-6 * np.abs(poles)) | (np.abs(poles.imag) <= dust)
    upper = poles[~real & (poles.imag > 0)]
    lower = poles[~real & (poles.imag < 0)]
    if upper.size != lower.size:
        raise MeasureError(f"the fitted poles {poles} do not come in conjugate pairs")
    return np.concatenate((poles[real].real + 0j, upper, np.conj(upper)))


def pole_figures(poles):
    """Natural frequency in Hz and quality factor of each pole, a conjugate pair once, slowest first."""
    upper = [pole for pole in poles if pole.imag >= 0]
    return [(abs(pole) / (2 * np.pi), abs(pole) / (2 * abs(pole.real))) for pole in sorted(upper, key=abs)]


# the channel

@dataclass
class Channel:
    """The channel at one corner: closed-loop poles, large-signal transfer, output noise and wake-up time.

    `poles` and `residues` give the small-signal transimpedance H(s) = sum r / (s - p) in V/A,
    negative at DC because SiPM current flows into the input. `current` and `output` are the
    DC sweep, `noise_f` and `noise_density` the output noise density in V/rtHz.
    """
    detector: Detector
    poles: np.ndarray
    residues: np.ndarray
    current: np.ndarray
    output: np.ndarray
    noise_f: np.ndarray
    noise_density: np.ndarray
    wake: float
    corner: str = ""

    @property
    def gain(self):
        return float(np.real(-np.sum(self.residues / self.poles)))

    def noise_rms(self, band=NOISE_BAND):
        return noise_rms(self.noise_f, self.noise_density, *band)

    def linear(self, t, impulse=0.0, weights=(), rates=()):
        """Small-signal output for an input current impulse * delta(t) + sum weight * exp(-rate * t) from t = 0.

        With H = r / (s - p), the delta gives r exp(p t) and each exponential
        gives r (exp(p t) - exp(-rate t)) / (p + rate).
        """
        t = np.asarray(t, dtype=float)
        after = np.maximum(t, 0)[..., None]
        p = self.poles
        terms = impulse * np.exp(p * after)
        for weight, rate in zip(weights, rates):
            terms = terms + weight * (np.exp(p * after) - np.exp(-rate * after)) / (p + rate)
        return np.where(t >= 0, np.real(terms @ self.residues), 0.0)

    def large_signal(self, linear):
        """Output swing for a small-signal swing, through the DC transfer from the transistors."""
        linear = np.asarray(linear, dtype=float)
        current = linear / self.gain
        if current.min() < self.current[0] or current.max() > self.current[-1]:
            raise MeasureError(f"{current.min():g} to {current.max():g} A leaves the DC sweep "
                               f"{self.current[0]:g} to {self.current[-1]:g} A")
        return np.interp(current, self.current, self.output) - np.interp(0.0, self.current, self.output)

    def cell_pulse(self, t, cells):
        """Output swing for `cells` micro-cells fired together at t = 0.

        Each cell's charge q reaches the input as a share a = Cq / (Cd + Cq) at once and
        the rest as (1 - a) q / tau exp(-t / tau), with tau = Rq (Cd + Cq) the recovery.
        """
        detector = self.detector
        charge = cells * detector.cell_charge
        share, tau = detector.fast_share, detector.tau_slow
        linear = self.linear(t, charge * share, [charge * (1 - share) / tau], [1 / tau])
        return self.large_signal(linear)

    def light_pulse(self, t, photoelectrons, decay):
        """Small-signal output for photoelectrons arriving as exp(-t / decay) / decay, each firing one cell.

        The cell current above, convolved with the light, is
        q [a / decay exp(-t / decay) + (1 - a) / (decay - tau) (exp(-t / decay) - exp(-t / tau))].
        """
        detector = self.detector
        charge = np.asarray(photoelectrons, dtype=float)[..., None] * detector.cell_charge
        share, tau = detector.fast_share, detector.tau_slow
        if abs(decay - tau) < 1e-3 * tau:
            raise MeasureError(f"a light decay of {decay:g} s equal to the cell recovery has no closed form here")
        slow = (1 - share) / (decay - tau)
        unit = self.linear(t, 0.0, [share / decay + slow, -slow], [1 / decay, 1 / tau])
        return charge * unit

    def noise(self, rng, count, size, step):
        """count records of size samples at step, Gaussian with the output noise density.

        White noise of unit variance has a one-sided density of 2 step, so its
        spectrum is scaled by density / sqrt(2 step). There is no noise outside
        the .noise sweep.
        """
        bins = np.fft.rfftfreq(size, step)
        inside = (bins >= self.noise_f[0]) & (bins <= self.noise_f[-1])
        density = np.zeros(bins.size)
        density[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(self.noise_f), np.log(self.noise_density)))
        white = rng.standard_normal((count, size))
        return np.fft.irfft(np.fft.rfft(white, axis=-1) * density / np.sqrt(2 * step), size, axis=-1)

    # parameters on file

    def save(self, path):
        record = {
            "corner": self.corner,
            "detector": vars(self.detector),
            "poles": [[pole.real, pole.imag] for pole in self.poles],
            "residues": [[residue.real, residue.imag] for residue in self.residues],
            "current": list(self.current),
            "output": list(self.output),
            "noise_f": list(self.noise_f),
            "noise_density": list(self.noise_density),
            "wake": self.wake,
        }
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            record = json.loads(Path(path).read_text())
            return cls(Detector(**record["detector"]),
                       np.array([complex(*pair) for pair in record["poles"]]),
                       np.array([complex(*pair) for pair in record["residues"]]),
                       np.array(record["current"], dtype=float), np.array(record["output"], dtype=float),
                       np.array(record["noise_f"], dtype=float), np.array(record["noise_density"], dtype=float),
                       float(record["wake"]), record["corner"])
        except OSError as error:
            raise MeasureError(f"{path}: cannot read model parameters ({error.strerror})") from error
        except (ValueError, KeyError, TypeError) as error:
            raise MeasureError(f"{path}: garbled model parameters ({error})") from error


def transfer_table(current, output):
    """DC sweep as a rising current table, checked to be monotonic."""
    current = np.asarray(current, dtype=float)
    output = np.asarray(output, dtype=float)
    if current.shape != output.shape or current.size < 3:
        raise MeasureError("the DC sweep needs matching current and output of three points or more")
    if np.any(np.diff(current) <= 0):
        raise MeasureError("the DC sweep's current must rise")
    if np.any(np.diff(output) >= 0):
        raise MeasureError("the output must fall as current flows into the input")
    return current, output


# figures

def pulse_peak(t, v):
    """Signed peak of a pulse that goes negative from a zero baseline."""
    return peak(t, v, 0.0, -1)[0]


def full_scale_cells(channel, full_scale, t):
    """Fired cells that give a peak of exactly -full_scale."""
    def excess(cells):
        return -pulse_peak(t, channel.cell_pulse(t, cells)) - full_scale

    # the search stops where a burst would leave the DC sweep
    detector = channel.detector
    share, tau = detector.fast_share, detector.tau_slow
    one = channel.linear(t, detector.cell_charge * share, [detector.cell_charge * (1 - share) / tau], [1 / tau])
    top = 0.999 * channel.current[-1] * abs(channel.gain) / abs(pulse_peak(t, one))
    top = min(top, float(detector.cells))
    if excess(top) < 0:
        raise MeasureError(f"{top:.4g} cells, the most that the DC sweep covers, stay below {full_scale:g} V")
    return optimize.brentq(excess, 1e-3, top, xtol=1e-6)


def integral_nonlinearity(channel, full_scale=0.4, points=16, span=2e-6, step=0.2e-9):
    """Pulse-integral nonlinearity up to a peak of full_scale, in percent, and the cells at full scale.

    Bursts of k cells from full/points to full are integrated over span. The
    nonlinearity is the worst deviation of the integrals from their least-squares
    line through zero, over the integral at full scale.
    """
    t = np.arange(0, span, step)
    top = full_scale_cells(channel, full_scale, t)
    cells = np.linspace(top / points, top, points)
    integrals = np.array([np.trapezoid(channel.cell_pulse(t, count), t) for count in cells])
    return line_deviation(cells, integrals), top


def line_deviation(x, y):
    """Worst deviation of y from its least-squares line through zero, over |y| at the largest x, in percent."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    slope = np.sum(x * y) / np.sum(x * x)
    return float(np.max(np.abs(y - slope * x)) / abs(y[np.argmax(x)]) * 100)


def photoelectrons(rng, mean, events):
    """Photoelectrons of each event, Poisson about mean."""
    if mean <= 0:
        raise MeasureError(f"mean photoelectrons must be positive, got {mean:g}")
    return rng.poisson(mean, events)


def arrivals(rng, rate, interval, wake):
    """Event times within one counting interval after power-down release, and the number lost to wake-up."""
    times = np.sort(rng.uniform(0, interval, rng.poisson(rate * interval)))
    return times[times >= wake], int(np.count_nonzero(times < wake))


def light_integrals(channel, rng, counts, decay, step=5e-9, before=2e-6, window=None, batch=500):
    """Pulse integral magnitude of each event, with output noise and a baseline taken before the light."""
    window = 8 * decay if window is None else window
    t = np.arange(-before, window, step)
    light = t >= 0
    reference = (t < -50e-9)
    integrals = []
    for start in range(0, len(counts), batch):
        chunk = np.asarray(counts[start:start + batch])
        out = channel.large_signal(channel.light_pulse(t, chunk, decay))
        out = out + channel.noise(rng, chunk.size, t.size, step)
        base = out[:, reference].mean(axis=1, keepdims=True)
        integrals.append(-np.trapezoid(out[:, light] - base, t[light], axis=1))
    return np.concatenate(integrals)


def _gauss(x, height, centre, sigma):
    return height * np.exp(-0.5 * ((x - centre) / sigma) ** 2)


def resolution(values, bins=100):
    """Peak position, FWHM and FWHM over position of a photopeak, from a Gaussian fit to its histogram."""
    values = np.asarray(values, dtype=float)
    if values.size < 100 or not np.all(np.isfinite(values)):
        raise MeasureError("a photopeak needs at least 100 finite values")
    counts, edges = np.histogram(values, bins)
    centres = (edges[:-1] + edges[1:]) / 2
    top = int(np.argmax(counts))

    # the fit takes the bins above a tenth of the top, on the run of bins around it
    low = top
    while low > 0 and counts[low - 1] > counts[top] / 10:
        low -= 1
    high = top
    while high < counts.size - 1 and counts[high + 1] > counts[top] / 10:
        high += 1
    if high - low < 4:
        raise MeasureError(f"the photopeak spans {high - low + 1} bins, too few to fit")
    x, y = centres[low:high + 1], counts[low:high + 1]
    guess = (counts[top], centres[top], max((x[-1] - x[0]) / 4, edges[1] - edges[0]))
    try:
        (height, centre, sigma), _ = optimize.curve_fit(_gauss, x, y, p0=guess)
    except RuntimeError as error:
        raise MeasureError(f"the photopeak fit did not converge ({error})") from error
    fwhm = FWHM_PER_SIGMA * abs(sigma)
    return float(centre), float(fwhm), float(fwhm / centre)
