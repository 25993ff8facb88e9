"""The two-code offset trim of ENSIGN-DRIVE, as pure functions.

The 6-bit DAC moves the offset by (2c - 63) I_u / Gm, a straight line in the code c.
The trim measures the offset at two codes, solves that line for zero offset, rounds
and clamps the code to 0..63, then measures the chosen code and its neighbours and
keeps the one with the least |offset|. A sample whose zero lies outside 0..63 is
clamped and reported with its residual, not refused.

The trim works on a callable measure(code) -> offset in mV, so the same procedure
runs on a simulator session, a bench instrument or a test's line.
"""

import dataclasses
import math

CODE_MIN = 0
CODE_MAX = 63
# The two codes of the line: a quarter of the range in from each end, so the line is
# solved over 31 steps. The transistors' line is straight over the whole range: 0.418 mV a
# code on 0..16, 16..47 and 47..63 alike (the run named below).
TRIM_CODES = (16, 47)
# Codes 31 and 32 straddle the balanced point 31.5, where the DAC's differential current
# is zero: code 31 steers 31 units to SNL and 32 to SNR, code 32 the reverse.
BALANCED_CODES = (31, 32)
# The transistors' step of one code at 1.5 V, 27 C: trim_step_mv = 0.418 from the offset bench
# at tt on the nominal sample (no mismatch), commit 3803a8b; 0.388 to 0.456 over its 30
# mismatch samples at tt; 0.396 and 0.438 with the process and supply of ss_cold and ff_hot
# (nominal sample; the bench holds 27 C at every corner). It is not the specification's step
# of 0.32 mV (Part 1: "a range of ±10 mV and a step of 0.32 mV"); row trim_step prints the
# measured step against no limit. The range is 31.5 steps each way from the balanced point:
# 13.16 mV in the same run, against row trim_range's 10 mV.
MEASURED_STEP_MV = 0.418
# A slope under a quarter of the measured step means the DAC is not acting.
MIN_SLOPE_MV = MEASURED_STEP_MV / 4
# The offset rises with the code: Tk high steers 2^k units to SNL, which raises OUT (the same
# run: -13.18 mV at code 0, +13.15 mV at code 63).
SLOPE_SIGN = +1


class TrimError(Exception):
    """A measurement or a line from which no trim code can be chosen."""


def checked(code, value):
    """The offset value as a float; a missing, non-numeric or non-finite one is an error."""
    if value is None:
        raise TrimError(f"no offset was measured at code {code}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"the offset at code {code} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TrimError(f"the offset at code {code} is not finite: {value!r}")
    return float(value)


def check_code(code):
    """A code must be an integer in CODE_MIN..CODE_MAX."""
    if isinstance(code, bool) or not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"code {code!r} is not an integer in {CODE_MIN}..{CODE_MAX}")
    return code


def solve_line(code_a, vos_a, code_b, vos_b):
    """(slope in mV/code, fractional code of zero offset) of the line through two points.

    slope = (vos_b - vos_a) / (code_b - code_a);  zero at c0 = code_a - vos_a / slope.
    Fails when the slope has the wrong sign (SLOPE_SIGN) or is under MIN_SLOPE_MV.
    """
    if code_a == code_b:
        raise TrimError(f"the line needs two different codes, not {code_a} twice")
    slope = (vos_b - vos_a) / (code_b - code_a)
    if slope * SLOPE_SIGN < 0:
        raise TrimError(f"the offset slope is {slope:.4g} mV/code between codes {code_a} and {code_b}; "
                        f"the DAC makes it {'rise' if SLOPE_SIGN > 0 else 'fall'} with the code")
    if abs(slope) < MIN_SLOPE_MV:
        raise TrimError(f"the offset slope is {slope:.4g} mV/code between codes {code_a} and {code_b}, "
                        f"under {MIN_SLOPE_MV:.4g} (a quarter of the measured step {MEASURED_STEP_MV} mV)")
    return slope, code_a - vos_a / slope


def nearest_code(ideal):
    """The code nearest the fractional code ideal (halves round up), clamped to CODE_MIN..CODE_MAX."""
    return min(CODE_MAX, max(CODE_MIN, math.floor(ideal + 0.5)))


def neighbours(code):
    """The code and the codes either side of it that exist."""
    return [one for one in (code - 1, code, code + 1) if CODE_MIN <= one <= CODE_MAX]


def best_code(offsets, ideal):
    """The code of least |offset| in {code: mV}; a tie goes to the code nearer ideal, then the lower."""
    if not offsets:
        raise TrimError("no code was verified")
    return min(offsets, key=lambda code: (abs(offsets[code]), abs(code - ideal), code))


@dataclasses.dataclass
class Trim:
    """What the trim found.

    code        the chosen code
    offset_mv   the offset measured at that code
    slope_mv    offset change per code, from the two trim codes
    ideal_code  fractional code of zero offset on the line (may lie outside 0..63)
    clamped     the ideal code lies outside 0..63
    residual_mv the offset the line leaves at the chosen code, slope * (code - ideal_code):
                within half a step when the rounded code is kept, up to one and a half
                when verification keeps a neighbour; the unreachable part when clamped
    offsets     every offset measured, {code: mV}
    """

    code: int
    offset_mv: float
    slope_mv: float
    ideal_code: float
    clamped: bool
    residual_mv: float
    offsets: dict


class Measurements:
    """measure(code) with each code measured once and every value checked; known: {code: mV} already measured."""

    def __init__(self, measure, known=None):
        self._measure = measure
        self.offsets = {}
        for code, value in (known or {}).items():
            self.offsets[check_code(code)] = checked(code, value)

    def __call__(self, code):
        check_code(code)
        if code not in self.offsets:
            self.offsets[code] = checked(code, self._measure(code))
        return self.offsets[code]


def trim(measure, codes=TRIM_CODES):
    """Run the two-code trim on measure(code) -> offset in mV, or on a Measurements.

    Measure at the two codes, solve the line for zero offset, round and clamp the code,
    verify it and its neighbours, keep the least |offset|.
    """
    meter = measure if isinstance(measure, Measurements) else Measurements(measure)
    code_a, code_b = codes
    slope, ideal = solve_line(code_a, meter(code_a), code_b, meter(code_b))
    start = nearest_code(ideal)
    verified = {code: meter(code) for code in neighbours(start)}
    code = best_code(verified, ideal)
    return Trim(code=code, offset_mv=verified[code], slope_mv=slope, ideal_code=ideal,
                clamped=not CODE_MIN <= ideal <= CODE_MAX, residual_mv=slope * (code - ideal),
                offsets=dict(meter.offsets))


def figures(offsets):
    """The trim figures of the specification from {code: offset in mV}, which needs 0, 31, 32 and 63.

    vos_untrim_mv = (vos(31) + vos(32)) / 2, the offset at the balanced point 31.5
    trim_range_mv = min(|vos(0) - vos_untrim|, |vos(63) - vos_untrim|)
    trim_step_mv  = (vos(63) - vos(0)) / 63
    """
    wanted = (CODE_MIN, *BALANCED_CODES, CODE_MAX)
    if missing := [code for code in wanted if code not in offsets]:
        raise TrimError(f"the trim figures need the offset at codes {wanted}; missing: {missing}")
    vos = {code: checked(code, offsets[code]) for code in wanted}
    untrim = (vos[BALANCED_CODES[0]] + vos[BALANCED_CODES[1]]) / 2
    return {
        "vos_untrim_mv": untrim,
        "trim_range_mv": min(abs(vos[CODE_MIN] - untrim), abs(vos[CODE_MAX] - untrim)),
        "trim_step_mv": (vos[CODE_MAX] - vos[CODE_MIN]) / (CODE_MAX - CODE_MIN),
    }


def worst_signed(offsets):
    """The value of largest magnitude in {label: mV}, with its sign; the first listed wins a tie."""
    if not offsets:
        raise TrimError("no offsets to take the worst of")
    values = {label: checked(label, value) for label, value in offsets.items()}
    worst = max(values, key=lambda label: abs(values[label]))
    return values[worst]
