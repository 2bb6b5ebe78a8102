import numpy as np

SETTLED = 0.1                       # share of the swing that a settled node may lie from its rail
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


class MeasureError(Exception):
    pass


def sense_name(edge):
    return "rising" if edge > 0 else "falling"


def waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("a waveform needs two or more points, with as many times as values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not a number")
    return t, v


def crossings(t, v, level):
    """Times at which v passes level, each with +1 for rising and -1 for falling."""
    t, v = waveform(t, v)
    above = v >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def window(t, v, start, stop):
    t, v = waveform(t, v)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, v)


def check_settled(value, vdd, edge, what):
    rail = vdd if edge > 0 else 0.0
    if abs(value - rail) > SETTLED * vdd:
        raise MeasureError(f"{what} is at {value:.4g} V, more than {SETTLED:.0%} of {vdd:g} V from its rail")


def last_crossing(times, values, level, edge, before=None):
    found = [time for time, sense in crossings(times, values, level) if sense == edge and (before is None or time <= before)]
    return found[-1] if found else None


def delay(t, vin, vout, vdd, start, stop, input_edge, output_edge):
    """Input 50% to the output's last 50% crossing, so a runt before the real edge does not count."""
    times, values = window(t, vin, start, stop)
    found = crossings(times, values, DELAY_LEVEL * vdd)
    if len(found) != 1 or found[0][1] != input_edge:
        raise MeasureError(f"the input crosses 50% {len(found)} times in the window, where one {sense_name(input_edge)} edge is needed")
    times, values = window(t, vout, start, stop)
    check_settled(values[-1], vdd, output_edge, "the output at the end of the window")
    end = last_crossing(times, values, DELAY_LEVEL * vdd, output_edge)
    if end is None:
        raise MeasureError(f"the output never crosses 50% {sense_name(output_edge)}")
    return end - found[0][0]


def transition(t, v, vdd, start, stop, edge):
    """20% to 80% time of the node's last edge in the window."""
    times, values = window(t, v, start, stop)
    check_settled(values[-1], vdd, edge, "the output at the end of the window")
    first, last = (SLEW_LOW, SLEW_HIGH) if edge > 0 else (SLEW_HIGH, SLEW_LOW)
    end = last_crossing(times, values, last * vdd, edge)
    if end is None:
        raise MeasureError(f"the output never reaches {last:.0%} {sense_name(edge)}")
    begin = last_crossing(times, values, first * vdd, edge, before=end)
    if begin is None:
        raise MeasureError(f"the output never passes {first:.0%} {sense_name(edge)} before it reaches {last:.0%}")
    return end - begin


def integral(t, y, start, stop):
    times, values = window(t, y, start, stop)
    return float(np.trapezoid(values, times))


def supply_energy(t, current, vdd, start, stop):
    """Energy drawn from an ideal supply, whose ngspice branch current is negative while it delivers."""
    return -vdd * integral(t, current, start, stop)


def charge_over_swing(t, current, v, vdd, start, stop):
    """Capacitance of a pin driven by an ideal source, from the charge it delivers over one full edge."""
    times, values = window(t, v, start, stop)
    for value, where in ((values[0], "starts"), (values[-1], "ends")):
        if min(abs(value), abs(value - vdd)) > SETTLED * vdd:
            raise MeasureError(f"the pin {where} at {value:.4g} V, more than {SETTLED:.0%} of {vdd:g} V from a rail")
    swing = values[-1] - values[0]
    if abs(swing) < (1 - 2 * SETTLED) * vdd:
        raise MeasureError(f"the pin swings {swing:.4g} V, not from one rail to the other")
    return -integral(t, current, start, stop) / swing


def threshold(vin, vout, vdd, output_edge):
    """Input voltage at which the output of one DC sweep crosses VDD/2, the sweep starting at the other rail."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.size < 2:
        raise MeasureError("a sweep needs two or more points, with as many inputs as outputs")
    steps = np.diff(vin)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the swept input does not move one way")
    check_settled(vout[0], vdd, -output_edge, "the output at the start of the sweep")
    check_settled(vout[-1], vdd, output_edge, "the output at the end of the sweep")
    found = crossings(np.arange(vin.size), vout, DELAY_LEVEL * vdd)
    if len(found) != 1:
        raise MeasureError(f"the output crosses VDD/2 {len(found)} times in one sweep")
    position = found[0][0]
    return float(np.interp(position, np.arange(vin.size), vin))
