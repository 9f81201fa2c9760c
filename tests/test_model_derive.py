import pytest
import sympy as sp

from bac.model import cifb, derive
from bac.model.ntf import synthesize_ntf


@pytest.fixture(scope="module")
def coefficients():
    return cifb.cifb_coefficients(synthesize_ntf(2, 16, 3.5))


@pytest.mark.parametrize("derived, paper", [
    (derive.all_paths, derive.paper_all_paths),
    (derive.inner_paths, derive.paper_inner_paths),
])
def test_derivation_gives_the_closed_forms(derived, paper):
    for found, expected in zip(derived(), paper()):
        assert sp.simplify(found - expected) == 0


@pytest.mark.parametrize("paths, closed", [("all", derive.paper_all_paths), ("inner", derive.paper_inner_paths)])
@pytest.mark.parametrize("groups, delays", [
    ([[3], [2], [1], [0]], [0.2, 0.4, 0.6, 0.8]),
    ([[3], [2], [1, 0]], [0.25, 0.5, 0.75]),
])
def test_loop_coefficients_match_the_closed_forms(coefficients, paths, closed, groups, delays):
    loop = cifb.bitwise(coefficients, groups, delays, paths)
    for group, delay in enumerate(delays):
        expected = derive.numeric(closed(), coefficients, delay, delays[-1])
        assert tuple(loop.coefficients[:, group]) == pytest.approx(expected, rel=1e-12)
