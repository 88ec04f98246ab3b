"""Listed misses of the channel search"""

import numpy as np
import pytest

from pqo.search import find_setting

V_LO = 0.15
V_HI = 1.05
MHZ = 1e6


# Keep as a listed miss
# A tanh step only 0.15 V wide near the bottom of the window defeats two
# secant steps: the search ends 5.8 MHz to 7.3 MHz from the target. The
# failing cases stay here and in signoff/pending until the search is mended.
@pytest.mark.xfail(strict=True, reason="listed miss: two steps on a 0.15 V-wide tanh curve")
@pytest.mark.parametrize("center, target", [
    (1000 * MHZ, 978 * MHZ),
    (990 * MHZ, 978 * MHZ),
])
def test_search_on_narrow_step(center, target):
    def curve(vtune):
        return center + 80 * MHZ * np.tanh((vtune - 0.3) / 0.15)

    setting = find_setting(lambda word, vtune: float(curve(vtune)), 0, target, V_LO, V_HI,
                           curve(V_LO), curve(V_HI), steps=2)
    assert abs(setting.f_reached - target) < 2 * MHZ
