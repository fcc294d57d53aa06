#!/usr/bin/env python3
"""Command benches adc_steps and model: the whole converter, or block decks at the run's corner and sample, then the model."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from schedinterp import linearity, model_params, records, spectrum  # noqa: E402
from schedinterp.steps import RunError, read_measures, read_trace, stepped_codes  # noqa: E402

MODEL = ROOT / "build" / "model" / "adc_model_tb.vvp"
SINE_SAMPLES = 4096
SINE_CYCLES = 2007
TRANSITIONS = 511
STEPS = 12
FIRST_STEP_SAMPLE = 11
GAIN_SCALES = (0.7, 1.3)
# one code of the coarse SAR and of a fine SAR, differential (V)
ARRAY_LSB = {"c6": 2.0 / 64, "c7": 1.0 / 128}
FREQUENCY_CYCLES = (103, 411, 819, 1229, 1639, 2007, 2047)

# the .spiceinit that signoff gives its own decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

BLOCK_DECKS = {
    "weights": "bench/model/weights.sp",
    "coarse_stage": "bench/model/coarse_stage.sp",
    "amp_curve": "bench/model/amp_curve.sp",
    "cmp_trip": "bench/model/cmp_trip.sp",
    "decision": "bench/model/decision.sp",
    "settling": "bench/model/settling.sp",
    "boot_track": "bench/boot_track.sp",
    "noise": "bench/model/noise.sp",
}
POST = {"boot_track": "bench/boot_track_post.py", "adc_steps": "bench/adc_steps_post.py"}


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]))


def compose(deck, header, netlist):
    """The deck with the corner's header and cells after its title line."""
    lines = (ROOT / deck).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run_ngspice(name, deck, folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist))
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"block deck {name} failed ({detail}); see {folder / (name + '.log')}")
    return text


def run_post(name, folder):
    environment_copy = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / POST[name])], cwd=ROOT, env=environment_copy,
                            capture_output=True, text=True)
    (folder / f"{name}_post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"post script of {name} failed: {result.stderr.strip()}")
    return result.stdout


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log_cpu(folder, step, start):
    """CPU time of each step's simulations, user plus system, for the run time notes."""
    with open(folder / "cpu.txt", "a") as stream:
        stream.write(f"{step} {child_cpu_seconds() - start:.1f}\n")


def block_figures(header, netlist, folder):
    figures = {}
    for name, deck in BLOCK_DECKS.items():
        start = child_cpu_seconds()
        text = run_ngspice(name, deck, folder / name, header, netlist)
        if name in POST:
            text = run_post(name, folder / name)
        figures[name] = model_params.parse_figures(text)
        log_cpu(folder.parent, name, start)
    return figures


def parameters(figures, folder, ctrl_delay=None):
    """The model's parameters; ctrl_delay (s), where given, replaces the corner's budget."""
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    params = model_params.model_params(figures["weights"], figures["coarse_stage"], figures["amp_curve"],
                                       figures["cmp_trip"], figures["boot_track"], figures["noise"],
                                       figures["decision"], figures["settling"], corner, seed)
    if ctrl_delay is not None:
        params["ctrl_delay"] = ctrl_delay
    path = folder / "model.params"
    model_params.write_params(path, params, f"model parameters from the block decks at {corner}, "
                              f"mismatch seed {os.environ.get('SIGNOFF_SEED') or 'none'}; noise is an estimate")
    return params, path


def run_model(folder, params_path, mode, *extra):
    folder.mkdir(parents=True, exist_ok=True)
    start = child_cpu_seconds()
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing; run make model")
    result = subprocess.run(["vvp", "-n", str(MODEL), f"+params={params_path}", f"+mode={mode}", *extra],
                            cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        raise BenchError(f"model run {folder.name} failed: {lines[-2:] if lines else result.returncode}")
    log_cpu(folder.parent, f"model_{folder.name}", start)
    return model_params.parse_figures(result.stdout)


def sine_figures(folder, params_path, scale, cycles=SINE_CYCLES, runs=None):
    figures = run_model(folder, params_path, "sine", f"+gain_scale={scale}", f"+cycles={cycles}")
    if runs is not None:
        runs.append(figures)
    codes = records.read_codes(folder / "codes.txt", SINE_SAMPLES)
    return spectrum.analyse(codes, cycles)


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def bench_model(header, netlist, folder):
    figures = block_figures(header, netlist, folder / "blocks")
    params, params_path = parameters(figures, folder)

    sine_runs = []
    nominal = sine_figures(folder / "sine", params_path, 1.0, runs=sine_runs)
    spread = {scale: sine_figures(folder / f"sine_{scale}", params_path, scale, runs=sine_runs)
              for scale in GAIN_SCALES}
    calibration = run_model(folder / "transitions", params_path, "transitions")
    levels = records.read_levels(folder / "transitions" / "levels.txt", TRANSITIONS)
    dnl, inl = linearity.from_transitions(levels)

    # The rows hold magnitudes to a lone max, so the signed worst values are extra figures.
    changes = [spread[scale]["sndr_db"] - nominal["sndr_db"] for scale in GAIN_SCALES]
    print_figure("sndr_db", nominal["sndr_db"])
    print_figure("dnl_lsb", abs(linearity.worst(dnl)))
    print_figure("sndr_change_db", abs(max(changes, key=abs)))
    print_figure("inl_lsb", abs(linearity.worst(inl)))
    print_figure("dnl_signed_lsb", linearity.worst(dnl))
    print_figure("inl_signed_lsb", linearity.worst(inl))
    print_figure("sndr_change_signed_db", max(changes, key=abs))
    print_figure("sfdr_db", nominal["sfdr_db"])
    print_figure("thd_db", nominal["thd_db"])
    print_figure("signal_dbfs", nominal["signal_dbfs"])
    for scale in GAIN_SCALES:
        print_figure(f"sndr_{int(round(scale * 10))}_db", spread[scale]["sndr_db"])
    print_figure("gain_cal", model_params.curve_gain(params, "cal"))
    print_figure("gain_conv", model_params.curve_gain(params, "conv"))
    print_figure("amp_offset_mv", 1e3 * model_params.curve_offset(params, "cal"))
    for name in ("c", "a", "b"):
        print_figure(f"cmp_{name}_offset_mv", 1e3 * params[f"cmp_{name}_offset"])
    for name in ("c6", "c7"):
        print_figure(f"{name}_settle_tau_ns", 1e9 * params[f"{name}_settle_tau"])
        print_figure(f"{name}_settle_delay_ns", 1e9 * params[f"{name}_settle_delay"])
        print_figure(f"{name}_settle_lsb", model_params.settling_error(params, name, ARRAY_LSB[name]))
    for name in ("c", "f"):
        print_figure(f"cmp_{name}_delay_ns", 1e9 * params[f"cmp_{name}_delay"])
        print_figure(f"cmp_{name}_regen_ps", 1e12 * params[f"cmp_{name}_regen"])
    print_figure("latch_delay_ns", 1e9 * params["latch_delay"])
    print_figure("strobe_delay_ns", 1e9 * params["strobe_delay"])
    print_figure("ctrl_delay_ns", 1e9 * params["ctrl_delay"])
    print_figure("r_gain", calibration["r_gain"])
    print_figure("cal_delta_mean", calibration["cal_delta_mean"])
    print_figure("cal_errors", sum(result["cal_error"] for result in [calibration] + sine_runs))


def transistor_codes(folder):
    """Codes of the 12 stepped inputs from a finished adc_steps run, with their inputs, in step order."""
    try:
        codes = read_trace(folder / "ctrl_trace.txt")
        measures = read_measures(folder / "adc_steps.meas")
        samples = sorted(measures.inputs)
        chosen = stepped_codes(codes, samples)
    except (RunError, ValueError) as error:
        raise BenchError(f"adc_steps: {error}") from None
    if samples != [FIRST_STEP_SAMPLE + k for k in range(STEPS)]:
        raise BenchError(f"adc_steps sampled its steps in samples {samples}, not 11 to 22")
    return chosen, [measures.inputs[sample] for sample in samples]


def model_step_codes(header, netlist, folder, ctrl_delay):
    figures = block_figures(header, netlist, folder / "blocks")
    _, params_path = parameters(figures, folder, ctrl_delay)
    run_model(folder / "steps", params_path, "steps")
    rows = (folder / "steps" / "steps.txt").read_text().split("\n")
    codes = []
    for row in rows:
        if row.strip():
            words = row.split()
            if len(words) != 5:
                raise BenchError(f"model steps record has a garbled line: {row!r}")
            codes.append(int(words[1]))
    if len(codes) != STEPS:
        raise BenchError(f"model steps record holds {len(codes)} codes, not {STEPS}")
    return codes


def bench_steps(header, netlist, folder):
    """The whole converter, and at tt without a mismatch sample the model on the same inputs."""
    start = child_cpu_seconds()
    run = folder / "adc_steps"
    run_ngspice("adc_steps", "bench/adc_steps.sp", run, header, netlist)
    log_cpu(folder, "adc_steps", start)
    post = run_post("adc_steps", run)
    print(post, end="")

    chosen, inputs = transistor_codes(run)
    for k, code in enumerate(chosen):
        print(f"step {k}: {inputs[k]:+.6f} V, code {code.dout}, d1 {code.d1}, dp {code.dp}, dm {code.dm}")

    if os.environ.get("SIGNOFF_CORNER") != "tt" or os.environ.get("SIGNOFF_SEED"):
        return
    # The model's controller lags its edges by this run's measured delay, not by
    # the corner's budget, so that both see the same controller.
    ctrl_delay = model_params.parse_figures(post).get("ctrl_delay_ns")
    if ctrl_delay is None:
        raise BenchError("adc_steps' post script printed no ctrl_delay_ns")
    core_codes = [code.dout for code in chosen]
    model_codes = model_step_codes(header, netlist, folder / "model", ctrl_delay * 1e-9)
    print_figure("model_ctrl_delay_ns", ctrl_delay)
    differences = [model - core for model, core in zip(model_codes, core_codes)]
    worst = max(range(STEPS), key=lambda k: abs(differences[k]))
    for k in range(STEPS):
        print(f"step {k}: model {model_codes[k]}, transistors {core_codes[k]}")
    print_figure("code_diff_lsb", abs(differences[worst]))
    print_figure("code_diff_signed_lsb", differences[worst])
    print_figure("worst_step", worst)


def bench_frequency(header, netlist, folder):
    """SNDR over the input frequency, odd bin counts of 4096 samples up to 4.998 MHz."""
    figures = block_figures(header, netlist, folder / "blocks")
    _, params_path = parameters(figures, folder)
    for cycles in FREQUENCY_CYCLES:
        megahertz = 10.0 * cycles / SINE_SAMPLES
        result = sine_figures(folder / f"sine_{cycles}", params_path, 1.0, cycles)
        label = f"{megahertz:.3f}".replace(".", "p")
        print_figure(f"sndr_{label}mhz_db", result["sndr_db"])
        print_figure(f"sfdr_{label}mhz_db", result["sfdr_db"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("steps", "model", "frequency"))
    arguments = parser.parse_args()
    try:
        header, netlist, folder = environment()
        if arguments.bench == "steps":
            bench_steps(header, netlist, folder)
        elif arguments.bench == "model":
            bench_model(header, netlist, folder)
        else:
            bench_frequency(header, netlist, folder)
    except (BenchError, model_params.ParameterError, records.RecordError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
