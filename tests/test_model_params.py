import math

import pytest

from schedinterp import model_params as mp


def curve_figures(gain=5.0, offset=0.002, mode="cal"):
    figures = {}
    for k in range(9):
        x = -0.065 + 0.01625 * k
        figures[f"amp_{mode}_in{k}"] = x
        figures[f"amp_{mode}_out{k}"] = gain * (x + offset)
    return figures


def test_figures_from_a_log():
    text = "Circuit: x\nc6p_hi5 = 2.5656E-13\ngain = 5.4175614684e+00\nnot = a number\n  cmp_a_offset = -0.00025\n"
    figures = mp.parse_figures(text)
    assert figures == {"c6p_hi5": 2.5656e-13, "gain": 5.4175614684, "cmp_a_offset": -0.00025}


def test_curve_gain_and_offset_sign():
    figures = curve_figures(gain=5.0, offset=0.002)
    figures.update(curve_figures(gain=6.0, offset=-0.003, mode="conv"))
    params = mp.curve_params(figures)
    assert mp.curve_gain(params, "cal") == pytest.approx(5.0)
    assert mp.curve_gain(params, "conv") == pytest.approx(6.0)
    # out = A (in + offset), so the curve crosses zero at -offset
    assert mp.curve_offset(params, "cal") == pytest.approx(0.002)
    assert mp.curve_offset(params, "conv") == pytest.approx(-0.003)


def test_curve_that_does_not_rise_fails():
    figures = curve_figures()
    figures.update(curve_figures(mode="conv"))
    figures["amp_conv_out5"], figures["amp_conv_out6"] = figures["amp_conv_out6"], figures["amp_conv_out5"]
    with pytest.raises(mp.ParameterError, match="conv"):
        mp.curve_params(figures)


def test_sampler_third_order_term():
    # 28 uV on one side at 0.472 V: 56 uV differential at 0.944 V
    params = mp.sampler_params({"held_amplitude_v": 0.4672, "sample_error_uv": 28.0})
    assert params["samp_gain"] == pytest.approx(0.4672 / 0.472)
    amplitude = 0.944
    assert params["samp_k3"] * amplitude ** 3 / (4 * math.sqrt(2)) == pytest.approx(56e-6)


def test_noise_terms():
    params = mp.noise_params({"sampler_uv": 80.0, "amp_uv": 40.0, "cmp_uv": 300.0, "fine_ktc_uv": 400.0})
    assert params["samp_noise"] == pytest.approx(160e-6)
    assert params["amp_noise"] == pytest.approx(2 * math.sqrt(2) * 40e-6)
    assert params["cmp_f_noise"] == pytest.approx(2 * 500e-6)
    assert params["cmp_c_noise"] == pytest.approx(600e-6)


def test_missing_figure_fails():
    with pytest.raises(mp.ParameterError, match="cmp_b_offset"):
        mp.comparator_params({"cmp_c_offset": 0.0, "cmp_a_offset": 0.001})


def test_negative_capacitance_fails():
    figures = {f"{prefix}_{control}": 1e-14
               for prefix in ("c6p", "c6n") for control in mp.COARSE_CONTROLS + ["total"]}
    figures.update({f"{prefix}_{control}": 1e-14
                    for prefix in ("c7ap", "c7an", "c7bp", "c7bn") for control in mp.FINE_CONTROLS + ["total"]})
    assert len(mp.array_params(figures)) == 2 * 13 + 4 * 13
    figures["c7bn_lo3"] = -1e-15
    with pytest.raises(mp.ParameterError, match="c7bn_lo3"):
        mp.array_params(figures)


def test_plate_third_order_term():
    # mean capacitance 0.34 % above the small-signal one over +-0.46 V
    figures = {}
    for prefix in ("c6p", "c6n"):
        figures[f"{prefix}_total"] = 1.0e-12
        figures[f"{prefix}_swing_up"] = 1.0034e-12
        figures[f"{prefix}_swing_down"] = 1.0034e-12
    k = mp.plate_params(figures)["plate_k3"]
    assert k == pytest.approx(0.0034 / (4 * 0.46 ** 2))
    # a sample at 0.92 V then reads 0.34 % large, as the mean capacitance says
    assert k * 0.92 ** 2 == pytest.approx(0.0034)
    figures["c6n_swing_down"] = -1e-12
    with pytest.raises(mp.ParameterError, match="c6n"):
        mp.plate_params(figures)
