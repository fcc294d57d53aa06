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


def read_codes(path, count=None, bits=9):
    """One output code a line, every one a whole number from 0 to 2**bits - 1."""
    path, rows = _lines(path)
    codes = []
    for number, text in rows:
        try:
            code = int(text)
        except ValueError:
            raise RecordError(f"{path}, line {number}: '{text}' is not a code") from None
        if not 0 <= code < 2 ** bits:
            raise RecordError(f"{path}, line {number}: code {code} lies outside 0 to {2 ** bits - 1}")
        codes.append(code)
    _check_count(path, codes, count)
    if not codes:
        raise RecordError(f"{path}: record holds no codes")
    return np.array(codes, dtype=int)


def read_levels(path, count=None):
    """One transition level a line; nan marks a transition that was never found."""
    path, rows = _lines(path)
    levels = []
    for number, text in rows:
        try:
            level = float(text)
        except ValueError:
            raise RecordError(f"{path}, line {number}: '{text}' is not a level") from None
        if np.isinf(level):
            raise RecordError(f"{path}, line {number}: level is infinite")
        levels.append(level)
    _check_count(path, levels, count)
    if not levels:
        raise RecordError(f"{path}: record holds no levels")
    return np.array(levels, dtype=float)
