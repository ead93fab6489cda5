import numpy as np
import pytest

from wasvco.qualified import clock_cycles, count_before, main, runts_after

PERIOD = 2e-6
STEP = 1e-9


def square(cycles, period=PERIOD, duty=0.5, start=0.0):
    """A clean square clock of 1.2 V sampled every nanosecond."""
    time = np.arange(0, start + cycles * period, STEP)
    phase = ((time - start) / period) % 1.0
    clock = np.where((time >= start) & (phase < duty), 1.2, 0.0)
    return time, clock


def with_runt(time, clock, at, width=25e-9):
    clock = clock.copy()
    clock[(time >= at) & (time < at + width)] = 1.2
    return clock


def test_cycle_high_and_low_times():
    time, clock = square(6, duty=0.3)
    starts, ends, highs, lows = clock_cycles(time, clock, 0.6)
    # the clock starts high, so the first rising edge is at one period
    assert len(starts) == 4
    assert ends - starts == pytest.approx(np.full(4, PERIOD), rel=1e-3)
    assert highs == pytest.approx(np.full(4, 0.3 * PERIOD), rel=1e-2)
    assert lows == pytest.approx(np.full(4, 0.7 * PERIOD), rel=1e-2)


def test_counts_clean_cycles_between_release_and_phase():
    time, clock = square(20, start=0.5 * PERIOD)
    # rising edges at 0.5, 1.5, 2.5 ... periods: cycles end at 1.5 ... 9.5 inside (1, 9.6]
    good, bad, period = count_before(time, clock, 0.6, 1.0 * PERIOD, 9.6 * PERIOD, 10 * PERIOD)
    assert (good, bad) == (9, 0)
    assert period == pytest.approx(PERIOD, rel=1e-3)


def test_half_period_clock_counts_twice():
    time, clock = square(40, period=PERIOD / 2, start=0.25 * PERIOD)
    good, _, period = count_before(time, clock, 0.6, 1.0 * PERIOD, 9.6 * PERIOD, 10 * PERIOD)
    assert good == 17
    assert period == pytest.approx(PERIOD / 2, rel=1e-3)


def test_runt_is_not_counted():
    time, clock = square(20, start=0.5 * PERIOD)
    clock = with_runt(time, clock, 4.2 * PERIOD)
    good, bad, _ = count_before(time, clock, 0.6, 1.0 * PERIOD, 9.6 * PERIOD, 10 * PERIOD)
    # the runt splits one low time into two short cycles
    assert (good, bad) == (8, 2)


def test_short_high_time_is_a_runt_either_way():
    for duty, expected in ((0.2, 0), (0.8, 0), (0.3, 9)):
        time, clock = square(20, duty=duty, start=0.5 * PERIOD)
        good, _, _ = count_before(time, clock, 0.6, 1.0 * PERIOD, 9.6 * PERIOD, 2 * PERIOD)
        assert good == expected


def test_runts_after_phase_along_a_ramp():
    time = np.arange(0, 40e-6, STEP)
    frequency = 0.5e6 + 1e6 * time / 40e-6
    phase = np.cumsum(frequency) * STEP
    clock = np.where(phase % 1.0 < 0.5, 1.2, 0.0)
    assert runts_after(time, clock, 0.6, 2e-6)[0] == 0
    late = with_runt(time, clock, 30.3e-6, 20e-9)
    count, where = runts_after(time, late, 0.6, 2e-6)
    assert count >= 1
    assert np.all(np.abs(where - 30.3e-6) < 1.5e-6)
    early = with_runt(time, clock, 1.0e-6, 20e-9)
    assert runts_after(time, early, 0.6, 2e-6)[0] == 0


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_command_prints_qualified_count(tmp_path, capsys, monkeypatch):
    time, clock = square(20, start=0.5 * PERIOD)
    release = np.where(time > 1.0 * PERIOD, 1.2, 0.0)
    phase = np.where(time > 9.6 * PERIOD, 1.2, 0.0)
    write(tmp_path / "wake.txt", {"time": time, "v(clk)": clock, "v(seqen)": release, "v(ph1)": phase})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["wake.txt", "--clock", "v(clk)", "--release", "v(seqen)", "--phase", "v(ph1)", "--supply", "1.2"])
    out = capsys.readouterr().out
    assert "cycles = 9" in out
    assert "runts = 0" in out


def test_command_without_phase_fails(tmp_path, monkeypatch):
    time, clock = square(20)
    write(tmp_path / "wake.txt", {"time": time, "v(clk)": clock, "v(seqen)": clock, "v(ph1)": 0 * time})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        main(["wake.txt", "--clock", "v(clk)", "--release", "v(seqen)", "--phase", "v(ph1)", "--supply", "1.2"])


def test_command_missing_column_fails(tmp_path, monkeypatch):
    time, clock = square(20)
    write(tmp_path / "wake.txt", {"time": time, "v(clk)": clock})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        main(["wake.txt", "--clock", "v(clk)", "--release", "v(seqen)", "--phase", "v(ph1)", "--supply", "1.2"])


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "wake.txt").write_text(" time v(clk) v(seqen) v(ph1)\n1e-9 0.0 x 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        main(["wake.txt", "--clock", "v(clk)", "--release", "v(seqen)", "--phase", "v(ph1)", "--supply", "1.2"])


def test_command_takes_the_corner_supply(tmp_path, capsys, monkeypatch):
    time, clock = square(20, start=0.5 * PERIOD)
    release = np.where(time > 1.0 * PERIOD, 1.2, 0.0)
    phase = np.where(time > 9.6 * PERIOD, 1.2, 0.0)
    write(tmp_path / "wake.txt", {"time": time, "v(clk)": clock, "v(seqen)": release, "v(ph1)": phase})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    main(["wake.txt", "--clock", "v(clk)", "--release", "v(seqen)", "--phase", "v(ph1)"])
    assert "cycles = 9" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(KeyError):
        main(["wake.txt", "--clock", "v(clk)", "--release", "v(seqen)", "--phase", "v(ph1)"])
