import numpy as np
import pytest

from benches import icptab_fit


def points(key, scales, margin=60.0):
    """Window points whose bandwidth grows with the code as Icp does: 1 MHz x scale x (1 + code)."""
    return [(key, np.array([1e6 * scale * (code + 1) for code in range(16)]), np.full(16, margin))
            for scale in scales]


def test_fit_centres_each_column_between_the_limits():
    table = icptab_fit.fit(points((2, False), (1.0, 2.0)) + points((2, True), (0.5, 1.0)))
    assert table[(2, False)][:2] == (6, pytest.approx(1.4))
    assert table[(2, True)][0] == 13


def test_fit_is_the_same_in_either_order():
    forward = points((4, False), (1.0, 2.5))
    assert icptab_fit.fit(forward) == icptab_fit.fit(forward[::-1])


def test_fit_refuses_codes_below_the_margin_floor():
    low_margin = [((3, False), np.array([1e6 * 2 * (code + 1) for code in range(16)]),
                   np.array([40.0] * 5 + [60.0] * 11))]
    assert icptab_fit.fit(low_margin)[(3, False)][0] >= 5


def test_a_held_code_overrides_the_fit():
    table = icptab_fit.fit(points((2, False), (1.0, 2.0)), held={(2, False): 4})
    assert table[(2, False)][0] == 4
    assert table[(2, False)][1] == pytest.approx(min(5e6 / 5e6, 20 / 10))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(Exception):
        icptab_fit.corner_points(icptab_fit.parameters.load(tmp_path / "none.json"))
