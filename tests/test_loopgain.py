import os

import numpy as np
import pytest

from wasvco.loopgain import double_injection, main, open_subckt, phase_margin, points, read_complex

CASES = os.path.join(os.path.dirname(__file__), "cases")

NETLIST = """* two cells
.subckt vtoi VCT IRING VSS
XMIA OTAD VDIV TAIL VDDI sg13_lv_pmos w=2u l=4u
XMIB OTAO VR TAIL VDDI sg13_lv_pmos w=2u l=4u
XRSET VR VSS VSS rppd w=0.5u l=100u b=15
.ends vtoi
.subckt ring IRING CLK VSS
XMIB CLK IRING VSS VSS sg13_lv_nmos w=1u l=1u
.ends ring
"""


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 2j * np.pi * np.asarray(frequency)
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def two_pole_margin(dc_gain, first_pole, second_pole):
    """Unity-gain frequency and phase margin of two_pole, in closed form."""
    w1, w2 = 2 * np.pi * first_pole, 2 * np.pi * second_pole
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1**2 + 1 / w2**2, 1 - dc_gain**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(unity / w1) + np.arctan(unity / w2)), unity / (2 * np.pi)


def injections(frequency, gain, source, load):
    """What the two injections read on a loop whose driver is -gain v(load) behind source."""
    load_v = np.ones_like(frequency, dtype=complex)
    driver_v = -(gain + source / load) * load_v
    load_i = 1 / (1 + load * (1 + gain) / source)
    return load_v, driver_v, load_i


# OPENING THE LOOP
def test_open_subckt_moves_the_gate_alone():
    opened = open_subckt(NETLIST, "vtoi", "XMIB", "VR", "VR_break")
    assert opened.splitlines()[0] == ".subckt vtoi_open VCT IRING VSS VR VR_break"
    assert "XMIB OTAO VR_break TAIL VDDI sg13_lv_pmos w=2u l=4u" in opened
    assert "XRSET VR VSS VSS rppd w=0.5u l=100u b=15" in opened
    assert "XMIA OTAD VDIV TAIL VDDI" in opened
    assert opened.rstrip().endswith(".ends vtoi_open")
    assert "CLK" not in opened


@pytest.mark.parametrize("cell, device, net", [("vtoi", "XMIC", "VR"), ("vtoi", "XMIB", "VDIV"), ("core", "XMIB", "VR")])
def test_open_subckt_without_that_gate_fails(cell, device, net):
    with pytest.raises(ValueError):
        open_subckt(NETLIST, cell, device, net, "VR_break")


def test_open_subckt_of_a_cell_defined_twice_fails():
    with pytest.raises(ValueError):
        open_subckt(NETLIST + NETLIST, "vtoi", "XMIB", "VR", "VR_break")


# DOUBLE INJECTION
@pytest.mark.parametrize("source, load", [(10e3, 100e3), (100e3, 10e3)])
def test_double_injection_gives_the_loaded_loop_gain(source, load):
    frequency = np.logspace(3, 8, 51)
    gain = two_pole(frequency, 1000, 1e4, 1e7)
    loop = double_injection(*injections(frequency, gain, source, load), 1.0)
    assert loop == pytest.approx(gain * load / (load + source), rel=1e-9)


def test_double_injection_is_not_the_voltage_ratio_alone():
    frequency = np.array([1e6])
    gain = two_pole(frequency, 1000, 1e4, 1e7)
    load_v, driver_v, load_i = injections(frequency, gain, 50e3, 100e3)
    assert abs(double_injection(load_v, driver_v, load_i, 1.0) - (-driver_v / load_v))[0] > 0.1 * abs(gain[0])


def test_double_injection_with_the_sides_swapped_differs():
    frequency = np.array([1e6])
    gain = two_pole(frequency, 1000, 1e4, 1e7)
    load_v, driver_v, load_i = injections(frequency, gain, 10e3, 100e3)
    right = double_injection(load_v, driver_v, load_i, 1.0)
    swapped = double_injection(driver_v, load_v, load_i, 1.0)
    assert abs(swapped - right)[0] > 0.5 * abs(right[0])


# PHASE MARGIN
@pytest.mark.parametrize("second_pole", [2e6, 1e7, 5e7])
def test_phase_margin_of_two_poles(second_pole):
    frequency = np.logspace(3, 8, 201)
    margin, unity = phase_margin(frequency, two_pole(frequency, 1000, 1e4, second_pole))
    expected, expected_unity = two_pole_margin(1000, 1e4, second_pole)
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.01)


@pytest.mark.parametrize("phases, worst", [([0, -160, -160, -100, -100], 20), ([0, -100, -100, -130, -160], 35)])
def test_phase_margin_takes_the_worst_crossing_in_either_order(phases, worst):
    # |T| crosses 1 halfway in log between each pair, so each phase there is the pair's mean
    frequency = np.logspace(3, 7, 5)
    gain = np.array([2, 2, 0.5, 2, 0.5]) * np.exp(1j * np.radians(phases))
    margin, unity = phase_margin(frequency, gain)
    assert margin == pytest.approx(worst, abs=1e-9)
    assert unity == pytest.approx(10 ** (4.5 if worst == 20 else 6.5), rel=1e-9)


def test_phase_margin_past_minus_180_is_negative():
    frequency = np.logspace(3, 8, 201)
    margin, _ = phase_margin(frequency, two_pole(frequency, 1000, 1e4, 1e5) * np.exp(-2j * np.pi * frequency * 5e-7))
    assert margin < 0


@pytest.mark.parametrize(
    "frequency, gain",
    [
        ([1e3, 1e4, 1e5], [-10, -5, -0.5]),
        ([1e3, 1e4, 1e5], [10, 5, 2]),
        ([1e3, 1e4, 1e5], [0.9, 0.5, 0.1]),
        ([1e3, 1e4, 1e5], [10, np.nan, 0.1]),
        ([1e3, 1e3, 1e5], [10, 5, 0.1]),
        ([1e3], [10]),
    ],
)
def test_phase_margin_of_an_unusable_gain_fails(frequency, gain):
    with pytest.raises(ValueError):
        phase_margin(frequency, gain)


# READING
def test_read_complex(tmp_path):
    path = tmp_path / "loop_v_0.3"
    path.write_text(" frequency v(load) v(load) v(driver) v(driver)\n 1e3 1 0 -2 0.5\n 1e4 0.5 -0.5 -1 1\n")
    frequency, (load, driver) = read_complex(path, ["v(load)", "v(driver)"])
    assert frequency == pytest.approx([1e3, 1e4])
    assert load == pytest.approx([1, 0.5 - 0.5j])
    assert driver == pytest.approx([-2 + 0.5j, -1 + 1j])


@pytest.mark.parametrize(
    "text",
    [
        "",
        " frequency v(load) v(load)\n",
        " frequency v(load) v(load)\n 1e3 1 nope\n",
        " frequency v(load) v(load)\n 1e3 1\n",
        " frequency v(load)\n 1e3 1\n",
        " frequency v(other) v(other)\n 1e3 1 0\n",
        " time v(load) v(load)\n 1e-3 1 0\n",
    ],
)
def test_read_complex_garbled_fails(tmp_path, text):
    path = tmp_path / "loop_v_0.3"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_complex(path, ["v(load)"])


def test_read_complex_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_complex(tmp_path / "loop_v_0.3", ["v(load)"])


def test_points():
    assert points("noise\nloop point 0.3\nloop point 1.0\n") == ["0.3", "1.0"]
    with pytest.raises(ValueError):
        points("loop point\n")


# THE BENCH ON A KNOWN LOOP
def test_bench_on_a_known_loop(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "loop_two_pole.spice"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    bench = os.path.join(os.path.dirname(CASES), "..", "benches", "loop.sp")
    assert main([bench]) == 0

    source, load, capacitance = 10e3, 100e3, 1e-12
    dc_gain = 1000 * load / (load + source)
    second_pole = (load + source) / (2 * np.pi * source * load * capacitance)
    expected, _ = two_pole_margin(dc_gain, 1 / (2 * np.pi * 1e3 * 15.9e-9), second_pole)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(expected, abs=0.2)
    assert float(printed["pm03_deg"]) == pytest.approx(expected, abs=0.2)
    assert float(printed["pm10_deg"]) == pytest.approx(expected, abs=0.2)


def test_bench_without_a_netlist_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(OSError):
        main([os.path.join(os.path.dirname(CASES), "..", "benches", "loop.sp")])
