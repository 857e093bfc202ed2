import pytest

from pipquietclock import trim


def test_centre_code_stays_when_on_target():
    assert trim.code_for_frequency(15, 16e6) == 15


def test_fast_loop_asks_for_more_resistance():
    # 20% fast at code 15 needs R 1.2 R_nom, about code 27
    assert trim.code_for_frequency(15, 19.2e6) == 27
    # 20% slow needs 0.8 R_nom, about code 3
    assert trim.code_for_frequency(15, 12.8e6) == 3


def test_code_is_clamped_to_the_range():
    assert trim.code_for_frequency(15, 40e6) == 31
    assert trim.code_for_frequency(15, 5e6) == 0


def test_step_goes_toward_the_centre():
    assert trim.step_toward_centre(30) == 26
    assert trim.step_toward_centre(4) == 8
    assert trim.step_toward_centre(15) == 19


def test_bad_frequency_fails():
    with pytest.raises(ValueError):
        trim.code_for_frequency(15, 0)
