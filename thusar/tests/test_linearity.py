import os
import subprocess
import sys

import pytest

from thusar import linearity

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
EXAMPLE = os.path.join(ROOT, "tests", "cases", "self_test_counts.txt")

MSB = [47] * 6
LSB = [47] * 4


def counts_text(**changes):
    values = {f"count{index}": 47 for index in range(10)}
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


# IDEAL CONVERTER
def test_nominal_weights_give_the_codes():
    assert linearity.levels(linearity.NOMINAL) == [float(code) for code in range(1, 1024)]


@pytest.mark.parametrize("count", [40, 46, 47, 52])
def test_equal_counts_give_zero_dnl_and_inl(count):
    result = linearity.from_counts([count] * 6, [count] * 4)
    assert len(result.dnl) == 1022 and len(result.inl) == 1023 and len(result.inl_centre) == 1022
    assert result.dnl_max < 1e-9
    assert result.inl_max < 1e-9
    assert result.inl_centre_max < 1e-9


def test_equal_counts_give_nominal_weights():
    weights = linearity.weights_from_counts(MSB, LSB)
    assert weights == pytest.approx(linearity.NOMINAL, abs=1e-12)


# KNOWN ERRORS
def test_one_lsb_heavy_b9():
    # Levels c + u(c - 512). The best-fit slope is 1 + 1/682, because the step's
    # covariance with the code is 511 x 512 / 2 and the code's variance sum is 682 times
    # that. Code 511 is 2 LSB wide: 2 x 682/683 - 1 = 681/683. The level into 512
    # lies 511/1023 above the line, the level into 511 lies 510.5/1023 below it.
    weights = list(linearity.NOMINAL)
    weights[9] += 1.0
    result = linearity.dnl_inl(linearity.levels(weights))
    assert result.dnl[510] == pytest.approx(0.997072, abs=1e-6)
    assert result.dnl[0] == pytest.approx(-0.001464, abs=1e-6)
    assert result.dnl_max == pytest.approx(0.997072, abs=1e-6)
    assert result.inl[511] == pytest.approx(0.498780, abs=1e-6)
    assert result.inl[510] == pytest.approx(-0.498292, abs=1e-6)
    assert result.inl_max == pytest.approx(0.498780, abs=1e-6)
    assert result.inl_centre[510] == pytest.approx((0.498780 - 0.498292) / 2, abs=1e-6)


def test_one_count_high_on_mct5():
    # MCT 5 reads 48, so b9 is one count of 46.5 to the MSB unit (16 LSB) too heavy,
    # e = 16/46.5 = 0.344086 LSB. As above with e in place of 1: DNL of code 511 is
    # e x (681/682) / (1 + e/682) and INL into 512 is e x (511/1023) / (1 + e/682).
    result = linearity.from_counts([47, 47, 47, 47, 47, 48], LSB)
    assert result.dnl[510] == pytest.approx(0.343408, abs=1e-5)
    assert result.dnl_max == pytest.approx(0.343408, abs=1e-5)
    assert result.inl[511] == pytest.approx(0.171788, abs=1e-5)
    assert result.inl[510] == pytest.approx(-0.171621, abs=1e-5)
    assert result.inl_max == pytest.approx(0.171788, abs=1e-5)


def test_one_count_low_on_mct5_turns_the_signs():
    result = linearity.from_counts([47, 47, 47, 47, 47, 46], LSB)
    assert result.dnl[510] == pytest.approx(-0.344, abs=2e-3)
    assert result.inl[511] == pytest.approx(-0.172, abs=2e-3)


def test_weights_of_a_high_mct0():
    # V = 47.5, 46.5, ... gives W = 47.5, 94, 188, 376, 752, 1504 counts, 2961.5 in all
    weights = linearity.weights_from_counts([48, 47, 47, 47, 47, 47], LSB)
    scale = 1008 / 2961.5
    assert weights[4:] == pytest.approx([value * scale for value in [47.5, 94, 188, 376, 752, 1504]], abs=1e-9)
    assert sum(weights[4:]) == pytest.approx(1008.0, abs=1e-9)
    assert weights[0] == pytest.approx(46.5 / 16 * scale, abs=1e-9)
    assert weights[3] == pytest.approx(8 * 46.5 / 16 * scale, abs=1e-9)


def test_weights_of_a_high_lsb_mct():
    # MCT 7 (b1) at 48: the LSB widths 46.5, 47.5, 46.5, 46.5 give 46.5, 94, 187, 374
    weights = linearity.weights_from_counts(MSB, [47, 48, 47, 47])
    assert weights[:4] == pytest.approx([value / 46.5 for value in [46.5, 94, 187, 374]], abs=1e-9)
    assert weights[4:] == pytest.approx(linearity.NOMINAL[4:], abs=1e-9)


# BRIDGE COUNT
def test_bridge_count_scales_the_lsb_segment():
    # b3 on x is the bridge width in MSB count units: 23.5 x 16/46.5 = 8.086 LSB
    high = linearity.weights_from_counts(MSB, LSB, 24)
    low = linearity.weights_from_counts(MSB, LSB, 23)
    assert high[3] == pytest.approx(8.086022, abs=1e-6)
    assert low[3] == pytest.approx(7.741935, abs=1e-6)
    assert high[:4] == pytest.approx([8.086022 / 8 * 2 ** bit for bit in range(4)], abs=1e-6)
    assert high[4:] == pytest.approx(linearity.NOMINAL[4:], abs=1e-9)
    assert low[4:] == pytest.approx(linearity.NOMINAL[4:], abs=1e-9)


def test_bridge_count_sets_the_segment_boundary_widths():
    # Code 15 (and every code 16m - 1) is b4 less the whole LSB segment wide, with a
    # best-fit LSB of 1: 16 - 15 x 22.5/23.25 - 1 = 0.4839, and 16 - 15 x 23.5/23.25 - 1
    # = -0.1613 with a count of 24.
    light = linearity.from_counts(MSB, LSB, 23)
    heavy = linearity.from_counts(MSB, LSB, 24)
    assert light.dnl[14] == pytest.approx(0.4839, abs=1e-3)
    assert light.dnl[30] == pytest.approx(0.4839, abs=1e-3)
    assert heavy.dnl[14] == pytest.approx(-0.1613, abs=1e-3)
    assert light.dnl_max == pytest.approx(0.4839, abs=1e-3)
    assert heavy.dnl_max == pytest.approx(0.1613, abs=1e-3)


def test_bridge_share_scales_the_count():
    # 0.77 of the count's charge: b3 = 0.77 x 8.086 = 6.226 LSB
    shared = linearity.weights_from_counts(MSB, LSB, 24, bridge_share=0.77)
    assert shared[3] == pytest.approx(0.77 * 8.086022, abs=1e-6)
    assert shared[4:] == pytest.approx(linearity.NOMINAL[4:], abs=1e-9)
    for share in (0.0, -0.5, float("nan")):
        with pytest.raises(ValueError):
            linearity.weights_from_counts(MSB, LSB, 24, bridge_share=share)


def test_bad_bridge_count_fails():
    for count in (65, -1, 23.0, "23", 0):
        with pytest.raises(ValueError):
            linearity.weights_from_counts(MSB, LSB, count)


# WORST OF UNEQUAL ERRORS
def bumped(first, second):
    """Ideal levels with the level into code 300 moved by first and into 800 by second."""
    levels = [float(code) for code in range(1, 1024)]
    levels[299] += first
    levels[799] += second
    return levels


def test_worst_is_picked_in_both_orders():
    # The bumps shift the line by -0.3/1023 and tilt it by -286.4/89216512, so the INL
    # at the bumps is about 0.001 short of them. A code centre next to a bump lies
    # halfway between a moved level and one that stayed.
    result = linearity.dnl_inl(bumped(0.4, -0.7))
    assert result.dnl[298] == pytest.approx(0.4, abs=1e-4)
    assert result.dnl[799] == pytest.approx(0.7, abs=1e-4)
    assert result.dnl_max == pytest.approx(0.7, abs=1e-4)
    assert result.inl[299] == pytest.approx(0.39961, abs=1e-4)
    assert result.inl[799] == pytest.approx(-0.69878, abs=1e-4)
    assert result.inl_max == pytest.approx(0.69878, abs=1e-4)
    assert result.inl_centre_max == pytest.approx(0.34878, abs=1e-4)

    result = linearity.dnl_inl(bumped(-0.7, 0.4))
    assert result.dnl[298] == pytest.approx(-0.7, abs=1e-4)
    assert result.dnl_max == pytest.approx(0.7, abs=1e-4)
    assert result.inl[299] == pytest.approx(-0.69908, abs=1e-4)
    assert result.inl[799] == pytest.approx(0.39944, abs=1e-4)
    assert result.inl_max == pytest.approx(0.69908, abs=1e-4)
    assert result.inl_centre_max == pytest.approx(0.34908, abs=1e-4)


def test_worst_of_two_wide_codes_in_both_orders():
    # 1.2 LSB of steps over 1023 codes steepen the line by about 0.1 %
    for first, second, worst in [(0.3, 0.9, 0.89754), (0.9, 0.3, 0.89839)]:
        levels = [float(code) + (first if code > 100 else 0) + (second if code > 700 else 0)
                  for code in range(1, 1024)]
        result = linearity.dnl_inl(levels)
        assert result.dnl_max == pytest.approx(worst, abs=1e-4)


# BAD INPUT
@pytest.mark.parametrize("changed", [65, -1, 46.5, 47.0, "47", None, True])
def test_bad_msb_count_fails(changed):
    counts = list(MSB)
    counts[2] = changed
    with pytest.raises(ValueError):
        linearity.weights_from_counts(counts, LSB)


@pytest.mark.parametrize("changed", [65, -1, 46.5])
def test_bad_lsb_count_fails(changed):
    counts = list(LSB)
    counts[3] = changed
    with pytest.raises(ValueError):
        linearity.weights_from_counts(MSB, counts)


def test_missing_counts_fail():
    with pytest.raises(ValueError):
        linearity.weights_from_counts(MSB[:5], LSB)
    with pytest.raises(ValueError):
        linearity.weights_from_counts(MSB, LSB[:3])


def test_dead_msb_segment_fails():
    with pytest.raises(ValueError):
        linearity.weights_from_counts([0] * 6, LSB)


def test_bad_levels_fail():
    with pytest.raises(ValueError):
        linearity.dnl_inl([1.0, 2.0])
    with pytest.raises(ValueError):
        linearity.dnl_inl([3.0, 2.0, 1.0])
    with pytest.raises(ValueError):
        linearity.dnl_inl([1.0, float("nan"), 3.0])
    with pytest.raises(ValueError):
        linearity.levels(linearity.NOMINAL[:9])


# COUNTS FILE AND COMMAND
def test_example_file():
    msb, lsb, bridge = linearity.read_counts(EXAMPLE)
    assert msb == [47, 46, 47, 48, 46, 47]
    assert lsb == [46, 47, 47, 46]
    assert bridge == 23


def test_command_on_the_example():
    run = subprocess.run([sys.executable, "-m", "thusar.linearity", EXAMPLE], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["dnl_max_lsb = 0.829", "inl_max_lsb = 0.585"]


def test_command_takes_the_bridge_share():
    msb, lsb, bridge = linearity.read_counts(EXAMPLE)
    expected = linearity.from_counts(msb, lsb, bridge, bridge_share=0.8)
    run = subprocess.run([sys.executable, "-m", "thusar.linearity", "--bridge-share", "0.8", EXAMPLE],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [f"dnl_max_lsb = {expected.dnl_max:.3f}",
                                       f"inl_max_lsb = {expected.inl_max:.3f}"]
    assert expected.inl_max != linearity.from_counts(msb, lsb, bridge).inl_max
    assert linearity.main(["linearity", "--bridge-share", "0.8x", EXAMPLE]) == 2
    assert linearity.main(["linearity", "--bridge-share", "-1", EXAMPLE]) == 1


def test_command_fails_on_a_bad_file(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text(counts_text(count4=65))
    run = subprocess.run([sys.executable, "-m", "thusar.linearity", str(path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "count4" in run.stderr


def test_file_without_bridge_uses_the_nominal_scale(tmp_path, capsys):
    path = tmp_path / "counts.txt"
    path.write_text(counts_text())
    assert linearity.read_counts(str(path)) == (MSB, LSB, None)
    assert linearity.main(["linearity", str(path)]) == 0
    assert capsys.readouterr().out == "dnl_max_lsb = 0.000\ninl_max_lsb = 0.000\n"


@pytest.mark.parametrize("text", [
    counts_text(count9=None),                              # missing
    counts_text(count0=65),                                # out of range
    counts_text(count0=-1),
    counts_text(count3=46.5),                              # not whole
    counts_text(count3="47.0"),
    counts_text(count3="forty"),
    counts_text(count3=""),
    counts_text() + "count3 = 47\n",                       # duplicated
    counts_text() + "bridge = 23\nbridge = 23\n",
    counts_text() + "bridge = 65\n",
    counts_text() + "count10 = 47\n",                      # unknown name
    counts_text() + "count 5 = 47\n",
    counts_text() + "47\n",
    counts_text().replace("count2 = 47", "count2: 47"),
    counts_text().replace("count2 = 47", "count2 = 47 48"),
])
def test_bad_file_fails(tmp_path, text):
    path = tmp_path / "counts.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        linearity.read_counts(str(path))
    assert linearity.main(["linearity", str(path)]) == 1


def test_missing_file_and_usage(tmp_path):
    assert linearity.main(["linearity", str(tmp_path / "none.txt")]) == 1
    assert linearity.main(["linearity"]) == 2
