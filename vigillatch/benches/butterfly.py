# Butterfly lobes of a storage loop

import math
import pathlib
import warnings

import numpy

# read curves written by the storage deck: forced node, read node
CURVES = (("high_fa", True), ("high_fb", False), ("low_fa", False), ("low_fb", True))
TURN_BACK = 0.1             # of VDD, largest step of a read curve back against its branch
FORCED_WOBBLE = 1e-3        # of VDD, largest step of a forced node back, from its forcing conductance
GRID = 4000


class CurveError(RuntimeError):
    pass


def lobe(forced_x, read_y, read_x, forced_y, tolerance=1e-3):
    """Side in V of the largest square in the lobe at (VDD, 0), from a curve swept in x
    from the held state and one swept in y, both in the held state's frame. The
    square is found on axes rotated by 45 degrees, as the largest diagonal gap
    between the curves divided by the square root of 2. The lobe is the first region
    from the held state in which the gap opens, and it must close again where the
    curves cross at the metastable point. A loop with one crossing has no such
    region, and its lobe is 0."""
    root2 = math.sqrt(2.0)
    u_low, v_low = (forced_x - read_y) / root2, (forced_x + read_y) / root2
    u_high, v_high = (read_x - forced_y) / root2, (read_x + forced_y) / root2

    # interpolate both curves along the rotated axis, from the held state inward
    top = min(u_low.max(), u_high.max())
    bottom = max(u_low.min(), u_high.min())
    if not top > bottom:
        return 0.0
    grid = numpy.linspace(top, bottom, GRID)
    order_low, order_high = numpy.argsort(u_low), numpy.argsort(u_high)
    gap = (numpy.interp(grid, u_high[order_high], v_high[order_high])
           - numpy.interp(grid, u_low[order_low], v_low[order_low]))

    # Keep the first open region that closes again. The held state may sit just inside
    # the sweep, so a thin region of the other sign can come before it.
    opened = numpy.flatnonzero(gap > tolerance)
    if opened.size == 0:
        return 0.0
    start = opened[0]
    closed = numpy.flatnonzero(gap[start:] < -tolerance)
    if closed.size == 0:
        return 0.0
    return float(gap[start:start + closed[0]].max() / root2)


def read_table(path, columns):
    """Rows of a wrdata file, refused when missing, garbled or short."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no data was written")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 50 or data.shape[1] != columns:
        raise CurveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected at least 50 of {columns}")
    if not numpy.all(numpy.isfinite(data)):
        raise CurveError(f"{path}: data holds nan or inf")
    return data


def check_curve(forced, read, falling, vdd, where):
    """Refuse a curve that is not swept from its held state over the whole supply,
    or whose read node jumps back against its branch."""
    if forced.size < 50:
        raise CurveError(f"{where}: {forced.size} points")
    steps = numpy.diff(forced) * (-1 if falling else 1)
    if steps.min() < -FORCED_WOBBLE * vdd or forced[-1] - forced[0] == 0 or (forced[-1] < forced[0]) != falling:
        raise CurveError(f"{where}: forced node is not swept {'down' if falling else 'up'}")
    if abs(forced.max() - forced.min() - vdd) > 0.01 * vdd:
        raise CurveError(f"{where}: sweep spans {forced.max() - forced.min():.4g} V, not VDD = {vdd:.4g} V")

    # an inverting gate reads the opposite way, so a read step the other way is a jump between branches
    backward = (numpy.diff(despiked(read)) * (1 if falling else -1)).min()
    if backward < -TURN_BACK * vdd:
        raise CurveError(f"{where}: read node turns back by {-backward:.4g} V")


def despiked(read):
    """The read curve with every point that lies outside both of its neighbours
    replaced by their median. At the lowest supplies ngspice leaves such lone
    points where the device currents fall below 1e-16 A."""
    middle = numpy.median(numpy.stack([read[:-2], read[1:-1], read[2:]]), axis=0)
    return numpy.concatenate([read[:1], middle, read[-1:]])


def lobes_of(curves, vdd, where=""):
    """Both lobes in V, (A high, A low), from the four curves {name: (forced, read)}.
    A lobe whose curves are refused is None when the other lobe is 0, because the
    smaller lobe is 0 whatever it holds, as when one node of a broken bit floats."""
    tolerance = 1e-3 * vdd
    found, refused = [], []
    for state, (x_name, y_name) in (("high", ("high_fa", "high_fb")), ("low", ("low_fb", "low_fa"))):
        try:
            for name in (x_name, y_name):
                if name not in curves:
                    raise CurveError(f"{where}: no curve {name}")
                check_curve(*curves[name], dict(CURVES)[name], vdd, f"{where} {name}".strip())
        except CurveError as error:
            found.append(None)
            refused.append(error)
            continue

        # x is the node forced in the first curve, y the other; A high puts x on A, A low on B
        forced_x, read_y = curves[x_name]
        forced_y, read_x = curves[y_name]
        found.append(lobe(forced_x, despiked(read_y), despiked(read_x), forced_y, tolerance))
    if refused and (len(refused) == 2 or min(value for value in found if value is not None) > 0):
        raise refused[0]
    return tuple(found)


def smallest(lobes):
    """The smaller lobe, of those that were measured."""
    return min(value for value in lobes if value is not None)


def lobes(folder, vdd):
    """Both lobes in V from four files of forced and read columns, one a curve."""
    folder = pathlib.Path(folder)
    curves = {}
    for name, _ in CURVES:
        data = read_table(folder / f"{name}.txt", 2)
        curves[name] = (data[:, 0], data[:, 1])
    return lobes_of(curves, vdd, str(folder))
