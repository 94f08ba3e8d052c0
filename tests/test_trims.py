from pathlib import Path

import pytest

from aaric import loop, trims

CASES = Path(__file__).parent / "cases" / "trims"


def fit(coarse, g, trim=8, corner="tt_027C_1v80"):
    return {"corner": corner, "ndiv": 15, "coarse": coarse, "trim": trim, "g": g,
            "currents": [26e-6 + 11.8e-6 * k for k in range(16)]}


def test_read_fit():
    read = trims.read_fit(CASES / "tt_ndiv_15" / "loop_fit.csv")
    assert read["coarse"] == 82 and read["trim"] == 8 and read["g"] == pytest.approx(0.2)
    assert read["currents"][15] == pytest.approx(26e-6 + 15 * 11.8e-6)


def test_garbled_fit_fails():
    with pytest.raises(ValueError):
        trims.read_fit(CASES / "garbled" / "loop_fit.csv")
    with pytest.raises(FileNotFoundError):
        trims.read_fit(CASES / "missing" / "loop_fit.csv")


def test_trim_scales_current_to_target():
    # g 0.2 at 120.4 uA wants 150.5 uA for 0.25, trim 10.5, so 10 or 11
    assert trims.best_trim([fit(82, 0.2)]) in (10, 11)
    # g 0.3 at trim 8 wants 100.3 uA, trim 6.3
    assert trims.best_trim([fit(82, 0.3)]) == 6


def test_group_takes_the_worse_of_two_runs():
    low, high = fit(70, 0.2), fit(75, 0.32)
    both = trims.best_trim([low, high])
    assert trims.best_trim([low]) >= both >= trims.best_trim([high])
    assert both == trims.best_trim([high, low])


def test_table_fills_empty_groups_from_the_nearest():
    table = trims.table([fit(40, 0.3), fit(131, 0.2)])
    assert table[1] == trims.best_trim([fit(40, 0.3)])
    assert table[4] == trims.best_trim([fit(131, 0.2)])
    assert table[0] == table[1] and table[7] == table[4]
    assert len(table) == 8


def test_trim_of_a_band_group():
    table = 0x76543210
    assert loop.trim_for(table, 0) == 0
    assert loop.trim_for(table, 82) == 2
    assert loop.trim_for(table, 131) == 4
    assert loop.trim_for(table, 255) == 7


def test_group_beyond_trim_15_fails():
    # g 0.1 at trim 8 (120.4 uA) wants 301 uA for 0.25, above trim 15's 203 uA (g 0.169)
    with pytest.raises(trims.OutOfReach, match="group 2 needs a pump trim above 15"):
        trims.table([fit(82, 0.1), fit(131, 0.25)])
    # a second run of the group above the target at trim 15 keeps the group in reach
    assert trims.table([fit(70, 0.1), fit(82, 0.3)])[2] == trims.best_trim([fit(70, 0.1), fit(82, 0.3)])


def test_group_below_trim_0_fails():
    # g 0.8 at trim 8 wants 37.6 uA, below trim 0's 26 uA only if trim 0 still corrects over 0.25: 0.173 does not
    assert trims.table([fit(82, 0.8)])[2] == 1
    # g 1.9 at trim 8 gives 0.410 at trim 0
    with pytest.raises(trims.OutOfReach, match="below 0"):
        trims.table([fit(82, 1.9)])


def test_headroom_of_a_group():
    fits = [fit(82, 0.2), fit(131, 0.2)]
    ratios = trims.headroom(fits, [0, 0, 10, 0, 8, 0, 0, 0])
    assert ratios[2] == pytest.approx((26 + 15 * 11.8) / (26 + 10 * 11.8))
    assert ratios[4] == pytest.approx((26 + 15 * 11.8) / (26 + 8 * 11.8))
