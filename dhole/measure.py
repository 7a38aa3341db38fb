import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")

    with path.open() as stream:
        header = stream.readline().split()
        rows = []
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value not finite")
            rows.append(values)

    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) > 0):
        raise MeasureError(f"{path}: time axis is not strictly increasing")
    return {name: table[:, index] for index, name in enumerate(header)}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no column {name!r} among {sorted(waves)}")
    return waves[name]


def crossings(time, values, threshold, edge="rising"):
    """Times at which values cross threshold, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("time and values differ in shape")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time axis is not strictly increasing")

    before, after = values[:-1], values[1:]
    if edge == "rising":
        found = (before < threshold) & (after >= threshold)
    elif edge == "falling":
        found = (before > threshold) & (after <= threshold)
    else:
        raise MeasureError(f"unknown edge {edge!r}")

    index = np.nonzero(found)[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(reference, feedback):
    """Feedback edge time minus reference edge time for each reference edge (positive when feedback is late).

    Each reference edge is paired with its nearest feedback edge, which must lie within a quarter period,
    and every feedback edge from half a period before the first reference edge to half a period after the
    last must serve exactly one reference edge.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2:
        raise MeasureError(f"{reference.size} reference edges, at least 2 needed")
    if feedback.size < 1:
        raise MeasureError("no feedback edge")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasureError("edge times are not increasing")

    period = float(np.median(np.diff(reference)))
    paired = np.array([np.argmin(np.abs(feedback - edge)) for edge in reference])
    errors = feedback[paired] - reference
    far = np.abs(errors) > period / 4
    if np.any(far):
        edge = reference[np.argmax(far)]
        raise MeasureError(f"no feedback edge within a quarter period of the reference edge at {edge:.6g} s")

    span = np.nonzero((feedback >= reference[0] - period / 2) & (feedback <= reference[-1] + period / 2))[0]
    if not np.array_equal(np.sort(paired), span):
        raise MeasureError(f"{span.size} feedback edges do not pair one to one with {reference.size} reference edges")
    return errors


def worst_phase_error(errors, cycles=8):
    """Largest magnitude of phase error over the last cycles entries."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} phase errors, {cycles} needed")
    return float(np.max(np.abs(errors[-cycles:])))


def duty_cycles(time, values, threshold, start, stop):
    """High time over period for each whole cycle (rising edge to rising edge) inside start to stop."""
    rising = crossings(time, values, threshold, "rising")
    falling = crossings(time, values, threshold, "falling")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising edges between {start:.6g} and {stop:.6g} s, at least 2 needed")

    duties = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle from {begin:.6g} s")
        duties.append((inside[0] - begin) / (end - begin))
    return np.array(duties)


def duty_range(time, values, threshold, start, stop):
    duties = duty_cycles(time, values, threshold, start, stop)
    return float(duties.min()), float(duties.max())


def frequency(edges):
    """Mean frequency from the spacing of first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges, at least 2 needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are not increasing")
    return (edges.size - 1) / (edges[-1] - edges[0])


def supply_power(time, voltage, current, start, stop):
    """Average power delivered by a supply from start to stop.

    current is the source's branch current as ngspice writes it, positive into the positive terminal,
    so a supply that delivers power has a negative current.
    """
    return average(time, -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float), start, stop)


def average(time, values, start, stop):
    """Time average of a piecewise linear waveform from start to stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("time and values differ in shape")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the run")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time axis is not strictly increasing")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))
