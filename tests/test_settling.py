from pathlib import Path

import pytest

from regenslicer import settling
from regenslicer.records import RecordError, read

CASES = Path(__file__).parent / "cases"
RAMP_END = 10.1e-6


def settle(name):
    data = read(CASES / name, ["iramp", "ilive"])
    return settling.settle_time(data["time"], data["iramp"], data["ilive"], RAMP_END)


def test_settled_during_the_ramp_gives_zero():
    assert settle("startup_during_ramp.dat")[0] == 0.0


def test_settled_after_the_ramp_gives_the_delay():
    delay, final = settle("startup_after_ramp.dat")
    assert delay == pytest.approx(20.25e-6 - RAMP_END, abs=0.11e-6)
    assert final == pytest.approx(100e-9)


def test_last_excursion_counts_whichever_is_larger():
    assert settle("startup_late_dip.dat")[0] == pytest.approx(30.9e-6 - RAMP_END, abs=0.11e-6)
    assert settle("startup_late_spike.dat")[0] == pytest.approx(27.8e-6 - RAMP_END, abs=0.11e-6)


@pytest.mark.parametrize("name", ["startup_never.dat", "startup_elsewhere.dat"])
def test_a_reference_that_never_reaches_the_live_state_fails(name, capsys):
    with pytest.raises(RecordError, match="never settled"):
        settle(name)
    assert settling.main([str(CASES / name), "--ramp-end", str(RAMP_END)]) == 1
    assert "settle_us" not in capsys.readouterr().out


def test_missing_record_fails(capsys):
    assert settling.main([str(CASES / "missing.dat"), "--ramp-end", str(RAMP_END)]) == 1
    assert "error:" in capsys.readouterr().err
