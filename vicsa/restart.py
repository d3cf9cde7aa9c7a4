"""Figures of the restart bench: the residual offset after a short
power-down, and the bias as the first calibration decision sees it."""

import sys

import numpy as np

from vicsa import offset, pattern
from vicsa.measure import first_crossing, value_at
from vicsa.post import BIAS, STROBE, supply_level
from vicsa.waves import WaveError, column

TABLE = "restart.txt"
CLAMP = "v(xcore.vcg)"
LOAD_METER = "i(vload_meter)"

# The load meter is read just before each rising edge, where the previous
# read's kick on VBP has died away, and has settled once every later reading
# lies within this fraction of the last
SAMPLE_BEFORE_EDGE_NS = 1.0
SETTLE_BAND = 0.05


def strobe_moment(table, cycle):
    """Time at which the strobe rises in one clock cycle."""
    time = column(table, "time")
    edge = pattern.edge_ns(cycle) * 1e-9
    fall = edge + pattern.PERIOD_NS * 0.5e-9
    supply = value_at(time, supply_level(table), edge)
    return first_crossing(time, column(table, STROBE), supply / 2, +1, edge, fall)


def at_strobes(table, shift):
    """VBP and VCG at the strobe of the first calibration decision, and how
    far each lies from its value at the strobe of the last search read."""
    time = column(table, "time")
    first = strobe_moment(table, pattern.sign_cycle(shift))
    last = strobe_moment(table, pattern.offset_window(shift)[1])
    found = {}
    for name, signal in (("vbp", BIAS), ("vcg", CLAMP)):
        wave = column(table, signal)
        found[f"{name}_first_v"] = value_at(time, wave, first)
        found[f"{name}_error_mv"] = (value_at(time, wave, first) - value_at(time, wave, last)) * 1e3
    return found


def settle_ns(table, shift):
    """Time from the supply's return until the load meter, read once a
    cycle, stays within SETTLE_BAND of its last reading."""
    time = column(table, "time")
    meter = column(table, LOAD_METER)
    back = pattern.restart_supply_ns()[3]
    first = int(np.ceil((back + SAMPLE_BEFORE_EDGE_NS - pattern.FIRST_EDGE_NS) / pattern.PERIOD_NS))
    moments = [pattern.edge_ns(index) - SAMPLE_BEFORE_EDGE_NS
               for index in range(first, pattern.offset_window(shift)[1] + 1)]
    readings = [value_at(time, meter, moment * 1e-9) for moment in moments]
    final = readings[-1]
    if not final > 0:
        raise WaveError(f"the load meter reads {final * 1e6:.3f} uA at the end, no bias current")
    settled = len(readings) - 1
    while settled > 0 and abs(readings[settled - 1] / final - 1) <= SETTLE_BAND:
        settled -= 1
    return moments[settled] - back


def figures(table):
    """The worst residual after the restart, the trim codes, the bias at the
    first decision and the load current's settling."""
    shift = pattern.restart_shift()
    bias = at_strobes(table, shift)
    bias["settle_ns"] = settle_ns(table, shift)
    print(f"restart: at the first decision VBP {bias['vbp_first_v']:.3f} V ({bias['vbp_error_mv']:+.1f} mV), "
          f"VCG {bias['vcg_first_v']:.3f} V ({bias['vcg_error_mv']:+.1f} mV) from their values in the last read, "
          f"load current settled {bias['settle_ns']:.0f} ns after the supply", file=sys.stderr)
    found, codes = offset.figures(table, shift, bench="restart")
    found.update(bias)
    return found, codes


def main(argv=None):
    return offset.report(argv, __doc__.splitlines()[0], TABLE, "restart", figures)


if __name__ == "__main__":
    sys.exit(main())
