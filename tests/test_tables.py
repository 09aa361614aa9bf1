import pytest

from weldsm import tables


def rows(points):
    return [{"vgs": vgs, "gm_id": gm_id, "id_per_um": 1e-6 * vgs} for vgs, gm_id in points]


def test_interpolates_on_the_inversion_side():
    # leakage makes gm/ID rise and fall again near vgs = 0, which must not be taken
    curve = rows([(0.0, 2.0), (0.05, 12.0), (0.1, 25.0), (0.4, 20.0), (0.5, 10.0), (0.6, 6.0)])
    point = tables.at_gm_id(curve, 8.0)
    assert point["vgs"] == pytest.approx(0.55)
    assert point["id_per_um"] == pytest.approx(0.55e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_row_order_does_not_matter(order):
    curve = rows([(0.3, 20.0), (0.4, 15.0), (0.5, 10.0)])[::order]
    assert tables.at_gm_id(curve, 12.5)["vgs"] == pytest.approx(0.45)


def test_unreached_target_gives_nothing():
    assert tables.at_gm_id(rows([(0.3, 20.0), (0.4, 15.0)]), 6.0) is None
