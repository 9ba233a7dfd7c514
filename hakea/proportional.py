"""Proportional DAC bit weights, carries and large-step gains from ring readings at single codes."""

import math

import numpy as np

from hakea.model import P_BITS as BITS
SMALL = (1, 2, 4, 8)
LARGE = (32, 63)
CARRY = (31, 32)
CODES = tuple(sorted({1 << bit for bit in range(BITS)} | set(CARRY) | set(LARGE)))


class MeasurementError(ValueError):
    """Ring readings that the DAC's figures cannot be taken from."""


def _hz(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.number)):
        raise MeasurementError(f"{where} read {value!r} Hz")
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{where} read {value!r} Hz")
    return value


def steps(readings):
    """{p: Hz} steps of each coded reading from the mean of the p = 0 readings just before and
    after it, from readings [(p, Hz)] in the order they were taken. Taking the rest on both
    sides cancels a ring that still drifts linearly. Each code must be read exactly once."""
    readings = list(readings)
    for number, (pcode, hz) in enumerate(readings):
        _hz(hz, f"reading {number} (p {pcode})")
    found = {}
    for number, (pcode, hz) in enumerate(readings):
        if pcode == 0:
            continue
        if not 0 < number < len(readings) - 1 or readings[number - 1][0] != 0 or readings[number + 1][0] != 0:
            raise MeasurementError(f"p {pcode} is not read between two p = 0 readings")
        if pcode in found:
            raise MeasurementError(f"p {pcode} was read twice")
        found[pcode] = float(hz) - (readings[number - 1][1] + readings[number + 1][1]) / 2
    return found


def _bank(found, sign):
    """One bank's figures, its codes taken as sign times the magnitude."""
    def step(magnitude):
        code = sign * magnitude
        if code not in found:
            raise MeasurementError(f"no reading at p {code:+d}")
        value = found[code]
        if not math.isfinite(value):
            raise MeasurementError(f"the step to p {code:+d} is {value!r} Hz")
        return value

    # least squares through the origin over the small codes, per code of the signed axis
    small = np.array(SMALL, dtype=float)
    gain = float(np.dot(small, [step(code) for code in SMALL]) / np.dot(small, small)) * sign
    if gain == 0:
        raise MeasurementError(f"the {'add' if sign > 0 else 'remove'} bank's small codes do not move the ring")
    return {
        "hz_per_code": gain,
        "weights": [sign * step(1 << bit) / ((1 << bit) * gain) for bit in range(BITS)],
        "carry_lsb": sign * (step(CARRY[1]) - step(CARRY[0])) / gain,
        "large": {code: sign * step(code) / (code * gain) for code in LARGE},
    }


def figures(found):
    """The add (positive codes) and remove (negative codes) banks' figures from steps()'s {p: Hz}.

    Each bank's gain is in Hz a code along the signed code axis, so both banks have the same
    sign in a working DAC. A bit's weight is its step over 2^k times its bank's gain, the carry
    is the step from 31 to 32 codes (or -31 to -32) in that LSB, and each large step's ratio is
    its gain a code against the bank's."""
    return {"add": _bank(found, 1), "remove": _bank(found, -1)}


def lines(result):
    """The figures as (name, value) pairs for the bench's output."""
    rows = []
    for bank, entry in result.items():
        rows.append((f"{bank}_khz_per_code", entry["hz_per_code"] / 1e3))
        rows += [(f"{bank}_weight_bit{bit}", weight) for bit, weight in enumerate(entry["weights"])]
        rows.append((f"{bank}_carry_31_32_lsb", entry["carry_lsb"]))
        rows += [(f"{bank}_ratio_{code}", ratio) for code, ratio in entry["large"].items()]
    weights = [weight for entry in result.values() for weight in entry["weights"]]
    ratios = [ratio for entry in result.values() for ratio in entry["large"].values()]
    rows.append(("worst_weight_error_pct", 100 * max(abs(weight - 1) for weight in weights)))
    rows.append(("worst_ratio_error_pct", 100 * max(abs(ratio - 1) for ratio in ratios)))
    rows.append(("least_carry_lsb", min(entry["carry_lsb"] for entry in result.values())))
    return rows
