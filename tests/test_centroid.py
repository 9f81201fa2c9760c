import pytest

from bac.centroid import DUMMY, centroids, plan


def test_dac_groups_share_the_centre():
    grid = plan([8, 4, 2, 1])
    offsets = centroids(grid)
    assert all(offsets[group] <= 0.5 for group in (0, 1, 2))
    assert offsets[3] <= 1.0
    counts = [sum(row.count(group) for row in grid) for group in range(4)]
    assert counts == [8, 4, 2, 1]
    assert sum(row.count(DUMMY) for row in grid) == 1


@pytest.mark.parametrize("weights", [[4, 2, 1, 1], [2, 2], [6, 3], [16, 8, 4, 2, 1]])
def test_other_weights_place_every_unit(weights):
    grid = plan(weights)
    counts = [sum(row.count(group) for row in grid) for group in range(len(weights))]
    assert counts == weights
    offsets = centroids(grid)
    assert all(offsets[group] <= 0.5 for group, weight in enumerate(weights) if weight % 2 == 0)
    assert all(offsets[group] <= 1.0 for group in range(len(weights)))


def test_centroid_offset_against_hand_calculation():
    grid = [[0, DUMMY], [DUMMY, DUMMY]]
    assert centroids(grid) == {0: pytest.approx(2 ** 0.5 / 2)}
    grid = [[DUMMY, DUMMY, DUMMY], [DUMMY, DUMMY, 1], [DUMMY, DUMMY, DUMMY]]
    assert centroids(grid) == {1: pytest.approx(1.0)}


@pytest.mark.parametrize("weights, units, words", [
    ([8, 4, 2, 1], 16, "add up to 15"),
    ([8, 0, 2, 1], None, "not a positive"),
    ([8, -4, 2, 1], None, "not a positive"),
    ([8, 4.5, 2, 1], None, "not a whole number"),
    ([1, 1, 1], None, "at most two odd"),
    ([], None, "list of unit counts"),
    ("8421", None, "list of unit counts"),
])
def test_bad_weights(weights, units, words):
    with pytest.raises(ValueError, match=words):
        plan(weights, units)
