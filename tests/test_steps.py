import math
from pathlib import Path

import pytest

from schedinterp.steps import (Code, Measures, RunError, figures, read_measures, read_trace,
                               sample_of, stepped_codes, supply_power)

CASES = Path(__file__).resolve().parent / "cases" / "adc_steps"


def output_time(sample):
    # dvalid of sample n rises 1 ns after the falling edge of cycle 3, two samples later
    return 100.0 * (sample + 2) + 3 * 6.25 + 3.175 + 1.0


@pytest.mark.parametrize("sample", [0, 11, 22])
def test_output_maps_to_its_sample(sample):
    assert sample_of(output_time(sample)) == sample
    # anywhere between the third and fourth sampling edge after it
    assert sample_of(100.0 * (sample + 2) + 15.7) == sample
    assert sample_of(100.0 * (sample + 3) + 15.6) == sample


def ideal_run(gain=4):
    measures = Measures(switch_open_s=1115.7e-9, first_strobe_s=1118.8e-9)
    codes = []
    for k in range(12):
        sample = 11 + k
        vin = -0.9 + 0.15 * k
        measures.inputs[sample] = vin
        dout = round(256 + 256 * vin)
        codes.append(Code(output_time(sample), dout, dout // 8, 64 + 2 * gain, 64 - 2 * gain, 0, 0))
    measures.supplies = {"vdd": (1.8, -100e-6), "vrefp": (1.45, -20e-6), "vrefn": (0.35, 10e-6)}
    measures.plate_cm = {sample: 0.880 for sample in range(4, 8)}
    measures.plate_cm.update({sample: 0.883 for sample in measures.inputs})
    return codes, measures


def test_figures_of_an_ideal_run():
    codes, measures = ideal_run(gain=5)
    result = figures(codes, measures)
    assert result["line_error_lsb"] <= 0.5
    assert result["full_scale_vpp"] == pytest.approx(2.0, rel=0.01)
    # vrefn sinks its current and still adds
    assert result["power_mw"] == pytest.approx(1.8 * 0.1 + 1.45 * 0.02 + 0.35 * 0.01)
    assert result["mean_dp_minus_dm"] == pytest.approx(20)
    assert result["strobe_after_sample_ns"] == pytest.approx(3.1)
    # conversions sit 3 mV above calibration, not below
    assert result["plate_cm_shift_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("sinking", ["vrefp", "vrefn"])
@pytest.mark.parametrize("first", ["vdd", "vrefp", "vrefn"])
def test_sinking_reference_adds(sinking, first):
    currents = {"vdd": -100e-6, "vrefp": -20e-6, "vrefn": -10e-6}
    currents[sinking] = -currents[sinking]
    levels = {"vdd": 1.8, "vrefp": 1.45, "vrefn": 0.35}
    names = [first] + [name for name in levels if name != first]
    supplies = {name: (levels[name], currents[name]) for name in names}
    assert supply_power(supplies) == pytest.approx(1.8 * 100e-6 + 1.45 * 20e-6 + 0.35 * 10e-6)


def test_missing_plate_cm_fails():
    codes, measures = ideal_run()
    del measures.plate_cm[15]
    with pytest.raises(RunError, match="plate common mode"):
        figures(codes, measures)


def test_a_wrong_code_shows():
    codes, measures = ideal_run()
    codes[5].dout += 4
    assert figures(codes, measures)["line_error_lsb"] > 3


def test_missing_code_fails():
    codes, measures = ideal_run()
    del codes[3]
    with pytest.raises(RunError, match="sample 14 has 0 output codes"):
        figures(codes, measures)


def test_code_during_calibration_fails():
    codes, measures = ideal_run()
    codes[0].cal_busy = 1
    with pytest.raises(RunError, match="cal_busy"):
        stepped_codes(codes, sorted(measures.inputs))


def test_trace_with_unknown_code_fails():
    with pytest.raises(RunError, match="not a known integer"):
        read_trace(CASES / "unknown_code.txt")


def test_garbled_trace_fails():
    with pytest.raises(RunError, match="expected 8 fields"):
        read_trace(CASES / "short_line.txt")


def test_missing_files_fail(tmp_path):
    with pytest.raises(RunError, match="no controller trace"):
        read_trace(tmp_path / "ctrl_trace.txt")
    with pytest.raises(RunError, match="no measurement file"):
        read_measures(tmp_path / "adc_steps.meas")


def test_failed_deck_measure_fails():
    with pytest.raises(RunError, match="failed in the deck"):
        read_measures(CASES / "failed_measure.meas")


def test_good_measure_file_reads():
    measures = read_measures(CASES / "good.meas")
    assert measures.inputs[11] == pytest.approx(-0.92)
    assert measures.supplies["vrefa"] == pytest.approx((1.45, -3.2e-5))
    assert math.isclose(measures.first_strobe_s - measures.switch_open_s, 3.1e-9, rel_tol=1e-6)
