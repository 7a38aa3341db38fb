import math
from dataclasses import dataclass

import numpy as np

from dhole.linear import Loop

LOW_OFFSET = 10e3
HIGH_OFFSET = 62.5e6
POINTS_PER_DECADE = 50
GRID = 256
HARMONICS = 4

# crystal reference at 125 MHz: L (dBc/Hz) at each offset, flat above the last
CRYSTAL_FREQUENCY = 125e6
CRYSTAL_MASK = ((10e3, -145.0), (100e3, -155.0), (1e6, -160.0))


class JitterError(ValueError):
    pass


def _array(name, values, dimensions=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not numeric") from None
    if array.ndim != dimensions or array.size == 0:
        raise JitterError(f"{name} must be a non-empty array of {dimensions} dimension(s)")
    if not np.all(np.isfinite(array)):
        raise JitterError(f"{name} is not finite")
    return array


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise JitterError(f"{name} must be positive and finite, got {value!r}")
    return number


def offsets(low=LOW_OFFSET, high=HIGH_OFFSET, per_decade=POINTS_PER_DECADE):
    """Log grid of offset frequencies (Hz) from low to high, both included."""
    low, high = _positive("low", low), _positive("high", high)
    if high <= low:
        raise JitterError(f"empty offset range {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, math.ceil(math.log10(high / low) * per_decade) + 1)
    grid[0], grid[-1] = low, high
    return grid


def integrate(frequency, density):
    """Integral of a density over frequency, trapezoidal in log f (the integrand is S f against ln f)."""
    frequency = _array("frequency", frequency)
    density = _array("density", density)
    if frequency.shape != density.shape or frequency.size < 2:
        raise JitterError("frequency and density differ in length or hold one point")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError("frequency must be positive and increasing")
    if np.any(density < 0):
        raise JitterError("a noise density is negative")
    return float(np.trapezoid(density * frequency, np.log(frequency)))


def rms_jitter(frequency, phase_density, carrier):
    """Absolute jitter (s rms) of a carrier whose one-sided phase density is S_phi = 2 L (rad^2/Hz).

    sigma_t = sqrt(2 integral L df) / (2 pi f0)
    """
    return math.sqrt(integrate(frequency, phase_density)) / (2 * math.pi * _positive("carrier", carrier))


def single_sideband(phase_density):
    """L(f) in dBc/Hz from the one-sided phase density."""
    return 10 * np.log10(_array("phase density", phase_density) / 2)


# impulse sensitivity

def periodic(phases, values, points=GRID):
    """Samples at arbitrary phases (rad), resampled onto a uniform grid over one period.

    Linear between neighbours, wrapping round the period. Returns the grid and the values on it.
    """
    phases = _array("phases", phases)
    values = _array("values", values)
    if phases.shape != values.shape or phases.size < 3:
        raise JitterError("phases and values differ in length or hold fewer than three points")
    wrapped = np.mod(phases, 2 * math.pi)
    order = np.argsort(wrapped)
    wrapped, ordered = wrapped[order], values[order]
    if np.any(np.diff(wrapped) <= 0):
        raise JitterError("two samples share one phase")
    grid = np.arange(points) * 2 * math.pi / points
    return grid, np.interp(grid, wrapped, ordered, period=2 * math.pi)


def fourier_fit(phases, values, points=GRID):
    """Fourier series through samples at arbitrary phases (rad), up to the highest harmonic that their
    number resolves, by least squares. Returns a uniform grid over one period and the series on it.

    A sampled ISF is smooth, so the series keeps its rms where straight lines between 12 samples would
    lose 2 % of it at tp and 8 % at tc.
    """
    phases = _array("phases", phases)
    values = _array("values", values)
    if phases.shape != values.shape or phases.size < 3:
        raise JitterError("phases and values differ in length or hold fewer than three points")
    if np.any(np.diff(np.sort(np.mod(phases, 2 * math.pi))) <= 0):
        raise JitterError("two samples share one phase")
    harmonics = (phases.size - 1) // 2

    def basis(x):
        columns = [np.ones_like(x)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(order * x), np.sin(order * x)]
        return np.column_stack(columns)

    design = basis(phases)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise JitterError("the sample phases do not resolve the harmonics")
    coefficients = np.linalg.lstsq(design, values, rcond=None)[0]
    grid = np.arange(points) * 2 * math.pi / points
    return grid, basis(grid) @ coefficients


def isf_from_kicks(phases, shifts, charges):
    """ISF samples (rad/C) from the phase shift (rad, an advance positive) that each kick of charge (C,
    one value or one a kick, either sign) left."""
    shifts = _array("shifts", shifts)
    _array("phases", phases)
    try:
        charges = np.broadcast_to(np.asarray(charges, dtype=float), shifts.shape)
    except (TypeError, ValueError):
        raise JitterError("kick charges are not numbers or differ in length from the shifts") from None
    if not np.all(np.isfinite(charges)) or np.any(charges == 0):
        raise JitterError(f"kick charges must be finite and non-zero, got {charges!r}")
    return shifts / charges


def isf_figures(isf):
    """DC value and rms of an ISF sampled uniformly over one period."""
    isf = _array("isf", isf)
    return float(np.mean(isf)), float(math.sqrt(np.mean(isf**2)))


def fourier(values):
    """Complex Fourier coefficients c_n of a uniformly sampled period, v(x) = sum c_n exp(j n x)."""
    values = _array("values", values)
    return np.fft.rfft(values) / values.size


def injected_phase_density(frequency, isf, baseband, harmonic):
    """One-sided phase density (rad^2/Hz) of an oscillator from one cyclostationary noise current.

    isf holds h(x) (rad/C) on a uniform grid of the period; baseband[k, i] is the one-sided current
    density (A^2/Hz) at phase x_k and offset frequency[i], and harmonic[k, n - 1] the density at n f0.
    With g(x) = h(x) sqrt(S(x)) and its Fourier coefficients c_n, noise near DC enters through c_0 at the
    offset, and noise near each n f0 through both sidebands:

        S_phi(f) = (c_0(f)^2 + sum over n >= 1 of 2 |c_n|^2) / (2 pi f)^2

    For a flat, stationary density S this is h_rms^2 S / (2 pi f)^2, Hajimiri and Lee's result.
    """
    frequency = _array("frequency", frequency)
    isf = _array("isf", isf)
    baseband = _array("baseband density", baseband, 2)
    harmonic = _array("harmonic density", harmonic, 2)
    if np.any(frequency <= 0):
        raise JitterError("offset frequency must be positive")
    if baseband.shape != (isf.size, frequency.size):
        raise JitterError(f"baseband density is {baseband.shape}, expected {(isf.size, frequency.size)}")
    if harmonic.shape[0] != isf.size or harmonic.shape[1] < 1:
        raise JitterError(f"harmonic density is {harmonic.shape}, expected {isf.size} phases")
    if np.any(baseband < 0) or np.any(harmonic < 0):
        raise JitterError("a noise density is negative")
    low = np.mean(isf[:, None] * np.sqrt(baseband), axis=0) ** 2
    images = 0.0
    for index in range(harmonic.shape[1]):
        images += 2 * abs(fourier(isf * np.sqrt(harmonic[:, index]))[index + 1]) ** 2
    return (low + images) / (2 * math.pi * frequency) ** 2


def frequency_noise_phase_density(frequency, gain, voltage_density):
    """Phase density (rad^2/Hz) of an oscillator whose frequency moves by gain (Hz/V) with a noise
    voltage of one-sided density voltage_density (V^2/Hz): (gain / f)^2 S_v."""
    frequency = _array("frequency", frequency)
    voltage_density = _array("voltage density", voltage_density)
    if frequency.shape != voltage_density.shape:
        raise JitterError("frequency and voltage density differ in length")
    return (float(gain) / frequency) ** 2 * voltage_density


def _folded(frequency, source_frequency, source_density, rate, weight):
    """sum over n of weight(n) S(|f - n rate|), n running as far as the source's analysis range reaches.

    A periodically switched or sampled noise puts every band n rate either side of f at f.
    """
    frequency = _array("frequency", frequency)
    source_frequency = _array("source frequency", source_frequency)
    source_density = _array("source density", source_density)
    rate = _positive("rate", rate)
    if source_frequency.shape != source_density.shape or source_frequency.size < 2 or \
            np.any(np.diff(source_frequency) <= 0):
        raise JitterError("source density needs two or more increasing frequencies")
    if np.any(source_density < 0):
        raise JitterError("a noise density is negative")
    if np.any(frequency <= 0) or np.any(frequency > rate / 2 * (1 + 1e-12)):
        raise JitterError(f"offsets must lie above zero and at most {rate / 2:g} Hz")
    low, high = source_frequency[0], source_frequency[-1]
    if frequency.min() < low or frequency.max() + rate > high:
        raise JitterError(f"the source density from {low:g} to {high:g} Hz does not reach one rate past the offsets")
    terms = int((high - frequency.max()) // rate)

    def density(points):
        return np.exp(np.interp(np.log(points), np.log(source_frequency), np.log(np.maximum(source_density, 1e-300))))

    total = weight(0) * density(frequency)
    for index in range(1, terms + 1):
        total = total + weight(index) * (density(np.abs(frequency - index * rate)) + density(frequency + index * rate))
    return total, terms, source_density[-1]


def gated_density(frequency, source_frequency, source_density, rate, duty):
    """One-sided density at the offsets of a noise current switched on for a fraction duty of every period.

    The gate's Fourier coefficients are G_n = duty sinc(n duty), so noise well below the rate passes with
    duty^2 and white noise with duty, the sum of every |G_n|^2. The terms past the analysis range are
    taken at the density at its top.
    """
    duty = _positive("duty", duty)
    if duty >= 1:
        raise JitterError(f"duty must be below 1, got {duty!r}")

    def weight(index):
        return (duty * np.sinc(index * duty)) ** 2

    total, terms, top = _folded(frequency, source_frequency, source_density, rate, weight)
    remainder = duty - weight(0) - 2 * sum(weight(index) for index in range(1, terms + 1))
    return total + max(remainder, 0.0) * top


def sampled_density(frequency, source_frequency, source_density, rate, charge_per_volt):
    """One-sided current density (A^2/Hz) at the offsets of a charge k v(t) moved once a period, with v a
    noise voltage of one-sided density S_v (V^2/Hz): (k rate)^2 sum over n of S_v(|f - n rate|).

    Returns the density and the fraction of it that the top tenth of the folded terms holds, since the
    sum must have converged inside the analysis range.
    """
    gain = (float(charge_per_volt) * _positive("rate", rate)) ** 2
    if not math.isfinite(gain) or gain == 0:
        raise JitterError(f"charge per volt must be finite and non-zero, got {charge_per_volt!r}")
    total, terms, _ = _folded(frequency, source_frequency, source_density, rate, lambda index: 1.0)
    if terms < 10:
        raise JitterError(f"only {terms} folded terms inside the analysis range")
    tail, _, _ = _folded(frequency, source_frequency, source_density, rate,
                         lambda index: 1.0 if index > terms - terms // 10 else 0.0)
    return gain * total, float(np.max(tail / total))


def crystal_phase_density(frequency, mask=CRYSTAL_MASK):
    """One-sided phase density (rad^2/Hz) of the reference, 2 L, with L (dBc/Hz) straight in log f between
    the mask's points and flat outside them."""
    frequency = _array("frequency", frequency)
    if np.any(frequency <= 0):
        raise JitterError("offset frequency must be positive")
    points = np.array(mask, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or np.any(np.diff(points[:, 0]) <= 0):
        raise JitterError("the mask needs offsets in increasing order, each with a level")
    level = np.interp(np.log10(frequency), np.log10(points[:, 0]), points[:, 1])
    return 2 * 10 ** (level / 10)


# edge noise of logic on the reference side

@dataclass(frozen=True)
class Crossing:
    """One switching node on an edge's path, frozen at its crossing.

    white is the short-circuit noise current density into the node (A^2/Hz) well above flicker,
    frequency and density its low-frequency density, current the net device current that slews
    the node there (A) and window the time it has slewed before crossing (s). weight scales a
    single-ended node of a differential crossing (1/4 each).
    """

    white: float
    frequency: tuple
    density: tuple
    current: float
    window: float
    weight: float = 1.0

    def __post_init__(self):
        for name in ("white", "current", "window", "weight"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        frequency = _array("crossing frequency", self.frequency)
        density = _array("crossing density", self.density)
        if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
            raise JitterError("crossing density needs two or more increasing frequencies")
        if np.any(density < 0):
            raise JitterError("crossing density is negative")
        object.__setattr__(self, "frequency", tuple(frequency))
        object.__setattr__(self, "density", tuple(density))

    @property
    def variance(self):
        """White edge jitter (s^2): the noise charge gathered over the window, over the slewing current.

        sigma^2 = (S_w / 2) window / I^2
        """
        return self.weight * self.white * self.window / (2 * self.current**2)

    def timing_density(self, frequency, rate):
        """One-sided density (s^2/Hz) of the edge time sampled at rate (Hz).

        The white part spreads sigma^2 over 0 to rate / 2. Flicker above the white level moves the
        slewing current slowly, which shifts the edge by window dI / I.
        """
        frequency = _array("frequency", frequency)
        low = np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(np.maximum(self.density, 1e-300))))
        excess = np.maximum(low - self.white, 0.0)
        return self.weight * (self.window / self.current) ** 2 * excess + 2 * self.variance / _positive("rate", rate)


def edge_jitter(crossings):
    """White edge jitter (s rms) of a path, its nodes taken as independent."""
    if not crossings:
        raise JitterError("no crossings on the path")
    return math.sqrt(sum(crossing.variance for crossing in crossings))


def timing_density(frequency, crossings, rate):
    if not crossings:
        raise JitterError("no crossings on the path")
    return sum(crossing.timing_density(frequency, rate) for crossing in crossings)


# through the loop

def through_loop(loop, frequency, oscillator=None, control_current=None, reference_timing=None,
                 reference_phase=None):
    """Output phase density (rad^2/Hz) of each kind of source, shaped by the loop.

    oscillator is the free-running phase density, control_current a noise current density on vctrl
    (A^2/Hz), reference_timing an edge-time density at the detector (s^2/Hz) and reference_phase the
    reference's own phase density (rad^2/Hz). The reference-side timing becomes phase at the reference,
    (2 pi fref)^2 S_t, and with the reference's phase passes N G / (1 + G); the oscillator's own noise
    passes 1 / (1 + G).
    """
    if not isinstance(loop, Loop):
        raise JitterError("loop must be a Loop")
    frequency = _array("frequency", frequency)
    if np.any(frequency > loop.nyquist * (1 + 1e-12)):
        raise JitterError(f"offsets must stay below fref / 2 = {loop.nyquist:g} Hz")
    shaped = np.zeros(frequency.size)
    if oscillator is not None:
        shaped += np.abs(loop.oscillator_transfer(frequency)) ** 2 * _density(oscillator, frequency)
    if control_current is not None:
        shaped += np.abs(loop.pump_transfer(frequency)) ** 2 * _density(control_current, frequency)
    if reference_timing is not None:
        phase = (2 * math.pi / loop.tref) ** 2 * _density(reference_timing, frequency)
        shaped += np.abs(loop.reference_transfer(frequency)) ** 2 * phase
    if reference_phase is not None:
        shaped += np.abs(loop.reference_transfer(frequency)) ** 2 * _density(reference_phase, frequency)
    return shaped


def _density(values, frequency):
    values = _array("density", values)
    if values.shape != frequency.shape:
        raise JitterError("a density differs in length from the offsets")
    if np.any(values < 0):
        raise JitterError("a noise density is negative")
    return values


def budget(frequency, sources, carrier):
    """Jitter of each source and of their sum (s rms), with each source's share of the variance (%)."""
    if not sources:
        raise JitterError("no sources")
    variance = {name: rms_jitter(frequency, density, carrier) ** 2 for name, density in sources.items()}
    total = sum(variance.values())
    if total <= 0:
        raise JitterError("the sources add up to no jitter")
    return {
        "total": math.sqrt(total),
        "sources": {name: math.sqrt(value) for name, value in variance.items()},
        "shares": {name: 100 * value / total for name, value in variance.items()},
    }
