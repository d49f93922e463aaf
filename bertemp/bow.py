# ----------------------------------------------------------------------------
# bow.py    Cold-side bow correction of the output code
# ----------------------------------------------------------------------------
"""The fixed correction that the sequencer subtracts from codes below 25 C.

The trimmed transfer bows upwards below 25 C by about a*(T - 25)*(T - 105)
(the PTAT core's curvature and the threshold unit's, doc/accuracy.md). In
codes, with code = 2*T + 256 after trim, that is GAIN*(306 - c)*(466 - c).
The sequencer subtracts its rounded value from every code c below 306, held
at the value of FLOOR below FLOOR, so each step of the correction skips one
code and the code stays strictly monotonic. Codes from 306 up pass unchanged.

    python3 -m bertemp.bow    prints the threshold table of rtl/bertemp_pkg.sv
"""

import math

GAIN = 1.3e-4

# Codes at 25, 105 and -50 C on the trimmed line, and the code range
ZERO_LOW, ZERO_HIGH, FLOOR = 306, 466, 156
CODE_MIN, CODE_MAX = 0, 1023


class BowError(ValueError):
    """A code or mean that the correction cannot map."""


def correction(code):
    """Codes subtracted from the raw code."""
    if code >= ZERO_LOW:
        return 0
    held = max(code, FLOOR)
    return math.floor(GAIN * (ZERO_LOW - held) * (ZERO_HIGH - held) + 0.5)


def thresholds():
    """Raw codes t at which the correction falls by one: correction(c) = #{t > c}."""
    steps = []
    for code in range(1, CODE_MAX + 1):
        for _ in range(correction(code - 1) - correction(code)):
            steps.append(code)
    return steps


def pin(code):
    """Code at the pins for a raw code of the counter."""
    return min(max(code - correction(code), CODE_MIN), CODE_MAX)


def pin_mean(raw):
    """Expected pin code for an expected raw code, the count dithered by noise."""
    if not CODE_MIN <= raw <= CODE_MAX:
        raise BowError(f"raw code {raw} is outside {CODE_MIN} to {CODE_MAX}")
    low = math.floor(raw)
    if low == CODE_MAX:
        return float(pin(low))
    return pin(low) + (raw - low) * (pin(low + 1) - pin(low))


def raw_mean(code):
    """Raw code for a pin code or mean of pin codes, the inverse of pin_mean."""
    lowest = max(raw for raw in range(CODE_MAX + 1) if pin(raw) == CODE_MIN)
    if not pin(lowest) < code <= pin(CODE_MAX):
        raise BowError(f"pin code {code} has no single raw code")
    for raw in range(lowest, CODE_MAX):
        if pin(raw) <= code <= pin(raw + 1):
            return raw + (code - pin(raw)) / (pin(raw + 1) - pin(raw))
    raise BowError(f"pin code {code} has no raw code")


def package_lines():
    steps = thresholds()
    table = ", ".join(f"10'd{step}" for step in reversed(steps))
    return [f"  localparam int unsigned BOW_STEPS = {len(steps)};",
            f"  localparam logic [10*BOW_STEPS-1:0] BOW_THRESHOLDS = {{{table}}};",
            f"  localparam real BOW_GAIN = {GAIN!r};"]


if __name__ == "__main__":
    print("\n".join(package_lines()))
