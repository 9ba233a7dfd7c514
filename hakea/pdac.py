"""The proportional DAC read bit by bit at one integral code of a band."""

import math

import numpy as np

from hakea.model import P_BITS as BITS
# every coded reading sits between two readings at p = 0, which take out the ring's drift
MAGNITUDES = (32, 1, 2, 4, 8, 16)
SEQUENCE = (0,) + tuple(code for magnitude in MAGNITUDES for code in (magnitude, -magnitude, 0))
# a band read at the large step alone: -32, +32 and -32 again after p = 0, so that a linear drift
# drops out of the step from -32 to +32
SHORT = (0, -32, 32, -32)
TOP = 1 << (BITS - 1)


class ReadingError(ValueError):
    """A reading sequence that is missing, garbled or not the plan's."""


def steps(codes, hz):
    """{signed code: Hz from p = 0} of one band's readings in time order. In SEQUENCE each coded
    reading is taken against p = 0 straight between the zero readings either side of it, in window
    order, so a drift that is linear over the group drops out. In SHORT the steps to +32 and -32
    are taken from the one reading at p = 0, and -32 is the mean of its two readings."""
    codes = [int(code) for code in codes]
    if tuple(codes) not in (SEQUENCE, SHORT):
        raise ReadingError(f"the proportional readings run {codes}, not {list(SEQUENCE)} or {list(SHORT)}")
    hz = np.asarray(hz, dtype=float)
    if hz.shape != (len(codes),) or not np.all(np.isfinite(hz)) or np.any(hz <= 0):
        raise ReadingError(f"the proportional readings need {len(codes)} positive frequencies, got {hz!r}")
    if tuple(codes) == SHORT:
        return {TOP: float(hz[2] - hz[0]), -TOP: float((hz[1] + hz[3]) / 2 - hz[0])}
    zeros = [index for index, code in enumerate(codes) if code == 0]
    found = {}
    for index, code in enumerate(codes):
        if code == 0:
            continue
        before = max(zero for zero in zeros if zero < index)
        after = min(zero for zero in zeros if zero > index)
        rest = hz[before] + (hz[after] - hz[before]) * (index - before) / (after - before)
        found[code] = float(hz[index] - rest)
    return found


def bits(found):
    """(add bank, remove bank): the Hz step of p = +2**k and of p = -2**k, k = 0..5."""
    try:
        add = [found[1 << bit] for bit in range(BITS)]
        remove = [found[-(1 << bit)] for bit in range(BITS)]
    except KeyError as missing:
        raise ReadingError(f"no step read at p = {missing.args[0]}") from None
    for value in add + remove:
        if not math.isfinite(value):
            raise ReadingError(f"a bit's step reads {value!r} Hz")
    return add, remove


def weights(add, remove, span_bit=3):
    """Each bit's step over its binary share of the small-signal step (bit `span_bit`, p = +-8,
    taken as binary), per bank: 1 for a binary DAC."""
    result = []
    for bank in (add, remove):
        bank = [float(value) for value in bank]
        if len(bank) != BITS or not all(math.isfinite(value) for value in bank):
            raise ReadingError(f"a bank needs {BITS} finite steps, got {bank!r}")
        unit = bank[span_bit] / (1 << span_bit)
        if unit == 0:
            raise ReadingError(f"bit {span_bit} does not move the ring")
        result.append([value / ((1 << bit) * unit) for bit, value in enumerate(bank)])
    return result


def shape(add, remove):
    """(add, remove): each bit's step over the step of bit 5 (p = +-32) in its bank."""
    result = []
    for bank in (add, remove):
        bank = [float(value) for value in bank]
        if len(bank) != BITS or not all(math.isfinite(value) for value in bank):
            raise ReadingError(f"a bank needs {BITS} finite steps, got {bank!r}")
        if bank[-1] == 0:
            raise ReadingError("bit 5 does not move the ring")
        result.append([value / bank[-1] for value in bank])
    return result


def between(band, shapes):
    """The bit shape of a band not read bit by bit, straight between the two bands that were, by
    band number, and held at the nearer one outside them. shapes is {band: (add, remove)}."""
    if len(shapes) != 2:
        raise ReadingError(f"need the shapes of two bands, got {sorted(shapes)}")
    low, high = sorted(shapes)
    share = min(max((band - low) / (high - low), 0.0), 1.0)
    return [[a + (b - a) * share for a, b in zip(first, second)]
            for first, second in zip(shapes[low], shapes[high])]


def scaled(bit_shape, found):
    """(add, remove) bit steps of a band from its steps to +32 and -32 (`found`, as steps() gives
    them) and a bit shape."""
    try:
        top = (found[TOP], found[-TOP])
    except KeyError as missing:
        raise ReadingError(f"no step read at p = {missing.args[0]}") from None
    return tuple([value * step for value in bank] for bank, step in zip(bit_shape, top))
