import math

import numpy as np
import pytest

from dhole.linear import AdmittanceTable, LinearError, Loop, Network, extremes

NOMINAL = Network(8.66e3, 51e-12, 1.71e-12)
TREF = 8e-9


def spread(b, crossover=2e6, r=8.66e3):
    """Network whose zero and pole lie a factor sqrt(b + 1) either side of crossover."""
    c1 = math.sqrt(b + 1) / (2 * math.pi * crossover * r)
    return Network(r, c1, c1 / b)


def placed(network, **options):
    """Loop whose continuous crossover is exactly at the geometric mean of zero and pole."""
    b = network.c1 / network.c2
    crossover = math.sqrt(network.zero * network.pole)
    icp = 400e-6
    kvco = 2 * math.pi * crossover * 32 * (b + 1) / (b * network.r) / icp
    return Loop(icp, kvco, network, **options)


def margin_formula(network):
    b = network.c1 / network.c2
    return math.degrees(math.atan(math.sqrt(b + 1)) - math.atan(1 / math.sqrt(b + 1)))


def continuous(loop, frequency):
    network = loop.network
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    scale = loop.icp * loop.kvco / (loop.n * network.total)
    return scale * (1 + s * network.tau_z) / (s**2 * (1 + s * network.tau_p)) * np.exp(-s * loop.delay)


# crossover and margin in closed form

@pytest.mark.parametrize("network", [NOMINAL, spread(1e6)])
def test_placed_crossover_and_margin(network):
    frequency, margin = placed(network).figures(sampled=False)
    assert frequency == pytest.approx(math.sqrt(network.zero * network.pole), rel=1e-9, abs=0)
    assert margin == pytest.approx(margin_formula(network), abs=1e-6)


def test_sampled_tends_to_continuous():
    reference = placed(NOMINAL).figures(sampled=False)
    for period in (8e-11, 8e-13):
        frequency, margin = placed(NOMINAL, tref=period).figures()
        assert frequency == pytest.approx(reference[0], rel=1e-4, abs=0)
        assert margin == pytest.approx(reference[1], abs=0.01)


@pytest.mark.parametrize("network", [spread(1e6), NOMINAL])
def test_sampling_loss(network):
    loop = placed(network)
    crossover, margin = loop.figures(sampled=False)
    excess = TREF / 2 / math.tanh(TREF / (2 * network.tau_p)) - network.tau_p
    assert margin - loop.phase_margin() == pytest.approx(math.degrees(2 * math.pi * crossover * excess), rel=0.1, abs=0)


@pytest.mark.parametrize("delay", [300e-12, 1e-9])
def test_sampling_loss_with_delay(delay):
    # images of a loop with tau_p above Tref see A / s^2, and their sum depends on where the
    # feedback sample falls after the kick
    loop = Loop(400e-6, 120e6, NOMINAL, delay=delay)
    crossover, margin = loop.figures(sampled=False)
    excess = (TREF**2 / 12 - delay * TREF / 2 + delay**2 / 2) / NOMINAL.tau_p
    assert margin - loop.phase_margin() == pytest.approx(math.degrees(2 * math.pi * crossover * excess), rel=0.1, abs=0)


def test_half_period_lag_without_pole():
    loop = placed(spread(1e6))
    crossover, margin = loop.figures(sampled=False)
    assert margin - loop.phase_margin() == pytest.approx(math.degrees(math.pi * crossover * TREF), rel=0.05, abs=0)


@pytest.mark.parametrize("delay", [0.0, 300e-12, 11e-9])
def test_closed_form_equals_aliasing_sum(delay):
    loop = Loop(400e-6, 120e6, NOMINAL, delay=delay)
    network = NOMINAL
    frequency = np.array([1e5, 2e6, 3e7, 6.25e7])
    terms = 20000
    images = np.arange(-terms, terms + 1)[:, None] / TREF + frequency

    total = np.where(images > 0, continuous(loop, np.abs(images)), np.conj(continuous(loop, np.abs(images)))).sum(axis=0)
    # |G(j w)| w^2 never exceeds A, so the terms beyond M add up to at most 2 A / (ws^2 (M - 1/2))
    ceiling = loop.icp * loop.kvco * network.tau_z / (loop.n * network.total * network.tau_p)
    bound = 2 * ceiling / ((2 * math.pi / TREF) ** 2 * (terms - 0.5))

    closed = loop.sampled_gain(frequency)
    assert np.all(np.abs(closed - total) <= bound)
    assert bound < 1e-6


def simulate(loop, frequency, cycles=4000):
    """Cycle by cycle: one charge kick per reference edge, exact filter and oscillator between kicks."""
    network, period, delay = loop.network, loop.tref, loop.delay
    v1 = v2 = phase = 0.0
    errors = []

    def advance(v1, v2, phase, step):
        average = (network.c1 * v1 + network.c2 * v2) / network.total
        split = v2 - v1
        decay = math.exp(-step / network.tau_p)
        phase += 2 * math.pi * loop.kvco * (average * step + network.c1 / network.total * split * network.tau_p * (1 - decay))
        split *= decay
        return average - network.c2 / network.total * split, average + network.c1 / network.total * split, phase

    for cycle in range(cycles):
        v1, v2, phase = advance(v1, v2, phase, period - delay)
        sampled = phase
        v1, v2, phase = advance(v1, v2, phase, delay)
        error = math.cos(2 * math.pi * frequency * cycle * period) - sampled / loop.n
        errors.append(error)
        v2 += loop.icp * period * error / (2 * math.pi) / network.c2

    time = np.arange(cycles) * period
    kept = slice(cycles // 2, None)
    basis = np.column_stack([np.cos(2 * math.pi * frequency * time), np.sin(2 * math.pi * frequency * time), np.ones(cycles)])
    (real, imaginary, _), *_ = np.linalg.lstsq(basis[kept], np.array(errors)[kept], rcond=None)
    return 1 / (real - 1j * imaginary) - 1


@pytest.mark.parametrize("frequency", [2e6, 1e7])
def test_sampled_gain_matches_cycle_simulation(frequency):
    loop = Loop(400e-6, 120e6, NOMINAL, delay=300e-12)
    assert simulate(loop, frequency) == pytest.approx(complex(loop.sampled_gain(frequency)), rel=1e-9, abs=0)


# gain and delay

def exact_crossover(loop):
    network = loop.network
    k = loop.icp * loop.kvco / (loop.n * network.total)
    roots = np.roots([network.tau_p**2, 1, -(k * network.tau_z) ** 2, -(k**2)])
    square = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root))
    return math.sqrt(square) / (2 * math.pi)


def test_doubled_gain_moves_crossover():
    base = Loop(400e-6, 120e6, NOMINAL)
    pump = Loop(800e-6, 120e6, NOMINAL)
    oscillator = Loop(400e-6, 240e6, NOMINAL)
    assert base.crossover(sampled=False) == pytest.approx(exact_crossover(base), rel=1e-9, abs=0)
    assert pump.crossover(sampled=False) == pytest.approx(exact_crossover(pump), rel=1e-9, abs=0)
    assert oscillator.crossover(sampled=False) == pytest.approx(pump.crossover(sampled=False), rel=1e-12, abs=0)
    ratio = pump.crossover() / base.crossover()
    assert 1.6 < ratio < 2.0
    assert ratio == pytest.approx(exact_crossover(pump) / exact_crossover(base), rel=0.01, abs=0)


def test_delay_costs_margin():
    early = Loop(400e-6, 120e6, NOMINAL)
    late = Loop(400e-6, 120e6, NOMINAL, delay=1e-9)
    crossover, margin = early.figures(sampled=False)
    assert late.phase_margin(sampled=False) == pytest.approx(margin - math.degrees(2 * math.pi * crossover * 1e-9), abs=1e-9)
    loss = early.phase_margin() - late.phase_margin()
    shift = (1e-9 * TREF / 2 - 1e-18 / 2) / NOMINAL.tau_p
    assert loss == pytest.approx(math.degrees(2 * math.pi * crossover * (1e-9 - shift)), rel=0.1, abs=0)


def test_nominal_loop_table():
    assert NOMINAL.zero == pytest.approx(359e3, rel=0.005, abs=0)
    assert NOMINAL.pole == pytest.approx(11.1e6, rel=0.005, abs=0)
    frequency, margin = Loop(400e-6, 120e6, NOMINAL).figures(sampled=False)
    assert frequency == pytest.approx(2.0e6, rel=0.005, abs=0)
    assert margin == pytest.approx(69.6, abs=0.05)


# worst cases

def test_extremes_in_both_orders():
    cases = [
        ("slow", Loop(300e-6, 120e6, NOMINAL)),
        ("late", Loop(400e-6, 120e6, NOMINAL, delay=2e-9)),
        ("fast", Loop(560e-6, 120e6, NOMINAL)),
    ]
    for order in (cases, cases[::-1]):
        found = extremes(order)
        assert found.bandwidth_low.case == "slow"
        assert found.bandwidth_high.case == "fast"
        assert found.margin_low.case == "late"
        assert found.bandwidth_low.value < found.bandwidth_high.value
    found = extremes(dict(cases))
    assert found.margin_low.value == pytest.approx(cases[1][1].phase_margin(), rel=1e-12, abs=0)


def test_extremes_fail_on_a_bad_case():
    with pytest.raises(LinearError, match="weak"):
        extremes([("good", Loop(400e-6, 120e6, NOMINAL)), ("weak", Loop(1e-12, 1e3, NOMINAL))])
    with pytest.raises(LinearError):
        extremes([])


# noise transfer functions

def test_oscillator_transfer_is_high_pass():
    loop = Loop(400e-6, 120e6, NOMINAL, delay=300e-12)
    assert abs(loop.oscillator_transfer(1e4)) < 2e-4
    assert abs(loop.oscillator_transfer(6.25e7)) == pytest.approx(1, rel=0.01, abs=0)
    fine = Loop(400e-6, 120e6, NOMINAL, tref=1e-13)
    frequency = np.geomspace(1e4, 1e9, 50)
    assert fine.oscillator_transfer(frequency) == pytest.approx(1 / (1 + fine.continuous_gain(frequency)), rel=1e-3, abs=0)


def test_low_frequency_limits():
    loop = Loop(400e-6, 120e6, NOMINAL, delay=300e-12)
    fine = Loop(400e-6, 120e6, NOMINAL, tref=1e-13)
    assert abs(loop.reference_transfer(1e3)) == pytest.approx(32, rel=1e-4, abs=0)
    assert abs(fine.pump_transfer(1e3)) == pytest.approx(2 * math.pi * 32 / 400e-6, rel=1e-4, abs=0)
    # the vctrl ripple between kicks moves the mean oscillator phase from the sampled one by 0.4 %
    assert abs(loop.pump_transfer(1e3)) == pytest.approx(2 * math.pi * 32 / 400e-6, rel=0.01, abs=0)


def test_reference_and_pump_transfers():
    # H = N G0 / (1 + G) and Z (2 pi Kvco / s) / (1 + G) = (2 pi N / Icp) G0 / (1 + G), with G0 = G exp(s Td)
    fine = Loop(400e-6, 120e6, NOMINAL, tref=1e-13, delay=300e-12)
    frequency = np.array([1e5, 2e6, 3e7])
    gain = continuous(fine, frequency)
    undelayed = gain * np.exp(2j * math.pi * frequency * 300e-12)
    assert fine.reference_transfer(frequency) == pytest.approx(32 * undelayed / (1 + gain), rel=1e-3, abs=0)
    assert fine.pump_transfer(frequency) == pytest.approx(2 * math.pi * 32 / 400e-6 * undelayed / (1 + gain),
                                                          rel=1e-3, abs=0)

    # with the real period, the sampled gain sits under G0 (which the aliasing sum checks)
    loop = Loop(400e-6, 120e6, NOMINAL, delay=300e-12)
    undelayed = continuous(Loop(400e-6, 120e6, NOMINAL), frequency)
    closed = loop.reference_transfer(frequency) * (1 + loop.sampled_gain(frequency))
    assert closed == pytest.approx(32 * undelayed, rel=1e-9, abs=0)


def test_noise_bandwidth():
    network = Network(10e3, 100e-12, 100e-18)
    loop = Loop(400e-6, 50e6, network, tref=1e-14)
    natural = math.sqrt(loop.icp * loop.kvco / (loop.n * network.total))
    damping = natural * network.tau_z / 2
    frequency = np.geomspace(natural / 2 / math.pi * 1e-4, natural / 2 / math.pi * 1e5, 40001)
    power = np.abs(loop.reference_transfer(frequency) / loop.n) ** 2
    integral = np.trapezoid(power * frequency, np.log(frequency))
    assert integral == pytest.approx(natural / 2 * (damping + 1 / (4 * damping)), rel=1e-3, abs=0)


def test_resistor_and_vctrl_transfers():
    loop = Loop(400e-6, 120e6, NOMINAL)
    frequency = np.array([1e5, 2e6, 3e7])
    s = 2j * math.pi * frequency
    divider = NOMINAL.c1 / NOMINAL.total / (1 + s * NOMINAL.tau_p)
    assert loop.resistor_transfer(frequency) == pytest.approx(divider * loop.vctrl_transfer(frequency), rel=1e-12, abs=0)
    assert loop.vctrl_transfer(frequency) == pytest.approx(
        2 * math.pi * 120e6 / s * loop.oscillator_transfer(frequency), rel=1e-12, abs=0)


# admittance tables

def network_table(points_per_decade=200):
    frequency = np.geomspace(1e4, 1e8, 4 * points_per_decade + 1)
    return frequency, NOMINAL.admittance(frequency)


def test_table_of_the_network_gives_the_network_loop():
    frequency, passive = network_table()
    direct = Loop(400e-6, 120e6, NOMINAL, delay=300e-12)
    tabled = Loop(400e-6, 120e6, NOMINAL, delay=300e-12, table=AdmittanceTable(frequency, passive))
    assert tabled.crossover() == pytest.approx(direct.crossover(), rel=1e-4, abs=0)
    assert tabled.phase_margin() == pytest.approx(direct.phase_margin(), abs=0.01)
    assert tabled.resistor_transfer(3e6) == pytest.approx(complex(direct.resistor_transfer(3e6)), rel=1e-3, abs=0)


def test_table_interpolation_and_pump_shares():
    frequency = np.array([1e4, 1e6, 1e8])
    capacitor = 2j * math.pi * frequency * 2e-12
    conductance = np.full(3, 1e-5 + 0j)
    negative = -2j * math.pi * frequency * 9e-12
    table = AdmittanceTable(frequency, capacitor + conductance,
                            pump={"off": conductance, "dn": negative, "both": 0 * frequency},
                            shares={"off": 0.7, "dn": 0.2, "both": 0.1})
    probe = np.array([3e4, 2e5, 5e7])
    expected = 1.7e-5 + 2j * math.pi * probe * (2e-12 - 0.2 * 9e-12)
    assert table.admittance(probe) == pytest.approx(expected, rel=1e-12, abs=0)
    assert table.admittance(frequency[[0, -1]]) == pytest.approx((capacitor + conductance * 1.7 + 0.2 * negative)[[0, -1]], rel=1e-12, abs=0)

    rising = AdmittanceTable([1e4, 1e6], 2j * math.pi * np.array([1e4, 1e6]) * [1e-12, 3e-12])
    assert rising.admittance(1e5) == pytest.approx(2j * math.pi * 1e5 * 2e-12, rel=1e-12, abs=0)


# garbled input

@pytest.mark.parametrize("value", [float("nan"), -1.0, 0.0, float("inf"), "x"])
@pytest.mark.parametrize("name", ["r", "c1", "c2"])
def test_bad_network(name, value):
    values = {"r": 8.66e3, "c1": 51e-12, "c2": 1.71e-12, name: value}
    with pytest.raises(LinearError):
        Network(**values)


@pytest.mark.parametrize("value", [float("nan"), -1.0, 0.0])
@pytest.mark.parametrize("name", ["icp", "kvco", "n", "tref"])
def test_bad_loop(name, value):
    values = {"icp": 400e-6, "kvco": 120e6, "network": NOMINAL, name: value}
    with pytest.raises(LinearError):
        Loop(**values)


@pytest.mark.parametrize("delay", [float("nan"), -300e-12])
def test_bad_delay(delay):
    with pytest.raises(LinearError):
        Loop(400e-6, 120e6, NOMINAL, delay=delay)


def test_bad_frequency():
    loop = Loop(400e-6, 120e6, NOMINAL)
    for frequency in (0.0, -1e6, float("nan"), 7e7):
        with pytest.raises(LinearError):
            loop.sampled_gain(frequency)


def test_bad_tables():
    frequency, passive = network_table(10)
    with pytest.raises(LinearError, match="points"):
        AdmittanceTable(frequency, passive[:-1])
    with pytest.raises(LinearError, match="increasing"):
        AdmittanceTable(frequency[::-1], passive)
    with pytest.raises(LinearError, match="increasing"):
        AdmittanceTable(np.r_[frequency[:3], frequency[2:]], np.r_[passive[:3], passive[2:]])
    with pytest.raises(LinearError, match="finite"):
        AdmittanceTable(frequency, np.r_[passive[:-1], np.nan])
    with pytest.raises(LinearError, match="add up"):
        AdmittanceTable(frequency, passive, pump={"off": passive, "dn": passive}, shares={"off": 0.9, "dn": 0.2})
    with pytest.raises(LinearError, match="differ"):
        AdmittanceTable(frequency, passive, pump={"off": passive}, shares={"off": 0.9, "dn": 0.1})
    with pytest.raises(LinearError, match="unknown"):
        AdmittanceTable(frequency, passive, pump={"off": passive, "hold": passive}, shares={"off": 0.9, "hold": 0.1})
    with pytest.raises(LinearError, match="together"):
        AdmittanceTable(frequency, passive, pump={"off": passive})
    with pytest.raises(LinearError, match="points"):
        AdmittanceTable(frequency, passive, pump={"off": passive[1:]}, shares={"off": 1.0})

    table = AdmittanceTable(frequency, passive)
    for outside in (9.99e3, 1.0001e8):
        with pytest.raises(LinearError, match="outside"):
            table.admittance(outside)


def test_no_crossing():
    loop = Loop(400e-6, 120e6, NOMINAL)
    with pytest.raises(LinearError, match="below"):
        loop.crossover(low=5e6)
    with pytest.raises(LinearError, match="above"):
        loop.crossover(high=1e6)
    with pytest.raises(LinearError, match="below"):
        Loop(1e-12, 1e3, NOMINAL).crossover()


def test_several_crossings():
    frequency, passive = network_table(50)
    # the admittance nearly cancels around 20 MHz, as a negative capacitance could make it
    notch = 1 - 0.995 * np.exp(-((np.log10(frequency) - np.log10(2e7)) / 0.05) ** 2)
    loop = Loop(400e-6, 120e6, NOMINAL, table=AdmittanceTable(frequency, passive * notch))
    with pytest.raises(LinearError, match="3 times"):
        loop.crossover()
    with pytest.raises(LinearError, match="rises"):
        loop.crossover(low=5e6, high=2e7)
