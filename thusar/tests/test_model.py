import math
import subprocess
import sys

import numpy as np
import pytest

from thusar import isd, model

UNIT_MV = 12.0
ISD_UNIT_MV = 10.0


def figures(**changes):
    """An ideal DAC: every major carry one unit, 12 mV on x in conversion, 10 mV in test."""
    values = {name: UNIT_MV for name in model.CONV_MSB}
    values.update({name: UNIT_MV / 16 for name in model.CONV_LSB})
    values.update({name: ISD_UNIT_MV for name in model.TEST_MSB + model.TEST_LSB})
    values.update(isd_ref_mv=ISD_UNIT_MV / 0.728, lsb_ref_mv=ISD_UNIT_MV / 0.728,
                  bridge_b3_mv=ISD_UNIT_MV / 2, bridge_ref_mv=ISD_UNIT_MV / 0.728,
                  fixed_h1=0.0, fixed_h2=0.0, flip_gain=1.0, flip_offset=0.0,
                  hold_lo_mv=0.0, hold_mid_mv=0.0, hold_hi_mv=0.0, hold_dx_v=0.45,
                  comp_noise_uv=0.0, track_residual_uv=0.0)
    values.update(changes)
    return values


def parameters(temp_c=125.0, **changes):
    return model.Parameters.from_figures(figures(**changes), temp_c, 1.0, 1.0)


def test_ideal_dac_has_no_inl():
    result = model.part(parameters(), model.Errors.none(), sine=False)
    assert result.msb_counts == [47] * 6
    assert result.controller == model.NOMINAL_WEIGHTS
    assert np.max(np.abs(result.inl_raw)) < 1e-6
    assert np.max(np.abs(result.inl_cal)) < 1e-6
    assert np.max(np.abs(result.inl_cal_centres)) < 1e-6


def test_one_unit_error():
    # b4's unit 5 % heavy: 16.8 LSB, so the step into code 16 is 16.8 - 15 = 1.8 LSB and
    # the raw INL is the b4 square wave of +-0.4 LSB. MCT 0 counts 49 (64 x 0.764) and
    # the others 45 (64 x 9.5 / 13.74), so S = 97, 283, 655, 1399, 2887, 5863 and
    # C_k = round(4032 S_k / 5863) = 67, 195, 450, 962, 1985: b4 gets 16.75 LSB.
    errors = model.Errors.none()
    errors.units[4] = np.array([0.05])
    result = model.part(parameters(), errors, sine=False)
    assert result.weights[4] == pytest.approx(16.8)
    assert result.levels[15] - result.levels[14] == pytest.approx(1.8)
    assert 0.38 < np.max(np.abs(result.inl_raw)) < 0.42
    assert result.msb_counts == [49, 45, 45, 45, 45, 45]
    assert result.controller == (67, 128, 255, 512, 1023, 2047)
    assert result.outputs[16] - result.outputs[15] == pytest.approx(16.75 - 15)


def test_light_bridge_is_not_calibrated():
    # A bridge 18 % light takes each carry of the LSB segment 2.7 LSB wide, which the
    # MSB counts cannot see.
    light = figures()
    for name in model.CONV_LSB:
        light[name] *= 0.82
    result = model.part(model.Parameters.from_figures(light, 27.0, 1.0, 1.0),
                        model.Errors.none(), sine=False)
    assert result.levels[15] - result.levels[14] == pytest.approx(16 - 15 * 0.82)
    assert np.max(np.abs(result.inl_cal)) > 1.0


def test_count_of_a_known_ratio():
    # 64 x 0.728 = 46.6: the count is 47; 0.693 (b8's coupling let in) gives 45
    assert model.mct5_count(parameters()) == 47
    assert model.model_error(parameters(), 47) == (47, 0)
    coupled = parameters(isd_mct5_mv=ISD_UNIT_MV * 0.693 / 0.728)
    assert model.mct5_count(coupled) == 45
    assert model.model_error(coupled, 47)[1] > 1


def test_fixed_charges_and_flip_gain_enter_the_count():
    base = isd.count(0.728, 1.0)
    assert model.mct5_count(parameters(fixed_h1=0.05, fixed_h2=0.05)) == base
    assert model.mct5_count(parameters(fixed_h1=0.1, fixed_h2=0.0)) < base
    # the first half leaves 0.296 of Q_ref; carried over three times larger it
    # fires one more cycle of the second half
    assert isd.halves(0.728, 1.0) == (24, 23)
    assert isd.halves(0.728, 1.0, flip_gain=3.0) == (24, 24)
    # and so does an offset of a whole Q_ref added at the flip
    assert isd.halves(0.728, 1.0, flip_offset=1.0) == (24, 24)


def test_transistor_count_is_checked():
    with pytest.raises(ValueError):
        model.model_error(parameters(), 47.5)
    with pytest.raises(ValueError):
        model.model_error(parameters(), 65)


def test_controller_weights():
    assert model.controller_weights([(23, 24)] * 6) == (model.NOMINAL_WEIGHTS, False)
    # MCT 0 one count high: S = 95, 283, 659, 1411, 2915, 5923, so C_0 = round(4032 x 95 /
    # 5923) = 65 quarters, and the six still sum to 1008 LSB.
    weights, error = model.controller_weights([(24, 24)] + [(23, 24)] * 5)
    assert weights[0] == 65 and sum(weights) == 4032 and not error
    assert model.controller_weights([(14, 24)] + [(23, 24)] * 5) == (model.NOMINAL_WEIGHTS, True)
    assert model.controller_weights([(23, 32)] + [(23, 24)] * 5)[1]
    with pytest.raises(ValueError):
        model.controller_weights([(23, 24)] * 5)


def test_corrected_codes():
    outputs = model.corrected_codes(model.NOMINAL_WEIGHTS)
    assert outputs[8] == 0 and outputs[9] == 1 and outputs[1016] == 1008
    assert outputs[0] == 0 and outputs[1023] == 1015


def test_leakage_grows_with_the_strobes():
    # A drift of 1.4 mV a frame whatever x: 0.1 mV a clock, 0.5 clock before the
    # first strobe, so x - vcmh has risen by 0.05 mV at the strobe that decides code
    # 512 and by 0.95 mV at the tenth, which decides code 1. The comparator then needs
    # that much more input: 0.067 and 1.27 LSB at 0.75 mV an LSB on x.
    drifting = parameters(hold_lo_mv=1.4, hold_mid_mv=1.4, hold_hi_mv=1.4)
    clean = model.transitions(model.dac_weights(drifting, model.Errors.none()))
    leak = model.leakage_rate(drifting)
    moved = model.transitions(model.dac_weights(drifting, model.Errors.none()),
                              drifting.lsb_x_mv, leak)
    assert (moved - clean)[511] == pytest.approx(0.05 / 0.75, abs=1e-6)
    assert (moved - clean)[0] == pytest.approx(0.95 / 0.75, abs=1e-6)


def test_quantization_alone_gives_ten_bits():
    # 10 bits over 1008 of 1024 codes: 6.02 x 10 + 1.76 - 0.14 dB
    result = model.part(parameters(), model.Errors.none(),
                        model.Noise(1 / math.sqrt(12), 0.0, 0.0, 0.0, 0.0), np.random.default_rng(1))
    assert 61.0 < result.sndr_db < 62.5


def test_noise_terms():
    # kT/C of x: C_x = 7.954 fF x 1 V / 12 mV = 663 fF, 79 uV at 125 C, over 0.75 mV
    noise, x_f = model.noise_terms(parameters(comp_noise_uv=150.0, track_residual_uv=99.2))
    assert x_f == pytest.approx(663e-15, rel=0.01)
    assert noise.ktc_x == pytest.approx(math.sqrt(model.BOLTZMANN * 398.15 / 663e-15) / 0.75e-3, rel=0.01)
    assert noise.comparator == pytest.approx(0.2)
    assert noise.tracking == pytest.approx(0.1, rel=0.001)


def test_draws_repeat():
    first = model.evaluate(parameters(comp_noise_uv=150.0), draws=model.DRAWS)
    second = model.evaluate(parameters(comp_noise_uv=150.0), draws=model.DRAWS)
    assert first.figures == second.figures
    assert 0.2 < first.figures["inl_cal_p95_lsb"] < first.figures["inl_raw_p95_lsb"]
    assert 50 < first.figures["sndr_cal_db"] < first.figures["sndr_cal_median_db"]


def test_missing_or_wrong_parameters_fail():
    values = figures()
    del values["fixed_h2"]
    with pytest.raises(model.ParameterError):
        model.Parameters.from_figures(values, 27.0, 1.0, 1.0)
    with pytest.raises(model.ParameterError):
        model.Parameters.from_figures(figures(isd_mct5_mv=-5.0), 27.0, 1.0, 1.0)
    with pytest.raises(model.ParameterError):
        model.Parameters.from_figures(figures(comp_noise_uv=math.nan), 27.0, 1.0, 1.0)


def test_capacitor_corner(tmp_path):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(".LIB cap_typ\n.param cap_cpara  = 1.0\n.ENDL cap_typ\n"
                       ".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.param cap_cpara  = 0.9\n.ENDL cap_bcs\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* ff\n.lib {library} cap_bcs\n.temp 125\n")
    assert model.cap_scale_of(header) == pytest.approx(0.9)
    header.write_text("* no corner\n.temp 125\n")
    with pytest.raises(model.ParameterError):
        model.cap_scale_of(header)


def test_bench_without_environment_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "thusar.model"], capture_output=True,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": "."}, text=True)
    assert result.returncode != 0
