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


def ideal_arrays(total=1.1e-12, unit=16e-15):
    arrays = {"c6p_total": total, "c6n_total": total}
    for side in ("c6p", "c6n"):
        for bit in range(1, 6):
            arrays[f"{side}_hi{bit}"] = arrays[f"{side}_lo{bit}"] = unit * 2 ** (bit - 1)
        arrays[f"{side}_lsb"] = arrays[f"{side}_sft"] = unit
    return arrays


def test_coarse_step_of_the_end_codes():
    arrays = ideal_arrays()
    lsb = 2 * 16e-15 / 1.1e-12 * 1.1        # one code of both sides, differential
    # code 0 adds every lo half on P and takes every hi half off N; code 63 the reverse
    assert mp.coarse_step(arrays, 0) == pytest.approx(31 * lsb + lsb / 2)
    assert mp.coarse_step(arrays, 63) == pytest.approx(-(31 * lsb + lsb / 2))
    assert mp.coarse_step(arrays, 32) - mp.coarse_step(arrays, 31) == pytest.approx(-lsb)


def test_plate_terms_come_back_from_residues():
    arrays = ideal_arrays()
    k1, k3 = 0.003, 0.0018
    figures = {}
    for k, (held, code) in enumerate([(-0.91, 3), (-0.455, 17), (0.455, 46), (0.91, 60)]):
        seen = held + k1 * held + k3 * held ** 3
        figures[f"coarse_code{k}"] = code
        figures[f"coarse_held{k}"] = held
        figures[f"coarse_residue{k}"] = seen + mp.coarse_step(arrays, code)
    terms = mp.plate_params(figures, arrays)
    assert terms["plate_k1"] == pytest.approx(k1, abs=1e-9)
    assert terms["plate_k3"] == pytest.approx(k3, abs=1e-9)

    # a residue 2 mV higher at -0.91 V raises the fitted input there
    figures["coarse_residue0"] += 2e-3
    moved = mp.plate_params(figures, arrays)
    fitted = moved["plate_k1"] * -0.91 + moved["plate_k3"] * -0.91 ** 3
    assert fitted > k1 * -0.91 + k3 * -0.91 ** 3 + 0.5e-3

    del figures["coarse_residue2"]
    with pytest.raises(mp.ParameterError, match="coarse_residue2"):
        mp.plate_params(figures, arrays)
    figures["coarse_residue2"] = 0.0
    figures["coarse_code1"] = 17.5
    with pytest.raises(mp.ParameterError, match="code 17.5"):
        mp.plate_params(figures, arrays)


def test_decision_delay_law():
    # 10 mV and 100 mV an e-fold of ln 10 apart: regen 16 ps, 0.5 mV ln 20 e-folds beyond 10 mV
    regen = 16e-12
    figures = {"strobe_delay": 0.25e-9, "c_delay10": 0.28e-9, "c_delay100": 0.28e-9 - regen * math.log(10),
               "f_delay10": 0.45e-9, "f_delay100": 0.39e-9}
    params = mp.decision_params(figures)
    assert params["cmp_c_regen"] == pytest.approx(regen)
    assert params["cmp_c_delay"] == pytest.approx(0.28e-9 + regen * math.log(20))
    assert params["cmp_c_delay_min"] == pytest.approx(0.28e-9 - regen * math.log(10))
    assert params["strobe_delay"] == pytest.approx(0.25e-9)
    figures["f_delay100"] = 0.5e-9
    with pytest.raises(mp.ParameterError, match="comparator f"):
        mp.decision_params(figures)


def test_settling_and_the_residue_at_the_next_strobe():
    figures = {"c6_latch": 0.1e-9, "c6_tau": 0.12e-9, "c6_dead": 0.3e-9,
               "c7_latch": 0.12e-9, "c7_tau": 0.25e-9, "c7_dead": -0.05e-9}
    params = mp.settling_params(figures)
    assert params["latch_delay"] == pytest.approx(0.12e-9)
    assert params["c7_settle_delay"] == 0.0
    assert params["c6_settle_tau"] == pytest.approx(0.12e-9)

    # an ideal cdac7 pair: the MSB step is 2 x 32/280 of 1.1 V
    params.update({"cmp_f_delay": 0.5e-9})
    for side in ("c7ap", "c7an"):
        params[f"{side}_total"] = 280e-15
        params[f"{side}_hi6"] = params[f"{side}_lo6"] = 32e-15
    step = 2 * 32 / 280 * 1.1
    left = 6.25e-9 - 0.5e-9 - 0.12e-9 - 0.0
    assert mp.settling_error(params, "c7", 1.0 / 128) == pytest.approx(step * math.exp(-left / 0.25e-9) * 128)

    figures["c6_tau"] = 0.0
    with pytest.raises(mp.ParameterError, match="c6_tau"):
        mp.settling_params(figures)


def test_controller_delay_by_corner():
    assert mp.controller_params("ss_cold")["ctrl_delay"] == pytest.approx(2.8e-9)
    with pytest.raises(mp.ParameterError, match="ss_hot"):
        mp.controller_params("ss_hot")
