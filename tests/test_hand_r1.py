import math

import pytest

from hand_r1 import Core, current_for, hand_r1, tap_ratio


def plain_core():
    # equal plain gates, no bleed, no body term and no feed: the textbook beta-multiplier
    return Core(body=0.0, a_a=1.0, a_b=1.0, divider=1e30, string_unit=1e30, feed=1e30)


def test_textbook_limit():
    core = plain_core()
    r1 = 30e3
    expected = 2 / (r1 ** 2 * core.beta) * (1 - 1 / math.sqrt(core.k)) ** 2
    assert current_for(core, r1) == pytest.approx(expected, rel=1e-6)


def test_threshold_weight_raises_current():
    # a lower a_a puts part of vt into the loop, so one R1 carries more current
    plain = current_for(plain_core(), 30e3)
    weighted = current_for(Core(body=0.0, a_a=0.9, a_b=1.0, divider=1e30, feed=1e30), 30e3)
    assert weighted > 1.5 * plain


def test_tap_ratio_rises_with_code():
    core = Core()
    ratios = [tap_ratio(core, code) for code in range(32)]
    assert all(b > a for a, b in zip(ratios, ratios[1:]))
    assert 0.3 < ratios[16] < 0.6


def test_hand_r1_inverts_current_for():
    core = Core()
    r1 = hand_r1(core, 5e-6)
    assert current_for(core, r1) == pytest.approx(5e-6, rel=1e-6)
