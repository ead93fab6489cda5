import numpy as np
import pytest

from wasvco.measure import cycles, ratio_deviation_pct, read_wrdata, rising_crossings


def square(frequency, duration, points_per_cycle=200, low=0.0, high=1.2):
    time = np.linspace(0, duration, int(duration * frequency * points_per_cycle) + 1)
    return time, np.where((time * frequency) % 1.0 < 0.5, high, low)


def test_rising_crossings_of_a_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert rising_crossings(time, signal, 0.25) == pytest.approx([0.25, 2.25])


def test_rising_crossings_ignore_falling_edges():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([1.0, 0.0, 0.0])
    assert rising_crossings(time, signal, 0.5).size == 0


def test_cycles_give_the_frequency_and_the_mean_control():
    time, clock = square(1e6, 20e-6)
    control = np.full_like(time, 0.5)
    starts, frequency, volts = cycles(time, clock, control, 0.6)
    assert frequency == pytest.approx(np.full(frequency.size, 1e6), rel=1e-3)
    assert volts == pytest.approx(np.full(volts.size, 0.5))
    assert np.all(np.diff(starts) > 0)


def test_cycles_average_a_ramp_over_each_cycle():
    time, clock = square(1e6, 10e-6)
    starts, _, volts = cycles(time, clock, time * 1e5, 0.6)
    assert volts == pytest.approx((starts + 0.5e-6) * 1e5, rel=1e-3)


def test_cycles_need_edges():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        cycles(time, np.zeros_like(time), time, 0.6)


def test_ratio_deviation_of_proportional_tracking_is_zero():
    volts = np.linspace(0.3, 1.0, 8)
    assert ratio_deviation_pct(1.6e6 * volts, volts) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_deviation_finds_the_worst_either_way(order):
    volts = np.array([0.3, 0.5, 1.0])[::order]
    frequency = 1.6e6 * volts * np.array([1.0, 1.0, 1.3])[::order]
    mean = np.mean([1.0, 1.0, 1.3])
    assert ratio_deviation_pct(frequency, volts) == pytest.approx(100 * (1.3 - mean) / mean)


def test_ratio_deviation_catches_a_factor_of_two():
    volts = np.array([0.3, 1.0])
    assert ratio_deviation_pct(1.6e6 * volts * np.array([1.0, 2.0]), volts) == pytest.approx(100 / 3)


def test_ratio_deviation_of_nothing_fails():
    with pytest.raises(ValueError):
        ratio_deviation_pct([], [])


def test_read_wrdata(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(clk) v(vct)\n 0 0 0.3\n 1e-6 1.2 0.31\n")
    time, clock = read_wrdata(path, ["time", "v(clk)"])
    assert clock.tolist() == [0.0, 1.2]


def test_read_wrdata_missing_column_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(clk)\n 0 0\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["time", "v(vct)"])


@pytest.mark.parametrize("text", ["", " time v(clk)\n", " time v(clk)\n 0 0\n 1 x\n", " time v(clk)\n 0\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["time", "v(clk)"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "none.txt", ["time"])
