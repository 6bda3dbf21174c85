import math

import pytest

from thusar import isd, mct


def test_known_ratio():
    # 46/64 of the reference: the count lands on 46 or 47 and never twice that
    assert isd.count(46.0, 64.0) in (46, 47)
    assert isd.count(0.7188 * 11.0, 11.0) in (46, 47)


def test_count_follows_the_ratio_within_one():
    for step in range(1, 64):
        ones = isd.count(step / 64 + 0.001, 1.0)
        assert abs(ones - (step + 0.064)) <= 1


def test_zero_and_negative_steps_never_fire():
    assert isd.count(0.0, 1.0) == 0
    assert isd.count(-0.3, 1.0) == 0


def test_full_scale_saturates():
    assert isd.count(1.5, 1.0) == 64


def test_reference_sign_is_checked():
    with pytest.raises(ValueError):
        isd.count(0.5, -1.0)


# Ratios of a unit step to the reference, none a whole number of 64ths, where the
# count would sit on a tie.
RATIOS = [0.30 + 0.0137 * step for step in range(48)]


def test_known_ratio_gives_its_count():
    # 64 x 0.7207 = 46.1, so the count is 47 with or without the first cut's loss
    assert isd.count(0.7207, 1.0) == 47
    assert isd.count(0.7207 * 11.0, 11.0, fixed=0.042 * 11.0) == 47
    assert isd.count(0.3591, 1.0) == 23


def test_count_is_the_ceiling_of_the_charge():
    for ratio in RATIOS:
        assert isd.count(ratio, 1.0) == math.ceil(64 * ratio)


def test_fixed_charge_cancels():
    for ratio in RATIOS:
        assert isd.count(ratio, 1.0, fixed=0.042) == isd.count(ratio, 1.0)
        assert isd.count(ratio, 1.0, fixed=-0.042) == isd.count(ratio, 1.0)


def test_fixed_charge_would_move_an_unchopped_count():
    # The same loss in both halves of one sense: the sequence without the flip.
    moved = [abs(isd.count(ratio, 1.0, fixed=0.042, fixed_second=-0.042) - isd.count(ratio, 1.0))
             for ratio in RATIOS]
    assert max(moved) >= 2


def test_unequal_halves_move_the_count_by_one_at_most():
    for ratio in RATIOS:
        clean = isd.count(ratio, 1.0)
        assert abs(isd.count(ratio, 1.0, fixed=0.042, fixed_second=0.042 * 1.2) - clean) <= 1
        assert abs(isd.count(ratio, 1.0, fixed=0.042 * 1.2, fixed_second=0.042) - clean) <= 1


def test_halves_differing_by_a_count_move_it():
    # 0.5 of a reference a cycle more in the first half is 16 counts over 32 cycles
    assert isd.count(0.5 + 1 / 256, 1.0, fixed=0.5, fixed_second=0.0) == 33 - 16


def test_odd_cycle_count_is_refused():
    with pytest.raises(ValueError):
        isd.count(0.5, 1.0, cycles=63)


def test_width_subtracts_half():
    assert isd.width(46, 2.0) == 91.0


def test_compare_picks_the_difference_in_both_orders():
    ratio, ideal, error = mct.compare(-8.0, 11.0, 48)
    assert ratio == 8.0 / 11.0
    assert ideal in (46, 47) and error == abs(48 - ideal)
    ratio, ideal, error = mct.compare(-8.0, 11.0, 44)
    assert error == abs(44 - ideal) and error >= 2


def test_compare_is_not_off_by_a_factor_of_two():
    _, ideal, _ = mct.compare(-4.0, 11.0, 23)
    assert ideal in (23, 24)


def test_compare_on_the_bridge_count():
    # bridge at tt: 64 x 0.4696 = 30.05, so the ideal count is 31
    ratio, ideal, error = mct.compare(-3.9385, 8.3871, 30)
    assert abs(ratio - 0.46959) < 1e-5
    assert ideal == 31 and error == 1


def test_compare_rejects_swapped_signs():
    with pytest.raises(ValueError):
        mct.compare(8.0, -11.0, 46)
    with pytest.raises(ValueError):
        mct.compare(-8.0, -11.0, 46)


def test_compare_rejects_a_count_out_of_range():
    with pytest.raises(ValueError):
        mct.compare(-8.0, 11.0, 65)


def test_main_reads_the_log(tmp_path, capsys):
    (tmp_path / "run.log").write_text("dv_step_mv = -8.0\ndv_ref_mv = 11.04\ncount = 47\n")
    assert mct.main(["mct", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "count_err = 0" in out


def test_main_fails_on_missing_figure(tmp_path):
    (tmp_path / "run.log").write_text("dv_step_mv = -8.0\ncount = 47\n")
    assert mct.main(["mct", str(tmp_path)]) == 1


def test_main_fails_on_garbled_figure(tmp_path):
    (tmp_path / "run.log").write_text("dv_step_mv = -8.0\ndv_ref_mv = abc\ncount = 47\n")
    assert mct.main(["mct", str(tmp_path)]) == 1


def test_main_fails_without_log(tmp_path):
    assert mct.main(["mct", str(tmp_path)]) == 1


def test_transistor_deck_is_self_contained(tmp_path):
    from pathlib import Path

    root = Path(__file__).resolve().parents[2]
    text = mct.transistor_deck("/run/header.spice", "/run/cells.spice", root)
    assert text.splitlines()[0].startswith("mct:")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "$ROOT" not in text and f"{root}/build/rtl/mct_static.vvp" in text
    assert f".include {root}/benches/selftest.inc" in text and text.rstrip().endswith(".end")


def test_run_mode_needs_its_settings(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert mct.main(["mct", "--run"]) == 2
