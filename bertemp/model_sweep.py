# ----------------------------------------------------------------------------
# model_sweep.py    Trimmed error of the model over temperature
# ----------------------------------------------------------------------------
"""Fit the model at one corner or mismatch sample, trim it, and sweep it.

The trim is bertemp/trim.py on model conversions at 1.2 V, with the trim
readings taken as expected means as in the error bench. The sweep reads
single codes from -40 to 125 C in 5 C steps at the corner's supply, and is
written to model_sweep.csv in the run folder.
"""

import csv

from bertemp import chain, model, trim
from bertemp.error_bench import TRIM_TEMPS, TRIM_VDD, worst
from bertemp.model_bench import fitted_terms

SWEEP_TEMPS = [float(temp) for temp in range(-40, 126, 5)]


def main():
    corner = chain.environment()
    terms = fitted_terms(corner)
    vvp = model.build(corner["folder"] / "model")

    def trim_reading(temp, gain, offset):
        return model.convert(vvp, terms, temp, TRIM_VDD, gain, offset).mean_code(offset)

    result = trim.trim(trim_reading, TRIM_TEMPS)
    rows = []
    for temp in SWEEP_TEMPS:
        conversion = model.convert(vvp, terms, temp, corner["vdd"], result.gain, result.offset)
        rows.append((temp, conversion.code, trim.code_to_temp(conversion.code) - temp,
                     conversion.ramp_counts))

    with open(corner["folder"] / "model_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "code", "error_c", "ramp_counts"])
        for temp, code, error, counts in rows:
            writer.writerow([f"{temp:.0f}", code, f"{error:.3f}", f"{counts:.4f}"])

    errors = [error for _, _, error, _ in rows]
    chain.report({
        "gain_code": result.gain,
        "offset_code": result.offset,
        "slope_read": f"{result.slope_read:.4f}",
        "error_min_c": f"{min(errors):.3f}",
        "error_max_c": f"{max(errors):.3f}",
        "abs_error_c": f"{abs(worst(errors)):.3f}",
    })
    return 0


if __name__ == "__main__":
    chain.run_command(main, (chain.ChainError, model.ModelError, trim.TrimError))
