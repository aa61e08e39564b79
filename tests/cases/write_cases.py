# Write bench waveforms

from vigillatch.benches import write

VDD = 3.3
GRID = 2e-12            # s, row spacing


def levels(value, vdd):
    """A, B and Q of a bit that holds value."""
    return [vdd, 0.0, vdd] if value else [0.0, vdd, 0.0]


def table(bit, crossings, vdd=VDD, reach=1.0, lost=(), after=None):
    """wrdata text of the bench's transient with ideal ramps. Write k ramps from the
    50% point of its enable edge and passes the bit's holding point crossings[k]
    seconds later (None: it never moves). reach is the share of the swing that a ramp
    covers. A write listed in lost falls back to where it began when its pulse ends,
    and after sets the share of the swing held from the end of each pulse."""
    times = write.schedule()
    enable = write.enable_points(times, vdd)
    starts = [when["edge"] + write.EDGE / 2 for when in times]
    state = levels(write.WRITES[0][1], vdd)
    phase, base = -1, state
    rows = []
    for step in range(int(round((times[-1]["check"] + write.EDGE) / GRID)) + 1):
        now = step * GRID

        # start the next write from where the bit stands
        if phase + 1 < len(starts) and now >= starts[phase + 1]:
            phase += 1
            base = state
        if phase >= 0:
            value = write.WRITES[phase][0]
            crossing = crossings[phase]
            share = 0.0
            if crossing is not None:
                # A - B crosses at half the ramp, and node a travels share of the supply by the crossing
                ramp = 2 * crossing if bit.share is None else crossing / bit.share
                share = min((now - starts[phase]) / ramp, reach)
            released = now >= times[phase]["end"] + write.EDGE
            if released and phase in lost:
                share = 0.0
            elif released and after is not None:
                share = after
            state = [x + share * (y - x) for x, y in zip(base, levels(value, vdd))]
        rows.append([now, interpolate(enable, now), *state])
    return "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"


def interpolate(points, now):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= now <= end and end > start:
            return low + (now - start) / (end - start) * (high - low)
    return points[-1][1]
