import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

PUMP_STATES = ("off", "up", "dn", "both")
SHARE_TOLERANCE = 1e-9
LOWEST_SEARCH = 1e3
POINTS_PER_DECADE = 100
BISECTIONS = 50


class LinearError(ValueError):
    pass


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LinearError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise LinearError(f"{name} must be positive and finite, got {value!r}")
    return number


def _frequencies(frequency):
    try:
        values = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise LinearError(f"frequency is not numeric: {frequency!r}") from None
    if values.size == 0:
        raise LinearError("no frequency given")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise LinearError("frequency must be positive and finite")
    return values


@dataclass(frozen=True)
class Network:
    """R in series with C1, both in parallel with C2, from vctrl to ground.

    Z(s) = (1 + s tau_z) / (s Ct (1 + s tau_p)), with Ct = C1 + C2, tau_z = R C1 and
    tau_p = R C1 C2 / Ct. The zero lies at 1 / (2 pi tau_z) and the pole at 1 / (2 pi tau_p).
    """

    r: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("r", "c1", "c2"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))

    @property
    def total(self):
        return self.c1 + self.c2

    @property
    def tau_z(self):
        return self.r * self.c1

    @property
    def tau_p(self):
        return self.r * self.c1 * self.c2 / self.total

    @property
    def zero(self):
        return 1 / (2 * math.pi * self.tau_z)

    @property
    def pole(self):
        return 1 / (2 * math.pi * self.tau_p)

    def branch(self, frequency):
        """Impedance of the R-C1 branch (ohm)."""
        s = 2j * math.pi * _frequencies(frequency)
        return self.r + 1 / (s * self.c1)

    def admittance(self, frequency):
        s = 2j * math.pi * _frequencies(frequency)
        return 1 / self.branch(frequency) + s * self.c2

    def impedance(self, frequency):
        s = 2j * math.pi * _frequencies(frequency)
        return (1 + s * self.tau_z) / (s * self.total * (1 + s * self.tau_p))


class AdmittanceTable:
    """Measured admittance on vctrl (S) against frequency (Hz), with the pump's states added.

    Y(f) = Y_passive(f) + sum over states of w_state Y_state(f), where the states are off, up (UP
    held), dn (DN held) and both, and w_state is the state's share of the reference cycle. The sum can
    be non-passive (the dn state alone looks like a negative capacitance), and nothing here assumes
    otherwise.

    Between points, conductance G = Re Y and capacitance C = Im Y / (2 pi f) are each linear in
    log f, which is exact for a fixed R or C. A frequency outside the table is an error.
    """

    def __init__(self, frequency, passive, pump=None, shares=None):
        try:
            frequency = np.asarray(frequency, dtype=float)
            passive = np.asarray(passive, dtype=complex)
        except (TypeError, ValueError):
            raise LinearError("admittance table is not numeric") from None
        if frequency.ndim != 1 or frequency.size < 2:
            raise LinearError("admittance table needs at least two frequencies in one column")
        if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
            raise LinearError("table frequencies must be positive and finite")
        if not np.all(np.diff(frequency) > 0):
            raise LinearError("table frequencies must be strictly increasing")

        total = self._column("passive", passive, frequency.size).copy()

        if (pump is None) != (shares is None):
            raise LinearError("pump admittances and their shares must be given together")
        if pump is not None:
            if set(pump) != set(shares):
                raise LinearError(f"pump states {sorted(pump)} differ from shared states {sorted(shares)}")
            unknown = set(pump) - set(PUMP_STATES)
            if unknown:
                raise LinearError(f"unknown pump states {sorted(unknown)}, expected some of {PUMP_STATES}")
            weights = {state: self._share(state, shares[state]) for state in pump}
            if abs(sum(weights.values()) - 1) > SHARE_TOLERANCE:
                raise LinearError(f"pump shares add up to {sum(weights.values())}, not 1")
            for state, column in pump.items():
                try:
                    column = np.asarray(column, dtype=complex)
                except (TypeError, ValueError):
                    raise LinearError(f"pump {state} admittance is not numeric") from None
                total += weights[state] * self._column(f"pump {state}", column, frequency.size)

        self.frequency = frequency
        self.low = float(frequency[0])
        self.high = float(frequency[-1])
        self._log_frequency = np.log(frequency)
        self._conductance = total.real
        self._capacitance = total.imag / (2 * math.pi * frequency)

    @staticmethod
    def _column(name, column, length):
        if column.shape != (length,):
            raise LinearError(f"{name} admittance has {column.size} points, the frequency column {length}")
        if not np.all(np.isfinite(column)):
            raise LinearError(f"{name} admittance is not finite")
        return column

    @staticmethod
    def _share(state, share):
        try:
            weight = float(share)
        except (TypeError, ValueError):
            raise LinearError(f"share of {state} is not a number: {share!r}") from None
        if not math.isfinite(weight) or not 0 <= weight <= 1:
            raise LinearError(f"share of {state} must lie in 0 to 1, got {share!r}")
        return weight

    def admittance(self, frequency):
        frequency = _frequencies(frequency)
        if np.any(frequency < self.low) or np.any(frequency > self.high):
            raise LinearError(f"frequency outside the table's {self.low:g} to {self.high:g} Hz")
        log_frequency = np.log(frequency)
        conductance = np.interp(log_frequency, self._log_frequency, self._conductance)
        capacitance = np.interp(log_frequency, self._log_frequency, self._capacitance)
        return conductance + 2j * math.pi * frequency * capacitance


@dataclass(frozen=True)
class Loop:
    """Phase-domain model of the charge-pump loop, sampled once per reference period.

    icp is the pump current (A), kvco the oscillator gain in magnitude (Hz/V), n the feedback ratio,
    tref the reference period (s) and delay the detector and divider delay (s). The network gives R,
    C1 and C2. With a table, the table's admittance replaces the network's on vctrl, and the network
    still gives the resistor's branch and the image terms of the sampled gain.
    """

    icp: float
    kvco: float
    network: Network
    n: float = 32
    tref: float = 8e-9
    delay: float = 0.0
    table: AdmittanceTable = None

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "tref"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        try:
            delay = float(self.delay)
        except (TypeError, ValueError):
            raise LinearError(f"delay is not a number: {self.delay!r}") from None
        if not math.isfinite(delay) or delay < 0:
            raise LinearError(f"delay must be zero or positive and finite, got {self.delay!r}")
        object.__setattr__(self, "delay", delay)
        if not isinstance(self.network, Network):
            raise LinearError("network must be a Network")
        if self.table is not None and not isinstance(self.table, AdmittanceTable):
            raise LinearError("table must be an AdmittanceTable")

    @property
    def nyquist(self):
        return 0.5 / self.tref

    def impedance(self, frequency):
        """Impedance on vctrl (ohm)."""
        if self.table is None:
            return self.network.impedance(frequency)
        return 1 / self.table.admittance(frequency)

    def _forward(self, frequency, impedance):
        s = 2j * math.pi * _frequencies(frequency)
        return self.icp * self.kvco * impedance / (self.n * s) * np.exp(-s * self.delay)

    def continuous_gain(self, frequency):
        """Open-loop gain of the loop without sampling (dimensionless).

        G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) (1 / N) exp(-s Td) = Icp Kvco Z(s) exp(-s Td) / (N s)
        """
        return self._forward(frequency, self.impedance(frequency))

    def _network_sampled(self, frequency):
        network = self.network
        period = self.tref
        omega_t = 2 * math.pi * frequency * period
        whole = math.ceil(self.delay / period)
        fraction = whole * period - self.delay
        difference = network.tau_z - network.tau_p
        decay = period / network.tau_p

        # 1 - z^-1 and 1 - a z^-1 go through expm1, because 1 - cos(omega Tref) rounds to zero at
        # low frequency and would take the half-period term with it
        unit = -np.expm1(-1j * omega_t)
        damped = -np.expm1(-(decay + 1j * omega_t))
        inverse = np.exp(-1j * omega_t)

        bracket = (period * inverse / unit**2 + (fraction + difference) / unit
                   - difference * math.exp(-fraction / network.tau_p) / damped)
        scale = self.icp * self.kvco * period / (self.n * network.total)
        return scale * inverse**whole * bracket

    def sampled_gain(self, frequency):
        """Open-loop gain of the sampled loop at z = exp(j 2 pi f Tref), for 0 < f <= fref / 2.

        The detector turns each period's phase error into one charge, so the loop gain is the
        modified z-transform of G. With Td = k Tref - d (0 <= d < Tref), D = tau_z - tau_p and
        a = exp(-Tref / tau_p), for the network:

            L(z) = Icp Kvco Tref / (N Ct) z^-k [Tref z^-1 / (1 - z^-1)^2 + (d + D) / (1 - z^-1)
                                                - D exp(-d / tau_p) / (1 - a z^-1)]

        This equals the aliasing sum over all m of G(j 2 pi (f + m fref)), because C2 makes the
        impulse response of G start from zero. Without loop delay and well below fref it is G with
        an extra delay of (Tref / 2) coth(Tref / (2 tau_p)) - tau_p, which tends to Tref / 2 only
        when tau_p is much shorter than Tref. With tau_p above Tref the extra delay is close to
        (Tref^2 / 12 - Td Tref / 2 + Td^2 / 2) / tau_p, so it shrinks as Td grows. With a table, the baseband term comes from the table and the image
        terms from the network:

            L = G_table(j 2 pi f) + L_network(z) - G_network(j 2 pi f)
        """
        frequency = _frequencies(frequency)
        # a tolerance of one part in 1e12 lets fref / 2 itself through after rounding
        if np.any(frequency > self.nyquist * (1 + 1e-12)):
            raise LinearError(f"sampled gain is periodic, keep below fref / 2 = {self.nyquist:g} Hz")
        sampled = self._network_sampled(frequency)
        if self.table is None:
            return sampled
        images = sampled - self._forward(frequency, self.network.impedance(frequency))
        return self.continuous_gain(frequency) + images

    def gain(self, frequency, sampled=True):
        return self.sampled_gain(frequency) if sampled else self.continuous_gain(frequency)

    def search_range(self):
        low, high = LOWEST_SEARCH, self.nyquist
        if self.table is not None:
            low, high = max(low, self.table.low), min(high, self.table.high)
        return low, high

    def crossover(self, sampled=True, low=None, high=None):
        """Unity-gain crossover of |L| (Hz), the bandwidth figure.

        |L| is taken on a grid of POINTS_PER_DECADE points a decade and the one crossing is refined
        by BISECTIONS halvings in log f. No crossing, several, or a rise through 1 is an error.
        """
        default_low, default_high = self.search_range()
        low = default_low if low is None else _positive("low", low)
        high = default_high if high is None else _positive("high", high)
        if high <= low:
            raise LinearError(f"empty search range {low:g} to {high:g} Hz")

        points = math.ceil(math.log10(high / low) * POINTS_PER_DECADE) + 1
        grid = np.geomspace(low, high, points)
        above = np.abs(self.gain(grid, sampled)) > 1
        changes = np.nonzero(above[:-1] != above[1:])[0]
        if changes.size == 0:
            state = "above" if above[0] else "below"
            raise LinearError(f"|L| stays {state} 1 from {low:g} to {high:g} Hz")
        if changes.size > 1:
            where = ", ".join(f"{grid[i]:.4g}" for i in changes)
            raise LinearError(f"|L| crosses 1 {changes.size} times, near {where} Hz")
        index = changes[0]
        if not above[index]:
            raise LinearError(f"|L| rises through 1 near {grid[index]:.4g} Hz")

        below_edge, above_edge = grid[index], grid[index + 1]
        for _ in range(BISECTIONS):
            middle = math.sqrt(below_edge * above_edge)
            if abs(self.gain(middle, sampled)) > 1:
                below_edge = middle
            else:
                above_edge = middle
        return math.sqrt(below_edge * above_edge)

    def phase_margin(self, sampled=True, low=None, high=None):
        """Phase margin (degrees) at the crossover: the angle of -L there, within -180 to 180."""
        return self.figures(sampled, low, high)[1]

    def figures(self, sampled=True, low=None, high=None):
        """Crossover (Hz) and phase margin (degrees)."""
        frequency = self.crossover(sampled, low, high)
        margin = math.degrees(np.angle(-self.gain(frequency, sampled)))
        return frequency, margin

    def _suppression(self, frequency):
        # the detector cancels only the baseband part of an injected phase, so the images of L
        # stay in the numerator
        loop = self.sampled_gain(frequency)
        return (1 + loop - self.continuous_gain(frequency)) / (1 + loop)

    def _oscillator_phase(self, frequency):
        return 2 * math.pi * self.kvco / (2j * math.pi * _frequencies(frequency))

    def reference_transfer(self, frequency):
        """Oscillator phase per reference phase at the detector (rad/rad).

        H(f) = N G0 / (1 + L), where G0 is G without the loop delay. |H| tends to N at low frequency.
        Input-referred noise of the reference buffer, detector and dividers enters here too.
        """
        frequency = _frequencies(frequency)
        forward = self._forward(frequency, self.impedance(frequency)) * np.exp(2j * math.pi * frequency * self.delay)
        return self.n * forward / (1 + self.sampled_gain(frequency))

    def oscillator_transfer(self, frequency):
        """Output phase per free-running oscillator phase (rad/rad), (1 + L - G) / (1 + L).

        High-pass, 1 / (1 + G) in the continuous limit.
        """
        return self._suppression(frequency)

    def pump_transfer(self, frequency):
        """Oscillator phase per pump noise current into vctrl (rad/A).

        H(f) = Z (2 pi Kvco / s) (1 + L - G) / (1 + L), tending to 2 pi N / Icp at low frequency.
        A current density in A^2/Hz times |H|^2 gives rad^2/Hz.
        """
        return self.impedance(frequency) * self._oscillator_phase(frequency) * self._suppression(frequency)

    def resistor_transfer(self, frequency):
        """Oscillator phase per noise voltage in series with R (rad/V).

        vctrl / vn = 1 / (Zb Y), with Zb = R + 1 / (s C1) and Y the whole admittance on vctrl, and
        H(f) = (vctrl / vn) (2 pi Kvco / s) (1 + L - G) / (1 + L). For the network alone vctrl / vn is
        (C1 / Ct) / (1 + s tau_p). V^2/Hz times |H|^2 gives rad^2/Hz.
        """
        admittance = 1 / self.impedance(frequency)
        divider = 1 / (self.network.branch(frequency) * admittance)
        return divider * self._oscillator_phase(frequency) * self._suppression(frequency)

    def vctrl_transfer(self, frequency):
        """Oscillator phase per noise voltage in series with the oscillator's control input (rad/V).

        H(f) = (2 pi Kvco / s) (1 + L - G) / (1 + L). V^2/Hz times |H|^2 gives rad^2/Hz.
        """
        return self._oscillator_phase(frequency) * self._suppression(frequency)


@dataclass(frozen=True)
class Figure:
    value: float
    case: object


@dataclass(frozen=True)
class Extremes:
    bandwidth_low: Figure
    bandwidth_high: Figure
    margin_low: Figure


def extremes(cases, sampled=True):
    """Lowest and highest crossover (Hz) and lowest phase margin (degrees) over many loops.

    cases maps a label to a Loop, or is a sequence of (label, Loop) pairs. A case whose crossover
    can't be found raises, with its label. The first case wins a tie.
    """
    pairs = list(cases.items()) if isinstance(cases, Mapping) else list(cases)
    if not pairs:
        raise LinearError("no loop cases")

    results = []
    for pair in pairs:
        try:
            label, loop = pair
        except (TypeError, ValueError):
            raise LinearError(f"a case must be a (label, Loop) pair, got {pair!r}") from None
        if not isinstance(loop, Loop):
            raise LinearError(f"case {label!r} is not a Loop")
        try:
            frequency, margin = loop.figures(sampled)
        except LinearError as error:
            raise LinearError(f"case {label!r}: {error}") from error
        results.append((label, frequency, margin))

    lowest = min(results, key=lambda result: result[1])
    highest = max(results, key=lambda result: result[1])
    weakest = min(results, key=lambda result: result[2])
    return Extremes(Figure(lowest[1], lowest[0]), Figure(highest[1], highest[0]), Figure(weakest[2], weakest[0]))
