import re

from evrac.tech import EvracError

NUMBER = re.compile(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*(u|um)?\s*")


def number(name, text, low, high=None, unit="u"):
    """A length in um or a plain number, as the kit's PCells take it ('0.13u')."""
    allowed = f"{low:g}{unit} to {high:g}{unit}" if high is not None else f"at least {low:g}{unit}"
    match = NUMBER.fullmatch(str(text))
    if not match:
        raise EvracError(f"{name}: '{text}' is not a number, allowed: {allowed}")
    value = float(match.group(1))
    if value < low - 1e-9 or (high is not None and value > high + 1e-9):
        raise EvracError(f"{name}: {value:g} is out of range, allowed: {allowed}")
    return value


def count(name, text, low, high=None):
    allowed = f"a whole number from {low} to {high}" if high is not None else f"a whole number of at least {low}"
    match = NUMBER.fullmatch(str(text))
    if not match or match.group(2):
        raise EvracError(f"{name}: '{text}' is not a number, allowed: {allowed}")
    value = float(match.group(1))
    if value != int(value):
        raise EvracError(f"{name}: {text} is not a whole number, allowed: {allowed}")
    value = int(value)
    if value < low or (high is not None and value > high):
        raise EvracError(f"{name}: {value} is out of range, allowed: {allowed}")
    return value


def choice(name, text, options):
    if str(text) not in options:
        raise EvracError(f"{name}: '{text}' is not allowed, allowed: {', '.join(options)}")
    return str(text)


def known(given, defaults, what):
    for key in given:
        if key not in defaults:
            allowed = ", ".join(sorted(defaults)) or "none"
            raise EvracError(f"{key}: not a parameter of {what}, allowed: {allowed}")
