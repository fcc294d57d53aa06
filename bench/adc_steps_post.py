#!/usr/bin/env python3
"""Post script of adc_steps: best-fit line, full scale, power, timing and strobe counts."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from schedinterp.steps import RunError, figures, read_measures, read_trace, read_waves  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("adc_steps_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        codes = read_trace(Path(run) / "ctrl_trace.txt")
        measures = read_measures(Path(run) / "adc_steps.meas")
        waves = read_waves(Path(run) / "adc_steps_waves.txt")
        results = figures(codes, measures, waves)
    except (RunError, ValueError) as error:
        print(f"adc_steps_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
