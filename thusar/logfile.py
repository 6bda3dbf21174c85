"""Figures printed as 'name = number' lines in an ngspice log."""

import math


class FigureError(ValueError):
    pass


def read_figures(path, names):
    """The last value printed for each name; a missing or unreadable one is an error."""
    found = {}
    with open(path) as handle:
        for line in handle:
            key, separator, value = line.strip().partition(" = ")
            key = key.strip()
            if not separator or key not in names:
                continue
            try:
                number = float(value.split()[0])
            except (ValueError, IndexError):
                raise FigureError(f"{path}: {key} is not a number: {value!r}") from None
            if math.isnan(number) or math.isinf(number):
                raise FigureError(f"{path}: {key} is not finite")
            found[key] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path}: not printed: {', '.join(missing)}")
    return found
