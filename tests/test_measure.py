import numpy as np
import pytest

from whetsync.char import measure

VDD = 1.8


def ramp(t, start, duration, rising=True):
    """Straight ramp between the rails, starting at start."""
    share = np.clip((t - start) / duration, 0, 1)
    return VDD * (share if rising else 1 - share)


def test_crossings_interpolate_both_senses():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.25) == [(0.25, 1), (1.75, -1)]


@pytest.mark.parametrize("values", [np.array([0.0, np.nan, 1.0]), np.array([0.0, 1.0])])
def test_crossings_refuse_nan_and_unequal_lengths(values):
    with pytest.raises(measure.MeasureError):
        measure.crossings(np.array([0.0, 1.0, 2.0]), values, 0.5)


def test_delay_and_transition_of_straight_ramps():
    t = np.linspace(0, 10e-9, 10001)
    vin = ramp(t, 1e-9, 0.1e-9)
    vout = ramp(t, 1.2e-9, 1e-9)
    assert measure.delay(t, vin, vout, VDD, 0.5e-9, 9e-9, 1, 1) == pytest.approx(0.65e-9, abs=1e-14)
    assert measure.transition(t, vout, VDD, 0.5e-9, 9e-9, 1) == pytest.approx(0.6e-9, abs=1e-14)


def test_falling_output_of_a_rising_input():
    t = np.linspace(0, 10e-9, 10001)
    vin = ramp(t, 1e-9, 0.1e-9)
    vout = ramp(t, 1.2e-9, 1e-9, rising=False)
    assert measure.delay(t, vin, vout, VDD, 0.5e-9, 9e-9, 1, -1) == pytest.approx(0.65e-9, abs=1e-14)
    assert measure.transition(t, vout, VDD, 0.5e-9, 9e-9, -1) == pytest.approx(0.6e-9, abs=1e-14)
    with pytest.raises(measure.MeasureError):
        measure.delay(t, vin, vout, VDD, 0.5e-9, 9e-9, 1, 1)


def test_runt_before_the_edge_does_not_count():
    t = np.linspace(0, 10e-9, 10001)
    vin = ramp(t, 1e-9, 0.1e-9)
    runt = 0.7 * VDD * np.exp(-(((t - 1.5e-9) / 0.1e-9) ** 2))
    vout = np.maximum(ramp(t, 3e-9, 1e-9), runt)
    assert measure.delay(t, vin, vout, VDD, 0.5e-9, 9e-9, 1, 1) == pytest.approx(2.45e-9, abs=1e-14)
    assert measure.transition(t, vout, VDD, 0.5e-9, 9e-9, 1) == pytest.approx(0.6e-9, abs=1e-14)


@pytest.mark.parametrize("end, settled", [(0.905 * VDD, True), (0.895 * VDD, False)])
def test_output_must_settle_within_a_tenth_of_its_rail(end, settled):
    t = np.linspace(0, 10e-9, 10001)
    vin = ramp(t, 1e-9, 0.1e-9)
    vout = end * np.clip((t - 1.2e-9) / 1e-9, 0, 1)
    if settled:
        measure.delay(t, vin, vout, VDD, 0.5e-9, 9e-9, 1, 1)
        measure.transition(t, vout, VDD, 0.5e-9, 9e-9, 1)
    else:
        with pytest.raises(measure.MeasureError):
            measure.delay(t, vin, vout, VDD, 0.5e-9, 9e-9, 1, 1)
        with pytest.raises(measure.MeasureError):
            measure.transition(t, vout, VDD, 0.5e-9, 9e-9, 1)


def test_input_with_two_edges_in_the_window_fails():
    t = np.linspace(0, 10e-9, 10001)
    vin = ramp(t, 1e-9, 0.1e-9) - ramp(t, 4e-9, 0.1e-9) + ramp(t, 6e-9, 0.1e-9)
    vout = ramp(t, 1.2e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.delay(t, vin, vout, VDD, 0.5e-9, 9e-9, 1, 1)


def test_output_that_never_switches_fails():
    t = np.linspace(0, 10e-9, 10001)
    vin = ramp(t, 1e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.delay(t, vin, np.full_like(t, VDD), VDD, 0.5e-9, 9e-9, 1, 1)


def test_nan_time_fails():
    t = np.linspace(0, 10e-9, 10001)
    vin = ramp(t, 1e-9, 0.1e-9)
    vout = ramp(t, 1.2e-9, 1e-9)
    t[5000] = np.nan
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.delay(t, vin, vout, VDD, 0.5e-9, 9e-9, 1, 1)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.transition(t, vout, VDD, 0.5e-9, 9e-9, 1)


def test_window_past_the_waveform_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.transition(t, ramp(t, 1e-9, 1e-9), VDD, 0.5e-9, 10.5e-9, 1)


def test_supply_energy_and_charge_over_swing():
    t = np.linspace(0, 4e-9, 4001)
    capacitance = 3e-15
    vin = ramp(t, 1e-9, 1e-9)
    current = -capacitance * np.gradient(vin, t)
    assert measure.charge_over_swing(t, current, vin, VDD, 0.5e-9, 3e-9) == pytest.approx(capacitance, rel=1e-3, abs=0)
    falling = VDD - vin
    assert measure.charge_over_swing(t, -current, falling, VDD, 0.5e-9, 3e-9) == pytest.approx(capacitance, rel=1e-3, abs=0)
    assert measure.supply_energy(t, np.full_like(t, -1e-3), VDD, 1e-9, 3e-9) == pytest.approx(VDD * 2e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("low, passes", [(0.095 * VDD, True), (0.105 * VDD, False)])
def test_charge_over_swing_needs_a_pin_at_its_rails(low, passes):
    t = np.linspace(0, 4e-9, 4001)
    vin = low + (VDD - low) * np.clip((t - 1e-9) / 1e-9, 0, 1)
    current = -1e-15 * np.gradient(vin, t)
    if passes:
        measure.charge_over_swing(t, current, vin, VDD, 0.5e-9, 3e-9)
    else:
        with pytest.raises(measure.MeasureError):
            measure.charge_over_swing(t, current, vin, VDD, 0.5e-9, 3e-9)


def sweep(threshold, rising=True, points=181):
    vin = np.linspace(0, VDD, points)
    vout = np.where(vin >= threshold, VDD, 0.0)
    return (vin, vout) if rising else (vin[::-1], VDD - vout[::-1])


def test_threshold_of_a_sweep_up_and_down():
    vin, vout = sweep(1.15)
    assert measure.threshold(vin, vout, VDD, 1) == pytest.approx(1.15, abs=0.01)
    vin = np.linspace(VDD, 0, 181)
    vout = np.where(vin >= 0.6, VDD, 0.0)
    assert measure.threshold(vin, vout, VDD, -1) == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("start, passes", [(0.095 * VDD, True), (0.105 * VDD, False)])
def test_threshold_sweep_must_start_at_a_rail(start, passes):
    vin, vout = sweep(1.15)
    vout = vout.copy()
    vout[0] = start
    if passes:
        measure.threshold(vin, vout, VDD, 1)
    else:
        with pytest.raises(measure.MeasureError):
            measure.threshold(vin, vout, VDD, 1)


def test_threshold_sweep_with_two_crossings_or_a_turn_fails():
    vin, vout = sweep(1.15)
    glitch = vout.copy()
    glitch[20:25] = VDD
    with pytest.raises(measure.MeasureError):
        measure.threshold(vin, glitch, VDD, 1)
    turned = vin.copy()
    turned[50] = turned[48]
    with pytest.raises(measure.MeasureError):
        measure.threshold(turned, vout, VDD, 1)
