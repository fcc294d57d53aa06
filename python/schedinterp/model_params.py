"""Parameters of the real-number model from the block decks' figures."""

import math
import re

import numpy as np

COARSE_CONTROLS = "hi5 hi4 hi3 hi2 hi1 lo5 lo4 lo3 lo2 lo1 lsb sft".split()
FINE_CONTROLS = "hi6 hi5 hi4 hi3 hi2 hi1 lo6 lo5 lo4 lo3 lo2 lo1".split()
CURVE_POINTS = 9

# boot_track drives one side with 0.472 V, so the differential amplitude is twice that
BOOT_TRACK_AMPLITUDE = 0.472

# .noise sees neither the switching of the clocked blocks nor their transients, so
# the noise draws carry the same factor of 2 that the noise row's estimate does
NOISE_FACTOR = 2.0

VREFP = 1.45
VREFN = 0.35
BIT_PERIOD = 6.25e-9

# DC inputs of the coarse-stage deck
COARSE_STAGE_SAMPLES = 4

# The controller's output delay budget at the core (s) for each corner. The
# bench's clock chain gives at least this much and the routed logic at most.
CONTROLLER_DELAY = {"tt": 1.45e-9, "ss_cold": 2.8e-9, "ff_hot": 1.0e-9}

# inputs of the decision deck's two pairs of strobes, and the model's reference
# input for its decision delay (V)
DECISION_SMALL = 10e-3
DECISION_LARGE = 100e-3
DECISION_REFERENCE = 0.5e-3

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ParameterError(ValueError):
    pass


def parse_figures(text):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def _take(figures, name, source):
    if name not in figures:
        raise ParameterError(f"{source} did not print {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise ParameterError(f"{source} printed {name} = {value}")
    return value


def array_params(figures):
    params = {}
    for prefix in ("c6p", "c6n"):
        for control in COARSE_CONTROLS + ["total"]:
            params[f"{prefix}_{control}"] = _take(figures, f"{prefix}_{control}", "the weights deck")
    for prefix in ("c7ap", "c7an", "c7bp", "c7bn"):
        for control in FINE_CONTROLS + ["total"]:
            params[f"{prefix}_{control}"] = _take(figures, f"{prefix}_{control}", "the weights deck")
    for name, value in params.items():
        if value <= 0:
            raise ParameterError(f"the weights deck gives {name} = {value}, not a capacitance")
    return params


def coarse_step(arrays, code):
    """Plate difference that the coarse arrays add for a code, from the track state."""
    vref = VREFP - VREFN
    p_total, n_total = arrays["c6p_total"], arrays["c6n_total"]
    change = 0.0
    for bit in range(5, 0, -1):
        if code >> bit & 1:
            change -= (arrays[f"c6p_hi{bit}"] / p_total + arrays[f"c6n_lo{bit}"] / n_total) * vref
        else:
            change += (arrays[f"c6p_lo{bit}"] / p_total + arrays[f"c6n_hi{bit}"] / n_total) * vref
    if code & 1:
        change -= arrays["c6p_lsb"] / p_total * vref
    else:
        change += arrays["c6n_lsb"] / n_total * vref
    return change


def plate_params(coarse, arrays):
    """Held input as the coarse arrays see it, against the held plate difference.

    The coarse-stage deck reads the held difference h and the residue r of four
    inputs under fixed codes. Taking the arrays' own step off the residue leaves
    the input that the arrays worked against, which is fitted as
    h + plate_k1 h + plate_k3 h^3.
    """
    held, excess = [], []
    for k in range(COARSE_STAGE_SAMPLES):
        code = _take(coarse, f"coarse_code{k}", "the coarse-stage deck")
        h = _take(coarse, f"coarse_held{k}", "the coarse-stage deck")
        r = _take(coarse, f"coarse_residue{k}", "the coarse-stage deck")
        if code != int(code) or not 0 <= code < 64:
            raise ParameterError(f"the coarse-stage deck printed code {code}")
        held.append(h)
        excess.append(r - coarse_step(arrays, int(code)) - h)
    basis = [[h, h ** 3] for h in held]
    if max(abs(h) for h in held) < 0.2:
        raise ParameterError(f"the coarse-stage deck held only {held}, too small to fit")
    (k1, k3), _, rank, _ = np.linalg.lstsq(np.array(basis), np.array(excess), rcond=None)
    if rank < 2:
        raise ParameterError("the coarse-stage inputs cannot separate the two terms")
    if abs(k1) > 0.05 or abs(k3) > 0.05:
        raise ParameterError(f"the coarse plates' fit gives plate_k1 = {k1}, plate_k3 = {k3}, "
                             "more than a few percent")
    return {"plate_k1": k1, "plate_k3": k3}


def curve_params(figures):
    params = {}
    for mode in ("cal", "conv"):
        inputs = [_take(figures, f"amp_{mode}_in{k}", "the amplifier deck") for k in range(CURVE_POINTS)]
        outputs = [_take(figures, f"amp_{mode}_out{k}", "the amplifier deck") for k in range(CURVE_POINTS)]
        if any(b <= a for a, b in zip(inputs, inputs[1:])):
            raise ParameterError(f"the {mode} curve's held inputs do not rise: {inputs}")
        if any(b <= a for a, b in zip(outputs, outputs[1:])):
            raise ParameterError(f"the {mode} curve's outputs do not rise: {outputs}")
        for k in range(CURVE_POINTS):
            params[f"amp_{mode}_in{k}"] = inputs[k]
            params[f"amp_{mode}_out{k}"] = outputs[k]
    return params


def curve_gain(params, mode, half_span=2):
    """Slope of a curve between points 4 - half_span and 4 + half_span."""
    low, high = 4 - half_span, 4 + half_span
    return ((params[f"amp_{mode}_out{high}"] - params[f"amp_{mode}_out{low}"])
            / (params[f"amp_{mode}_in{high}"] - params[f"amp_{mode}_in{low}"]))


def curve_offset(params, mode):
    """Input-referred offset: the input where the curve crosses zero, with its sign flipped."""
    for k in range(CURVE_POINTS - 1):
        x0, x1 = params[f"amp_{mode}_in{k}"], params[f"amp_{mode}_in{k + 1}"]
        y0, y1 = params[f"amp_{mode}_out{k}"], params[f"amp_{mode}_out{k + 1}"]
        if y0 <= 0 <= y1:
            return -(x0 - y0 * (x1 - x0) / (y1 - y0))
    raise ParameterError(f"the {mode} curve does not cross zero")


def comparator_params(figures):
    return {f"cmp_{name}_offset": _take(figures, f"cmp_{name}_offset", "the comparator deck")
            for name in ("c", "a", "b")}


def sampler_params(figures):
    """Gain and third-order term of the held differential input from boot_track's sine fit.

    The fit's residual on one side is taken as odd-order error, which doubles
    differentially, and held = g vin + k3 vin^3 leaves k3 A^3 / (4 sqrt 2) rms after a
    sine fit at amplitude A.
    """
    held = _take(figures, "held_amplitude_v", "boot_track")
    residual = _take(figures, "sample_error_uv", "boot_track") * 1e-6
    if held <= 0 or residual < 0:
        raise ParameterError(f"boot_track gives a held amplitude of {held} V and an error of {residual} V")
    amplitude = 2 * BOOT_TRACK_AMPLITUDE
    return {
        "samp_gain": held / BOOT_TRACK_AMPLITUDE,
        "samp_k3": 4 * math.sqrt(2) * 2 * residual / amplitude ** 3,
    }


def noise_params(figures):
    """Noise draws from the noise deck's terms (an estimate, as that deck says).

    sampler_uv is the sampled kT/C of both sides. amp_uv is the mean of two
    evaluations, so one evaluation has sqrt 2 times it. The fine comparator's
    noise and the fine array's kT/C add at the fine plates; the coarse
    comparator is given the fine comparator's figure, since the deck simulates
    only sacmp_p.
    """
    sampler = _take(figures, "sampler_uv", "the noise deck")
    amplifier = _take(figures, "amp_uv", "the noise deck")
    comparator = _take(figures, "cmp_uv", "the noise deck")
    fine_ktc = _take(figures, "fine_ktc_uv", "the noise deck")
    for name, value in (("sampler_uv", sampler), ("amp_uv", amplifier), ("cmp_uv", comparator),
                        ("fine_ktc_uv", fine_ktc)):
        if value <= 0:
            raise ParameterError(f"the noise deck gives {name} = {value}")
    return {
        "samp_noise": NOISE_FACTOR * sampler * 1e-6,
        "amp_noise": NOISE_FACTOR * math.sqrt(2) * amplifier * 1e-6,
        "cmp_c_noise": NOISE_FACTOR * comparator * 1e-6,
        "cmp_f_noise": NOISE_FACTOR * math.hypot(comparator, fine_ktc) * 1e-6,
    }


def decision_params(figures):
    """Decision delay of each comparator from the strobe to its rail.

    The deck gives the mean delay of a pair of opposite inputs at 10 and at
    100 mV. Regeneration makes the delay grow by regen for every e-fold of
    smaller input, so regen comes from the two and the delay at 0.5 mV follows;
    100 mV gives the floor that a larger input does not go below.
    """
    source = "the decision deck"
    strobe = _take(figures, "strobe_delay", source)
    if strobe <= 0:
        raise ParameterError(f"{source} gives a strobe delay of {strobe} s")
    params = {"strobe_delay": strobe}
    for name in ("c", "f"):
        small = _take(figures, f"{name}_delay10", source)
        large = _take(figures, f"{name}_delay100", source)
        if not 0 < large <= small:
            raise ParameterError(f"{source} gives delays of {small} and {large} s at 10 and 100 mV "
                                 f"for comparator {name}, which do not shrink as the input grows")
        regen = (small - large) / math.log(DECISION_LARGE / DECISION_SMALL)
        params[f"cmp_{name}_delay"] = small + regen * math.log(DECISION_SMALL / DECISION_REFERENCE)
        params[f"cmp_{name}_regen"] = regen
        params[f"cmp_{name}_delay_min"] = large
    return params


def settling_params(figures):
    """Bit latch delay and each array's settling from the settling deck.

    The deck gives the time from the rail to the array's controls, and after
    the controls the dead time and time constant of an exponential through the
    1 % and 0.1 % points of the MSB step. A dead time below zero (a fast start)
    is taken as zero, which keeps the model's tail at or above the measured one.
    """
    source = "the settling deck"
    params = {}
    latch = []
    for array in ("c6", "c7"):
        tau = _take(figures, f"{array}_tau", source)
        dead = _take(figures, f"{array}_dead", source)
        latch.append(_take(figures, f"{array}_latch", source))
        if tau <= 0:
            raise ParameterError(f"{source} gives {array}_tau = {tau}")
        params[f"{array}_settle_tau"] = tau
        params[f"{array}_settle_delay"] = max(dead, 0.0)
    if min(latch) <= 0:
        raise ParameterError(f"{source} gives a latch delay of {min(latch)} s")
    params["latch_delay"] = max(latch)
    return params


def controller_params(corner):
    if corner not in CONTROLLER_DELAY:
        raise ParameterError(f"no controller delay budget for corner {corner!r}; "
                             f"known: {', '.join(CONTROLLER_DELAY)}")
    return {"ctrl_delay": CONTROLLER_DELAY[corner]}


def model_params(weights, coarse, curve, comparators, sampler, noise, decision, settling, corner, seed):
    params = {"vrefp": VREFP, "vrefn": VREFN}
    params.update(sampler_params(sampler))
    params.update(noise_params(noise))
    params.update(array_params(weights))
    params.update(plate_params(coarse, params))
    params.update(curve_params(curve))
    params.update(comparator_params(comparators))
    params.update(decision_params(decision))
    params.update(settling_params(settling))
    params.update(controller_params(corner))
    params.update({"amp_gain_scale": 1.0, "amp_offset": 0.0, "amp_swing": 1.0,
                   "noise_seed": int(seed)})
    return params


def settling_error(params, array, lsb):
    """What is left of an array's MSB step at the next strobe, in its own LSB.

    The comparator decides a 0.5 mV input, its latch moves the controls, and
    the array settles until the next strobe one bit cycle on. The MSB step is
    the array's first half weight on each side.
    """
    prefix = "c6" if array == "c6" else "c7a"
    bit = "5" if array == "c6" else "6"
    name = "c" if array == "c6" else "f"
    step = (VREFP - VREFN) * (params[f"{prefix}p_hi{bit}"] / params[f"{prefix}p_total"]
                              + params[f"{prefix}n_lo{bit}"] / params[f"{prefix}n_total"])
    left = (BIT_PERIOD - params[f"cmp_{name}_delay"] - params["latch_delay"]
            - params[f"{array}_settle_delay"])
    residue = step * math.exp(-max(left, 0.0) / params[f"{array}_settle_tau"])
    return residue / lsb


def write_params(path, params, heading):
    lines = [f"# {heading}"]
    lines += [f"{name} {value:.9g}" if isinstance(value, float) else f"{name} {value}"
              for name, value in params.items()]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
