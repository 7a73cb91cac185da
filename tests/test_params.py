import pytest

from evrac import params
from evrac.tech import EvracError


def refused(parse, name, text, least):
    with pytest.raises(EvracError) as error:
        parse(name, text, least)
    message = str(error.value)
    assert message.startswith(f"{name}:")
    assert "allowed:" in message


@pytest.mark.parametrize("text", ["0.13u", "0.13"])
def test_number_accepts_lengths(text):
    assert params.number("l", text, 0.1) == pytest.approx(0.13)


@pytest.mark.parametrize("text", ["abc", "1.2.3", ""])
def test_number_refuses_non_numbers(text):
    refused(params.number, "l", text, 0.1)


def test_number_accepts_its_least():
    assert params.number("w", "0.15u", 0.15) == pytest.approx(0.15)


def test_number_refuses_just_below_its_least():
    refused(params.number, "w", "0.149u", 0.15)


@pytest.mark.parametrize("text", ["4.5", "x"])
def test_count_refuses_non_counts(text):
    refused(params.count, "nf", text, 1)


def test_count_accepts_its_least():
    assert params.count("rows", "3", 3) == 3


def test_count_refuses_just_below_its_least():
    refused(params.count, "rows", "2", 3)
