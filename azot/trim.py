# ============================================================================
# azot/trim.py   Offset trim code from two tester readings
# ============================================================================
"""Offset trim procedure of the AZOT track-and-hold.

The offset is read at codes 4 and 27 at 27 C and 1.8 V.  A line is fitted
through the two readings and the code where it crosses zero is returned,
rounded and clamped to the DAC's range.  The offset rises with the code.
"""

import math

# Trim DAC
CODE_LOW        = 4
CODE_HIGH       = 27
CODE_MIN        = 0
CODE_MAX        = 31
STEP_MV         = 0.83
STEP_TOLERANCE  = 0.40


class TrimError(ValueError):
    """Readings that no good part gives."""


def _reading(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TrimError(f"{name} is not finite: {value!r}")
    return number


def fit(offset_low_mv, offset_high_mv):
    """Return the line (slope in mV per code, offset at code 0 in mV)."""
    low = _reading(offset_low_mv, "offset at code 4")
    high = _reading(offset_high_mv, "offset at code 27")
    slope = (high - low) / (CODE_HIGH - CODE_LOW)

    # A wrong sign means a swapped DAC or swapped code pins, so refuse it.
    if abs(slope - STEP_MV) > STEP_TOLERANCE * STEP_MV:
        raise TrimError(
            f"slope {slope:+.3f} mV per code is outside "
            f"{STEP_MV * (1 - STEP_TOLERANCE):.3f} to {STEP_MV * (1 + STEP_TOLERANCE):.3f}")
    return slope, low - slope * CODE_LOW


def trim_code(offset_low_mv, offset_high_mv):
    """Code whose predicted offset is nearest zero."""
    slope, intercept = fit(offset_low_mv, offset_high_mv)
    code = math.floor(-intercept / slope + 0.5)
    return min(CODE_MAX, max(CODE_MIN, code))


def main(argv=None):
    import sys
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        raise SystemExit("usage: python3 -m azot.trim OFFSET_AT_4_MV OFFSET_AT_27_MV")
    try:
        print(trim_code(*args))
    except TrimError as error:
        raise SystemExit(f"trim refused: {error}")


if __name__ == "__main__":
    main()
