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
def dac_values(steps_mv, drift_uv_per_40ns=-20.0, start=0.6):
    """Levels before the step, after it and after the return for the steps of
    steps_mv, with a linear leakage drift."""
    values = {}
    creep = drift_uv_per_40ns * 1e-6
    for name in blocks.DAC_STEPS:
        values[f"{name}_b"] = start
        values[f"{name}_m"] = start + steps_mv[name] * 1e-3 + creep
        values[f"{name}_a"] = start + 2 * creep
    return values


def known_steps():
    return {name: 5.0 + index for index, name in enumerate(blocks.DAC_STEPS)}


def test_known_steps_come_back_in_mv():
    figures = blocks.dac_figures(dac_values(known_steps()))
    assert figures["conv_mct0_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["isd_ref_mv"] == pytest.approx(21.0, abs=1e-6)
    assert figures["bridge_ref_mv"] == pytest.approx(28.0, abs=1e-6)
    assert len(figures) == 24


def test_a_larger_drift_does_not_move_the_figures():
    slow = blocks.dac_figures(dac_values(known_steps(), drift_uv_per_40ns=-5.0))
    fast = blocks.dac_figures(dac_values(known_steps(), drift_uv_per_40ns=-400.0))
    for name in slow:
        assert fast[name] == pytest.approx(slow[name], abs=1e-6)


def test_a_drift_larger_than_twice_the_step_fails():
    # the smallest step is 5 mV: 4.8 mV of drift over the 80 ns passes, 10.4 mV fails
    blocks.dac_figures(dac_values(known_steps(), drift_uv_per_40ns=-2400.0))
    with pytest.raises(FigureError):
        blocks.dac_figures(dac_values(known_steps(), drift_uv_per_40ns=-5200.0))


def test_a_step_that_lowers_its_node_fails():
    steps = known_steps()
    steps["isd_mct3"] = -2.0
    with pytest.raises(FigureError):
        blocks.dac_figures(dac_values(steps))


def test_windows_step_the_major_carries():
    windows = {name: (setting, preset, step) for name, setting, preset, step in blocks.dac_windows()}
    # conversion: b9 against b8..b4, the LSB pedestal b3 held
    assert windows["conv_mct5"] == ("conv", {3, 4, 5, 6, 7, 8}, {3, 9})
    assert windows["conv_mct0"] == ("conv", {3}, {3, 4})
    assert windows["conv_lsb3"] == ("conv", {0, 1, 2}, {3})
    assert windows["isd_mct2"] == ("isd", {4, 5}, {6})
    assert windows["lsb_ref"] == ("lsb", set(), {blocks.REFERENCE_BIT})
    assert windows["bridge_b3"] == ("bridge", set(), {3})


def test_steps_deck_times_each_window():
    text = blocks.dac_steps_deck()
    assert text.count("meas tran") == 3 * len(blocks.DAC_STEPS)
    # the first window: reset from 300 ns, the code preset at 310, release at 410,
    # the step at 510 ns, the return at 550 and the levels at 505, 545 and 585 ns
    assert "meas tran conv_mct0_b find v(xcore.x) at=505n" in text
    assert "meas tran conv_mct0_m find v(xcore.x) at=545n" in text
    assert "meas tran conv_mct0_a find v(xcore.x) at=585n" in text
    assert "v(xcore.vg)" in text and ".control" in text and ".endc" in text


def test_pwl_has_one_nanosecond_edges():
    assert blocks.pwl([(0.0, 0), (100.0, 1), (200.0, 1), (300.0, 0)]) == \
        "pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)"


def test_a_missing_level_fails(tmp_path):
    values = dac_values(known_steps())
    del values["isd_mct2_b"]
    write_log(tmp_path, "dac", values)
    with pytest.raises(FigureError):
        blocks.block_figures("dac", tmp_path)


def test_a_garbled_level_fails(tmp_path):
    write_log(tmp_path, "dac", dac_values(known_steps()))
    with open(tmp_path / "model_dac.log", "a") as log:
        log.write("isd_mct3_a = 6.0e-01x\n")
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
