"""Figures of the offset bench: each amplifier's trip point in reads after
calibration, from the table that its deck writes."""

import argparse
import os
import sys

from vicsa import pattern
from vicsa.measure import first_crossing, logic_level, value_at
from vicsa.post import STROBE, codes_at, supply_level
from vicsa.waves import WaveError, column, read_table

TABLE = "offset.txt"
AMPLIFIERS = 4

# Q is read just before the falling edge, where the instrument takes it
SAMPLE_BEFORE_FALL_NS = 0.3

# The instrument's code step is 31.25 nA, so the reads that close a search
# lie one step apart; a wider bracket means that the search went astray
WIDEST_BRACKET = 0.1e-6

# The search's second read lies 4 uA from its first, so meters that see the
# reads span less than half that are not measuring the drawn current
NARROWEST_SPAN = 2e-6


def meter(table, k, side):
    """Current drawn through amplifier k's injector on DL or DLB."""
    line = "dl" if side == "dl" else "dlb"
    return column(table, f"i(v.xlogic.xinject_{line}{k}.vmeter)")


def trip_point(reads):
    """The current at which the decision turns from 1 to 0, from (current,
    decision) pairs. More current drawn from DL turns the decision to 0, so
    it is the mean of the largest current that gave 1 and the smallest that
    gave 0. Near the trip an amplifier can decide a level both ways in two
    reads, since each read's decision moves the next one's trip slightly,
    and where the two overlap by no more than a bracket the trip is their
    mean. A read left undecided between them is taken as the trip."""
    ones = [current for current, decision in reads if decision == 1]
    zeros = [current for current, decision in reads if decision == 0]
    if not ones or not zeros:
        found = "1" if ones else "0" if zeros else "no decision"
        raise WaveError(f"every read of the search gave {found}; the trip lies outside its range")
    low, high = max(ones), min(zeros)
    if low - high > WIDEST_BRACKET:
        raise WaveError(f"a read gave 1 at {low * 1e6:+.3f} uA and another 0 at {high * 1e6:+.3f} uA")
    if low >= high:
        return (low + high) / 2
    for current, decision in reads:
        if decision is None:
            if low < current < high:
                return current
            raise WaveError(f"a read at {current * 1e6:+.3f} uA was left undecided outside the bracket")
    if high - low > WIDEST_BRACKET:
        raise WaveError(f"the search closed only to {low * 1e6:+.3f} to {high * 1e6:+.3f} uA")
    return (low + high) / 2


def search_reads(table, k, shift=0):
    """(current at the strobe, decision) of amplifier k in each read of the
    search, shift periods after the offset bench's."""
    time = column(table, "time")
    strobe = column(table, STROBE)
    output = column(table, f"v(q{k})")
    drawn = meter(table, k, "dl") - meter(table, k, "dlb")
    reads = []
    first, last = pattern.offset_window(shift)
    for index in range(first, last + 1):
        edge = pattern.edge_ns(index) * 1e-9
        fall = edge + pattern.PERIOD_NS * 0.5e-9
        supply = value_at(time, supply_level(table), edge)
        moment = first_crossing(time, strobe, supply / 2, +1, edge, fall)
        decided = logic_level(value_at(time, output, fall - SAMPLE_BEFORE_FALL_NS * 1e-9), supply)
        reads.append((value_at(time, drawn, moment), decided))
    currents = [current for current, _ in reads]
    if max(currents) - min(currents) < NARROWEST_SPAN:
        raise WaveError(f"the meters of amplifier {k} saw the search's currents span only "
                        f"{(max(currents) - min(currents)) * 1e6:.3f} uA")
    return reads


def check_ready(table, shift=0):
    """Fail unless READY is high and CAL low before the search."""
    time = column(table, "time")
    moment = (pattern.edge_ns(pattern.offset_window(shift)[0]) - 0.5) * 1e-9
    supply = value_at(time, supply_level(table), moment)
    levels = {signal: logic_level(value_at(time, column(table, f"v({signal})"), moment), supply)
              for signal in ("cal", "ready")}
    if levels != {"cal": 0, "ready": 1}:
        raise WaveError(f"before the search CAL is {levels['cal']} and READY {levels['ready']}, 0 and 1 expected")


def worst(values):
    """The largest magnitude of a list of figures."""
    if not values:
        raise ValueError("no figures to take the worst of")
    return max(abs(value) for value in values)


def figures(table, shift=0, bench="offset"):
    """The worst residual of the four amplifiers, and their codes."""
    check_ready(table, shift)
    codes = codes_at(table, (pattern.edge_ns(pattern.offset_window(shift)[0]) - 0.5) * 1e-9)
    residuals = []
    for k in range(AMPLIFIERS):
        residuals.append(trip_point(search_reads(table, k, shift)))
        print(f"{bench}: amplifier {k}, code {codes[k]:05b}, {residuals[k] * 1e6:+.3f} uA in reads",
              file=sys.stderr)
    return {"residual_ua": worst(residuals) * 1e6}, codes


def report(argv, description, table, bench, found_in):
    """Read a bench's table from its run folder and print its figures and
    trim codes, or say why it could not."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        found, codes = found_in(read_table(os.path.join(arguments.dir, table)))
    except (WaveError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    for k, code in enumerate(codes):
        print(f"trim_code_{k} = {code}")
    return 0


def main(argv=None):
    return report(argv, __doc__.splitlines()[0], TABLE, "offset", figures)


if __name__ == "__main__":
    sys.exit(main())
