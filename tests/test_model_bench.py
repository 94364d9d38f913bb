import math

import pytest

from pictil import model_bench
from pictil.measure import MeasureError


@pytest.mark.parametrize("values", [[3.1, 4.2, 4.6], [4.6, 4.2, 3.1], [4.2, 3.1, 4.6]])
def test_worst_bandwidth_is_the_farthest_from_the_centre_in_any_order(values):
    assert model_bench.worst_bandwidth(values) == 3.1
    assert model_bench.worst_bandwidth([value + 1.5 for value in values]) == 6.1


@pytest.mark.parametrize("values", [[3.5, 4.5], [4.5, 3.5], [4.5, 4.0, 3.5]])
def test_worst_bandwidth_of_two_equally_far_does_not_hang_on_order(values):
    assert model_bench.worst_bandwidth(values) == 3.5


@pytest.mark.parametrize("values", [[], [math.nan, 4.2, 3.1], [4.2, math.nan, 3.1],
                                    [4.2, 3.1, math.inf]])
def test_worst_bandwidth_of_no_or_a_non_finite_value_fails(values):
    with pytest.raises(MeasureError):
        model_bench.worst_bandwidth(values)
