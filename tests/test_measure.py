import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasureError, intermod, noise, twoport
from measure import tone as measure_tone

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23

# rc two-port of cases/make_cases.py: shunt R at node a, series R from a to b, shunt C at b
SHUNT_OHMS = 200.0
SERIES_OHMS = 100.0
SHUNT_FARADS = 1e-12
BAND = (2.40e9, 2.48e9)
CENTRE = 2.44e9

# feedback transconductor of cases/make_cases.py: R at a, R from a to b, gm from a into b, R and C at b
INPUT_OHMS = 200.0
FEEDBACK_OHMS = 1000.0
TRANSCONDUCTANCE = 0.04
LOAD_OHMS = 500.0
LOAD_FARADS = 1e-12


def rc_admittance(frequency, swapped=False):
    """Y-matrix of the rc two-port from its element values."""
    series = 1 / SERIES_OHMS
    node_a = 1 / SHUNT_OHMS + series
    node_b = series + 2j * np.pi * frequency * SHUNT_FARADS
    first, second = (node_b, node_a) if swapped else (node_a, node_b)
    return np.array([[first, -series], [-series, second]])


def amplifier_admittance(frequency, swapped=False):
    """Y-matrix of the feedback transconductor from its element values."""
    feedback = 1 / FEEDBACK_OHMS
    node_a = 1 / INPUT_OHMS + feedback
    node_b = feedback + 1 / LOAD_OHMS + 2j * np.pi * frequency * LOAD_FARADS
    forward = TRANSCONDUCTANCE - feedback
    y = np.array([[node_a, -feedback], [forward, node_b]])
    return y[::-1, ::-1] if swapped else y


def open_reflection_db(y):
    admittance = y[0, 0] - y[0, 1] * y[1, 0] / y[1, 1]
    return 20 * np.log10(abs((1 - 50 * admittance) / (1 + 50 * admittance)))


def scattering(y):
    unit = np.eye(2)
    return (unit - 50 * y) @ np.linalg.inv(unit + 50 * y)


def rollett(s):
    delta = abs(s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0])
    k = (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + delta ** 2) / (2 * abs(s[0, 1] * s[1, 0]))
    return k, delta


def attenuator(transmission, frequency=None):
    """Ideal matched attenuator with S21 = S12 = TRANSMISSION at each point."""
    transmission = np.atleast_1d(np.asarray(transmission, dtype=float))
    if frequency is None:
        frequency = np.linspace(BAND[0], BAND[1], len(transmission))
    s = np.zeros((len(transmission), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = transmission
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


# reading

@pytest.mark.parametrize("name", ["rc.s2p", "rc_swapped.s2p"])
def test_read_gives_the_deck_two_port(name):
    network = twoport.read(CASES / name)
    swapped = name == "rc_swapped.s2p"
    assert network.nports == 2
    assert len(network.f) == 9
    for index, frequency in enumerate(network.f):
        assert np.allclose(network.y[index], rc_admittance(frequency, swapped), rtol=1e-5)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such Touchstone file"):
        twoport.read(tmp_path / "absent.s2p")


GARBLES = {
    "word": lambda lines: [line.replace("2.347843e-01", "abc") for line in lines],
    "short_row": lambda lines: [" ".join(line.split()[:-2]) if line.startswith(" 2.40") else line
                                for line in lines],
    "header_only": lambda lines: [line for line in lines if not line.startswith(" ")],
    "one_port": lambda lines: [line for line in lines if not line.startswith(" ")]
                              + ["2.4e9 0.1 0.2", "2.5e9 0.1 0.2"],
    "bad_option": lambda lines: [line.replace("# Hz S RI", "# Hz Q RI") for line in lines],
    "nan": lambda lines: [line.replace("2.347843e-01", "nan") for line in lines],
    "reversed_rows": lambda lines: [line for line in lines if not line.startswith(" ")]
                                   + [line for line in lines if line.startswith(" ")][::-1],
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_read_garbled_file(tmp_path, garble):
    lines = (CASES / "rc.s2p").read_text().splitlines()
    path = tmp_path / ("garbled_%s.s2p" % garble)
    path.write_text("\n".join(GARBLES[garble](lines)) + "\n")
    with pytest.raises(MeasureError, match=re.escape(str(path))):
        twoport.read(path)


def test_read_refuses_other_extension(tmp_path):
    path = tmp_path / "rc.s1p"
    path.write_text((CASES / "rc.s2p").read_text())
    with pytest.raises(MeasureError, match=r"\.s2p"):
        twoport.read(path)


# rc network in both port orders

@pytest.mark.parametrize("name, swapped", [("rc.s2p", False), ("rc_swapped.s2p", True)])
def test_rc_input_match(name, swapped):
    network = twoport.read(CASES / name)
    frequency = network.f[(network.f >= BAND[0]) & (network.f <= BAND[1])]
    expected = max(open_reflection_db(rc_admittance(f, swapped)) for f in frequency)
    assert twoport.input_match_db(network, *BAND) == pytest.approx(expected, abs=1e-3)

    # the terminated S11 of the file differs, so reading it directly must fail this test
    terminated = np.max(20 * np.log10(np.abs(network.s[2:7, 0, 0])))
    assert abs(terminated - expected) > 1.0


def test_rc_port_orders_differ():
    forward = twoport.read(CASES / "rc.s2p")
    backward = twoport.read(CASES / "rc_swapped.s2p")
    assert abs(twoport.input_match_db(forward, *BAND)
               - twoport.input_match_db(backward, *BAND)) > 1.0
    assert twoport.input_match_db(forward.flipped(), *BAND) == pytest.approx(
        twoport.input_match_db(backward, *BAND), abs=1e-3)
    assert twoport.voltage_gain_db(forward.flipped(), CENTRE) == pytest.approx(
        twoport.voltage_gain_db(backward, CENTRE), abs=1e-3)


@pytest.mark.parametrize("name, swapped", [("rc.s2p", False), ("rc_swapped.s2p", True)])
def test_rc_voltage_gain(name, swapped):
    network = twoport.read(CASES / name)
    if swapped:
        ratio = SHUNT_OHMS / (SHUNT_OHMS + SERIES_OHMS)
    else:
        ratio = abs(1 / (1 + 2j * np.pi * CENTRE * SERIES_OHMS * SHUNT_FARADS))
    assert twoport.voltage_gain_db(network, CENTRE) == pytest.approx(
        20 * np.log10(ratio), abs=1e-3)


def test_rc_voltage_gain_between_points():
    network = twoport.read(CASES / "rc.s2p")
    between = 2.45e9
    exact = 20 * np.log10(abs(1 / (1 + 2j * np.pi * between * SERIES_OHMS * SHUNT_FARADS)))
    assert twoport.voltage_gain_db(network, between) == pytest.approx(exact, abs=0.01)


@pytest.mark.parametrize("name, swapped", [("rc.s2p", False), ("rc_swapped.s2p", True)])
def test_rc_stability(name, swapped):
    network = twoport.read(CASES / name)
    figures = [rollett(scattering(rc_admittance(f, swapped))) for f in network.f]
    k_min, delta_max = twoport.stability(network, network.f[0], network.f[-1])
    assert k_min == pytest.approx(min(k for k, _ in figures), rel=1e-4)
    assert delta_max == pytest.approx(max(d for _, d in figures), rel=1e-4)
    assert k_min > 1


# non-reciprocal amplifier in both port orders

AMPLIFIER_CASES = [("amplifier.s2p", False), ("amplifier_swapped.s2p", True)]


@pytest.mark.parametrize("name, swapped", AMPLIFIER_CASES)
def test_read_gives_the_amplifier_two_port(name, swapped):
    network = twoport.read(CASES / name)
    for index, frequency in enumerate(network.f):
        expected = amplifier_admittance(frequency, swapped)
        assert np.allclose(network.y[index], expected, rtol=1e-5)
    assert abs(network.y[0, 1, 0] / network.y[0, 0, 1]) == pytest.approx(
        (TRANSCONDUCTANCE * FEEDBACK_OHMS - 1) ** (-1 if swapped else 1), rel=1e-5)


@pytest.mark.parametrize("name, swapped", AMPLIFIER_CASES)
def test_amplifier_voltage_gain(name, swapped):
    network = twoport.read(CASES / name)
    if swapped:
        # driven at the output node, the input node follows through the feedback divider
        ratio = INPUT_OHMS / (INPUT_OHMS + FEEDBACK_OHMS)
    else:
        load = 1 / FEEDBACK_OHMS + 1 / LOAD_OHMS + 2j * np.pi * CENTRE * LOAD_FARADS
        ratio = abs((TRANSCONDUCTANCE - 1 / FEEDBACK_OHMS) / load)
    assert twoport.voltage_gain_db(network, CENTRE) == pytest.approx(20 * np.log10(ratio), abs=1e-3)


@pytest.mark.parametrize("name, swapped", AMPLIFIER_CASES)
def test_amplifier_input_match(name, swapped):
    network = twoport.read(CASES / name)
    frequency = network.f[(network.f >= BAND[0]) & (network.f <= BAND[1])]
    expected = max(open_reflection_db(amplifier_admittance(f, swapped)) for f in frequency)
    assert twoport.input_match_db(network, *BAND) == pytest.approx(expected, abs=1e-3)

    # the case is sensitive: either transfer admittance taken twice moves S11 well past the tolerance
    for wrong in ((0, 1), (1, 0)):
        def mistaken(y, wrong=wrong):
            return open_reflection_db(np.array([[y[0, 0], y[wrong]], [y[wrong], y[1, 1]]]))
        wrong_db = max(mistaken(amplifier_admittance(f, swapped)) for f in frequency)
        assert abs(wrong_db - expected) > 0.3


def test_amplifier_port_orders_differ():
    forward = twoport.read(CASES / "amplifier.s2p")
    backward = twoport.read(CASES / "amplifier_swapped.s2p")
    assert twoport.voltage_gain_db(forward, CENTRE) - twoport.voltage_gain_db(backward, CENTRE) > 20
    assert twoport.voltage_gain_db(forward.flipped(), CENTRE) == pytest.approx(
        twoport.voltage_gain_db(backward, CENTRE), abs=1e-3)
    assert twoport.input_match_db(forward.flipped(), *BAND) == pytest.approx(
        twoport.input_match_db(backward, *BAND), abs=1e-3)


@pytest.mark.parametrize("name, swapped", AMPLIFIER_CASES)
def test_amplifier_stability(name, swapped):
    network = twoport.read(CASES / name)
    figures = [rollett(scattering(amplifier_admittance(f, swapped))) for f in network.f]
    k_min, delta_max = twoport.stability(network, network.f[0], network.f[-1])
    assert k_min == pytest.approx(min(k for k, _ in figures), rel=1e-4)
    assert delta_max == pytest.approx(max(d for _, d in figures), rel=1e-4)


# unilateral points

def unilateral(s11, s21, s22, flip):
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = s11, s21, s22
    network = skrf.Network(frequency=skrf.Frequency.from_f([2.40e9, 2.44e9, 2.48e9], unit="hz"),
                           s=s, z0=50)
    return network.flipped() if flip else network


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("s11, s22, stable", [(0.5, 0.3, True), (1.2, 0.3, False),
                                              (0.3, 1.2, False), (1.2, 1.2, False),
                                              (1.0, 0.3, False)])
def test_unilateral_point_needs_both_reflections_below_one(s11, s22, stable, flip):
    k_min, delta_max = twoport.stability(unilateral(s11, 8.0, s22, flip), *BAND)
    assert (k_min > 1) is stable
    assert delta_max == pytest.approx(s11 * s22, rel=1e-9)


def test_one_unilateral_point_sets_the_least_k():
    network = unilateral(0.5, 8.0, 0.3, False)
    network.s[1, 0, 0] = 1.2
    assert twoport.stability(network, *BAND)[0] == -np.inf
    assert twoport.stability(network, BAND[0], BAND[0])[0] == np.inf


# non-finite networks built in memory

def test_figures_refuse_nan_network():
    network = attenuator([0.5] * 5)
    network.s[2, 1, 0] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        twoport.stability(network, *BAND)
    with pytest.raises(MeasureError, match="non-finite"):
        twoport.input_match_db(network, *BAND)
    with pytest.raises(MeasureError, match="non-finite"):
        twoport.voltage_gain_db(network, CENTRE)


def test_band_outside_file():
    network = twoport.read(CASES / "rc.s2p")
    with pytest.raises(MeasureError, match="outside"):
        twoport.input_match_db(network, 2.30e9, 2.48e9)
    with pytest.raises(MeasureError, match="outside"):
        twoport.stability(network, 10e6, 20e9)
    with pytest.raises(MeasureError, match="outside"):
        twoport.voltage_gain_db(network, 3e9)


# ideal attenuator

@pytest.mark.parametrize("flip", [False, True])
def test_attenuator_known_answers(flip):
    transmission = 10 ** (-10 / 20)
    network = attenuator([transmission] * 5)
    if flip:
        network = network.flipped()

    # port 2 open reflects the wave twice through the pad
    assert twoport.input_match_db(network, *BAND) == pytest.approx(-20.0, abs=1e-6)
    assert twoport.voltage_gain_db(network, CENTRE) == pytest.approx(
        20 * np.log10(2 * transmission / (1 + transmission ** 2)), abs=1e-6)
    k_min, delta_max = twoport.stability(network, *BAND)
    assert k_min == pytest.approx((1 + transmission ** 4) / (2 * transmission ** 2), rel=1e-9)
    assert delta_max == pytest.approx(transmission ** 2, rel=1e-9)


@pytest.mark.parametrize("profile", [[0.5, 0.2, 0.3, 0.25, 0.4], [0.4, 0.25, 0.3, 0.2, 0.5]],
                         ids=["worst_first", "worst_last"])
def test_worst_point_is_found(profile):
    network = attenuator(profile)
    worst = 0.5
    assert twoport.input_match_db(network, *BAND) == pytest.approx(
        40 * np.log10(worst), abs=1e-6)
    k_min, delta_max = twoport.stability(network, *BAND)
    assert k_min == pytest.approx((1 + worst ** 4) / (2 * worst ** 2), rel=1e-9)
    assert delta_max == pytest.approx(worst ** 2, rel=1e-9)


def test_band_limits_the_worst():
    network = attenuator([0.5, 0.2, 0.3, 0.25, 0.4])
    inner = (network.f[1], network.f[3])
    assert twoport.input_match_db(network, *inner) == pytest.approx(40 * np.log10(0.3), abs=1e-6)
    assert twoport.stability(network, *inner)[1] == pytest.approx(0.09, rel=1e-9)


# input admittance, port 2 open

@pytest.mark.parametrize("name, swapped", [("rc.s2p", False), ("rc_swapped.s2p", True)])
def test_rc_input_admittance(name, swapped):
    network = twoport.read(CASES / name)
    capacitor = 2j * np.pi * CENTRE * SHUNT_FARADS
    if swapped:
        expected = capacitor + 1 / (SERIES_OHMS + SHUNT_OHMS)
    else:
        expected = 1 / SHUNT_OHMS + 1 / (SERIES_OHMS + 1 / capacitor)
    admittance = twoport.input_admittance(network, CENTRE)
    assert admittance.real == pytest.approx(expected.real, rel=1e-4)
    assert admittance.imag == pytest.approx(expected.imag, rel=1e-4)
    assert admittance.imag > 0


def test_input_admittance_refuses_bad_input():
    network = twoport.read(CASES / "rc.s2p")
    with pytest.raises(MeasureError, match="outside"):
        twoport.input_admittance(network, 3e9)
    network.s[4, 0, 0] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        twoport.input_admittance(network, CENTRE)


# tuned amplifier: gm into a parallel tank, unilateral

TANK_GM = 0.05
TANK_OHMS = 400.0
TANK_FARADS = 1e-12
SWEEP = np.linspace(2.30e9, 2.60e9, 61)


def tank_amplifier(centre, frequency=SWEEP):
    inductance = 1 / ((2 * np.pi * centre) ** 2 * TANK_FARADS)
    omega = 2 * np.pi * frequency
    y = np.zeros((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = 0.02
    y[:, 0, 1] = -1e-4
    y[:, 1, 0] = TANK_GM
    y[:, 1, 1] = 1 / TANK_OHMS + 1j * (omega * TANK_FARADS - 1 / (omega * inductance))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=skrf.network.y2s(y, z0=50), z0=50)


def tank_gain_db(centre, frequency):
    inductance = 1 / ((2 * np.pi * centre) ** 2 * TANK_FARADS)
    omega = 2 * np.pi * frequency
    load = 1 / TANK_OHMS + 1j * (omega * TANK_FARADS - 1 / (omega * inductance))
    return 20 * np.log10(TANK_GM / abs(load))


# peaks either side of a grid point, so a wrong sign or scale of the refinement misses
@pytest.mark.parametrize("centre", [2.4437e9, 2.4368e9])
def test_peak_gain_frequency(centre):
    assert twoport.peak_gain_frequency(tank_amplifier(centre)) == pytest.approx(centre, abs=0.2e6)


# the worst point is the upper band edge for a low tank and the lower edge for a high one
@pytest.mark.parametrize("centre, edge", [(2.41e9, BAND[1]), (2.47e9, BAND[0])])
def test_band_gain_is_the_lowest_in_band(centre, edge):
    network = tank_amplifier(centre)
    assert twoport.band_gain_db(network, *BAND) == pytest.approx(tank_gain_db(centre, edge), abs=1e-6)
    assert twoport.band_gain_db(network, *BAND) < twoport.voltage_gain_db(network, CENTRE) - 0.1


def test_band_gain_known_value():
    network = tank_amplifier(2.44e9)
    peak = 20 * np.log10(TANK_GM * TANK_OHMS)
    assert twoport.voltage_gain_db(network, 2.44e9) == pytest.approx(peak, abs=1e-6)
    assert twoport.band_gain_db(network, 2.44e9, 2.44e9) == pytest.approx(peak, abs=1e-6)


def test_peak_at_the_sweep_edge_fails():
    with pytest.raises(MeasureError, match="edge"):
        twoport.peak_gain_frequency(tank_amplifier(2.8e9))
    with pytest.raises(MeasureError, match="edge"):
        twoport.peak_gain_frequency(tank_amplifier(2.1e9))


def test_band_and_peak_refuse_bad_input():
    network = tank_amplifier(2.44e9)
    with pytest.raises(MeasureError, match="outside"):
        twoport.band_gain_db(network, 2.20e9, 2.48e9)
    with pytest.raises(MeasureError, match="reversed"):
        twoport.band_gain_db(network, BAND[1], BAND[0])
    with pytest.raises(MeasureError, match="at least 3 points"):
        twoport.peak_gain_frequency(tank_amplifier(2.44e9, SWEEP[29:31]))
    with pytest.raises(MeasureError, match="uneven"):
        twoport.peak_gain_frequency(tank_amplifier(2.44e9, np.delete(SWEEP, 29)))
    network.s[30, 1, 0] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        twoport.band_gain_db(network, *BAND)
    with pytest.raises(MeasureError, match="non-finite"):
        twoport.peak_gain_frequency(network)


# noise figure

def read_noise_case():
    values = {}
    for line in (CASES / "noise_rs_rl.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def test_noise_figure_of_divider_from_ngspice():
    values = read_noise_case()
    load_kelvin = 125 + 273.15
    assert values["source"] == pytest.approx(BOLTZMANN * 290 * 50, rel=1e-4)
    expected = 10 * np.log10(1 + load_kelvin / 290)
    assert noise.noise_figure_db(values["total"], values["source"]) == pytest.approx(
        expected, abs=0.005)


def test_noise_figure_known_ratio():
    assert noise.noise_figure_db(2e-18, 1e-18) == pytest.approx(10 * np.log10(2), abs=1e-9)
    figures = noise.noise_figure_db([1e-18, 4e-18], [1e-18, 1e-18])
    assert np.allclose(figures, [0.0, 10 * np.log10(4)])


def test_noise_figure_refuses_swapped_arguments():
    with pytest.raises(MeasureError, match="swapped"):
        noise.noise_figure_db(1e-18, 2e-18)


@pytest.mark.parametrize("total, source", [(1e-18, 0.0), (np.nan, 1e-18), ([], []),
                                           ([1e-18, 2e-18], [1e-18])])
def test_noise_figure_refuses_bad_input(total, source):
    with pytest.raises(MeasureError):
        noise.noise_figure_db(total, source)


# IIP3

LOW_TONE, HIGH_TONE = 2.43e9, 2.45e9
STEP = 5e-12
RECORD = 100e-9


def record(amplitudes, step=STEP):
    """Sum of cosines at the tones and third-order products, with a DC offset."""
    time = np.arange(0, RECORD, step)
    frequencies = [LOW_TONE, HIGH_TONE, 2 * LOW_TONE - HIGH_TONE, 2 * HIGH_TONE - LOW_TONE]
    voltage = 0.3 + sum(a * np.cos(2 * np.pi * f * time + 0.1 * k)
                        for k, (f, a) in enumerate(zip(frequencies, amplitudes)))
    return time, voltage


@pytest.mark.parametrize("lower, upper", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_iip3_worse_side(lower, upper):
    time, voltage = record([0.1, 0.1, lower, upper])
    expected = -30 + 10 * np.log10(0.1 / 2e-4)
    assert intermod.iip3_dbm(time, voltage, LOW_TONE, HIGH_TONE, -30) == pytest.approx(
        expected, abs=0.01)


def test_iip3_pairs_each_product_with_its_neighbour_tone():
    time, voltage = record([0.1, 0.05, 1e-4, 2e-4])
    expected = -30 + 10 * np.log10(0.05 / 2e-4)
    assert intermod.iip3_dbm(time, voltage, LOW_TONE, HIGH_TONE, -30) == pytest.approx(
        expected, abs=0.01)


def test_iip3_of_cubic_amplifier():
    linear, cubic = 10.0, -100.0
    amplitude = 0.01
    pin_dbm = 10 * np.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    time = np.arange(0, RECORD, STEP)
    source = amplitude * (np.cos(2 * np.pi * LOW_TONE * time) + np.cos(2 * np.pi * HIGH_TONE * time))
    output = linear * source + cubic * source ** 3
    expected = 10 * np.log10((4 / 3) * abs(linear / cubic) / (2 * 50) / 1e-3)
    assert intermod.iip3_dbm(time, output, LOW_TONE, HIGH_TONE, pin_dbm) == pytest.approx(
        expected, abs=0.05)


def test_iip3_refuses_uneven_steps():
    time, voltage = record([0.1, 0.1, 1e-4, 1e-4])
    time = time.copy()
    time[100] += 0.3 * STEP
    with pytest.raises(MeasureError, match="uniform"):
        intermod.iip3_dbm(time, voltage, LOW_TONE, HIGH_TONE, -30)


def test_iip3_refuses_linear_record():
    time, voltage = record([0.1, 0.1, 0.0, 0.0])
    with pytest.raises(MeasureError, match="floor"):
        intermod.iip3_dbm(time, voltage, LOW_TONE, HIGH_TONE, -30)


def test_iip3_refuses_short_or_mismatched_record():
    time, voltage = record([0.1, 0.1, 1e-4, 1e-4])
    with pytest.raises(MeasureError, match="beat period"):
        intermod.iip3_dbm(time[:8000], voltage[:8000], LOW_TONE, HIGH_TONE, -30)
    with pytest.raises(MeasureError, match="equal length"):
        intermod.iip3_dbm(time, voltage[:-1], LOW_TONE, HIGH_TONE, -30)
    with pytest.raises(MeasureError, match="rising order"):
        intermod.iip3_dbm(time, voltage, HIGH_TONE, LOW_TONE, -30)


@pytest.mark.parametrize("where", ["voltage", "time"])
def test_iip3_refuses_nan_record(where):
    time, voltage = record([0.1, 0.1, 1e-4, 1e-4])
    time, voltage = time.copy(), voltage.copy()
    (voltage if where == "voltage" else time)[500] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        intermod.iip3_dbm(time, voltage, LOW_TONE, HIGH_TONE, -30)


def test_iip3_refuses_nan_level():
    time, voltage = record([0.1, 0.1, 1e-4, 1e-4])
    with pytest.raises(MeasureError, match="not finite"):
        intermod.iip3_dbm(time, voltage, LOW_TONE, HIGH_TONE, np.nan)


def test_iip3_refuses_compressed_record():
    # tanh stage driven to 0.9 of its rail, IM3 near -20 dBc
    time = np.arange(0, RECORD, STEP)
    drive = 0.75 * (np.cos(2 * np.pi * LOW_TONE * time) + np.cos(2 * np.pi * HIGH_TONE * time))
    with pytest.raises(MeasureError, match="compressed"):
        intermod.iip3_dbm(time, np.tanh(drive), LOW_TONE, HIGH_TONE, -10)


@pytest.mark.parametrize("dbc, refused", [(-38.0, True), (-42.0, False)])
def test_iip3_compression_bound(dbc, refused):
    third = 0.1 * 10 ** (dbc / 20)
    time, voltage = record([0.1, 0.1, 1e-4, third])
    if refused:
        with pytest.raises(MeasureError, match="compressed"):
            intermod.iip3_dbm(time, voltage, LOW_TONE, HIGH_TONE, -30)
    else:
        assert intermod.iip3_dbm(time, voltage, LOW_TONE, HIGH_TONE, -30) == pytest.approx(
            -30 - dbc / 2, abs=0.01)


# IM3 slope

def cubic_run(pin_dbm, linear=10.0, cubic=-100.0):
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    time = np.arange(0, RECORD, STEP)
    source = amplitude * (np.cos(2 * np.pi * LOW_TONE * time) + np.cos(2 * np.pi * HIGH_TONE * time))
    return pin_dbm, time, linear * source + cubic * source ** 3


def scaled_run(pin_dbm, slopes, dbc_at_top, top_dbm=-20.0):
    """Record whose two IM3 products grow at SLOPES (dB per dB) from DBC_AT_TOP at TOP_DBM."""
    below = pin_dbm - top_dbm
    fundamental = 0.1 * 10 ** (below / 20)
    lower, upper = (0.1 * 10 ** ((dbc + slope * below) / 20) for slope, dbc in zip(slopes, dbc_at_top))
    time, voltage = record([fundamental, fundamental, lower, upper])
    return pin_dbm, time, voltage


@pytest.mark.parametrize("order", [1, -1])
def test_im3_slope_of_cubic_amplifier(order):
    runs = [cubic_run(-35.0), cubic_run(-41.0)][::order]
    assert intermod.im3_slope(runs, LOW_TONE, HIGH_TONE) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("slope", [2.0, 2.4])
def test_im3_slope_known_value(slope):
    runs = [scaled_run(-20.0, (slope, slope), (-50, -50)),
            scaled_run(-26.0, (slope, slope), (-50, -50))]
    assert intermod.im3_slope(runs, LOW_TONE, HIGH_TONE) == pytest.approx(slope, abs=0.01)


@pytest.mark.parametrize("mirror", [False, True])
def test_im3_slope_follows_the_side_that_sets_iip3(mirror):
    # the side with the larger product at the upper level grows at 2, the other at 3
    slopes, dbc = ((3.0, 2.0), (-60, -50)) if mirror else ((2.0, 3.0), (-50, -60))
    runs = [scaled_run(-20.0, slopes, dbc), scaled_run(-26.0, slopes, dbc)]
    assert intermod.im3_slope(runs, LOW_TONE, HIGH_TONE) == pytest.approx(2.0, abs=0.01)


def test_im3_slope_refuses_bad_runs():
    high, low = cubic_run(-35.0), cubic_run(-41.0)
    with pytest.raises(MeasureError, match="exactly two"):
        intermod.im3_slope([high], LOW_TONE, HIGH_TONE)
    with pytest.raises(MeasureError, match="too close"):
        intermod.im3_slope([high, (high[0] + 0.5, low[1], low[2])], LOW_TONE, HIGH_TONE)
    broken = low[2].copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        intermod.im3_slope([high, (low[0], low[1], broken)], LOW_TONE, HIGH_TONE)
    with pytest.raises(MeasureError, match="not finite"):
        intermod.im3_slope([high, (np.nan, low[1], low[2])], LOW_TONE, HIGH_TONE)


# tone fit of the macro bench

TONE = 2.44e9
TONE_STOP = 3.5e-6
TONE_WINDOW = 20e-9


def uneven_time(start, stop, mean_step, seed=1):
    """Rising time points with steps from 0.2 to 1.8 of MEAN_STEP, as a simulator writes them."""
    steps = mean_step * np.random.default_rng(seed).uniform(0.2, 1.8, int(1.2 * (stop - start) / mean_step))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def tone_record(amplitude, phase=0.3, offset=0.9, extra=None):
    time = uneven_time(TONE_STOP - 40e-9, TONE_STOP, 2e-12)
    voltage = offset + amplitude * np.cos(2 * np.pi * TONE * time + phase)
    if extra is not None:
        voltage = voltage + extra(time)
    return time, voltage


def test_tone_amplitude_beside_offset_and_harmonic():
    time, voltage = tone_record(0.25, extra=lambda t: 0.1 * np.cos(4 * np.pi * TONE * t + 1.0))
    start = TONE_STOP - TONE_WINDOW
    assert measure_tone.amplitude(time, voltage, TONE, start, TONE_STOP) == pytest.approx(0.25, rel=1e-4)


def test_tone_amplitude_ignores_a_spike_that_peak_to_peak_reads():
    # a 50 ps glitch of 0.2 V, like clock feedthrough, doubles the peak to peak of a 0.1 V tone
    glitch = lambda t: 0.2 * (np.abs(t - (TONE_STOP - 7e-9)) < 25e-12)
    time, voltage = tone_record(0.1, extra=glitch)
    start = TONE_STOP - TONE_WINDOW
    window = time >= start
    assert np.ptp(voltage[window]) / 2 > 0.19
    assert measure_tone.amplitude(time, voltage, TONE, start, TONE_STOP) == pytest.approx(0.1, rel=0.01)


def test_tone_window_is_the_whole_periods_that_end_at_stop():
    periods = int(TONE_WINDOW * TONE)
    first = TONE_STOP - periods / TONE
    time, voltage = tone_record(0.1, extra=lambda t: 0.1 * (t < first) * np.cos(2 * np.pi * TONE * t + 0.3))
    start = TONE_STOP - TONE_WINDOW
    assert measure_tone.amplitude(time, voltage, TONE, start, TONE_STOP) == pytest.approx(0.1, rel=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_tone_gain_in_both_orders(order):
    time = uneven_time(TONE_STOP - 40e-9, TONE_STOP, 2e-12)
    source = 5e-3 * np.sin(2 * np.pi * TONE * time)
    output = 0.9 + 0.15 * np.sin(2 * np.pi * TONE * time + 2.0)
    nodes = (source, output)[::order]
    start = TONE_STOP - TONE_WINDOW
    assert measure_tone.gain_db(time, *nodes, TONE, start, TONE_STOP) == pytest.approx(
        order * 20 * np.log10(30), abs=1e-3)


def test_tone_fit_refuses_bad_records():
    time, voltage = tone_record(0.1)
    start = TONE_STOP - TONE_WINDOW
    broken = voltage.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure_tone.amplitude(time, broken, TONE, start, TONE_STOP)
    with pytest.raises(MeasureError, match="outside"):
        measure_tone.amplitude(time, voltage, TONE, start, TONE_STOP + 1e-9)
    with pytest.raises(MeasureError, match="shorter than one period"):
        measure_tone.amplitude(time, voltage, TONE, TONE_STOP - 0.3e-9, TONE_STOP)
    with pytest.raises(MeasureError, match="rise"):
        measure_tone.amplitude(time[::-1], voltage[::-1], TONE, start, TONE_STOP)
    with pytest.raises(MeasureError, match="sparse"):
        measure_tone.amplitude(time[-1::-40][::-1], voltage[-1::-40][::-1], TONE, start, TONE_STOP)
    with pytest.raises(MeasureError, match="no tone"):
        measure_tone.gain_db(time, np.zeros_like(time), voltage, TONE, start, TONE_STOP)
