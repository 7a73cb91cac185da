import pytest

from evrac import params
from evrac.tech import EvracError


@pytest.mark.parametrize("text", ["0.13u", "0.13"])
def test_number_accepts_lengths(text):
    assert params.number("l", text, 0.1) == pytest.approx(0.13)


@pytest.mark.parametrize("text", ["abc", "1.2.3", ""])
def test_number_refuses_non_numbers(text):
    with pytest.raises(EvracError) as error:
        params.number("l", text, 0.1)
    assert str(error.value).startswith("l:")
    assert "allowed:" in str(error.value)


def test_number_accepts_its_least():
    assert params.number("w", "0.15u", 0.15) == pytest.approx(0.15)


def test_number_refuses_just_below_its_least():
    with pytest.raises(EvracError) as error:
        params.number("w", "0.149u", 0.15)
    assert str(error.value).startswith("w:")
    assert "allowed:" in str(error.value)


@pytest.mark.parametrize("text", ["4.5", "x"])
def test_count_refuses_non_counts(text):
    with pytest.raises(EvracError) as error:
        params.count("nf", text, 1)
    assert str(error.value).startswith("nf:")
    assert "allowed:" in str(error.value)


def test_count_accepts_its_least():
    assert params.count("rows", "3", 3) == 3


def test_count_refuses_just_below_its_least():
    with pytest.raises(EvracError) as error:
        params.count("rows", "2", 3)
    assert str(error.value).startswith("rows:")
    assert "allowed:" in str(error.value)
