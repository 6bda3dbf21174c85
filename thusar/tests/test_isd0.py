import pytest

from thusar import isd0

VDD = 1.2
CLOCK = 71.428e-9
STEP = 2e-9
CF = 64.0
Q_REF = 11000.0
VCM = 0.6


def simulate(first, second, flip, lost_first_strobe=False):
    """Strobe times, states (aC) and modulator outputs of one chopped zero-step run."""
    state = 0.0
    decision = 0
    states, ups = [], []
    for cycle in range(isd0.CYCLES):
        if cycle < isd0.HALF:
            state += first - decision * Q_REF
        else:
            if cycle == isd0.HALF:
                state = -state + flip
            state += second + decision * Q_REF
        up = int(state > 0)
        decision = up if cycle < isd0.HALF else 1 - up
        states.append(state)
        ups.append(up)
    return states, ups


def write_record(folder, runs, counts=None, strobes_dropped=0, flip_late=False):
    """A record of two runs: strobes two clocks apart, out held from the start of each
    phase 2, mod latched 5 ns after each strobe, tdone and the count from the end of a
    run until the next one starts."""
    events = []
    start = 1e-6
    for run, (states, ups) in enumerate(runs):
        strobes = [start + (2 * cycle + 1.5) * CLOCK for cycle in range(isd0.CYCLES)]
        flip_at = strobes[isd0.HALF] + (CLOCK if flip_late else -1.5 * CLOCK)
        done = strobes[-1] + 0.5 * CLOCK
        count = sum(up if cycle < isd0.HALF else 1 - up for cycle, up in enumerate(ups))
        if counts is not None:
            count = counts[run]
        events.append((start, strobes[:len(strobes) - strobes_dropped], states, ups, flip_at, done, count))
        start = done + 20 * CLOCK

    rows = []
    time = 0.0
    while time < start:
        out = VCM
        mod = flip = tdone = mclk = 0.0
        count = 0
        for begin, strobes, states, ups, flip_at, done, run_count in events:
            if time < begin:
                break
            tdone = 0.0
            for strobe, state, up in zip(strobes, states, ups):
                if strobe - CLOCK / 2 <= time:
                    out = VCM + state / (CF * 1e3)
                if strobe + 5e-9 <= time:
                    mod = VDD * up
                if strobe <= time < strobe + 8e-9:
                    mclk = VDD
            if flip_at <= time < done:
                flip = VDD
            if time >= done:
                tdone = VDD
                count = run_count
        bits = [VDD * ((count >> bit) & 1) for bit in range(6, -1, -1)]
        values = [tdone, flip] + bits + [mod, out, VCM, mclk]
        rows.append(" ".join(f"{time:.9e} {value:.9e}" for value in values))
        time += STEP
    (folder / "isd0.dat").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(f"cf_ff               =  {CF:.6e}\nq_ref_ac = {Q_REF}\n")


def figures(out):
    result = {}
    for line in out.splitlines():
        key, _, value = line.partition(" = ")
        result[key] = float(value)
    return result


def test_half_charges_recovers_known_charges():
    states, ups = simulate(-430.0, -350.0, 120.0)
    first, second, flip, ones = isd0.half_charges(states, ups, Q_REF)
    assert first == pytest.approx(-430.0)
    assert second == pytest.approx(-350.0)
    assert flip == pytest.approx(120.0)


def test_half_charges_in_both_orders():
    for one, two in ((-500.0, -100.0), (-100.0, -500.0)):
        states, ups = simulate(one, two, 0.0)
        first, second, _, _ = isd0.half_charges(states, ups, Q_REF)
        assert first == pytest.approx(one)
        assert second == pytest.approx(two)


def test_half_charges_with_a_positive_charge():
    states, ups = simulate(300.0, 300.0, -50.0)
    first, second, flip, _ = isd0.half_charges(states, ups, Q_REF)
    assert (first, second, flip) == pytest.approx((300.0, 300.0, -50.0))


def test_half_charges_refuses_a_short_run():
    states, ups = simulate(-430.0, -430.0, 0.0)
    with pytest.raises(ValueError):
        isd0.half_charges(states[:-1], ups[:-1], Q_REF)


def test_main_prints_both_settings(tmp_path, capsys):
    write_record(tmp_path, [simulate(-430.0, -400.0, 60.0), simulate(-200.0, -260.0, -30.0)])
    assert isd0.main(["isd0", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["q_h1_x_ac"] == pytest.approx(-430.0, abs=0.5)
    assert result["q_h2_x_ac"] == pytest.approx(-400.0, abs=0.5)
    assert result["q_chop_x_ac"] == pytest.approx(-15.0, abs=0.5)
    assert result["q_chop_x_counts"] == pytest.approx(64 * -15.0 / Q_REF, abs=0.01)
    assert result["q_flip_x_ac"] == pytest.approx(60.0, abs=0.5)
    assert result["q_h1_a_ac"] == pytest.approx(-200.0, abs=0.5)
    assert result["q_chop_a_ac"] == pytest.approx(30.0, abs=0.5)
    assert result["q_flip_a_ac"] == pytest.approx(-30.0, abs=0.5)


def test_main_fails_when_the_controller_counts_otherwise(tmp_path):
    runs = [simulate(-430.0, -430.0, 0.0), simulate(-430.0, -430.0, 0.0)]
    write_record(tmp_path, runs, counts=[5, 5])
    assert isd0.main(["isd0", str(tmp_path)]) == 1


def test_main_fails_on_a_missing_strobe(tmp_path):
    runs = [simulate(-430.0, -430.0, 0.0), simulate(-430.0, -430.0, 0.0)]
    write_record(tmp_path, runs, strobes_dropped=1)
    assert isd0.main(["isd0", str(tmp_path)]) == 1


def test_main_fails_when_the_flip_comes_late(tmp_path):
    runs = [simulate(-430.0, -430.0, 0.0), simulate(-430.0, -430.0, 0.0)]
    write_record(tmp_path, runs, flip_late=True)
    assert isd0.main(["isd0", str(tmp_path)]) == 1


def test_main_fails_on_garbled_record(tmp_path):
    runs = [simulate(-430.0, -430.0, 0.0), simulate(-430.0, -430.0, 0.0)]
    write_record(tmp_path, runs)
    path = tmp_path / "isd0.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert isd0.main(["isd0", str(tmp_path)]) == 1


def test_main_fails_without_capacitor_figures(tmp_path):
    runs = [simulate(-430.0, -430.0, 0.0), simulate(-430.0, -430.0, 0.0)]
    write_record(tmp_path, runs)
    (tmp_path / "run.log").write_text("q_ref_ac = 11000\n")
    assert isd0.main(["isd0", str(tmp_path)]) == 1


def test_main_fails_without_record(tmp_path):
    (tmp_path / "run.log").write_text("cf_ff = 64\nq_ref_ac = 11000\n")
    assert isd0.main(["isd0", str(tmp_path)]) == 1
