import pytest

from benches import sim
from benches.sim import SimError

LEVELS = {"t0": 0.0, "t1": 1.2, "t2": 0.0, "t3": 0.0, "t4": 1.19, "zon": 0.0, "z0": 0.0, "z1": 0.0,
          "z2": 0.0, "tap": 0.01, "inj": 0.0}


def test_levels_read_as_bits():
    levels = sim.line_levels(LEVELS, 1.2)
    assert levels["t4"] == 1 and levels["t1"] == 1 and levels["t0"] == 0 and levels["tap"] == 0


def test_a_line_between_the_rails_is_refused():
    with pytest.raises(SimError, match="t3 sits at 0.6"):
        sim.line_levels(dict(LEVELS, t3=0.6), 1.2)


def test_a_missing_line_is_refused():
    values = dict(LEVELS)
    del values["inj"]
    with pytest.raises(SimError, match="no control line inj"):
        sim.line_levels(values, 1.2)
