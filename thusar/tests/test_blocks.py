import math

import pytest

from thusar import blocks, isd
from thusar.logfile import FigureError
from thusar.waveform import WaveformError


def write_log(folder, name, values):
    text = "".join(f"{key} = {value:.10e}\n" for key, value in values.items())
    (folder / f"model_{name}.log").write_text(text)


# DECKS AND LOGS
def test_deck_has_a_title_and_absolute_includes(tmp_path):
    text = blocks.deck_text("dac", "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("blocks dac: ")
    assert lines[1] == f".include {(blocks.Path('header.spice')).resolve()}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert lines[3].endswith("/benches/model_dac.inc")
    assert lines[-1] == ".end"


def test_log_errors_find_a_stopped_run_and_a_failed_measure():
    assert blocks.log_errors("tran 0.5n 3u\nError: Timestep too small at 1.2e-06\n")
    assert blocks.log_errors("meas tran level find v(x) at=5u failed!\n")
    assert not blocks.log_errors("level = 6.0e-01\nNote: Simulation executed from .control section\n")


def test_unknown_block_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.run(["dac", "nokit"], tmp_path, "header.spice", "cells.spice")


# DAC
def dac_values(steps_mv, drift_uv_per_100ns=-20.0, start=0.6):
    """Levels of every setting that give the steps of steps_mv (one list a setting,
    None for the undoing edge) with a linear leakage drift."""
    values = {}
    creep = drift_uv_per_100ns * 1e-6 * blocks.STEP_NS / blocks.DRIFT_NS
    for setting, edges in blocks.DAC_SETTINGS.items():
        values[f"{setting}_drift_0"] = start
        values[f"{setting}_drift_1"] = start + drift_uv_per_100ns * 1e-6
        level = start + drift_uv_per_100ns * 1e-6 * 1.05
        values[f"{setting}_level_0"] = level
        for index, step in enumerate(steps_mv[setting]):
            level += step * 1e-3 + creep
            values[f"{setting}_level_{index + 1}"] = level
    return values


def known_steps():
    steps = {}
    for setting, edges in blocks.DAC_SETTINGS.items():
        values = []
        for index, name in enumerate(edges):
            if name is not None:
                values.append(-6.0 if name == "isd_mct5" else 100.0 / (index + 1))
            elif index > 0 and edges[index - 1] is not None:
                values.append(-values[-1])
            else:
                values.append(-100.0 / (index + 2))
        steps[setting] = values
    return steps


def test_drift_is_taken_off_each_step():
    steps = blocks.drift_free_steps([0.6, 0.7, 0.5996], [0.6, 0.5999])
    assert steps[0] == pytest.approx(0.1 + 40e-6, abs=1e-12)
    assert steps[1] == pytest.approx(-0.1004 + 40e-6, abs=1e-12)


def test_known_steps_come_back_in_mv():
    steps = known_steps()
    figures = blocks.dac_figures(dac_values(steps))
    assert figures["conv_b9_mv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["conv_b8_mv"] == pytest.approx(100.0 / 3, abs=1e-6)
    # b3 falls first, and its figure is the edge back up to vref
    assert figures["conv_b3_mv"] == pytest.approx(-steps["conv"][12], abs=1e-6)
    assert figures["conv_b3_mv"] > 0
    assert figures["isd_ref_mv"] == pytest.approx(100.0 / 13, abs=1e-6)
    assert figures["isd_mct5_mv"] == pytest.approx(-6.0, abs=1e-6)
    assert figures["bridge_b3_mv"] == pytest.approx(-steps["bridge"][0], abs=1e-6)
    assert len(figures) == 19


def test_a_larger_drift_does_not_move_the_figures():
    steps = known_steps()
    slow = blocks.dac_figures(dac_values(steps, drift_uv_per_100ns=-5.0))
    fast = blocks.dac_figures(dac_values(steps, drift_uv_per_100ns=-500.0))
    for name in slow:
        assert fast[name] == pytest.approx(slow[name], abs=1e-6)


def test_a_step_that_is_not_undone_fails():
    steps = known_steps()
    steps["isd"][3] *= 0.5
    with pytest.raises(FigureError):
        blocks.dac_figures(dac_values(steps))


def test_a_plate_that_lowers_x_fails():
    steps = known_steps()
    steps["conv"][0], steps["conv"][1] = -steps["conv"][0], -steps["conv"][1]
    with pytest.raises(FigureError):
        blocks.dac_figures(dac_values(steps))


def test_an_mct_step_that_raises_x_fails():
    steps = known_steps()
    steps["mct"] = [6.0, -6.0]
    with pytest.raises(FigureError):
        blocks.dac_figures(dac_values(steps))


def test_a_missing_level_fails(tmp_path):
    values = dac_values(known_steps())
    del values["conv_level_7"]
    write_log(tmp_path, "dac", values)
    with pytest.raises(FigureError):
        blocks.block_figures("dac", tmp_path)


def test_a_garbled_level_fails(tmp_path):
    write_log(tmp_path, "dac", dac_values(known_steps()))
    with open(tmp_path / "model_dac.log", "a") as log:
        log.write("isd_level_3 = 6.0e-01x\n")
    with pytest.raises(FigureError):
        blocks.block_figures("dac", tmp_path)


# INTEGRATOR
Q_REF = 0.175


def integrator_values(fixed_h1, fixed_h2, gain, offset, q_ref=Q_REF, reset=1e-6):
    """Levels of s in both runs for an integrator that loses fixed_h1 and fixed_h2
    Q_ref a cycle and takes the count's state b to gain b + offset at the flip."""
    values = {}
    for case in blocks.INTEGRATOR_CASES:
        s = reset - 0.02            # one-off charge of the reset's release
        values[f"int_{case}_s_reset"] = reset
        values[f"int_{case}_out_reset"] = 0.6
        for cycle in range(1, blocks.INTEGRATOR_CYCLES + 1):
            s -= fixed_h1 * q_ref
            values[f"int_{case}_s_h1_{cycle}"] = s
        s -= fixed_h1 * q_ref + (q_ref if case == "step" else 0.0)
        values[f"int_{case}_s_ref"] = s
        state = gain * (s - reset) / q_ref + offset
        s = reset - state * q_ref
        values[f"int_{case}_s_flip"] = s
        s -= 0.01                   # one-off charge of the first cycle after the flip
        for cycle in range(1, blocks.INTEGRATOR_CYCLES + 1):
            s -= fixed_h2 * q_ref * (1.2 if case == "step" else 1.0)
            values[f"int_{case}_s_h2_{cycle}"] = s
    return values


def test_known_integrator_comes_back():
    figures = blocks.integrator_figures(integrator_values(0.04, 0.07, 1.35, 0.12))
    assert figures["qref_mv"] == pytest.approx(175.0, abs=1e-9)
    assert figures["fixed_h1"] == pytest.approx(0.04, abs=1e-12)
    assert figures["fixed_h2"] == pytest.approx(0.07, abs=1e-12)
    assert figures["fixed_h2_raised"] == pytest.approx(0.084, abs=1e-12)
    assert figures["flip_gain"] == pytest.approx(1.35, abs=1e-12)
    assert figures["flip_offset"] == pytest.approx(0.12, abs=1e-12)
    assert figures["out_reset_v"] == 0.6


def test_unequal_halves_keep_their_places():
    figures = blocks.integrator_figures(integrator_values(0.07, 0.04, 1.35, 0.12))
    assert figures["fixed_h1"] == pytest.approx(0.07, abs=1e-12)
    assert figures["fixed_h2"] == pytest.approx(0.04, abs=1e-12)


def test_a_flip_gain_below_one_comes_back():
    figures = blocks.integrator_figures(integrator_values(0.0, 0.0, 0.8, 0.0))
    assert figures["flip_gain"] == pytest.approx(0.8, abs=1e-12)


def test_a_reference_step_upwards_fails():
    values = integrator_values(0.04, 0.07, 1.35, 0.12, q_ref=-Q_REF)
    with pytest.raises(FigureError):
        blocks.integrator_figures(values)


def physical_count(ratio, lost_first, lost_second, cycles=isd.CYCLES):
    """Ones of the circuit in volts of s: the MCT raises s in the first half and
    lowers it in the second, the reference the reverse after a decision of 1; the
    flip negates s; lost_* is the change of s a cycle from the switches."""
    s = 0.0
    decision = 0
    ones = 0
    for cycle in range(cycles):
        if cycle < cycles // 2:
            s += ratio * Q_REF - decision * Q_REF + lost_first
            decision = int(s > 0)
        else:
            if cycle == cycles // 2:
                s = -s
            s += -ratio * Q_REF + decision * Q_REF + lost_second
            decision = int(s < 0)
        ones += decision
    return ones


@pytest.mark.parametrize("ratio", [0.31, 0.5137, 0.7276, 0.9])
def test_fixed_charges_give_the_circuits_count(ratio):
    # Losses large enough to move the count by several, unequal between the halves
    lost_first, lost_second = -0.2 * Q_REF, 0.05 * Q_REF
    values = integrator_values(-lost_first / Q_REF, -lost_second / Q_REF, 1.0, 0.0)
    figures = blocks.integrator_figures(values)
    expected = physical_count(ratio, lost_first, lost_second)
    assert expected != isd.count(ratio, 1.0)
    assert isd.count(ratio, 1.0, fixed=figures["fixed_h1"],
                     fixed_second=figures["fixed_h2"]) == expected


def test_a_missing_state_fails(tmp_path):
    values = integrator_values(0.04, 0.07, 1.35, 0.12)
    del values["int_still_s_flip"]
    write_log(tmp_path, "integrator", values)
    with pytest.raises(FigureError):
        blocks.block_figures("integrator", tmp_path)


# HOLD
def hold_values(drifts_mv, offset=0.45, start=0.6):
    values = {}
    for case, sign in zip(blocks.HOLD_CASES, (-1, 0, 1)):
        values[f"hold_{case}_h_a"] = start
        values[f"hold_{case}_h_b"] = start - 0.001
        values[f"hold_{case}_x_a"] = start + sign * offset
        values[f"hold_{case}_x_b"] = start + sign * offset - 0.001 + drifts_mv[case] * 1e-3
    return values


def test_known_hold_drifts_come_back():
    figures = blocks.hold_figures(hold_values({"lo": 1.4, "mid": -0.04, "hi": -2.3}))
    assert figures["hold_lo_mv"] == pytest.approx(1.4, abs=1e-9)
    assert figures["hold_mid_mv"] == pytest.approx(-0.04, abs=1e-9)
    assert figures["hold_hi_mv"] == pytest.approx(-2.3, abs=1e-9)
    assert figures["hold_dx_v"] == pytest.approx(0.45, abs=1e-12)


def test_swapped_hold_cases_fail():
    values = hold_values({"lo": 1.4, "mid": -0.04, "hi": -2.3})
    for end in ("a", "b"):
        values[f"hold_lo_x_{end}"], values[f"hold_hi_x_{end}"] = (
            values[f"hold_hi_x_{end}"], values[f"hold_lo_x_{end}"])
    with pytest.raises(FigureError):
        blocks.hold_figures(values)


def test_a_hold_without_its_offset_fails():
    with pytest.raises(FigureError):
        blocks.hold_figures(hold_values({"lo": 0.0, "mid": 0.0, "hi": 0.0}, offset=0.1))


def test_a_missing_hold_level_fails(tmp_path):
    values = hold_values({"lo": 1.4, "mid": -0.04, "hi": -2.3})
    del values["hold_mid_h_b"]
    write_log(tmp_path, "hold", values)
    with pytest.raises(FigureError):
        blocks.block_figures("hold", tmp_path)


# NOISE
def log_grid(low=1e3, high=1e11, points_per_decade=40):
    decades = math.log10(high / low)
    count = int(round(decades * points_per_decade)) + 1
    return [low * 10 ** (decades * index / (count - 1)) for index in range(count)]


def test_white_noise_through_a_boxcar():
    # A density S through a boxcar of T has an rms of sqrt(S^2 / (2 T))
    frequency = log_grid()
    density = [100e-9] * len(frequency)
    rms = blocks.boxcar_noise(frequency, density, 5e-9)
    assert rms == pytest.approx(math.sqrt(100e-9 ** 2 / (2 * 5e-9)), rel=0.01)
    longer = blocks.boxcar_noise(frequency, density, 10e-9)
    assert longer == pytest.approx(rms / math.sqrt(2), rel=0.01)


def test_a_bad_window_or_density_fails():
    frequency = log_grid()
    with pytest.raises(FigureError):
        blocks.boxcar_noise(frequency, [1e-7] * len(frequency), 0.0)
    with pytest.raises(FigureError):
        blocks.boxcar_noise(frequency, [1e-7] * (len(frequency) - 1) + [float("nan")], 5e-9)


def test_noise_figures_from_the_files(tmp_path):
    frequency = log_grid()
    (tmp_path / blocks.NOISE_FILE).write_text(
        "".join(f"{f:.10e} {100e-9:.10e}\n" for f in frequency))
    write_log(tmp_path, "noise", {"comp_tint_ns": 5.0})
    figures = blocks.block_figures("noise", tmp_path)
    assert figures["comp_noise_uv"] == pytest.approx(1e6 * math.sqrt(100e-9 ** 2 / 1e-8), rel=0.01)
    assert figures["comp_tint_ns"] == 5.0


def test_a_garbled_spectrum_fails(tmp_path):
    (tmp_path / blocks.NOISE_FILE).write_text("1e3 1e-7\n1e4 one\n")
    write_log(tmp_path, "noise", {"comp_tint_ns": 5.0})
    with pytest.raises(WaveformError):
        blocks.block_figures("noise", tmp_path)


# TRACKING
def sine_record(delay, harmonic, gain=0.98, offset=-0.6, step=1e-9, stop=3.1e-6):
    omega = 2 * math.pi / blocks.TRACK_PERIOD
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    source = [0.5 + 0.5 * math.sin(omega * t) for t in time]
    plates = [gain * (0.5 + 0.5 * math.sin(omega * (t - delay))) + offset
              + harmonic * math.sin(3 * omega * t) for t in time]
    return time, source, plates


def test_fit_finds_delay_and_leaves_the_distortion():
    time, source, plates = sine_record(1.3e-9, 200e-6)
    gain, delay, offset, rms, peak = blocks.tracking_fit(time, source, plates)
    assert gain == pytest.approx(0.98, rel=1e-4)
    assert delay == pytest.approx(1.3e-9, rel=0.01)
    assert offset == pytest.approx(-0.6, abs=1e-5)
    assert rms == pytest.approx(200e-6 / math.sqrt(2), rel=0.02)
    assert peak == pytest.approx(200e-6, rel=0.02)


def test_a_leading_plate_has_a_negative_delay():
    time, source, plates = sine_record(-1.3e-9, 0.0)
    _, delay, _, rms, _ = blocks.tracking_fit(time, source, plates)
    assert delay == pytest.approx(-1.3e-9, rel=0.01)
    assert rms < 1e-6


def test_a_short_record_fails():
    time, source, plates = sine_record(1.3e-9, 0.0, stop=2e-6)
    with pytest.raises(FigureError):
        blocks.tracking_fit(time, source, plates)


def test_plates_that_do_not_follow_fail(tmp_path):
    time, source, plates = sine_record(1.3e-9, 0.0, gain=0.5)
    (tmp_path / blocks.TRACK_FILE).write_text("".join(
        f"{t:.10e} {u:.10e} {t:.10e} {p:.10e}\n" for t, u, p in zip(time, source, plates)))
    write_log(tmp_path, "tracking", {})
    with pytest.raises(FigureError):
        blocks.block_figures("tracking", tmp_path)
