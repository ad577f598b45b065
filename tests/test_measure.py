import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasureError, intermod, noise, twoport

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23

# rc two-port of cases/make_cases.py: shunt R at node a, series R from a to b, shunt C at b
SHUNT_OHMS = 200.0
SERIES_OHMS = 100.0
SHUNT_FARADS = 1e-12
BAND = (2.40e9, 2.48e9)
CENTRE = 2.44e9


def rc_admittance(frequency, swapped=False):
    """Y-matrix of the rc two-port from its element values."""
    series = 1 / SERIES_OHMS
    node_a = 1 / SHUNT_OHMS + series
    node_b = series + 2j * np.pi * frequency * SHUNT_FARADS
    first, second = (node_b, node_a) if swapped else (node_a, node_b)
    return np.array([[first, -series], [-series, second]])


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
