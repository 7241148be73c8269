"""Comparator offset spread"""

import numpy as np
import pytest

from model import offsets

NOMINAL = (np.arange(15) - 7) / 15.0


def test_a_line_leaves_nothing():
    assert np.allclose(offsets.spread(NOMINAL * 0.93 + 0.004), 0, atol=1e-12)


def test_offsets_about_a_line_come_back():
    own = np.array([3, -5, 8, 0, -2, 1, -4, 6, -1, 2, -7, 5, -3, 4, -7]) * 1e-3
    own -= np.polyval(np.polyfit(NOMINAL, own, 1), NOMINAL)
    found = offsets.spread(NOMINAL * 1.05 - 0.01 + own)
    assert np.allclose(found, own, atol=1e-12)
    assert np.allclose(offsets.spread(NOMINAL + 2 * own), 2 * own, atol=1e-12)


@pytest.mark.parametrize("thresholds", [NOMINAL[:14], np.r_[NOMINAL[:14], np.nan], []])
def test_a_short_or_garbled_set_is_refused(thresholds):
    with pytest.raises(ValueError):
        offsets.spread(thresholds)
