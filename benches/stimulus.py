# ----------------------------------------------------------------------------
# stimulus.py    the lane's rate, drive levels and sources, for the block runs and the lane bench
# ----------------------------------------------------------------------------

RATE = 12e9
UNIT = 1 / RATE
EDGE = 20e-12
SWING = 0.4
DRIVER_CM = 0.35

# The retiming latches hold their state as charge on inverter gates, so the
# operating point has nodes that only off devices reach. A 100 Mohm shunt on
# every node (7 nA at most, a 100 ns time constant on 1 fF against 0.67 ns of
# holding) lets gmin stepping converge at every corner; 1 Gohm failed at ss.
OPTIONS = ".options reltol=2e-3 vntol=1e-5 rshunt=1e8"


def pwl(levels, start, unit=UNIT, edge=EDGE):
    """Points of an NRZ of levels from start on, each edge centred on its bit boundary."""
    points = [(0.0, 0.0), (start - edge / 2, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels):
        if level != previous:
            boundary = start + index * unit
            if boundary - edge / 2 > points[-1][0]:
                points.append((boundary - edge / 2, previous))
            points.append((boundary + edge / 2, level))
            previous = level
    return points


def pwl_text(name, node, points, scale, offset):
    words = " ".join(f"{time:.6e} {offset + scale * value:.6f}" for time, value in points)
    return f"{name} {node} 0 pwl({words})"


# Every corner of a pulse or pwl source is a breakpoint, after which ngspice
# restarts at a tenth of its last step. The lane's 2,300 corners cost a third
# of its time points, so data and clocks come from B-source tables, which set
# none. The edges are the same.

def table_text(name, node, points, scale=1.0, offset=0.0, factor=""):
    """A B-source of the table offset + scale * value, times factor (an expression such as {vdd}) if given.

    ngspice carries a B-source's pwl on past its last point along the last segment, so a table that ends on an
    edge would keep ramping. The last value is therefore held for a second more.
    """
    held = [*points, (points[-1][0] + 1.0, points[-1][1])]
    words = ", ".join(f"{time:.6e}, {offset + scale * value:.6f}" for time, value in held)
    return f"{name} {node} 0 v = {factor + ' * ' if factor else ''}pwl(time, {words})"
