import numpy as np
import pytest

from agc_stage.studies import linearity_sampling, noise_budget


def test_linearity_points_read_low_and_interpolation_recovers():
    dense = np.linspace(-0.4, 0.4, 200001)
    _, true = linearity_sampling.deviation(dense, linearity_sampling.reduction_db(dense))
    coarse = np.arange(-0.3, 0.315, 0.03)
    count, points = linearity_sampling.deviation(coarse, linearity_sampling.reduction_db(coarse))
    curve = linearity_sampling.interpolated(coarse, linearity_sampling.reduction_db(coarse))

    assert true == pytest.approx(1.30, abs=0.01)
    assert count == 5 and points == pytest.approx(0.73, abs=0.01)
    assert curve == pytest.approx(true, abs=0.03)


def test_noise_budget_at_the_plan_point_and_with_high_poly():
    _, plan = noise_budget.budget(200, 600e-6)
    _, high = noise_budget.budget(414, 600e-6)

    # the plan's own total at its point
    assert plan == pytest.approx(6.3, abs=0.05)
    assert high > 10.0
