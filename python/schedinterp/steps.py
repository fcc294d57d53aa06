"""Reads the adc_steps run: the controller's trace and the deck's measurements."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from schedinterp.linefit import full_scale, line_error

# sample n tracks from 100 n ns; its sampling edge is the falling edge of cycle 2
SAMPLE_PERIOD_NS = 100.0
SAMPLING_EDGE_NS = 15.675
# an output leaves the controller between its third and fourth sampling edge
OUTPUT_LATENCY = 2
# sentinels the deck sets before each measure; no real input, current or time takes them
FAILED_MEASURE = {-999.0, 999.0}


class RunError(Exception):
    """The run's files are missing, garbled, or hold a code that can't be right."""


@dataclass
class Code:
    time_ns: float
    dout: int
    d1: int
    dp: int
    dm: int
    cal_busy: int
    cal_error: int


@dataclass
class Measures:
    inputs: dict = field(default_factory=dict)      # sample -> V differential
    supplies: dict = field(default_factory=dict)    # name -> (level V, mean current A)
    plate_cm: dict = field(default_factory=dict)    # sample -> coarse plate common mode before evaluation, V
    switch_open_s: float = math.nan
    first_strobe_s: float = math.nan


def _integer(word, what, line_number):
    try:
        return int(word)
    except ValueError:
        raise RunError(f"trace line {line_number}: {what} is '{word}', not a known integer") from None


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no controller trace at {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "code":
            if len(words) != 8:
                raise RunError(f"trace line {number}: expected 8 fields, got {len(words)}: {line!r}")
            try:
                time_ns = float(words[1])
            except ValueError:
                raise RunError(f"trace line {number}: bad time {words[1]!r}") from None
            values = [_integer(w, name, number) for w, name in
                      zip(words[2:], ("dout", "d1", "dp", "dm", "cal_busy", "cal_error"))]
            codes.append(Code(time_ns, *values))
        elif words[0] in ("cal", "sample"):
            for word in words[2:]:
                _integer(word, words[0], number)
        else:
            raise RunError(f"trace line {number}: unknown record {words[0]!r}")
    return codes


def _number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise RunError(f"measurement {what} is {word!r}, not a number") from None
    if not math.isfinite(value) or value in FAILED_MEASURE:
        raise RunError(f"measurement {what} failed in the deck (value {word})")
    return value


def read_measures(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no measurement file at {path}")
    measures = Measures()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "sample" and len(words) == 3:
            measures.inputs[int(_number(words[1], "sample index"))] = _number(words[2], f"vin of sample {words[1]}")
        elif key == "supply" and len(words) == 4:
            measures.supplies[words[1]] = (_number(words[2], f"{words[1]} level"),
                                           _number(words[3], f"{words[1]} current"))
        elif key == "plate_cm" and len(words) == 3:
            measures.plate_cm[int(_number(words[1], "plate_cm sample"))] = _number(words[2], f"plate_cm of sample {words[1]}")
        elif key == "switch_open" and len(words) == 2:
            measures.switch_open_s = _number(words[1], "switch_open")
        elif key == "first_strobe" and len(words) == 2:
            measures.first_strobe_s = _number(words[1], "first_strobe")
        else:
            raise RunError(f"measurement line not understood: {line!r}")
    if not measures.inputs:
        raise RunError("the measurement file holds no sampled inputs")
    if not measures.plate_cm:
        raise RunError("the measurement file holds no plate common mode")
    for name in ("switch_open_s", "first_strobe_s"):
        if math.isnan(getattr(measures, name)):
            raise RunError(f"the measurement file has no {name[:-2]}")
    return measures


def sample_of(time_ns):
    """Index of the sample that an output code at this time belongs to."""
    edges_passed = math.floor((time_ns - SAMPLING_EDGE_NS) / SAMPLE_PERIOD_NS) + 1
    return edges_passed - 1 - OUTPUT_LATENCY


def stepped_codes(codes, samples):
    """The code of each stepped sample, in sample order; every one must be there once."""
    by_sample = {}
    for code in codes:
        by_sample.setdefault(sample_of(code.time_ns), []).append(code)
    chosen = []
    for sample in samples:
        found = by_sample.get(sample, [])
        if len(found) != 1:
            raise RunError(f"sample {sample} has {len(found)} output codes, expected 1")
        code = found[0]
        if not 0 <= code.dout <= 511:
            raise RunError(f"sample {sample}: output code {code.dout} is out of range")
        if not (0 <= code.dp <= 127 and 0 <= code.dm <= 127 and 0 <= code.d1 <= 63):
            raise RunError(f"sample {sample}: raw codes D1 {code.d1}, Dp {code.dp}, Dm {code.dm} out of range")
        if code.cal_busy or code.cal_error:
            raise RunError(f"sample {sample}: converted with cal_busy {code.cal_busy}, cal_error {code.cal_error}")
        chosen.append(code)
    return chosen


def plate_cm_shift(measures, samples):
    """Plate common mode of the stepped samples less that of the calibration samples."""
    stepped = [measures.plate_cm[s] for s in samples if s in measures.plate_cm]
    calibration = [v for s, v in measures.plate_cm.items() if s < min(samples)]
    if len(stepped) != len(samples) or not calibration:
        raise RunError("plate common mode is missing for some stepped or all calibration samples")
    return sum(stepped) / len(stepped) - sum(calibration) / len(calibration)


def supply_power(supplies):
    """Power of vdd and the references, each counted as a load on its source."""
    # A reference that sinks charge still burns power in its buffer and gives
    # nothing back, so every source adds |V I| whatever the current's sign.
    return sum(abs(level * current) for level, current in supplies.values())


def figures(codes, measures):
    samples = sorted(measures.inputs)
    chosen = stepped_codes(codes, samples)
    inputs = [measures.inputs[s] for s in samples]
    outputs = [c.dout for c in chosen]
    power_w = supply_power(measures.supplies)
    return {
        "line_error_lsb": line_error(inputs, outputs),
        "full_scale_vpp": full_scale(inputs, outputs),
        "power_mw": power_w * 1e3,
        "mean_dp_minus_dm": sum(c.dp - c.dm for c in chosen) / len(chosen),
        "strobe_after_sample_ns": (measures.first_strobe_s - measures.switch_open_s) * 1e9,
        "plate_cm_shift_mv": plate_cm_shift(measures, samples) * 1e3,
    }
