# ----------------------------------------------------------------------------
# error_bench.py    Trimmed temperature error on the whole chain
# ----------------------------------------------------------------------------
"""Trim the whole chain at 1.2 V, then read the temperature at three points.

The trim readings are the expected means of 16 conversions, the final
readings single codes.

Run by signoff as a command bench: the corner's process and passives come in
its header, and the supply of the readings is SIGNOFF_VDD.
"""

from bertemp import chain, trim

TRIM_VDD = 1.2
TRIM_TEMPS = (25.0, 105.0)
CHECK_TEMPS = (-40.0, 25.0, 125.0)


def worst(errors):
    """The error of largest magnitude, sign kept."""
    if not errors:
        raise ValueError("no errors to judge")
    return max(errors, key=abs)


def figure_name(temp):
    return f"error_{'m' if temp < 0 else ''}{abs(int(temp))}_c"


def main():
    corner = chain.environment()
    runs = []

    def conversion(temp, gain, offset, vdd):
        name = f"t{temp:+.0f}_v{vdd:.2f}_g{gain}_o{offset:+d}"
        result = chain.convert(corner["header"], corner["netlist"], corner["folder"], name,
                               temp, vdd, gain, offset)
        runs.append((name, result))
        return result

    # Production averages 16 conversions for each trim reading.
    def trim_reading(temp, gain, offset):
        return conversion(temp, gain, offset, TRIM_VDD).mean_code(offset)

    result = trim.trim(trim_reading, TRIM_TEMPS)
    errors = []
    for temp in CHECK_TEMPS:
        code = conversion(temp, result.gain, result.offset, corner["vdd"]).code
        error = trim.code_to_temp(code) - temp
        errors.append(error)
        print(f"{figure_name(temp)} = {error:.3f}")

    for name, run in runs:
        print(f"# {name}: code {run.code}, ramp {run.ramp_counts:.3f} counts")
    chain.report({
        "gain_code": result.gain,
        "offset_code": result.offset,
        "slope_read": f"{result.slope_read:.4f}",
        "abs_error_c": f"{abs(worst(errors)):.3f}",
    })
    return 0


if __name__ == "__main__":
    chain.run_command(main, (chain.ChainError, trim.TrimError))
