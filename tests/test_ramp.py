from pathlib import Path

import pytest

from regenslicer import ramp
from regenslicer.records import RecordError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", ["ramp_falling_first.dat", "ramp_rising_first.dat"])
def test_trips_in_either_order(name):
    fall, rise = ramp.from_record(CASES / name, 1.8)
    assert fall == pytest.approx(0.58, abs=0.6e-3)
    assert rise == pytest.approx(0.61, abs=0.6e-3)


def test_figures_against_the_forced_average(capsys):
    assert ramp.main(["trips", str(CASES / "ramp_falling_first.dat"), "--vdd", "1.8", "--vavg", "0.65"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(out["trip_fall_mv"]) == pytest.approx(70, abs=0.6)
    assert float(out["hyst_mv"]) == pytest.approx(30, abs=0.6)


def test_low_average_ramp():
    fall, rise = ramp.from_record(CASES / "ramp_wide.dat", 1.8)
    assert (0.4 - fall) * 1e3 == pytest.approx(90, abs=0.6)
    assert (rise - fall) * 1e3 == pytest.approx(45, abs=0.6)


def test_shift_is_a_magnitude_in_both_orders(capsys):
    first, second = str(CASES / "ramp_falling_first.dat"), str(CASES / "ramp_wide.dat")
    for records in ([first, second], [second, first]):
        assert ramp.main(["shift", *records, "--vdd", "1.8"]) == 0
        out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        assert float(out["trip_shift_mv"]) == pytest.approx(270, abs=0.6)


def test_offset_keeps_its_sign(capsys):
    first, second = str(CASES / "ramp_falling_first.dat"), str(CASES / "ramp_wide.dat")
    for records, sign in (([first, second], +1), ([second, first], -1)):
        assert ramp.main(["shift", *records, "--vdd", "1.8"]) == 0
        out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        assert float(out["trip_offset_mv"]) == pytest.approx(sign * 270, abs=0.6)


@pytest.mark.parametrize("name", ["ramp_truncated.dat", "ramp_garbled.dat", "ramp_ragged.dat", "missing.dat"])
def test_bad_record_fails(name, capsys):
    with pytest.raises(RecordError):
        ramp.from_record(CASES / name, 1.8)
    assert ramp.main(["trips", str(CASES / name), "--vdd", "1.8", "--vavg", "0.65"]) == 1
    assert "trip_fall_mv" not in capsys.readouterr().out
