import numpy as np
import pytest

from schedinterp.records import RecordError, read_codes
from schedinterp.spectrum import analyse

LENGTH = 4096
CYCLES = 2007          # 4.9 MHz at 10 MS/s
TIME = np.arange(LENGTH)


def sine(amplitude_dbfs, phase=0.3):
    amplitude = 256 * 10 ** (amplitude_dbfs / 20)
    return 256 + amplitude * np.sin(2 * np.pi * CYCLES * TIME / LENGTH + phase), amplitude


def quantise(x):
    return np.clip(np.floor(x), 0, 511).astype(int)


def test_quantised_sine_gives_its_known_sndr():
    x, amplitude = sine(-0.5)
    codes = quantise(x)
    # the error each code carries is known exactly here
    error = codes - (x - 0.5)
    known = 10 * np.log10((amplitude ** 2 / 2) / np.mean((error - error.mean()) ** 2))
    figures = analyse(codes, CYCLES)
    assert figures["sndr_db"] == pytest.approx(known, abs=0.1)
    # and it lies on the textbook 6.02 N + 1.76 dB less the 0.5 dB back-off
    assert figures["sndr_db"] == pytest.approx(6.02 * 9 + 1.76 - 0.5, abs=0.2)
    assert figures["signal_dbfs"] == pytest.approx(-0.5, abs=0.01)


def test_record_six_db_down():
    full = analyse(quantise(sine(-0.5)[0]), CYCLES)
    down = analyse(quantise(sine(-6.5)[0]), CYCLES)
    assert down["signal_dbfs"] == pytest.approx(-6.5, abs=0.01)
    assert full["sndr_db"] - down["sndr_db"] == pytest.approx(6.0, abs=0.3)


@pytest.mark.parametrize("second, third", [(-60, -50), (-50, -60)])
def test_harmonics_in_both_orders(second, third):
    x, amplitude = sine(-0.5)
    phase = 2 * np.pi * CYCLES * TIME / LENGTH
    x = x + amplitude * (10 ** (second / 20) * np.cos(2 * phase) + 10 ** (third / 20) * np.cos(3 * phase))
    figures = analyse(x, CYCLES)      # unquantised, so the tones stand alone
    assert figures["harmonics_dbc"][2] == pytest.approx(second, abs=0.01)
    assert figures["harmonics_dbc"][3] == pytest.approx(third, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(50, abs=0.01)
    expected_thd = 10 * np.log10(10 ** (second / 10) + 10 ** (third / 10))
    assert figures["thd_db"] == pytest.approx(expected_thd, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(-expected_thd, abs=0.01)


def test_harmonic_above_half_the_rate_folds_back():
    x, amplitude = sine(-0.5)
    phase = 2 * np.pi * CYCLES * TIME / LENGTH
    # 2 x 2007 = 4014 folds to bin 82
    x = x + amplitude * 1e-3 * np.cos(2 * phase)
    spectrum = np.abs(np.fft.rfft(x - x.mean()))
    assert np.argsort(spectrum)[-2] == 82
    assert analyse(x, CYCLES)["harmonics_dbc"][2] == pytest.approx(-60, abs=0.01)


def test_incoherent_or_short_records_fail():
    codes = quantise(sine(-0.5)[0])
    with pytest.raises(ValueError, match="prime"):
        analyse(codes, 2048 - 16)
    with pytest.raises(ValueError, match="at least 64"):
        analyse(codes[:32], 7)
    with pytest.raises(ValueError, match="whole number of cycles"):
        analyse(codes, 2007.5)
    with pytest.raises(ValueError, match="finite"):
        analyse(np.where(TIME == 5, np.nan, codes), CYCLES)


def test_missing_short_and_garbled_records_fail(tmp_path):
    with pytest.raises(RecordError, match="not found"):
        read_codes(tmp_path / "sine.txt", LENGTH)

    short = tmp_path / "short.txt"
    short.write_text("\n".join(str(c) for c in quantise(sine(-0.5)[0])[:4000]) + "\n")
    with pytest.raises(RecordError, match="too short, 4000 values where 4096"):
        read_codes(short, LENGTH)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("12\n300\nx\n7\n")
    with pytest.raises(RecordError, match="line 3: 'x' is not a code"):
        read_codes(garbled, 4)

    outside = tmp_path / "outside.txt"
    outside.write_text("12\n512\n")
    with pytest.raises(RecordError, match="code 512 lies outside"):
        read_codes(outside, 2)


def test_record_reads_back(tmp_path):
    codes = quantise(sine(-0.5)[0])
    record = tmp_path / "sine.txt"
    record.write_text("# model sine\n" + "\n".join(str(c) for c in codes) + "\n")
    assert np.array_equal(read_codes(record, LENGTH), codes)
