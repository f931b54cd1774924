import numpy as np
import pytest

from regenslicer import uplink
from regenslicer.records import RecordError

CARRIER = uplink.CARRIER
BIT = uplink.BIT_PERIODS / CARRIER
START = 3e-6


def record(bits, index=0.15, angle=0.4, inverted=False, phase=1.1, end=None):
    """Source current of an answer: the phasor steps between off and on with a BPSK subcarrier."""
    end = START + len(bits) * BIT + 1e-6 if end is None else end
    time = np.arange(0, end, 1 / (CARRIER * 50))
    square = uplink.subcarrier(time, START)
    levels = np.zeros_like(time)
    for number, bit in enumerate(bits):
        window = (time >= START + number * BIT) & (time < START + (number + 1) * BIT)
        levels[window] = square[window] * (1 if bit == "1" else -1) * (-1 if inverted else 1)
    switched = levels > 0
    phasor = 200e-6 * np.exp(1j * phase) * (1 + switched * index * np.exp(1j * angle))
    return time, np.real(phasor * np.exp(2j * np.pi * CARRIER * time))


def test_known_bits_are_read():
    time, current = record("1101100")
    result = uplink.decode(time, current, "1101100", START, START - 0.5e-6)
    assert result["read"] == "1101100"
    assert result["errors"] == 0


def test_swing_is_the_modulation_index():
    time, current = record("1101100", index=0.15)
    swings = uplink.decode(time, current, "1101100", START, START - 0.5e-6)["swings"]
    assert min(swings) == pytest.approx(0.15, rel=0.1)
    assert max(swings) == pytest.approx(0.15, rel=0.1)


def test_inverted_reference_reads_the_same_bits():
    time, current = record("1100101", inverted=True, angle=-2.0)
    result = uplink.decode(time, current, "1100101", START, START - 0.5e-6)
    assert result["read"] == "1100101"


def test_a_wrong_bit_is_counted():
    time, current = record("1100100")
    result = uplink.decode(time, current, "1101100", START, START - 0.5e-6)
    assert result["read"] == "1100100"
    assert result["errors"] == 1


def test_weak_answer_counts_every_bit_missing():
    time, current = record("1101100", index=0.03)
    result = uplink.decode(time, current, "1101100", START, START - 0.5e-6)
    assert result["read"] == "-------"
    assert result["errors"] == 7


def test_truncated_record_fails():
    time, current = record("1101100", end=START + 5.5 * BIT)
    with pytest.raises(RecordError):
        uplink.decode(time, current, "1101100", START, START - 0.5e-6)


def test_garbled_bits_fail():
    time, current = record("1101100")
    with pytest.raises(RecordError):
        uplink.decode(time, current, "11a1100", START, START - 0.5e-6)
    with pytest.raises(RecordError):
        uplink.decode(time, current, "0101100", START, START - 0.5e-6)


def test_no_quiet_window_fails():
    time, current = record("1101100")
    with pytest.raises(RecordError):
        uplink.decode(time, current, "1101100", START, START + 1e-6)
