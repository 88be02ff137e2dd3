import math

import pytest

from naiad import budget


def test_ktc_noise_of_one_picofarad_at_300_k():
    assert budget.ktc_noise_rms(1e-12, 300.0) == pytest.approx(64.4e-6, rel=2e-3)


def test_typical_unit_is_9_245_ff():
    tt = budget.corner_by_name("tt")
    assert budget.unit_capacitance(tt.ca, tt.dw) == pytest.approx(9.245e-15, rel=1e-4)


def test_cap_corners_bracket_the_typical_unit():
    high = budget.corner_by_name("ss_cold")
    low = budget.corner_by_name("ff_hot")
    assert budget.unit_capacitance(high.ca, high.dw) == pytest.approx(11.239e-15, rel=1e-3)
    assert budget.unit_capacitance(low.ca, low.dw) == pytest.approx(7.517e-15, rel=1e-3)


def test_settling_limit_is_21_9_ns():
    assert budget.settling_time_constant_limit() == pytest.approx(21.9e-9, rel=2e-3)


def test_msb_dnl_sigma_of_the_typical_unit():
    # 0.47 % / 2.15 um per unit, about 0.05 LSB at the MSB transition
    unit_sigma = budget.MISMATCH_COEFFICIENT / (2.15)
    assert budget.msb_dnl_sigma(unit_sigma) == pytest.approx(0.0495, rel=1e-2)


def test_matching_minimum_meets_the_dnl_limit_exactly():
    tt = budget.corner_by_name("tt")
    area = budget.matching_minimum_unit(tt.ca) / tt.ca
    sigma = budget.msb_dnl_sigma(budget.MISMATCH_COEFFICIENT / math.sqrt(area))
    assert 3 * sigma == pytest.approx(0.5, rel=1e-9)


def test_ktc_minimum_side_stays_under_one_picofarad():
    total = budget.UNITS * budget.ktc_minimum_unit()
    assert total == pytest.approx(0.240e-12, rel=1e-2)


def test_chosen_unit_is_the_drawn_mim_at_every_corner():
    for corner in budget.CORNERS:
        drawn = budget.unit_capacitance(corner.ca, corner.dw)
        assert budget.chosen_unit(corner) == drawn
        assert drawn < budget.settling_maximum_unit()


def test_ff_hot_budget_terms():
    corner = budget.corner_by_name("ff_hot")
    terms = budget.sndr_budget(corner, budget.baseline_cp(), 250e-6, 70.0)
    assert terms.quantisation == pytest.approx(718e-6, rel=2e-3)
    assert terms.ktc == pytest.approx(53.4e-6, rel=5e-3)
    assert terms.distortion == pytest.approx(239e-6, rel=5e-3)
    assert terms.sndr_db == pytest.approx(59.5, abs=0.05)


def test_stretch_budget_reaches_60_db_at_ff_hot():
    corner = budget.corner_by_name("ff_hot")
    terms = budget.sndr_budget(corner, budget.stretch_cp(), 120e-6, 76.0)
    assert terms.sndr_db > 60.0


@pytest.mark.parametrize("call", [
    lambda: budget.ktc_noise_rms(-1e-12, 300.0),
    lambda: budget.ktc_noise_rms(1e-12, 0.0),
    lambda: budget.unit_capacitance(-2e-15, 0.15),
    lambda: budget.unit_capacitance(2e-15, -3.0),
    lambda: budget.settling_time_constant_limit(bits=0),
    lambda: budget.kelvin(-300.0),
    lambda: budget.sndr_budget(budget.CORNERS[0], -1e-15, 250e-6, 70.0),
    lambda: budget.corner_by_name("sf"),
])
def test_bad_arguments_raise(call):
    with pytest.raises(ValueError):
        call()
