import re
from pathlib import Path

import numpy as np
import pytest

from apptia import prbs
from waveforms import pwl

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / prbs.INCLUDE


def longest_run(bits, value):
    longest = current = 0
    for bit in bits:
        current = current + 1 if bit == value else 0
        longest = max(longest, current)
    return longest


def test_first_bits_by_hand():
    # The seed gives the first seven bits. Each later bit is the XOR of the bits six and
    # seven places back: bits 7 to 12 are 1^1 = 0, bit 13 is 0^1 = 1, bits 14 and 15 are 0^0.
    assert prbs.prbs7(16) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0]


def test_sequence_properties():
    bits = prbs.prbs7(2 * 127)
    period = bits[:127]
    assert bits[127:] == period
    assert all(bits[shift:shift + 127] != period for shift in range(1, 127))
    assert period.count(1) == 64 and period.count(0) == 63

    # Runs are counted around the period boundary too
    assert longest_run(bits, 1) == 7
    assert longest_run(bits, 0) == 6


@pytest.mark.parametrize("path", ["benches/prbs7.inc", "benches/prbs7_quad.inc"])
def test_committed_include_is_current(path):
    text = (ROOT / path).read_text()
    node_from, node_to = re.search(r"^ipd (\S+) (\S+) PWL\(", text, re.MULTILINE).groups()
    assert prbs.include_text(node_from, node_to, path) == text


def test_include_header():
    lines = COMMITTED.read_text().splitlines()
    assert lines[0].startswith("*") and lines[1].startswith("*")
    assert "python3 -m apptia.prbs" in lines[1] and "Do not edit" in lines[1]
    assert lines[2].startswith("ipd ")
    assert all(line.startswith("+") and len(line) <= 80 for line in lines[3:])


def test_include_waveform():
    t, current = pwl(COMMITTED.read_text())
    bits = prbs.prbs7(prbs.PATTERN_BITS + prbs.EXTRA_BITS)
    assert np.all(np.diff(t) > 0)
    assert t[0] == 0 and current[0] == pytest.approx(0.5e-3)
    assert t[-1] == pytest.approx(258 * 100e-12)

    # Level settled 30 ps into each bit, previous level where each bit starts
    starts = np.arange(len(bits)) * 100e-12
    expected = np.where(np.array(bits) == 1, 0.55e-3, 0.45e-3)
    assert np.allclose(np.interp(starts + 30e-12, t, current), expected)
    assert np.allclose(np.interp(starts + 99e-12, t, current), expected)
    assert np.allclose(np.interp(starts[1:], t, current), expected[:-1])
    assert np.interp(15e-12, t, current) == pytest.approx(0.5e-3 + (expected[0] - 0.5e-3) / 2)


def test_prbs15_period_and_balance():
    bits = prbs.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    # a maximal-length sequence's longest run of ones is its register length
    longest = max(len(run) for run in "".join(map(str, bits[:32767])).split("0"))
    assert longest == 15


def test_pwl_starts_at_the_pattern_average():
    points = prbs.pwl_points([1, 0, 0, 1], zero=0.8e-3, one=1.2e-3)
    assert points[0] == (0.0, pytest.approx(1.0e-3))
    assert points[1] == (pytest.approx(30e-12), pytest.approx(1.2e-3))
