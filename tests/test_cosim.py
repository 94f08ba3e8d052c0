import math
from pathlib import Path

import pytest

from aaric.cosim import code_frequency, mean_frequency, preset_for, read_fine_word, stage_counts

# The VCD files are written by fine_word.cir in the same folder, from the states
# in fine_word_states.txt.
CASES = Path(__file__).parent / "cases" / "cosim"

TMAX = 2.6e-9
BETA = 0.11
BETA_FINE = 0.03
ROWS = 51


def equation_period(x, y, beta):
    # T = Tmax (1 - delta[X, Y]) with X stages of Y cells each and the rest empty
    return TMAX * (1 - x / 5 * beta * y / (1 + beta * y))


# STAGE COUNTS

@pytest.mark.parametrize("code, counts", [
    (0, [0, 0, 0, 0, 0]),
    (3, [1, 1, 1, 0, 0]),
    (5, [1, 1, 1, 1, 1]),
    (7, [2, 2, 1, 1, 1]),
    (254, [51, 51, 51, 51, 50]),
    (255, [51, 51, 51, 51, 51]),
])
def test_stage_counts_of_known_codes(code, counts):
    assert stage_counts(code) == counts


def test_stage_counts_fill_row_by_row():
    for code in range(5 * ROWS + 1):
        counts = stage_counts(code, cells_per_stage=ROWS)
        extra = [1 if stage < code % 5 else 0 for stage in range(5)]
        assert counts == [code // 5 + e for e in extra]
        assert sum(counts) == code


@pytest.mark.parametrize("code, cells_per_stage", [(-1, None), (-1, ROWS), (5 * ROWS + 1, ROWS), (11, 2)])
def test_stage_counts_reject_codes_out_of_range(code, cells_per_stage):
    with pytest.raises(ValueError):
        stage_counts(code, cells_per_stage)


# PERIOD EQUATION

def test_all_cells_off_gives_tmax():
    assert code_frequency(0, 0, TMAX, BETA, BETA_FINE) == pytest.approx(1 / TMAX, rel=1e-12, abs=0)


def test_all_coarse_cells_on_gives_tmin():
    tmin = 1 / code_frequency(5 * ROWS, 0, TMAX, BETA, BETA_FINE)
    assert TMAX / tmin - 1 == pytest.approx(BETA * ROWS, rel=1e-12, abs=0)


def test_every_cell_on():
    # Each stage holds Q coarse cells and two fine cells
    frequency = code_frequency(5 * ROWS, 10, TMAX, BETA, BETA_FINE)
    assert frequency == pytest.approx((1 + BETA * ROWS + 2 * BETA_FINE) / TMAX, rel=1e-12, abs=0)


@pytest.mark.parametrize("code", [1, 2, 3, 4, 5])
def test_first_row_follows_equation(code):
    expected = 1 / equation_period(code, 1, BETA)
    assert code_frequency(code, 0, TMAX, BETA, BETA_FINE) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("rows", [2, 17, ROWS])
def test_full_rows_follow_equation(rows):
    expected = 1 / equation_period(5, rows, BETA)
    assert code_frequency(5 * rows, 0, TMAX, BETA, BETA_FINE) == pytest.approx(expected, rel=1e-12, abs=0)


def test_fine_cells_use_their_own_beta():
    expected = 1 / equation_period(3, 1, BETA_FINE)
    assert code_frequency(0, 3, TMAX, BETA, BETA_FINE) == pytest.approx(expected, rel=1e-12, abs=0)


def test_part_row_and_fine_cells_share_stages():
    # Code 7 puts 2, 2, 1, 1, 1 coarse cells in the stages and fine code 6 adds 2, 1, 1, 1, 1
    delays = [1 / (1 + 2 * BETA + 2 * BETA_FINE), 1 / (1 + 2 * BETA + BETA_FINE)] + [1 / (1 + BETA + BETA_FINE)] * 3
    expected = 5 / (TMAX * sum(delays))
    assert code_frequency(7, 6, TMAX, BETA, BETA_FINE) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("coarse, fine", [(-1, 0), (0, -1), (0, 11), (40, 11)])
def test_code_frequency_rejects_codes_out_of_range(coarse, fine):
    with pytest.raises(ValueError):
        code_frequency(coarse, fine, TMAX, BETA, BETA_FINE)


# DITHERED WORD

def test_mean_frequency_weights_the_two_codes():
    low = code_frequency(40, 2, TMAX, BETA, BETA_FINE)
    high = code_frequency(40, 3, TMAX, BETA, BETA_FINE)
    assert mean_frequency(40, 2.25, TMAX, BETA, BETA_FINE) == pytest.approx(0.75 * low + 0.25 * high,
                                                                          rel=1e-12, abs=0)
    assert mean_frequency(40, 2.0, TMAX, BETA, BETA_FINE) == low
    assert mean_frequency(40, 10.0, TMAX, BETA, BETA_FINE) == code_frequency(40, 10, TMAX, BETA, BETA_FINE)


def test_preset_lands_mid_row():
    target = mean_frequency(60, 5.0, TMAX, BETA, BETA_FINE)
    assert preset_for(target, TMAX, BETA, BETA_FINE, 5 * ROWS) == (60, 5.0)
    coarse, word = preset_for(target * 1.001, TMAX, BETA, BETA_FINE, 5 * ROWS)
    assert word * 256 == round(word * 256)
    assert mean_frequency(coarse, word, TMAX, BETA, BETA_FINE) == pytest.approx(target * 1.001, rel=1e-5, abs=0)


def test_preset_outside_range_raises():
    with pytest.raises(ValueError, match="outside the DCO range"):
        preset_for(0.9 / TMAX, TMAX, BETA, BETA_FINE, 5 * ROWS)


# FINE WORD TRACE

def test_read_fine_word_trace():
    trace = read_fine_word(CASES / "fine_word.vcd")
    times = [at for at, _, _ in trace]
    assert times == pytest.approx([0.0, 10e-9, 12e-9, 20e-9, 25e-9], rel=1e-12, abs=0)
    assert [gear for _, gear, _ in trace] == [False, False, False, False, True]
    words = [word for _, _, word in trace]
    assert words[0] == 0x5600 / 4096 == 5.375
    assert math.isnan(words[1])
    assert words[2] == 5.375
    assert words[3] == words[4] == 0x5610 / 4096


@pytest.mark.parametrize("name, missing", [
    ("fine_word_no_fw0.vcd", "d_fw0"),
    ("fine_word_no_gear.vcd", "d_gear"),
])
def test_read_fine_word_missing_signal_raises(name, missing):
    with pytest.raises(ValueError, match=missing):
        read_fine_word(CASES / name)
