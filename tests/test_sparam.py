import numpy as np
import pytest

from okemix.spectrum import MeasureError
from okemix.sparam import s11, s11_db


@pytest.mark.parametrize("z_in, expected", [
    (50.0, 0.0),
    (100.0, 1 / 3),
    (25.0, -1 / 3),
    (50 + 50j, 50j / (100 + 50j)),
    (1e9, 1.0),
])
def test_s11_of_known_loads(z_in, expected):
    assert s11(2.6e9, z_in) == pytest.approx(expected, abs=1e-6)


def test_s11_db_of_a_two_to_one_mismatch():
    assert s11_db(2.6e9, 100.0) == pytest.approx(-9.542, abs=1e-3)
    assert s11_db(2.6e9, 25.0) == pytest.approx(-9.542, abs=1e-3)


@pytest.mark.parametrize("z_in", [0.0, np.nan, np.inf])
def test_s11_refuses_unusable_impedance(z_in):
    with pytest.raises(MeasureError):
        s11(2.6e9, z_in)
