"""Synthetic core waveforms with known figures."""

import numpy as np

from vicsa import pattern, post

STEP = 20e-12
STROBE_DELAY = 3e-9
STROBE_WIDTH = 2e-9


def core_table(accesses, supply=1.3, delays=None, ready_edge=None, flip=None, currents=None,
               bias=None, codes=(0b00010, 0b10000, 0b01111, 0b11011)):
    """A table as the core benches write it.

    Q follows each read, delays[bit] seconds after its clock edge (default
    5 ns); flip names one (read number, bit) to be read wrong; currents maps a
    supply domain to its current as a function of time (default 0); bias(time)
    gives V(VBP) (default 0.9 V); codes are the trim codes that T holds from
    READY on, code 0 before. READY rises at the falling clock edge of cycle
    ready_edge, and the strobe STROBE_DELAY after every rising edge.
    """
    delays = delays or {}
    currents = currents or {}
    if ready_edge is None:
        ready_edge = pattern.RESET_EDGES + pattern.CAL_EDGES - 1
    stop = pattern.stop_ns(accesses) * 1e-9 + 400e-9
    time = np.arange(0.0, stop, STEP)
    table = {"time": time}
    for domain in post.DOMAINS:
        table[f"v(vdd_{domain})"] = np.full_like(time, supply)
        current = currents.get(domain)
        table[f"i(v{domain})"] = -current(time) if current else np.zeros_like(time)

    clock = np.zeros_like(time)
    strobe = np.zeros_like(time)
    for index in range(pattern.last_edge(accesses) + 1):
        edge = pattern.edge_ns(index) * 1e-9
        clock[(time >= edge) & (time < edge + pattern.PERIOD_NS * 0.5e-9)] = supply
        rise = edge + STROBE_DELAY
        strobe[(time >= rise) & (time < rise + STROBE_WIDTH)] = supply
    table["v(clk)"] = clock
    table[post.STROBE] = strobe
    table[post.BIAS] = bias(time) if bias else np.full_like(time, 0.9)

    ready_at = (pattern.edge_ns(ready_edge) + pattern.PERIOD_NS / 2) * 1e-9 + 0.3e-9
    ready = np.where(time >= ready_at, supply, 0.0)
    table["v(ready)"] = ready
    for k, code in enumerate(codes):
        for position, name in enumerate(post.TRIM_BITS[k]):
            bit = (code >> (4 - position)) & 1
            table[name] = np.where(time >= ready_at, supply * bit, 0.0)

    for bit in range(pattern.WORD_BITS):
        level = np.zeros_like(time)
        for number, (index, data) in enumerate(pattern.expected_reads(accesses)):
            value = (data >> bit) & 1
            if flip == (number, bit):
                value ^= 1
            moment = pattern.edge_ns(index) * 1e-9 + delays.get(bit, 5e-9)
            level[time >= moment] = supply * value
        table[f"v(q{bit})"] = level
    return table


def write_table(table, path):
    """Write a table as ngspice's wrdata does, names on the first line."""
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def recal_table(accesses, supplies=(1.3, 1.95), before=(0b00010, 0b10000, 0b01111, 0b11011),
                after=(0b00011, 0b10001, 0b01110, 0b11010), ready_delay_edges=None, flip=None):
    """A table as the recalibration bench writes it.

    Every supply ramps from supplies[0] to supplies[1] where the sequence
    says, and every voltage but V(VBP) follows it. READY falls at the falling
    edge after the one that registers REQ and returns ready_delay_edges
    after the registering edge (default RECAL_EDGES); T holds the codes
    before until READY falls, 0 during the search, and the codes after once
    READY is back.
    """
    table = core_table(accesses, supply=1.0, codes=before, flip=flip)
    time = table["time"]
    start, stop = (moment * 1e-9 for moment in pattern.recal_ramp_ns(accesses))
    level = np.interp(time, [start, stop], supplies)
    for name in table:
        if name.startswith("v(") and name != post.BIAS:
            table[name] = table[name] * level

    if ready_delay_edges is None:
        ready_delay_edges = pattern.RECAL_EDGES
    registered = (pattern.request_ns(accesses)[0] + pattern.PERIOD_NS / 2 - pattern.SETTLE_NS) * 1e-9 + 0.3e-9
    restart = registered + pattern.PERIOD_NS * 1e-9
    back = registered + ready_delay_edges * pattern.PERIOD_NS * 1e-9
    searching = (time >= restart) & (time < back)
    table["v(ready)"][searching] = 0.0
    for k, code in enumerate(after):
        for position, name in enumerate(post.TRIM_BITS[k]):
            bit = (code >> (4 - position)) & 1
            table[name][searching] = 0.0
            table[name][time >= back] = level[time >= back] * bit
    return table


def reset_table(accesses, before=(0b00010, 0b10000, 0b01111, 0b11011), after=(0b00011, 0b10001, 0b01110, 0b11010),
                ready_delay_edges=None, flip=None, glitches=()):
    """A table as the reset benches write it, at 1.8 V.

    CAL rises as RST_N falls and CAL_L at the next falling clock edge; READY
    falls with CAL and returns ready_delay_edges falling edges after reset
    release (default CAL_EDGES + 1, the logic's own count). T holds the codes
    before until RST_N falls, 0 during reset and the search, and the codes
    after once READY is back. glitches lists (time, volts) pulses of 0.2 ns
    on WE0, which is otherwise low.
    """
    supply = 1.8
    table = core_table(accesses, supply=supply, codes=before, flip=flip)
    time = table["time"]
    asserted, released = (moment * 1e-9 for moment in pattern.reset_window_ns(accesses))
    interrupted, first_after = post.reset_cycles(accesses)
    if ready_delay_edges is None:
        ready_delay_edges = pattern.CAL_EDGES + 1
    back = (pattern.edge_ns(interrupted + pattern.RESET_HOLD_CYCLES) + pattern.PERIOD_NS / 2) * 1e-9 \
        + (ready_delay_edges - 1) * pattern.PERIOD_NS * 1e-9 + 0.3e-9
    latched = (pattern.edge_ns(interrupted) + pattern.PERIOD_NS / 2) * 1e-9 + 0.2e-9
    searching = (time >= asserted + 0.2e-9) & (time < back)

    table["v(ready)"][searching] = 0.0
    cal = np.where(table["v(ready)"] > 0, 0.0, supply)
    table["v(cal)"] = cal
    table["v(xcore.cal_l)"] = np.where((time >= asserted) & (time < latched), 0.0, cal)
    for k, code in enumerate(after):
        for position, name in enumerate(post.TRIM_BITS[k]):
            bit = (code >> (4 - position)) & 1
            table[name][searching] = 0.0
            table[name][time >= back] = supply * bit

    enable = np.zeros_like(time)
    for moment, volts in glitches:
        enable[(time >= moment) & (time < moment + 0.2e-9)] = volts
    table["v(xcore.we0)"] = enable
    return table


def search_levels(trip, bits=9, step=31.25e-9):
    """The levels that the offset bench's instrument visits for an amplifier
    that decides 1 below trip amperes: one for each decision, then the level
    that they leave."""
    code = 1 << (bits - 1)
    levels = []
    for bit in range(bits - 1, -1, -1):
        level = (code - (1 << (bits - 1))) * step
        levels.append(level)
        if not level < trip:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    levels.append((code - (1 << (bits - 1))) * step)
    return levels


def offset_table(trips, supply=1.3, codes=(0b00010, 0b10000, 0b01111, 0b11011), gain=1.0, ready=True, shift=0):
    """A table as the offset bench writes it.

    Amplifier k decides 1 where the current drawn from DL lies below
    trips[k]. Each level of its search is drawn from the falling edge before
    its read, times gain as the meters see it, from DL where positive and
    from DLB where negative, and Q follows 5 ns after the rising edge. T
    holds codes and CAL is low from READY on, which rises at the falling edge
    before the first read unless ready is False. The search runs shift
    periods later than the offset bench's.
    """
    first, last = pattern.offset_window(shift)
    time = np.arange(0.0, pattern.offset_stop_ns(shift) * 1e-9 + 1e-9, STEP)
    table = {"time": time, "v(vdd_array)": np.full_like(time, supply)}
    clock = np.zeros_like(time)
    strobe = np.zeros_like(time)
    for index in range(last + 1):
        edge = pattern.edge_ns(index) * 1e-9
        clock[(time >= edge) & (time < edge + pattern.PERIOD_NS * 0.5e-9)] = supply
        rise = edge + STROBE_DELAY
        strobe[(time >= rise) & (time < rise + STROBE_WIDTH)] = supply
    table["v(clk)"] = clock
    table[post.STROBE] = strobe

    ready_at = (pattern.edge_ns(first - 1) + pattern.PERIOD_NS / 2) * 1e-9 + 0.3e-9
    table["v(ready)"] = np.where(time >= ready_at, supply, 0.0) if ready else np.zeros_like(time)
    table["v(cal)"] = supply - table["v(ready)"]
    for k, code in enumerate(codes):
        for position, name in enumerate(post.TRIM_BITS[k]):
            bit = (code >> (4 - position)) & 1
            table[name] = np.where(time >= ready_at, supply * bit, 0.0)

    for k, trip in enumerate(trips):
        drawn = np.zeros_like(time)
        output = np.zeros_like(time)
        for index, level in zip(range(first, last + 1), search_levels(trip)):
            edge = pattern.edge_ns(index) * 1e-9
            drawn[time >= edge - pattern.PERIOD_NS * 0.5e-9] = level * gain
            output[time >= edge + 5e-9] = supply * (level < trip)
        table[f"i(v.xlogic.xinject_dl{k}.vmeter)"] = np.maximum(drawn, 0.0)
        table[f"i(v.xlogic.xinject_dlb{k}.vmeter)"] = np.maximum(-drawn, 0.0)
        table[f"v(q{k})"] = output
    return table


def restart_table(trips, settle_tau=40e-9, clamp_tau=100e-9, load=10e-6, **options):
    """A table as the restart bench writes it: the offset bench's search
    after a supply that is off from RESTART_FALL_NS and back as the restart
    bench's. After the supply's return the load meter rises to load with
    time constant settle_tau, VCG falls from 0.87 V to 0.37 V with clamp_tau,
    and VBP rises from 0.7 V to 0.9 V with clamp_tau."""
    table = offset_table(trips, shift=pattern.restart_shift(), **options)
    time = table["time"]
    fall, off, rise, back = (moment * 1e-9 for moment in pattern.restart_supply_ns())
    supply = table["v(vdd_array)"][0]
    table["v(vdd_array)"] = np.interp(time, [0.0, fall, off, rise, back, time[-1]],
                                      [supply, supply, 0.0, 0.0, supply, supply])
    since = np.maximum(time - back, 0.0)
    table["i(vload_meter)"] = np.where(time > back, load * (1 - np.exp(-since / settle_tau)), 0.0)
    table["v(xcore.vcg)"] = 0.37 + 0.5 * np.exp(-since / clamp_tau)
    table["v(xcore.vbp)"] = 0.9 - 0.2 * np.exp(-since / clamp_tau)
    return table
