import numpy as np
import pytest

from regenslicer import bpsk


def test_held_periods_then_reference_phase():
    mod, bit_clock = bpsk.sequence([1])
    assert len(mod) == len(bit_clock) == 130
    assert list(mod[:2]) == [0, 0] and list(bit_clock[:2]) == [0, 0]
    expected = ([0] * 8 + [1] * 8) * 8
    assert list(mod[2:]) == expected


def test_subcarrier_period_is_sixteen():
    mod, _ = bpsk.sequence([1, 1, 1])
    rises = np.flatnonzero(np.diff(mod) == 1) + 1
    assert set(np.diff(rises)) == {16}
    assert rises[0] == 10


def test_bit_clock_high_for_the_first_64_periods_of_each_bit():
    _, bit_clock = bpsk.sequence([1, 0, 1])
    rises = list(np.flatnonzero(np.diff(bit_clock) == 1) + 1)
    falls = list(np.flatnonzero(np.diff(bit_clock) == -1) + 1)
    assert rises == [2, 130, 258]
    assert falls == [66, 194, 322]


def test_zero_inverts_the_phase():
    one, _ = bpsk.sequence([1, 1])
    zero, _ = bpsk.sequence([1, 0])
    assert np.array_equal(one[:130], zero[:130])
    assert np.array_equal(zero[130:], 1 - one[130:])


def test_a_first_bit_of_zero_starts_high():
    mod, _ = bpsk.sequence([0])
    assert list(mod[:18]) == [0, 0] + [1] * 8 + [0] * 8


@pytest.mark.parametrize("bits", [[1, 0], [0, 1]])
def test_phase_step_lengthens_one_level_to_sixteen(bits):
    mod, _ = bpsk.sequence(bits)
    assert len(set(mod[122:130])) == 1 and len(set(mod[130:138])) == 1
    assert mod[129] == mod[130] != mod[121] and mod[138] != mod[130]
    assert bpsk.levels(mod[2:]) == [8] * 15 + [16] + [8] * 15


def test_no_level_shorter_than_eight_for_random_bits():
    bits = list(np.random.default_rng(1).integers(0, 2, 50))
    mod, _ = bpsk.sequence(bits)
    assert min(bpsk.levels(mod[2:])[1:-1]) == 8


@pytest.mark.parametrize("bits", [[], [1, 2], [1, -1], ["1", "0"], [1, 0.5], [True, False], "1101"])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        bpsk.sequence(bits)


def test_written_file(tmp_path):
    path = tmp_path / "sequence.txt"
    bpsk.write(path, [1, 0])
    lines = path.read_text().splitlines()
    assert lines[:4] == ["bits 2", "1", "0", "periods 258"]
    assert lines[4:7] == ["0 0", "0 0", "0 1"]
    assert len(lines) == 4 + 258


def test_command_line_refuses_garbled_bits(tmp_path, capsys):
    path = tmp_path / "sequence.txt"
    assert bpsk.main(["1x01", str(path)]) == 2
    assert "error:" in capsys.readouterr().err
    assert not path.exists()
