import numpy as np
import pytest

from wasvco.tracking import main, parse_windows, per_window


def stepped_clock(levels, step, hertz_per_volt, error=None, points=400000):
    """A square clock whose frequency follows a stepped control voltage."""
    time = np.linspace(0, step * len(levels), points)
    control = np.repeat(levels, points // len(levels))
    control = np.concatenate((control, np.full(points - control.size, levels[-1])))
    gain = np.ones_like(control) if error is None else np.repeat(error, points // len(levels))
    gain = np.concatenate((gain, np.full(points - gain.size, gain[-1])))
    phase = np.cumsum(hertz_per_volt * control * gain) * (time[1] - time[0])
    return time, np.where(phase % 1.0 < 0.5, 1.2, 0.0), control


def write(path, time, clock, control):
    with open(path, "w") as handle:
        handle.write(" time v(clk) v(vct)\n")
        for row in zip(time, clock, control):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_parse_windows():
    assert np.array(parse_windows("12:25,30:40")) == pytest.approx(np.array([[12e-6, 25e-6], [30e-6, 40e-6]]))


def test_parse_empty_window_fails():
    with pytest.raises(ValueError):
        parse_windows("25:12")


def test_per_window_reads_each_step():
    levels = np.array([0.3, 0.6, 1.0])
    time, clock, control = stepped_clock(levels, 20e-6, 1.6e6)
    frequency, volts = per_window(time, clock, control, 0.6, parse_windows("5:19,25:39,45:59"))
    assert volts == pytest.approx(levels, rel=1e-3)
    assert frequency == pytest.approx(1.6e6 * levels, rel=2e-3)


def test_per_window_without_edges_fails():
    time = np.linspace(0, 10e-6, 1000)
    with pytest.raises(ValueError):
        per_window(time, np.zeros_like(time), time, 0.6, [(1e-6, 9e-6)])


@pytest.mark.parametrize("error", [[1.0, 1.0, 1.2], [1.2, 1.0, 1.0]])
def test_main_prints_the_worst_step(tmp_path, capsys, error):
    levels = np.array([0.3, 0.6, 1.0])
    write(tmp_path / "sweep.txt", *stepped_clock(levels, 20e-6, 1.6e6, np.array(error)))
    main([str(tmp_path / "sweep.txt"), "--windows", "5:19,25:39,45:59"])
    out = capsys.readouterr().out
    dev = float(out.split("dev_pct = ")[1].split()[0])
    mean = np.mean(error)
    assert dev == pytest.approx(100 * (1.2 - mean) / mean, rel=1e-2)


def test_main_per_cycle_on_a_proportional_ramp(tmp_path, capsys):
    levels = np.linspace(0.3, 1.0, 8)
    write(tmp_path / "ramp.txt", *stepped_clock(levels, 20e-6, 1.6e6))
    main([str(tmp_path / "ramp.txt"), "--vmin", "0.3", "--vmax", "1.0"])
    assert float(capsys.readouterr().out.split("dev_pct = ")[1].split()[0]) < 1.0


def test_main_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        main([str(tmp_path / "none.txt")])


def write_with_phase(path, time, clock, control, phase):
    with open(path, "w") as handle:
        handle.write(" time v(clk) v(vct) v(ph1)\n")
        for row in zip(time, clock, control, phase):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("runt_at, expected", [(None, 0), (90e-6, 1), (10e-6, 0)])
def test_main_counts_runts_after_the_phase(tmp_path, capsys, runt_at, expected):
    levels = np.linspace(0.3, 1.0, 8)
    time, clock, control = stepped_clock(levels, 20e-6, 1.6e6)
    if runt_at is not None:
        index = np.searchsorted(time, runt_at)
        # a 20 ns pulse inside a low time, or at the cycle's start where it merges
        low = np.nonzero(clock[index:] == 0.0)[0][0] + index + 10
        clock[low:low + 20] = 1.2
    phase = np.where(time > 20e-6, 1.2, 0.0)
    write_with_phase(tmp_path / "ramp.txt", time, clock, control, phase)
    main([str(tmp_path / "ramp.txt"), "--phase", "v(ph1)"])
    out = capsys.readouterr().out
    assert int(out.split("runts = ")[1].split()[0]) >= expected
    if expected == 0:
        assert "runts = 0" in out


def test_main_phase_column_missing_fails(tmp_path):
    levels = np.linspace(0.3, 1.0, 8)
    write(tmp_path / "ramp.txt", *stepped_clock(levels, 20e-6, 1.6e6))
    with pytest.raises(ValueError):
        main([str(tmp_path / "ramp.txt"), "--phase", "v(ph1)"])
