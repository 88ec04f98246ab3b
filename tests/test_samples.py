"""Checks of sampled waveforms"""

import numpy as np
import pytest

from pqo.samples import checked_samples


class Refused(ValueError):
    pass


def test_good_samples_come_back_as_float_arrays():
    t, (y,) = checked_samples([0, 1, 2], [[1, 2, 3]])
    assert t.dtype == float and y.dtype == float
    assert list(y) == [1.0, 2.0, 3.0]


def test_each_fault_raises_the_given_class():
    with pytest.raises(Refused, match="shape"):
        checked_samples([0, 1, 2], [[1, 2]], Refused)
    with pytest.raises(Refused, match="non-finite"):
        checked_samples([0, 1, 2], [[1, np.nan, 3]], Refused)
    with pytest.raises(Refused, match="not sorted"):
        checked_samples([0, 2, 1], [[1, 2, 3]], Refused)
    with pytest.raises(Refused, match="at least 3 points"):
        checked_samples([0, 1], [[1, 2]], Refused, least=3)
    with pytest.raises(ValueError, match="one-dimensional"):
        checked_samples([[0, 1]], [[[1, 2]]])
