import pytest

from wasvco.lot import deviation_pct, figure, linearity_pct, nominal_header

HEADER = """* slow sample 3
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=3
"""


def test_nominal_header_drops_every_mismatch_section():
    plain = nominal_header(HEADER)
    assert "_mismatch" not in plain
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss\n" in plain
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in plain
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in plain


def test_nominal_header_keeps_a_plain_header():
    plain = HEADER.replace("_mismatch", "")
    assert nominal_header(plain) == plain


def test_figure_reads_the_last_value():
    assert figure("f_mhz = 0.7\nnoise\nf_mhz = 8.25e-01\n", "f_mhz") == pytest.approx(0.825)


def test_figure_missing_fails():
    with pytest.raises(ValueError):
        figure("f0_mhz = 0.8\n", "f_mhz")


@pytest.mark.parametrize("text", ["f_mhz = none\n", "f_mhz = 0.8MHz\n", "f_mhz =\n"])
def test_figure_garbled_fails(text):
    with pytest.raises(ValueError):
        figure(text, "f_mhz")


@pytest.mark.parametrize("sample, reference, expected", [(1.2, 0.8, 50.0), (0.4, 0.8, 50.0), (0.8, 0.8, 0.0)])
def test_deviation_is_against_the_reference_either_side(sample, reference, expected):
    assert deviation_pct(sample, reference) == pytest.approx(expected)


def test_deviation_is_not_symmetric_in_its_arguments():
    assert deviation_pct(1.6, 0.8) == pytest.approx(100.0)
    assert deviation_pct(0.8, 1.6) == pytest.approx(50.0)


def test_linearity_of_a_proportional_clock_is_zero():
    assert linearity_pct([0.48, 0.8, 1.6], [0.3, 0.5, 1.0]) == pytest.approx(0.0, abs=1e-9)


def test_linearity_known_answer():
    # f/Vct of 1.6, 1.6 and 2.0 MHz/V: mean 1.7333, worst 0.2667 above it
    assert linearity_pct([0.48, 0.8, 2.0], [0.3, 0.5, 1.0]) == pytest.approx(15.3846, rel=1e-4)


@pytest.mark.parametrize(
    "frequencies, volts",
    [
        ([0.6, 0.8, 1.6], [0.3, 0.5, 1.0]),
        ([1.6, 0.8, 0.6], [1.0, 0.5, 0.3]),
        ([0.48, 0.8, 1.28], [0.3, 0.5, 1.0]),
        ([1.28, 0.8, 0.48], [1.0, 0.5, 0.3]),
    ],
)
def test_linearity_picks_the_worst_point_in_either_order(frequencies, volts):
    ratios = [f / v for f, v in zip(frequencies, volts)]
    mean = sum(ratios) / len(ratios)
    worst = max(abs(ratio - mean) for ratio in ratios)
    assert linearity_pct(frequencies, volts) == pytest.approx(100 * worst / mean)
    assert linearity_pct(frequencies, volts) > 10


def test_linearity_uses_the_pin_voltage():
    # the same clock read against a pin 10% low at 0.3 V
    assert linearity_pct([0.48, 0.8, 1.6], [0.27, 0.5, 1.0]) == pytest.approx(7.1429, rel=1e-4)


@pytest.mark.parametrize(
    "frequencies, volts",
    [
        ([0.48, 0.8], [0.3, 0.5, 1.0]),
        ([0.48], [0.3]),
        ([0.48, 0.8, 1.6], [0.3, 0.0, 1.0]),
        ([0.48, -0.8, 1.6], [0.3, 0.5, 1.0]),
        ([0.48, float("nan"), 1.6], [0.3, 0.5, 1.0]),
    ],
)
def test_linearity_bad_input_fails(frequencies, volts):
    with pytest.raises(ValueError):
        linearity_pct(frequencies, volts)
