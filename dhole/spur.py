import math

import numpy as np

SHORTEST_WINDOW = 2
FEWEST_SAMPLES = 8
HARMONICS = 5


class SpurError(Exception):
    pass


def breakpoints(time, values, start, period, cycles):
    """The samples inside the window with the cycle boundaries put in, so that each segment lies in one cycle."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise SpurError("time and values differ in shape")
    if time.size < 2:
        raise SpurError(f"{time.size} samples, at least 2 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpurError("waveform not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time axis is not strictly increasing")
    if not (math.isfinite(period) and period > 0):
        raise SpurError(f"period {period!r} is not positive")
    if int(cycles) != cycles or cycles < SHORTEST_WINDOW:
        raise SpurError(f"{cycles} cycles in the window, at least {SHORTEST_WINDOW} whole cycles needed")
    cycles = int(cycles)
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] + 1e-6 * period:
        raise SpurError(f"window {start:.6g} to {stop:.6g} s lies outside the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < FEWEST_SAMPLES * cycles:
        raise SpurError(f"{np.count_nonzero(inside)} samples in {cycles} cycles, too sparse for the fundamental")

    bounds = start + period * np.arange(cycles + 1)
    kept = time[inside]
    kept = kept[np.min(np.abs(kept[:, None] - bounds[None, :]), axis=1) > 1e-9 * period]
    points = np.sort(np.concatenate((bounds, kept)))
    return points, np.interp(points, time, values), bounds


def fundamental(time, values, start, period, cycles):
    """Amplitude of the component at 1/period over cycles whole periods from start, after the trend is removed.

    The waveform is taken as linear between samples and integrated exactly, so a spike narrower than
    the sample spacing keeps its area. A waveform that repeats every period plus a straight line has
    cycle means that lie exactly on a line, so the trend is fitted to the cycle means and takes none of
    the periodic part. The result also holds the fundamental of each cycle alone, cleared of the
    slope of the cycle means around it, and the distance of the cycle means from the trend.
    """
    points, samples, bounds = breakpoints(time, values, start, period, cycles)
    cycles = bounds.size - 1
    step = np.diff(points)
    cycle = np.clip(np.searchsorted(bounds, points[:-1] + step / 2) - 1, 0, cycles - 1)

    areas = np.bincount(cycle, weights=step * (samples[:-1] + samples[1:]) / 2, minlength=cycles)
    means = areas / period
    centres = (bounds[:-1] + bounds[1:]) / 2
    slope, intercept = np.polyfit(centres - start, means, 1)
    flat = samples - (intercept + slope * (points - start))

    # exact integral of a linear segment against exp(-j w t)
    coefficients = []
    for harmonic in range(1, HARMONICS + 1):
        omega = 2 * np.pi * harmonic / period
        theta = omega * step
        first = np.exp(-1j * omega * (points[:-1] - start))
        rest = 2 * np.sin(theta / 2) ** 2 + 1j * np.sin(theta)
        gradient = np.diff(flat) / step
        integral = first * (flat[:-1] * rest / (1j * omega)
                            + gradient * (1 - (1 + 1j * theta) * np.exp(-1j * theta)) / (1j * omega) ** 2)
        coefficients.append(2 / period * np.bincount(cycle, weights=integral.real, minlength=cycles)
                            + 2j / period * np.bincount(cycle, weights=integral.imag, minlength=cycles))
    component = coefficients[0].mean()
    residual = means - (intercept + slope * (centres - start))

    # a line of slope b adds 2jb/w to one cycle's coefficient, so each cycle is cleared of its own slope
    local = np.gradient(means, period) - slope
    each = coefficients[0] - 2j * local * period / (2 * np.pi)
    return {
        "amplitude": float(abs(component)),
        "phase": float(np.angle(component)),
        "cycle_amplitudes": np.abs(each),
        "slope": float(slope),
        "drift": float(slope * cycles * period),
        "mean": float(np.mean(means)),
        "residual": float(np.max(np.abs(residual))),
        "harmonics": np.array([abs(values.mean()) for values in coefficients]),
    }


def cycle_charges(time, current, bounds):
    """Charge of current in each interval between successive bounds, with the current linear between
    samples and integrated exactly."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise SpurError("time and current differ in shape")
    if time.size < 2 or bounds.ndim != 1 or bounds.size < 2:
        raise SpurError("at least two samples and two bounds needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and np.all(np.isfinite(bounds))):
        raise SpurError("current or bounds not finite")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(bounds) <= 0):
        raise SpurError("time axis or bounds not strictly increasing")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise SpurError(f"bounds {bounds[0]:.6g} to {bounds[-1]:.6g} s lie outside the waveform "
                        f"({time[0]:.6g} to {time[-1]:.6g} s)")

    step = np.diff(time)
    total = np.concatenate(([0.0], np.cumsum(step * (current[:-1] + current[1:]) / 2)))
    index = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, time.size - 2)
    into = bounds - time[index]
    slope = (current[index + 1] - current[index]) / step[index]
    reached = total[index] + into * (current[index] + slope * into / 2)
    return np.diff(reached)


def check_settled(found, charge, charge_limit, residual_limit, spread_limit):
    """The window must show a settled loop: little net charge a cycle into the filter, cycle means on
    their line, and the same fundamental in every cycle within spread_limit of the window's."""
    problems = []
    if not math.isfinite(charge):
        problems.append("the net charge a cycle is not finite")
    elif abs(charge) > charge_limit:
        problems.append(f"the net charge into the filter is {charge * 1e15:+.4f} fC a cycle, "
                        f"more than {charge_limit * 1e15:g} fC")
    if found["residual"] > residual_limit:
        problems.append(f"a cycle mean lies {found['residual'] * 1e6:.2f} uV off the trend, "
                        f"more than {residual_limit * 1e6:g} uV")
    spread = float(np.max(np.abs(found["cycle_amplitudes"] - found["amplitude"])))
    if spread > spread_limit * found["amplitude"]:
        problems.append(f"the fundamental of one cycle differs from the window's by {spread * 1e6:.1f} uV "
                        f"of {found['amplitude'] * 1e6:.1f} uV, more than {spread_limit * 100:g} %")
    if problems:
        raise SpurError("not settled: " + "; ".join(problems))
    return spread


def worst_point(values, magnitude=False):
    """Name of the entry of values with the largest value, or with the largest magnitude."""
    if not values:
        raise SpurError("no values to compare")
    for name, value in values.items():
        if not math.isfinite(value):
            raise SpurError(f"the value at {name} is not finite")
    return max(values, key=lambda name: abs(values[name]) if magnitude else values[name])


def sideband_dbc(kvco, amplitude, reference):
    """Narrow-band FM sideband of a control ripple of amplitude (V) at reference (Hz) with gain kvco (Hz/V)."""
    for name, value in (("gain", kvco), ("amplitude", amplitude), ("reference", reference)):
        if not math.isfinite(value):
            raise SpurError(f"{name} is not finite")
    if kvco == 0 or amplitude <= 0 or reference <= 0:
        raise SpurError(f"sideband needs a gain, a positive amplitude and reference (got {kvco}, {amplitude}, {reference})")
    index = abs(kvco) * amplitude / reference
    if index > 0.2:
        raise SpurError(f"modulation index {index:.3g} is not narrow-band")
    return 20 * math.log10(index / 2)
