import pytest

from model.probe import errors, ideal


def rows_for(vin, swaps):
    """Rows of an exact converter, th1 and th2 traded where swaps says so."""
    low, high, rows = 0.2, 1.0, []
    for swap in swaps:
        span = high - low
        lower, mid, upper = low + span / 4, low + span / 2, low + 3 * span / 4
        th1, th2 = (lower, upper) if swap else (upper, lower)
        rows.append({"vin_hold": vin, "th1": th1, "th2": th2, "top1": mid})
        above = sum(vin > point for point in (lower, mid, upper))
        low, high = low + above * span / 4, low + (above + 1) * span / 4
    return rows


@pytest.mark.parametrize("swaps", [(False,) * 4, (False, True, False, True)])
def test_exact_nodes_have_no_error(swaps):
    rows = rows_for(0.3421875, swaps)
    for row, points in zip(rows, ideal(rows)):
        assert errors(row, points) == pytest.approx((0.0, 0.0, 0.0), abs=1e-12)


def test_a_low_mid_shows_as_negative():
    rows = rows_for(0.7, (False,) * 4)
    rows[2]["top1"] -= 2e-3
    found = [errors(row, points) for row, points in zip(rows, ideal(rows))]
    assert found[2][1] == pytest.approx(-2e-3)
    assert found[1] == pytest.approx((0.0, 0.0, 0.0), abs=1e-12)
