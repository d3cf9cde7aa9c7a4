"""Vicsa read-error model"""

SIGN_BIT = 4
MAGNITUDE_BITS = (3, 2, 1, 0)


def trim_shift(sign, magnitude, steps, half=False):
    """The trip shift of a code. steps holds the current of bits 0 to 3 and
    of the half unit. A clear sign adds to DL and draws the trip up."""
    shift = sum(steps[bit] for bit in range(4) if (magnitude >> bit) & 1)
    if half:
        shift += steps[4]
    return shift if sign == 0 else -shift


def decide(offset, sign, magnitude, steps, half=False, noise=0.0):
    """An amplifier's decision: 1 where its offset with the trim lies above zero."""
    return 1 if offset + trim_shift(sign, magnitude, steps, half) + noise > 0 else 0


def logic_code(offset, steps, noise=None):
    """The code that the calibration logic's search finds. The decision at
    code 0 is the sign; bits 3 to 0 are then tried in turn, each kept where
    the decision does not flip. noise, if given, returns one decision's
    noise at each call."""
    draw = noise or (lambda: 0.0)
    sign = decide(offset, 0, 0, steps, noise=draw())
    magnitude = 0b1000
    for bit in MAGNITUDE_BITS:
        if decide(offset, sign, magnitude, steps, noise=draw()) != sign:
            magnitude &= ~(1 << bit)
        if bit:
            magnitude |= 1 << (bit - 1)
    return (sign << SIGN_BIT) | magnitude


def residual(offset, steps, code):
    """The offset left once the code and the half unit on its sign side are in."""
    return offset + trim_shift(code >> SIGN_BIT, code & 0xF, steps, half=True)
