import numpy
import pytest

import power


def test_constant_supply():
    time = numpy.linspace(0, 1e-6, 101)
    volts = numpy.full_like(time, 1.2)
    amps = numpy.full_like(time, 100e-6)
    assert power.average_power_w(time, [volts], [amps], 0, 1e-6) == pytest.approx(120e-6)


def test_sum_of_two_supplies_and_a_sink():
    time = numpy.linspace(0, 1e-6, 101)
    core = power.average_power_w(time, [numpy.full_like(time, 1.2)], [numpy.full_like(time, 50e-6)], 0, 1e-6)
    both = power.average_power_w(time, [numpy.full_like(time, 1.2), numpy.full_like(time, 0.05)],
                                 [numpy.full_like(time, 50e-6), numpy.full_like(time, -20e-6)], 0, 1e-6)
    assert core == pytest.approx(60e-6)
    assert both == pytest.approx(60e-6 - 1e-6)


def test_window_takes_only_its_part_of_a_pulse():
    time = numpy.array([0, 0.5e-6, 0.5e-6, 2e-6])
    amps = numpy.array([1e-3, 1e-3, 0, 0])
    volts = numpy.full(4, 1.0)
    assert power.average_power_w(time, [volts], [amps], 0, 1e-6) == pytest.approx(0.5e-3)
    assert power.average_power_w(time, [volts], [amps], 1e-6, 2e-6) == pytest.approx(0)
    assert power.average_power_w(time, [volts], [amps], 0.25e-6, 0.75e-6) == pytest.approx(0.5e-3)


def test_uneven_time_steps_are_weighted_by_duration():
    time = numpy.array([0, 0.1e-6, 1e-6])
    amps = numpy.array([0, 1e-3, 1e-3])
    volts = numpy.ones(3)
    assert power.average_power_w(time, [volts], [amps], 0, 1e-6) == pytest.approx(0.95e-3)


def test_bad_input_fails():
    time = numpy.linspace(0, 1e-6, 11)
    ones = numpy.ones(11)
    with pytest.raises(ValueError):
        power.average_power_w(time, [ones], [], 0, 1e-6)
    with pytest.raises(ValueError):
        power.average_power_w(time, [ones], [ones], 0, 2e-6)
    with pytest.raises(ValueError):
        power.average_power_w(time, [ones], [ones], 1e-6, 1e-6)
    with pytest.raises(ValueError):
        power.average_power_w(time, [ones], [ones[:5]], 0, 1e-6)
    with pytest.raises(ValueError):
        bad = ones.copy()
        bad[3] = numpy.nan
        power.average_power_w(time, [ones], [bad], 0, 1e-6)
