import pytest

from thusar import dc8
from thusar.waveform import WaveformError

VDD = 1.2
CLOCK = dc8.CLOCK_NS * 1e-9


def ideal_code(vin):
    return round(vin * 1008 + 8)


def write_record(path, inputs, codes, valid_edge_shift=0.0, frame_clocks=28):
    """Two 14-clock frames per input, valid in clock 13 of each frame."""
    step = CLOCK / 8
    rows = []
    total = len(inputs) * frame_clocks * CLOCK
    time = 0.0
    while time <= total:
        frame = int(time // (frame_clocks * CLOCK))
        frame = min(frame, len(inputs) - 1)
        vin = inputs[frame]
        code = codes[frame]
        in_frame = time - frame * frame_clocks * CLOCK
        clock = int(in_frame // CLOCK) % 14
        valid = VDD if clock == 13 and in_frame >= 14 * CLOCK + valid_edge_shift else 0.0
        bits = [VDD if (code >> bit) & 1 else 0.0 for bit in range(9, -1, -1)]
        values = [vin, valid] + bits + [0.6, 0.6]
        rows.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
        time += step
    path.write_text("\n".join(rows) + "\n")


INPUTS = [0.015, 0.13, 0.25, 0.40, 0.55, 0.70, 0.90, 0.98]


def run(tmp_path, codes, capsys, **kwargs):
    write_record(tmp_path / "dc8.dat", INPUTS, codes, **kwargs)
    status = dc8.main(["dc8", str(tmp_path)])
    return status, capsys.readouterr().out


def figure(out, name):
    for line in out.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed")


def test_ideal_codes_give_rounding_error_only(tmp_path, capsys):
    status, out = run(tmp_path, [ideal_code(v) for v in INPUTS], capsys)
    assert status == 0
    assert figure(out, "max_err_lsb") < 0.6
    assert figure(out, "code_1") == ideal_code(0.015)
    assert figure(out, "code_8") == ideal_code(0.98)


def test_one_code_off_by_four(tmp_path, capsys):
    codes = [ideal_code(v) for v in INPUTS]
    codes[3] += 4
    status, out = run(tmp_path, codes, capsys)
    assert status == 0
    # the fit absorbs a share of the step: 4 * (1 - about 1/8), within rounding
    assert 2.9 < figure(out, "max_err_lsb") < 4.1


def test_gain_and_offset_are_removed(tmp_path, capsys):
    codes = [round(v * 950 + 40) for v in INPUTS]
    status, out = run(tmp_path, codes, capsys)
    assert status == 0
    assert figure(out, "max_err_lsb") < 0.6
    assert figure(out, "gain_codes_per_v") == pytest.approx(950, abs=1)
    assert figure(out, "offset_codes") == pytest.approx(40, abs=0.5)


def test_negative_offset_keeps_its_sign(tmp_path, capsys):
    codes = [round(v * 1000 - 3) for v in INPUTS]
    status, out = run(tmp_path, codes, capsys)
    assert status == 0
    assert figure(out, "offset_codes") == pytest.approx(-3, abs=0.5)


def test_error_sign_does_not_matter(tmp_path, capsys):
    up = [ideal_code(v) for v in INPUTS]
    down = list(up)
    up[5] += 3
    down[5] -= 3
    _, out_up = run(tmp_path, up, capsys)
    _, out_down = run(tmp_path, down, capsys)
    assert figure(out_up, "max_err_lsb") == pytest.approx(figure(out_down, "max_err_lsb"), abs=1.0)
    assert figure(out_up, "max_err_lsb") > 2


def test_max_error_picks_the_worst_in_either_order():
    line = [(v, v * 1000.0) for v in (0.1, 0.2, 0.3, 0.4, 0.5)]
    first = list(line)
    first[1] = (0.2, 200.0 + 5)
    first[3] = (0.4, 400.0 - 2)
    second = list(line)
    second[1] = (0.2, 200.0 + 2)
    second[3] = (0.4, 400.0 - 5)
    assert dc8.max_error_lsb(first) > 3.5
    assert dc8.max_error_lsb(second) > 3.5


def test_missing_file_fails(tmp_path, capsys):
    assert dc8.main(["dc8", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "dc8.dat").write_text("0 0.1 0 0 nonsense\n")
    assert dc8.main(["dc8", str(tmp_path)]) == 1


def test_short_row_fails(tmp_path):
    with pytest.raises(WaveformError):
        (tmp_path / "x.dat").write_text("0 1 0\n1 1 0 2\n")
        from thusar.waveform import read_wrdata
        read_wrdata(tmp_path / "x.dat", ["a", "b"])


def test_too_few_inputs_fails(tmp_path, capsys):
    write_record(tmp_path / "dc8.dat", INPUTS[:5], [ideal_code(v) for v in INPUTS[:5]])
    assert dc8.main(["dc8", str(tmp_path)]) == 1


def test_strobe_residues_read_x_minus_vcmh_at_the_falling_edges():
    period = CLOCK
    edge = 20 * period
    step = period / 20
    time = [k * step for k in range(int(22 * period / step))]
    # x - vcmh is the number of the clock it sits in (in mV), vcmh a constant 0.6 V
    data = {
        "valid": [VDD if t >= edge else 0.0 for t in time],
        "x": [0.6 + 1e-3 * int(t // period) for t in time],
        "vcmh": [0.6 for _ in time],
    }
    frames = dc8.strobe_residues(time, data, VDD)
    assert len(frames) == 1
    # the strobe of bit 9 is in clock 10 before valid (index 10), bit 0 in index 19
    assert frames[0] == pytest.approx([float(clock) for clock in range(10, 20)], abs=1e-6)


def test_strobe_residues_sign_is_x_minus_vcmh():
    period = CLOCK
    time = [k * period / 10 for k in range(250)]
    data = {
        "valid": [VDD if t >= 20 * period else 0.0 for t in time],
        "x": [0.6 for _ in time],
        "vcmh": [0.605 for _ in time],
    }
    assert all(value == pytest.approx(-5.0) for value in dc8.strobe_residues(time, data, VDD)[0])


def test_edges_without_its_record_fails(tmp_path):
    (tmp_path / "dc8.dat").write_text("0 0 0 0\n")
    assert dc8.main(["edges", str(tmp_path)]) == 1


def droop_record(x_slopes, vcmh_slopes, frames=3):
    """valid in clock 13 of each 14-clock frame; x and vcmh ramp at the frame's slopes
    (V/s) from the rising edge of its clock 3 to the end of the frame."""
    period = CLOCK
    step = period / 50
    time = [k * step for k in range(int(frames * 14 * period / step))]
    data = {"valid": [], "x": [], "vcmh": []}
    for when in time:
        frame, inside = divmod(when, 14 * period)
        frame = int(frame)
        clock = int(inside // period)
        data["valid"].append(VDD if clock == 13 else 0.0)
        held = max(0.0, inside - 3 * period)
        data["x"].append(0.6 + x_slopes[frame] * held)
        data["vcmh"].append(0.6 + vcmh_slopes[frame] * held)
    return time, data


def test_droops_over_nine_clocks():
    # 1 mV/us over nine clocks is 0.643 mV
    time, data = droop_record([0.0, 1e3, -2e3], [0.0, 2e3, 1e3])
    result = dc8.droops(time, data, VDD)
    assert len(result) == 2
    assert result[0] == pytest.approx((0.643, 1.286), rel=1e-2)
    assert result[1] == pytest.approx((-1.286, 0.643), rel=1e-2)


def test_droops_skip_the_first_frame():
    time, data = droop_record([5e3, 0.0, 0.0], [5e3, 0.0, 0.0])
    assert all(value == pytest.approx(0.0, abs=1e-6) for pair in dc8.droops(time, data, VDD) for value in pair)


def test_largest_keeps_the_sign_in_either_order():
    assert dc8.largest([0.3, -1.2, 0.9]) == -1.2
    assert dc8.largest([-0.9, 1.2, -0.3]) == 1.2


def test_droops_without_a_second_frame_fail():
    time, data = droop_record([0.0], [0.0], frames=1)
    with pytest.raises(WaveformError):
        dc8.droops(time, data, VDD)
