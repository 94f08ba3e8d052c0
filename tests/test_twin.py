import pytest

from aaric import dco, twin


def linear_table(f0=250e6, per_code=0.022, top=255):
    """Coarse entries of a ring whose frequency rises by per_code of f0 a code."""
    return [(dco.Code(k), f0 * (1 + per_code * k)) for k in range(0, top + 1, 5)]


def test_codes_per_step_of_a_linear_ring():
    # 750 MHz at code 90.9; the nearest entry of a table every 5 codes is code 90
    per_step, band = twin.codes_per_step(linear_table())
    assert band == 90
    assert per_step == pytest.approx(1 / 0.022)


def test_group_fractions_equal_beta_over_beta_fine():
    model = dco.Fit(3.75e-9, 0.11, 51, 0.025, 0.42e9, dco.Code(0))
    fractions = twin.group_fractions(model)
    assert len(fractions) == 8
    # 0.11/0.025 = 4.4 fine cells a code, 70 in 4.4 bits, within the curvature of a group
    assert all(68 <= value <= 72 for value in fractions)


def test_read_table_refuses_an_empty_file(tmp_path):
    path = tmp_path / "dco_table.csv"
    path.write_text("coarse,fine,vp_offset_v,frequency_mhz,power_mw\n")
    with pytest.raises(ValueError):
        twin.read_table(path)
