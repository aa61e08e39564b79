# Edge measurements on simulated waveforms

from dataclasses import dataclass

import numpy

SLEW_LOW = 0.2                  # slew thresholds, share of VDD
SLEW_HIGH = 0.8
DELAY_LEVEL = 0.5
SETTLED = 0.02                  # an output ends within this share of VDD of its rail


class EdgeError(ValueError):
    pass


def crossing(time, voltage, level, rising, after=None):
    """First time the waveform crosses level in the given sense, interpolated."""
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    offset = voltage - level
    if rising:
        hits = numpy.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        hits = numpy.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    if after is not None:
        hits = hits[time[hits + 1] > after]
    if hits.size == 0:
        sense = "rising" if rising else "falling"
        raise EdgeError(f"no {sense} crossing of {level:.4g} V")
    k = hits[0]
    return time[k] + (time[k + 1] - time[k]) * (level - voltage[k]) / (voltage[k + 1] - voltage[k])


@dataclass(frozen=True)
class Edge:
    delay: float                # s, input 50% to output 50%
    slew: float                 # s, output 20% to 80%
    input_charge: float         # C, delivered by the input source
    supply_energy: float        # J, delivered by VDD less leakage


def measure(time, source, output, supply_current, input_current, vdd, input_rises, output_rises,
            capacitive=True):
    """Delay, slew, input charge and supply energy of one switching run.

    A capacitive input's charge must have the sign of its edge; a latch's data input, which also
    carries the write current, is not held to that."""
    time = numpy.asarray(time, dtype=float)
    output = numpy.asarray(output, dtype=float)
    start, end = (0.0, vdd) if output_rises else (vdd, 0.0)
    if abs(output[0] - start) > SETTLED * vdd:
        raise EdgeError(f"output starts at {output[0]:.4g} V, not at {start:g} V")
    if abs(output[-1] - end) > SETTLED * vdd:
        raise EdgeError(f"output ends at {output[-1]:.4g} V, not settled at {end:g} V")

    middle = crossing(time, source, DELAY_LEVEL * vdd, input_rises)
    delay = crossing(time, output, DELAY_LEVEL * vdd, output_rises) - middle
    low = crossing(time, output, SLEW_LOW * vdd, output_rises)
    high = crossing(time, output, SLEW_HIGH * vdd, output_rises)
    slew = high - low if output_rises else low - high
    if slew <= 0:
        raise EdgeError(f"output slew of {slew:.4g} s")

    # Count charge and energy that the sources deliver, so a source's current is negated
    charge = -numpy.trapezoid(input_current, time)
    if capacitive and (charge > 0) != input_rises:
        raise EdgeError(f"input charge {charge:.4g} C has the wrong sign for the edge")
    power = -vdd * numpy.asarray(supply_current, dtype=float)
    leakage = 0.5 * (power[0] + power[-1]) * (time[-1] - time[0])
    energy = numpy.trapezoid(power, time) - leakage
    return Edge(delay, slew, charge, energy)
