import math
import struct

import numpy as np
import pytest

from cabix import measure
from cabix.lut import raw
from cabix.measure import MeasureError, NoCrossing


# CROSSING
def test_crossing_interpolates_between_points():
    assert measure.crossing([0, 1, 2, 3], [0, 0.2, 0.8, 1.0], 0.5) == pytest.approx(1.5)


def test_crossing_takes_the_first_in_either_order():
    x = [0, 1, 2, 3, 4]
    assert measure.crossing(x, [0, 1, 1, 0, 0], 0.5) == pytest.approx(0.5)
    assert measure.crossing(x, [1, 0, 0, 1, 1], 0.5) == pytest.approx(0.5)
    assert measure.crossing(x, [0, 1, 1, 0, 0], 0.5, "fall") == pytest.approx(2.5)
    assert measure.crossing(x, [1, 0, 0, 1, 1], 0.5, "rise") == pytest.approx(2.5)


def test_crossing_at_the_peak_counts_and_just_past_it_fails():
    x, y = [0, 1, 2], [0, 1, 0]
    assert measure.crossing(x, y, 1.0) == pytest.approx(1.0)
    with pytest.raises(NoCrossing, match="never crosses 1.001"):
        measure.crossing(x, y, 1.001)


def test_crossing_in_the_wrong_direction_fails():
    with pytest.raises(NoCrossing, match="never falls through"):
        measure.crossing([0, 1], [0, 1], 0.5, "fall")


@pytest.mark.parametrize("x, y, level, direction, message", [
    ([0, 1], None, 0.5, None, "the curve is missing"),
    ([0, 1], ["a", "b"], 0.5, None, "not a vector of numbers"),
    ([0, 1], [0, math.nan], 0.5, None, "not finite"),
    ([0, 1, 2], [0, 1], 0.5, None, "unequal length"),
    ([0, 2, 1], [0, 1, 2], 0.5, None, "does not rise"),
    ([0], [0], 0.5, None, "two points or more"),
    ([0, 1], [0, 1], "half", None, "'half' is not a number"),
    ([0, 1], [0, 1], 0.5, "up", "direction 'up'"),
])
def test_crossing_refuses_missing_and_garbled_input(x, y, level, direction, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossing(x, y, level, direction)


# OFFSET
def test_offset_by_hand():
    dq = np.linspace(0.08, 0.10, 5)
    out = np.array([0.0, 0.0, 0.3, 1.2, 1.2])
    # OUT reaches 0.6 a third of the way from 0.09 to 0.095 V
    assert measure.offset(dq, np.full(5, 0.09), out, 1.2) == pytest.approx(0.005 / 3)


def test_offset_follows_vref_at_the_pins():
    dq = np.array([0.0, 0.1, 0.2])
    vref = np.array([0.09, 0.1, 0.11])
    assert measure.offset(dq, vref, [1.2, 0.0, 0.0], 1.2) == pytest.approx(0.05 - 0.095)


def test_offset_without_a_crossing_fails():
    with pytest.raises(NoCrossing):
        measure.offset([0.0, 0.1], [0.09, 0.09], [1.2, 0.61], 1.2)


@pytest.mark.parametrize("supply, message", [(0, "no switching level"), (None, "the supply is missing"),
                                             ("x", "not a number")])
def test_offset_refuses_a_bad_supply(supply, message):
    with pytest.raises(MeasureError, match=message):
        measure.offset([0.0, 0.1], [0.09, 0.09], [0, 1.2], supply)


def test_offset_refuses_a_missing_vector():
    with pytest.raises(MeasureError, match="VREF is missing"):
        measure.offset([0.0, 0.1], None, [0, 1.2], 1.2)


# GAIN
def test_gain_of_a_complex_ratio_by_hand():
    assert measure.gain([1e6], [3 + 4j], [1j], 1e6) == pytest.approx(5.0)


def test_gain_interpolates_in_log_frequency():
    frequency = [1e5, 1e7]
    # 3 and 1 at the ends; 1 MHz is half way in log frequency
    assert measure.gain(frequency, [3, 1], [1, 1], 1e6) == pytest.approx(2.0)


def test_gain_at_the_edge_holds_and_just_past_it_fails():
    assert measure.gain([1e5, 1e6], [2, 4], [1, 1], 1e6) == pytest.approx(4.0)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.gain([1e5, 1e6], [2, 4], [1, 1], 1.001e6)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.gain([1e5, 1e6], [2, 4], [1, 1], 0.999e5)


@pytest.mark.parametrize("frequency, numerator, denominator, message", [
    ([1e6], [1], [0], "denominator is zero"),
    ([1e6], None, [1], "numerator is missing"),
    ([1e6], [1], "x", "not a vector of numbers"),
    ([1e6, 2e6], [1], [1], "unequal length"),
    ([0.0], [1], [1], "not above zero"),
    ([1e6 + 1j], [1], [1], "imaginary part"),
    ([2e6, 1e6], [1, 1], [1, 1], "does not rise"),
])
def test_gain_refuses_missing_and_garbled_input(frequency, numerator, denominator, message):
    with pytest.raises(MeasureError, match=message):
        measure.gain(frequency, numerator, denominator, 1e6)


# NODE CHECKS
RANGES = {"S1": (0.3, 1.05), "OUTA": (0.12, 0.5)}


def test_nodes_in_range_pass():
    measure.check_nodes({"s1": 0.3, "OUTA": 0.5}, RANGES)


@pytest.mark.parametrize("values, message", [
    ({"S1": 0.2999, "OUTA": 0.3}, "S1 is 0.2999 V, outside 0.3 to 1.05 V"),
    ({"S1": 1.0501, "OUTA": 0.3}, "S1 is 1.05 V, outside 0.3 to 1.05 V"),
    ({"S1": 0.7, "OUTA": 0.1199}, "OUTA is 0.1199 V, outside"),
    ({"S1": 0.7, "OUTA": 0.5001}, "OUTA is 0.5001 V, outside"),
    ({"S1": 0.7}, "OUTA is missing"),
    ({"S1": 0.7, "OUTA": "high"}, "OUTA = 'high' is not a number"),
    ({"S1": math.nan, "OUTA": 0.3}, "S1 = nan is not finite"),
])
def test_a_node_past_its_range_missing_or_garbled_fails_by_name(values, message):
    with pytest.raises(MeasureError, match=message):
        measure.check_nodes(values, RANGES)


def test_every_bad_node_is_named():
    with pytest.raises(MeasureError) as error:
        measure.check_nodes({"S1": 0.1, "OUTA": 0.9}, RANGES)
    assert "S1 is 0.1 V" in str(error.value) and "OUTA is 0.9 V" in str(error.value)


@pytest.mark.parametrize("ranges, message", [
    ({}, "table is empty"),
    ({"S1": (1.0, 0.3)}, "runs from 1 down to 0.3"),
    ({"S1": (0.3,)}, "not a pair of numbers"),
    ({"S1": ("low", 1.0)}, "not a number"),
])
def test_a_garbled_node_table_fails(ranges, message):
    with pytest.raises(MeasureError, match=message):
        measure.check_nodes({"S1": 0.7}, ranges)


def test_pair_margin_by_hand():
    assert measure.pair_margin(0.68, 0.315, 0.08) == pytest.approx(0.285)
    assert measure.pair_margin(0.68, 0.315, -0.08) == pytest.approx(0.285)
    assert measure.pair_margin(0.46, 0.25, 0.22) == pytest.approx(-0.01)


@pytest.mark.parametrize("arguments, message", [
    ((None, 0.3, 0.1), "VS1 is missing"), ((0.7, "x", 0.1), "VOC1 = 'x'"), ((0.7, 0.3, math.inf), "VDSsat = inf"),
])
def test_pair_margin_refuses_missing_and_garbled_input(arguments, message):
    with pytest.raises(MeasureError, match=message):
        measure.pair_margin(*arguments)


# LOOP GAIN AND PHASE MARGIN
def two_pole(frequency, gain, first, second):
    frequency = np.asarray(frequency)
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_phase_margin_of_a_two_pole_loop_by_hand():
    gain, first, second = 100.0, 1e4, 1e7
    # |T| = 1 where (1 + u / first^2)(1 + u / second^2) = gain^2, u = f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    frequency = np.logspace(2, 9, 351)
    assert measure.phase_margin(frequency, two_pole(frequency, gain, first, second)) == pytest.approx(expected, abs=0.2)


def test_phase_margin_takes_the_first_fall_through_unity():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    falls_first = np.array([10, 0.1, 10, 0.1, 0.01]) * np.exp(-1j * np.radians([0, 60, 60, 120, 150]))
    assert measure.phase_margin(frequency, falls_first) == pytest.approx(150)
    falls_late = np.array([10, 10, 10, 0.1, 0.01]) * np.exp(-1j * np.radians([0, 60, 60, 120, 150]))
    assert measure.phase_margin(frequency, falls_late) == pytest.approx(90)


def test_a_loop_just_above_unity_everywhere_has_no_margin():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(NoCrossing, match="never falls to unity"):
        measure.phase_margin(frequency, np.full(61, 1.001 + 0j))
    with pytest.raises(NoCrossing, match="already at or below unity"):
        measure.phase_margin(frequency, np.full(61, 0.999 + 0j))


def test_positive_feedback_is_refused():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(frequency, -two_pole(frequency, 100, 1e4, 1e7))


@pytest.mark.parametrize("frequency, loop, message", [
    (None, [10, 0.1], "frequency is missing"),
    ([1e3, 1e4], None, "loop gain is missing"),
    ([1e3, 1e4], [10, "x"], "not a vector of numbers"),
    ([1e3, 1e4], [10, 0], "loop gain is zero"),
    ([1e4, 1e3], [10, 0.1], "does not rise"),
    ([1e3], [10], "two points or more"),
])
def test_phase_margin_refuses_missing_and_garbled_input(frequency, loop, message):
    with pytest.raises(MeasureError, match=message):
        measure.phase_margin(frequency, loop)


@pytest.mark.parametrize("source, load", [(1e-6, 1e-3j), (1e-3j, 1e-6)])
def test_two_injections_give_the_loop_gain_whichever_side_dominates(source, load):
    # A transconductance G drives the node against the source's and the load's admittances
    conductance = 1e-3
    voltage = (conductance + load) / source
    current = (conductance + source) / load
    loop = measure.loop_gain([voltage], [current])
    assert loop[0] == pytest.approx(conductance / (source + load))


def test_two_injections_refuse_a_sum_of_minus_two_and_garbled_input():
    with pytest.raises(MeasureError, match="sum to -2"):
        measure.loop_gain([-1], [-1])
    with pytest.raises(MeasureError, match="unequal length"):
        measure.loop_gain([1, 2], [1])
    with pytest.raises(MeasureError, match="current injection ratio is missing"):
        measure.loop_gain([1], None)


# NGSPICE DATA
def complex_raw(path, points):
    header = ("Title: test\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n"
              f"No. Points: {len(points)}\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nBinary:\n")
    body = b"".join(struct.pack("<4d", f, 0.0, v.real, v.imag) for f, v in points)
    path.write_bytes(header.encode() + body)


def test_complex_plots_are_read(tmp_path):
    complex_raw(tmp_path / "ac.raw", [(1e6, 3 + 4j), (2e6, -1 - 2j)])
    plot = raw.read(tmp_path / "ac.raw")[0]
    assert list(plot["frequency"].real) == [1e6, 2e6]
    assert list(plot["v(out)"]) == [3 + 4j, -1 - 2j]


def test_a_truncated_complex_plot_fails(tmp_path):
    complex_raw(tmp_path / "ac.raw", [(1e6, 3 + 4j), (2e6, -1 - 2j)])
    (tmp_path / "ac.raw").write_bytes((tmp_path / "ac.raw").read_bytes()[:-8])
    with pytest.raises(raw.RawError, match="ends early"):
        raw.read(tmp_path / "ac.raw")


# BANDWIDTH
def single_pole(corner, gain=4.0, points=41):
    frequency = np.logspace(5, 10, points)
    return frequency, gain / (1 + 1j * frequency / corner), np.ones(points)


@pytest.mark.parametrize("corner", [47e6, 350e6])
def test_bandwidth_of_a_single_pole_is_its_corner(corner):
    assert measure.bandwidth(*single_pole(corner)) == pytest.approx(corner, rel=0.02)


def test_bandwidth_past_the_sweep_is_no_crossing():
    with pytest.raises(measure.NoCrossing, match="never falls 3 dB"):
        measure.bandwidth(*single_pole(20e9))


def test_bandwidth_takes_the_first_fall_of_two():
    frequency = np.logspace(6, 10, 81)
    response = 1 / (1 + 1j * frequency / 100e6) + 1 / (1 + 1j * frequency / 5e9)
    assert measure.bandwidth(frequency, response, np.ones(81)) < 1e9


@pytest.mark.parametrize("frequency, numerator", [
    ([1e6], [1.0]),
    ([1e6, 1e7], [1.0]),
    ([1e7, 1e6], [1.0, 0.5]),
    ([1e6, "many"], [1.0, 0.5]),
])
def test_bandwidth_of_garbled_data_fails(frequency, numerator):
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(frequency, numerator, np.ones(len(numerator)))
