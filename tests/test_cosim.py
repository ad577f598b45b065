import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "bowcap_cal_cosim.so"
SUBCIRCUIT = ROOT / "benches" / "cal_logic.spice"

VDD = 1.8
PERIOD = 62.5e-9
CLOCK_START = 20e-9
EDGE = 100e-12
EN_EDGE = 10.5
SETTLE_CYCLES = 20
DONE_CYCLES = SETTLE_CYCLES + 4 * 6
SIGNALS = ["clk", "en", "rst_n", "cmp", "done", "half", "calen", "step", "az",
           "strobe", "b5", "b4", "b3", "b2", "b1", "b0"]


def clock_edge(index):
    """Time where clock rise INDEX crosses VDD/2."""
    return CLOCK_START + EDGE / 2 + index * PERIOD


def pattern_source(code):
    """PWL for cmp that gives CODE when read exactly at each decision edge.

    Outside the half period either side of a decision cmp carries the
    opposite answer, so reading at a neighbouring edge gives a wrong code.
    """
    first_seen = int(np.ceil(EN_EDGE))
    points = [(0.0, 0.0)]
    for bit in range(6):
        keep = (code >> (5 - bit)) & 1
        level = 0.0 if keep else VDD
        decision = clock_edge(first_seen + SETTLE_CYCLES + 4 * bit + 4)
        start, stop = decision - PERIOD / 2, decision + PERIOD / 2
        points += [(start, VDD - level), (start + EDGE, level),
                   (stop, level), (stop + EDGE, VDD - level)]
    points[0] = (0.0, points[1][1])
    return "vcmp cmp 0 pwl(%s)" % " ".join("%.6g %.6g" % p for p in points)


def comparator_source(target):
    """Comparator stand-in: high when the bridged code exceeds TARGET."""
    weights = "+".join("v(b%d)*%d" % (bit, 1 << bit) for bit in range(6))
    return "bcmp cmp 0 v = (%s)/%g > %g ? %g : 0" % (weights, VDD, target + 0.5, VDD)


def simulate(folder, comparator, rst_release=100e-9, en_fall=None, stop=4.5e-6):
    folder.mkdir(parents=True, exist_ok=True)
    text = SUBCIRCUIT.read_text().replace("$ROOT", str(ROOT))
    (folder / "cal_logic.spice").write_text(text)
    en_rise = clock_edge(EN_EDGE)
    en_wave = "0 0 %g 0 %g %g" % (en_rise, en_rise + EDGE, VDD)
    if en_fall is not None:
        en_wave += " %g %g %g 0" % (en_fall, VDD, en_fall + EDGE)
    if rst_release is None:
        rst_line = "vrst rst_n 0 0"
    else:
        rst_line = "vrst rst_n 0 pwl(0 0 %g 0 %g %g)" % (rst_release, rst_release + EDGE, VDD)
    deck = "\n".join([
        "cal_logic cosimulation smoke test",
        ".param vdd=%g" % VDD,
        ".include cal_logic.spice",
        ".options num_threads=1",
        "vdd vdd 0 {vdd}",
        "vclk clk 0 pulse(0 {vdd} %g %g %g %g %g)"
        % (CLOCK_START, EDGE, EDGE, PERIOD / 2 - EDGE, PERIOD),
        rst_line,
        "ven en 0 pwl(%s)" % en_wave,
        comparator,
        "xcal vdd 0 clk rst_n en cmp b0 b1 b2 b3 b4 b5 half calen step az strobe done cal_logic",
        ".control",
        "save " + " ".join(SIGNALS),
        "tran 50p %g" % stop,
        "wrdata waves.txt " + " ".join(SIGNALS),
        ".endc",
        ".end",
        ""])
    (folder / "smoke.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "smoke.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]
    data = np.loadtxt(folder / "waves.txt")
    assert data.shape[1] == 2 * len(SIGNALS), "wrdata columns: %d" % data.shape[1]
    waves = {name: data[:, 2 * i + 1] for i, name in enumerate(SIGNALS)}
    waves["time"] = data[:, 0]
    return waves


def rises(waves, name):
    high = waves[name] > VDD / 2
    index = np.where(~high[:-1] & high[1:])[0] + 1
    return waves["time"][index]


def level(waves, name, time):
    index = min(np.searchsorted(waves["time"], time), len(waves["time"]) - 1)
    return int(waves[name][index] > VDD / 2)


def code_at(waves, time):
    return sum(level(waves, "b%d" % bit, time) << bit for bit in range(6))


def done_cycles(waves):
    """Clock rises after the one that first sees en, up to the one that raises done."""
    clock = rises(waves, "clk")
    first_seen = clock[clock > rises(waves, "en")[0]][0]
    done = rises(waves, "done")
    assert len(done) >= 1, "done never rose"
    return int(np.sum((clock > first_seen) & (clock < done[0])))


@pytest.fixture(scope="module")
def library():
    assert LIBRARY.is_file(), "%s missing: run make -C rtl first" % LIBRARY
    return LIBRARY


@pytest.mark.parametrize("code", [0b011010, 0b100101])
def test_pattern_gives_code(library, tmp_path, code):
    en_fall = clock_edge(EN_EDGE + DONE_CYCLES + 10)
    waves = simulate(tmp_path, pattern_source(code), en_fall=en_fall)
    held = en_fall - 2 * PERIOD

    assert done_cycles(waves) == DONE_CYCLES
    assert code_at(waves, held) == code
    assert level(waves, "half", held) == 1
    assert level(waves, "calen", held) == 0
    assert [level(waves, name, held) for name in ("step", "az", "strobe")] == [0, 0, 0]
    assert len(rises(waves, "strobe")) == 6
    assert len(rises(waves, "az")) == 6
    assert len(rises(waves, "step")) == 6

    # en low returns the reset state
    after = en_fall + 2 * PERIOD
    assert code_at(waves, after) == 0b100000
    assert [level(waves, name, after) for name in ("done", "half", "calen")] == [0, 0, 0]


def test_comparator_loop_finds_target(library, tmp_path):
    waves = simulate(tmp_path, comparator_source(37))
    end = waves["time"][-1]
    assert done_cycles(waves) == DONE_CYCLES
    assert code_at(waves, end) == 37
    assert level(waves, "half", end) == 1
    assert level(waves, "calen", end) == 0

    # feeds on from the first edge that sees en until done
    first_seen = clock_edge(np.ceil(EN_EDGE))
    assert level(waves, "calen", first_seen - PERIOD / 2) == 0
    assert level(waves, "calen", first_seen + PERIOD / 2) == 1
    assert level(waves, "calen", first_seen + (DONE_CYCLES - 0.5) * PERIOD) == 1
    assert code_at(waves, first_seen + 10 * PERIOD) == 0b100000

    # auto-zero held through the settling wait, released one cycle into B5
    assert level(waves, "az", first_seen - PERIOD / 2) == 0
    assert all(level(waves, "az", first_seen + (cycle + 0.5) * PERIOD) == 1
               for cycle in range(SETTLE_CYCLES + 1))
    assert level(waves, "az", first_seen + (SETTLE_CYCLES + 1.5) * PERIOD) == 0


def test_reset_held_keeps_done_low(library, tmp_path):
    waves = simulate(tmp_path, comparator_source(37), rst_release=None)
    late = waves["time"] > clock_edge(1)
    assert not np.any(waves["done"][late] > VDD / 2)
    assert not np.any(waves["calen"][late] > VDD / 2)
    assert not np.any(waves["half"][late] > VDD / 2)
    assert all(code_at(waves, time) == 0b100000
               for time in np.linspace(clock_edge(1), waves["time"][-1], 20))
