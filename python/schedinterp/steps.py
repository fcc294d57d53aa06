"""Reads the adc_steps run: the controller's trace and the deck's measurements."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from schedinterp.linefit import full_scale, line_error

# sample n tracks from 100 n ns; its sampling edge is the falling edge of cycle 2
SAMPLE_PERIOD_NS = 100.0
SAMPLING_EDGE_NS = 15.675
# an output leaves the controller between its third and fourth sampling edge
OUTPUT_LATENCY = 2
# sentinels the deck sets before each measure; no real input, current or time takes them
FAILED_MEASURE = {-999.0, 999.0}
# a controller output launched on a falling edge must arrive before the next rising edge
HALF_PERIOD_NS = 3.125
# columns of the deck's waveform file
CLOCK = "v(clk_bit)"
ENABLES = {"c": "v(stb_c)", "a": "v(stb_a)", "b": "v(stb_b)"}
STROBES = {"c": "v(xcore.strobe_c)", "a": "v(xcore.strobe_a)", "b": "v(xcore.strobe_b)"}
RAILS = ["v(xcore.dp_c)", "v(xcore.dn_c)", "v(xcore.dp_a)", "v(xcore.dn_a)",
         "v(xcore.dp_b)", "v(xcore.dn_b)"]
# An enable is read this long before the rising edge it serves; a strobe must stay
# high for this share of the clock's high time to count as whole.
ENABLE_READ_NS = 0.3
WHOLE_STROBE = 0.8
# A bit latch's lvt set device is off below this rail level: it passes 0.1 uA W/L at
# 0.36 V at ff_hot, and we keep 0.06 V below that.
RAIL_OFF_V = 0.3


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
    ctrl_delays: dict = field(default_factory=dict)  # (output, edge) -> ns from clk_bit falling at the pin


@dataclass
class Waves:
    time_s: np.ndarray
    columns: dict                                   # name -> volts at each time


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
        elif key == "ctrl_edge" and len(words) == 5 and words[2] in ("rise", "fall"):
            what = f"{words[1]} {words[2]}"
            _number(words[3], f"time of {what}")
            measures.ctrl_delays[(words[1], words[2])] = _number(words[4], f"delay of {what}")
        else:
            raise RunError(f"measurement line not understood: {line!r}")
    if not measures.inputs:
        raise RunError("the measurement file holds no sampled inputs")
    if not measures.plate_cm:
        raise RunError("the measurement file holds no plate common mode")
    for name in ("switch_open_s", "first_strobe_s"):
        if math.isnan(getattr(measures, name)):
            raise RunError(f"the measurement file has no {name[:-2]}")
    if not measures.ctrl_delays:
        raise RunError("the measurement file holds no controller output edges")
    return measures


def read_waves(path):
    """The deck's waveform file: a time column, then one column a node, names in the first line."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no waveform file at {path}")
    with open(path) as text:
        names = text.readline().split()
        try:
            data = np.loadtxt(text, ndmin=2)
        except ValueError as error:
            raise RunError(f"waveform file {path.name} is garbled: {error}") from None
    if not names or names[0] != "time" or data.shape[1] != len(names):
        raise RunError(f"waveform file {path.name}: {len(names)} names for {data.shape[1]} columns")
    missing = [name for name in [CLOCK, *ENABLES.values(), *STROBES.values(), *RAILS] if name not in names]
    if missing:
        raise RunError(f"waveform file {path.name} lacks {', '.join(missing)}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RunError(f"waveform file {path.name} holds no rising sequence of finite samples")
    return Waves(data[:, 0], {name: data[:, i] for i, name in enumerate(names) if i})


def crossings(time, volts, level, rising):
    """Times at which a sampled waveform crosses a level, by linear interpolation."""
    above = volts > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def time_above(time, volts, level, start, stop):
    """Time that a sampled waveform spends above a level between two instants."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    wave = np.interp(grid, time, volts) - level
    total = 0.0
    for t0, t1, v0, v1 in zip(grid[:-1], grid[1:], wave[:-1], wave[1:]):
        if v0 >= 0 and v1 >= 0:
            total += t1 - t0
        elif v0 >= 0 or v1 >= 0:
            total += (t1 - t0) * max(v0, v1) / abs(v1 - v0)
    return total


def clock_edges(waves, vdd):
    """Rising and falling edges of clk_bit at the pin, each rising edge with the falling one after it."""
    clock = waves.columns[CLOCK]
    rises = crossings(waves.time_s, clock, vdd / 2, True)
    falls = crossings(waves.time_s, clock, vdd / 2, False)
    cycles = []
    for rise, after in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < after)]
        if len(fall) != 1:
            raise RunError(f"clk_bit has {len(fall)} falling edges in the cycle from {rise * 1e9:.3f} ns")
        cycles.append((rise, fall[0], after))
    if not cycles:
        raise RunError("clk_bit has no whole cycle in the waveform file")
    return cycles


def strobe_counts(waves, vdd):
    """Enabled cycles, enabled cycles without a whole strobe, and strobes of cycles not enabled."""
    enabled = missing = extra = 0
    for rise, fall, after in clock_edges(waves, vdd):
        read = rise - ENABLE_READ_NS * 1e-9
        if read < waves.time_s[0]:
            continue
        for sar in ENABLES:
            level = float(np.interp(read, waves.time_s, waves.columns[ENABLES[sar]]))
            if vdd / 4 < level < 3 * vdd / 4:
                raise RunError(f"strobe enable of {sar} is {level:.3g} V before {rise * 1e9:.3f} ns, "
                               f"neither high nor low")
            strobe = waves.columns[STROBES[sar]]
            if level > vdd / 2:
                enabled += 1
                if time_above(waves.time_s, strobe, vdd / 2, rise, after) < WHOLE_STROBE * (fall - rise):
                    missing += 1
            else:
                window = (waves.time_s >= rise) & (waves.time_s < after)
                if np.any(strobe[window] > vdd / 4):
                    extra += 1
    return enabled, missing, extra


def latest_rail(waves, vdd):
    """Latest rising rail after the falling edge of its strobe's cycle, in s."""
    cycles = np.array(clock_edges(waves, vdd))
    latest = -math.inf
    for rail in RAILS:
        when = crossings(waves.time_s, waves.columns[rail], vdd / 2, True)
        cycle = np.searchsorted(cycles[:, 0], when, side="right") - 1
        inside = (cycle >= 0) & (when < cycles[np.maximum(cycle, 0), 2])
        if inside.any():
            latest = max(latest, float(np.max(when[inside] - cycles[cycle[inside], 1])))
    if latest == -math.inf:
        raise RunError("no comparator rail rose in the waveform file")
    return latest


def latest_rail_reset(waves, vdd, level=RAIL_OFF_V):
    """Latest fall of a rail below the bit latch's set threshold, from the falling edge of the cycle it rose in, in s.

    The next bit's pointer rises on that edge, and its latch's set device conducts until the rail is below level."""
    missing = [rail for rail in RAILS if rail not in waves.columns]
    if missing:
        raise RunError(f"no waveform of {', '.join(missing)}")
    cycles = np.array(clock_edges(waves, vdd))
    latest = -math.inf
    for rail in RAILS:
        volts = waves.columns[rail]
        falls = crossings(waves.time_s, volts, level, False)
        for rise in crossings(waves.time_s, volts, vdd / 2, True):
            cycle = np.searchsorted(cycles[:, 0], rise, side="right") - 1
            if cycle < 0 or rise >= cycles[cycle, 2]:
                continue
            later = falls[falls > rise]
            if len(later) == 0 or later[0] >= cycles[cycle, 2]:
                raise RunError(f"{rail} rose at {rise * 1e9:.3f} ns and was not below {level} V "
                               f"by the next rising edge of clk_bit")
            latest = max(latest, float(later[0] - cycles[cycle, 1]))
    if latest == -math.inf:
        raise RunError("no comparator rail fell in the waveform file")
    return latest


def controller_delay(measures):
    """Smallest delay of the measured controller outputs; every one must land in the half cycle."""
    for (name, edge), delay in measures.ctrl_delays.items():
        if not 0 < delay < HALF_PERIOD_NS:
            raise RunError(f"controller output {name} ({edge}) arrived {delay:.4g} ns after clk_bit fell, "
                           f"outside the half cycle")
    return min(measures.ctrl_delays.values())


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


def figures(codes, measures, waves):
    samples = sorted(measures.inputs)
    chosen = stepped_codes(codes, samples)
    inputs = [measures.inputs[s] for s in samples]
    outputs = [c.dout for c in chosen]
    power_w = supply_power(measures.supplies)
    if "vdd" not in measures.supplies:
        raise RunError("the measurement file has no vdd level")
    vdd = measures.supplies["vdd"][0]
    enabled, missing, extra = strobe_counts(waves, vdd)
    return {
        "line_error_lsb": line_error(inputs, outputs),
        "full_scale_vpp": full_scale(inputs, outputs),
        "power_mw": power_w * 1e3,
        "mean_dp_minus_dm": sum(c.dp - c.dm for c in chosen) / len(chosen),
        "strobe_after_sample_ns": (measures.first_strobe_s - measures.switch_open_s) * 1e9,
        "plate_cm_shift_mv": plate_cm_shift(measures, samples) * 1e3,
        "ctrl_delay_ns": controller_delay(measures),
        "strobes_enabled": enabled,
        "strobes_missing": missing,
        "strobes_extra": extra,
        "latest_rail_after_fall_ns": latest_rail(waves, vdd) * 1e9,
        "latest_rail_reset_ns": latest_rail_reset(waves, vdd) * 1e9,
    }
