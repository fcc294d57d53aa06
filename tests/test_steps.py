import math
from pathlib import Path

import pytest

import numpy as np

from schedinterp.steps import (CLOCK, ENABLES, RAILS, STROBES, Code, Measures, RunError, Waves, figures,
                               latest_rail, latest_rail_reset, read_measures, read_trace, read_waves, sample_of,
                               stepped_codes, strobe_counts, supply_power)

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
    measures.ctrl_delays = {("c_ptr5", "rise"): 2.812, ("c_clr", "fall"): 2.809, ("sel_a", "rise"): 2.815}
    return codes, measures


PERIOD = 6.25e-9
VDD = 1.8


def ramp_wave(time, edges, start=0.0, edge=100e-12):
    """A wave that starts at a level and toggles between 0 and VDD at the given times."""
    volts = np.full_like(time, start)
    level = start
    for when in edges:
        level = VDD - level
        volts = np.where(time >= when + edge, level,
                         np.where(time >= when, level - (level - (VDD - level)) * (when + edge - time) / edge, volts))
    return volts


def make_waves(cycles=8, enabled=(2, 3, 4), cut=(), runt=(), rail_after_fall=-1.0e-9, rail_reset=0.5e-9):
    """Clock, enables, strobes and rails of a few cycles; strobes follow enabled cycles 0.2 ns late."""
    time = np.arange(0, cycles * PERIOD, 10e-12)
    rises = [k * PERIOD for k in range(cycles)]
    falls = [k * PERIOD + PERIOD / 2 for k in range(cycles)]
    columns = {CLOCK: ramp_wave(time, sorted(rises + falls))}
    enable_edges, strobe_edges = [], []
    for k in enabled:
        enable_edges += [rises[k - 1] + 2e-9, rises[k] + 2e-9]
        end = falls[k] + 0.2e-9 if k not in cut else rises[k] + 1.2e-9
        strobe_edges += [rises[k] + 0.2e-9, end]
    for k in runt:
        strobe_edges += [rises[k] + 0.2e-9, rises[k] + 0.3e-9]
    enable = ramp_wave(time, sorted(enable_edges))
    strobe = ramp_wave(time, sorted(strobe_edges))
    rail_edges = []
    for k in enabled:
        rail_edges += [falls[k] + rail_after_fall, falls[k] + rail_reset]
    rail = ramp_wave(time, sorted(rail_edges))
    for sar in ENABLES:
        columns[ENABLES[sar]] = enable
        columns[STROBES[sar]] = strobe
    for name in RAILS:
        columns[name] = rail if name.endswith("dp_c)") else np.zeros_like(time)
    return Waves(time, columns)


def test_figures_of_an_ideal_run():
    codes, measures = ideal_run(gain=5)
    result = figures(codes, measures, make_waves())
    assert result["line_error_lsb"] <= 0.5
    assert result["full_scale_vpp"] == pytest.approx(2.0, rel=0.01)
    # vrefn sinks its current and still adds
    assert result["power_mw"] == pytest.approx(1.8 * 0.1 + 1.45 * 0.02 + 0.35 * 0.01)
    assert result["mean_dp_minus_dm"] == pytest.approx(20)
    assert result["strobe_after_sample_ns"] == pytest.approx(3.1)
    # conversions sit 3 mV above calibration, not below
    assert result["plate_cm_shift_mv"] == pytest.approx(3.0)
    assert result["ctrl_delay_ns"] == pytest.approx(2.809)
    assert (result["strobes_enabled"], result["strobes_missing"], result["strobes_extra"]) == (9, 0, 0)
    # every rail rises 1 ns before its cycle's falling edge
    assert result["latest_rail_after_fall_ns"] == pytest.approx(-1.0, abs=0.01)
    # and falls 0.5 ns after it; the clock is at half the supply 0.05 ns into its edge
    # and the rail at 0.3 V 0.083 ns into its own
    assert result["latest_rail_reset_ns"] == pytest.approx(0.5 + 0.1 * (1 - 0.3 / VDD) - 0.05, abs=0.001)


def test_cut_strobe_and_runt_are_counted():
    # cycle 3's strobe ends after 1 ns; cycle 6, not enabled, strobes briefly
    assert strobe_counts(make_waves(cut=(3,), runt=(6,)), VDD) == (9, 3, 3)


def test_late_rail_is_positive():
    waves = make_waves(rail_after_fall=0.3e-9)
    assert latest_rail(waves, VDD) * 1e9 == pytest.approx(0.3, abs=0.01)


def test_rail_reset_takes_the_latest_fall():
    # the rail rises early in one run and late in the other; its fall is the same
    early = make_waves(rail_after_fall=-2.0e-9, rail_reset=0.7e-9)
    late = make_waves(rail_after_fall=0.2e-9, rail_reset=0.3e-9)
    assert latest_rail_reset(early, VDD) * 1e9 == pytest.approx(0.7333, abs=0.001)
    assert latest_rail_reset(late, VDD) * 1e9 == pytest.approx(0.3333, abs=0.001)


def test_rail_reset_at_half_the_supply():
    waves = make_waves(rail_reset=0.5e-9)
    assert latest_rail_reset(waves, VDD, level=VDD / 2) * 1e9 == pytest.approx(0.5, abs=0.001)


def two_rails(first, second):
    """dp_c resets first ns and dn_b second ns after each falling edge."""
    waves = make_waves(rail_reset=first)
    waves.columns["v(xcore.dn_b)"] = make_waves(rail_reset=second).columns["v(xcore.dp_c)"]
    return waves


@pytest.mark.parametrize("first, second", [(0.4e-9, 0.6e-9), (0.6e-9, 0.4e-9)])
def test_rail_reset_takes_the_slower_rail(first, second):
    assert latest_rail_reset(two_rails(first, second), VDD) * 1e9 == pytest.approx(0.6333, abs=0.001)


@pytest.mark.parametrize("slow_cycle", [2, 4])
def test_rail_reset_takes_the_slower_cycle(slow_cycle):
    waves = make_waves(rail_reset=0.4e-9)
    slow = make_waves(rail_reset=0.65e-9).columns["v(xcore.dp_c)"]
    start = slow_cycle * PERIOD
    inside = (waves.time_s >= start) & (waves.time_s < start + PERIOD)
    waves.columns["v(xcore.dp_c)"] = np.where(inside, slow, waves.columns["v(xcore.dp_c)"])
    assert latest_rail_reset(waves, VDD) * 1e9 == pytest.approx(0.6833, abs=0.001)


def test_rail_left_above_the_threshold_fails():
    # cycle 3's rail falls only to 0.5 V, where the set device still conducts
    waves = make_waves()
    rail = waves.columns["v(xcore.dp_c)"]
    start = 3 * PERIOD + PERIOD / 2
    stuck = (waves.time_s > start) & (waves.time_s < 4 * PERIOD + 1e-9)
    waves.columns["v(xcore.dp_c)"] = np.where(stuck, np.maximum(rail, 0.5), rail)
    with pytest.raises(RunError, match="was not below 0.3 V"):
        latest_rail_reset(waves, VDD)


def test_rail_reset_without_a_rail_fails():
    waves = make_waves()
    del waves.columns["v(xcore.dn_a)"]
    with pytest.raises(RunError, match="no waveform of v\\(xcore.dn_a\\)"):
        latest_rail_reset(waves, VDD)


def test_rails_that_never_fall_fail():
    waves = make_waves()
    for name in RAILS:
        waves.columns[name] = np.zeros_like(waves.time_s)
    with pytest.raises(RunError, match="no comparator rail fell"):
        latest_rail_reset(waves, VDD)


def test_controller_output_outside_the_half_cycle_fails():
    codes, measures = ideal_run()
    measures.ctrl_delays[("c_ptr4", "rise")] = 3.3
    with pytest.raises(RunError, match="outside the half cycle"):
        figures(codes, measures, make_waves())


def test_enable_at_mid_level_fails():
    waves = make_waves()
    waves.columns[ENABLES["b"]] = np.full_like(waves.time_s, VDD / 2)
    with pytest.raises(RunError, match="neither high nor low"):
        strobe_counts(waves, VDD)


def test_waves_without_rails_fail():
    with pytest.raises(RunError, match="lacks"):
        read_waves(CASES / "waves_no_rails.txt")


def test_garbled_waves_fail():
    with pytest.raises(RunError, match="garbled"):
        read_waves(CASES / "waves_garbled.txt")


def test_good_waves_read():
    waves = read_waves(CASES / "waves_good.txt")
    assert waves.time_s.size == 4
    assert waves.columns[CLOCK][2] == pytest.approx(1.8)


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
        figures(codes, measures, make_waves())


def test_a_wrong_code_shows():
    codes, measures = ideal_run()
    codes[5].dout += 4
    assert figures(codes, measures, make_waves())["line_error_lsb"] > 3


def test_missing_code_fails():
    codes, measures = ideal_run()
    del codes[3]
    with pytest.raises(RunError, match="sample 14 has 0 output codes"):
        figures(codes, measures, make_waves())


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
    with pytest.raises(RunError, match="no waveform file"):
        read_waves(tmp_path / "adc_steps_waves.txt")


def test_failed_deck_measure_fails():
    with pytest.raises(RunError, match="failed in the deck"):
        read_measures(CASES / "failed_measure.meas")


def test_good_measure_file_reads():
    measures = read_measures(CASES / "good.meas")
    assert measures.inputs[11] == pytest.approx(-0.92)
    assert measures.supplies["vrefa"] == pytest.approx((1.45, -3.2e-5))
    assert math.isclose(measures.first_strobe_s - measures.switch_open_s, 3.1e-9, rel_tol=1e-6)
    assert measures.ctrl_delays[("c_clr", "fall")] == pytest.approx(2.8101)


def test_measure_file_without_controller_edges_fails():
    with pytest.raises(RunError, match="no controller output edges"):
        read_measures(CASES / "no_ctrl_edge.meas")
