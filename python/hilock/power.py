"""Supply power and energy per bit."""

import numpy as np

from .eye import waveform


def energy_per_bit(time, supply_current, vdd, ui, start, stop):
    """Mean power drawn from vdd between start and stop, times one UI.

    supply_current is the current through the supply source as ngspice reports it,
    negative while the source delivers power, so the power is -vdd times its mean.
    Returns (power in W, energy in J).
    """
    time, supply_current = waveform(time, supply_current, "supply current")
    if not (ui > 0 and vdd > 0):
        raise ValueError("ui and vdd must be positive")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start}..{stop} is not inside the record {time[0]}..{time[-1]}")

    # Integrate on the record's own points, with the window's ends interpolated
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    current = np.interp(points, time, supply_current)
    power = -vdd * np.trapezoid(current, points) / (stop - start)
    if power <= 0:
        raise ValueError(f"the supply delivers no power ({power:.3g} W): check the current's sign")
    return power, power * ui
