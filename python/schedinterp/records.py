"""Plain text records written by the model and the benches."""

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if text:
            rows.append((number, text))
    return path, rows


def _check_count(path, values, count):
    if count is not None and len(values) != count:
        kind = "short" if len(values) < count else "long"
        raise RecordError(f"{path}: record too {kind}, {len(values)} values where {count} were expected")


def _read(path, count, kind, convert):
    path, rows = _lines(path)
    values = []
    for number, text in rows:
        try:
            value = convert(text)
        except ValueError:
            raise RecordError(f"{path}, line {number}: '{text}' is not a {kind}") from None
        values.append((number, value))
    _check_count(path, values, count)
    if not values:
        raise RecordError(f"{path}: record holds no {kind}s")
    return path, values


def read_codes(path, count=None, bits=9):
    """One output code a line, every one a whole number from 0 to 2**bits - 1."""
    path, values = _read(path, count, "code", int)
    for number, code in values:
        if not 0 <= code < 2 ** bits:
            raise RecordError(f"{path}, line {number}: code {code} lies outside 0 to {2 ** bits - 1}")
    return np.array([code for _, code in values], dtype=int)


def read_levels(path, count=None):
    """One transition level a line; nan marks a transition that was never found."""
    path, values = _read(path, count, "level", float)
    for number, level in values:
        if np.isinf(level):
            raise RecordError(f"{path}, line {number}: level is infinite")
    return np.array([level for _, level in values], dtype=float)
