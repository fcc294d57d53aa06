import numpy as np
import pytest

from schedinterp.linearity import from_sine_histogram, from_transitions, worst
from schedinterp.records import RecordError, read_levels

IDEAL = np.arange(1, 512) * 0.004 - 1.024      # 4 mV steps


def test_ideal_levels_give_zero():
    dnl, inl = from_transitions(IDEAL)
    assert dnl.shape == (510,) and inl.shape == (511,)
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_missing_code_gives_minus_one_at_that_code():
    levels = IDEAL.copy()
    levels[200] = levels[199]          # transitions to 200 and 201 coincide: code 200 is missing
    dnl, _ = from_transitions(levels)
    assert dnl[199] == pytest.approx(-1, abs=1e-9)       # dnl[k - 1] is code k
    assert dnl[200] == pytest.approx(1, abs=1e-9)        # its neighbour takes the width
    others = np.delete(dnl, [199, 200])
    assert np.max(np.abs(others)) < 1e-9


def test_wide_code_and_its_inl():
    levels = IDEAL.copy()
    levels[300:] += 0.002              # code 300 is half an LSB wide
    dnl, inl = from_transitions(levels)
    lsb = (levels[-1] - levels[0]) / 510
    assert dnl[299] == pytest.approx(0.006 / lsb - 1, abs=1e-9)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0, abs=1e-9)
    assert inl[300] - inl[299] == pytest.approx(dnl[299], abs=1e-9)


def test_levels_in_other_units_give_the_same_dnl():
    levels = IDEAL.copy()
    levels[100] += 0.001
    dnl_volts, _ = from_transitions(levels)
    dnl_codes, _ = from_transitions(levels * 250 + 3)
    assert np.allclose(dnl_volts, dnl_codes)


@pytest.mark.parametrize("low, high", [(-0.7, 0.5), (0.5, -0.7)])
def test_worst_picks_the_largest_magnitude_in_both_orders(low, high):
    levels = IDEAL.copy()
    levels[50:] += low * 0.004
    levels[400:] += high * 0.004
    dnl, _ = from_transitions(levels)
    expected = low if abs(low) > abs(high) else high
    # the end-point LSB moves a little with the two errors
    assert worst(dnl) == pytest.approx(expected, abs=0.01)
    assert worst([0.2, -0.3, 0.25]) == -0.3
    assert worst([-0.2, 0.3, 0.25]) == 0.3


def test_unreached_top_codes_are_missing():
    levels = IDEAL.copy()
    levels[-3:] = np.nan
    dnl, _ = from_transitions(levels)
    assert np.allclose(dnl[-2:], -1)
    assert np.max(np.abs(dnl[:-3])) < 1e-9


def test_bad_level_lists_fail():
    with pytest.raises(ValueError, match="511 transition levels"):
        from_transitions(IDEAL[:500])
    with pytest.raises(ValueError, match="fewer than two"):
        from_transitions(np.full(511, np.nan))
    gap = IDEAL.copy()
    gap[10] = np.nan
    with pytest.raises(ValueError, match="missing between found ones"):
        from_transitions(gap)
    with pytest.raises(ValueError, match="do not rise"):
        from_transitions(IDEAL[::-1])
    with pytest.raises(ValueError, match="no finite values"):
        worst([np.nan])


def test_sine_histogram_of_an_ideal_quantiser():
    # a long sine that overdrives both ends, quantised by the ideal levels
    time = np.arange(2 ** 20)
    x = 1.03 * np.sin(2 * np.pi * 100003 * time / 2 ** 20 + 0.1)
    codes = np.searchsorted(IDEAL, x, side="right")
    dnl, inl = from_sine_histogram(codes)
    assert np.max(np.abs(dnl)) < 0.1
    assert np.max(np.abs(inl)) < 0.1


def test_sine_histogram_sees_a_missing_code():
    time = np.arange(2 ** 20)
    x = 1.03 * np.sin(2 * np.pi * 100003 * time / 2 ** 20 + 0.1)
    levels = IDEAL.copy()
    levels[200] = levels[199]
    codes = np.searchsorted(levels, x, side="right")
    dnl, _ = from_sine_histogram(codes)
    assert dnl[199] == pytest.approx(-1, abs=1e-9)


def test_sine_histogram_needs_both_end_codes():
    with pytest.raises(ValueError, match="both end codes"):
        from_sine_histogram(np.arange(1, 511))


def test_level_records(tmp_path):
    record = tmp_path / "levels.txt"
    record.write_text("\n".join(f"{v:.6f}" for v in IDEAL[:-1]) + "\nnan\n")
    levels = read_levels(record, 511)
    assert np.isnan(levels[-1]) and levels[0] == pytest.approx(IDEAL[0])
    with pytest.raises(RecordError, match="too short"):
        read_levels(record, 600)
    record.write_text("0.1\n0.2e\n")
    with pytest.raises(RecordError, match="line 2: '0.2e' is not a level"):
        read_levels(record, 2)
    with pytest.raises(RecordError, match="not found"):
        read_levels(tmp_path / "none.txt", 511)
