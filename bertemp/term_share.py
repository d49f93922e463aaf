# ----------------------------------------------------------------------------
# term_share.py    Share of each fitted model term in the trimmed error
# ----------------------------------------------------------------------------
"""Trim the real-number model of one corner, then zero one term at a time.

The terms are those that the model bench fitted at a corner and printed in
its command.log as 'term_NAME = value'. The part is trimmed as
bertemp.error_bench trims the transistors (expected-mean readings at 25 and
105 C and 1.2 V), then read at -40 and 125 C at the corner's own supply.
A factor's hot-end term trades against its linear and quadratic terms in the
fit, so it is not zeroed alone. Instead the factor is replaced by its
least-squares quadratic (or line) over -40 to 125 C, and the part is trimmed
anew. The errors are given from the expected code (no count truncation), so
that the shares carry no quantisation.

    python3 -m bertemp.term_share CORNER=PATH/command.log ...
"""

import argparse
import re
import sys
from pathlib import Path

import numpy

from bertemp import bow, chain, model, trim

CHECK_TEMPS = (-40.0, 125.0)
TRIM_VDD = 1.2

# Factors of the ramp time with a fitted hot-end (exponential) term
FACTORS = ("ptat", "vi", "rcp", "th_unit")
LABELS = {"ptat": "V_PTAT", "vi": "V-to-I gain", "rcp": "translinear product",
          "th_unit": "threshold unit", "cmp": "comparator kick and delay"}
SPAN = numpy.arange(-40.0, 125.0 + 1e-9, 5.0) - model.T_FIT

TERM_LINE = re.compile(r"^term_(\w+) = (\S+)$")


class ShareError(ValueError):
    """A terms file that cannot be read, or a part that cannot be trimmed."""


def read_terms(path):
    path = Path(path)
    if not path.is_file():
        raise ShareError(f"{path} does not exist")
    terms = {}
    for line in path.read_text().splitlines():
        match = TERM_LINE.match(line.strip())
        if match:
            try:
                terms[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ShareError(f"{path}: term {match.group(1)} reads {match.group(2)!r}") from None
    missing = [name for name in model.TERMS if name not in terms]
    if missing:
        raise ShareError(f"{path} lacks terms {', '.join(missing)}")
    return terms


def expected_code(terms, temp, vdd, gain, offset, corrected=True):
    """Expected pin code of a conversion: offset + ramp counts + latency - 1/2.

    With corrected, the code carries the sequencer's bow correction, as on a
    release that has it.
    """
    counts = model.ramp_ns(terms, temp, vdd, gain) * 1e-9 * chain.CLOCK_HZ
    raw = offset + counts + chain.COUNT_LATENCY - 0.5
    return bow.pin_mean(raw) if corrected else raw


def trimmed_errors(terms, vdd, corrected=True):
    """Gain code and the errors at CHECK_TEMPS of the part trimmed at TRIM_VDD."""
    def reading(temp, gain, offset):
        code = expected_code(terms, temp, TRIM_VDD, gain, offset, corrected)
        return code if corrected else bow.pin_mean(code)

    try:
        result = trim.trim(reading)
    except (trim.TrimError, bow.BowError) as error:
        raise ShareError(str(error)) from None
    errors = {temp: trim.code_to_temp(expected_code(terms, temp, vdd, result.gain, result.offset,
                                                    corrected)) - temp
              for temp in CHECK_TEMPS}
    return result.gain, errors


def factor_curve(terms, name):
    """The factor over SPAN as fitted: volts for V_PTAT, relative otherwise."""
    if name == "ptat":
        return numpy.array([terms["ptat_v25"] + terms["ptat_slope"] * dt + terms["ptat_curv"] * dt * dt
                            + model.leakage(terms, "ptat", dt) for dt in SPAN])
    return numpy.array([model.drift(terms, name, dt) for dt in SPAN])


def refitted(terms, name, degree):
    """Terms with one factor replaced by its least-squares polynomial over SPAN."""
    new = dict(terms)
    if name == "cmp":
        for what in ("cmp_kick", "cmp_delay"):
            curve = [terms[f"{what}25"] + terms[f"{what}_tc1"] * dt + terms[f"{what}_tc2"] * dt * dt
                     for dt in SPAN]
            coefficients = model.polynomial(SPAN, curve, degree) + [0.0] * (2 - degree)
            new[f"{what}25"], new[f"{what}_tc1"], new[f"{what}_tc2"] = coefficients
        return new
    coefficients = model.polynomial(SPAN, factor_curve(terms, name), degree) + [0.0] * (2 - degree)
    new[f"{name}_leak"] = 0.0
    if name == "ptat":
        new["ptat_v25"], new["ptat_slope"], new["ptat_curv"] = coefficients
    else:
        first = coefficients[0]
        new[f"{name}_tc1"], new[f"{name}_tc2"] = coefficients[1] / first, coefficients[2] / first
        scale = {"vi": "vi_gain25", "rcp": "rcp_p25", "th_unit": "th_unit25"}[name]
        new[scale] = terms[scale] * first
    return new


def shares(terms, corrected=True):
    """Rows of (label, gain code, share at -40, share at 125).

    The hot-end share of a factor is the error with the factor as fitted less
    the error with the factor replaced by its least-squares quadratic from -40
    to 125 C. The curvature share is the error with that quadratic less the
    error with the least-squares line. Each part is trimmed anew.
    """
    vdd = terms["sup_vdd"]
    gain, full = trimmed_errors(terms, vdd, corrected)
    rows = [("trimmed error, every term", gain, full[-40.0], full[125.0])]
    for name in FACTORS:
        gain_q, quadratic = trimmed_errors(refitted(terms, name, 2), vdd, corrected)
        rows.append((f"{LABELS[name]}, hot end", gain_q, full[-40.0] - quadratic[-40.0],
                     full[125.0] - quadratic[125.0]))
    every = dict(terms)
    for name in FACTORS:
        every = refitted(every, name, 2)
    gain_e, without = trimmed_errors(every, vdd, corrected)
    rows.append(("every hot end", gain_e, full[-40.0] - without[-40.0], full[125.0] - without[125.0]))
    for name in FACTORS + ("cmp",):
        quadratic_terms = refitted(terms, name, 2) if name != "cmp" else terms
        _, quadratic = trimmed_errors(quadratic_terms, vdd, corrected)
        gain_l, linear = trimmed_errors(refitted(terms, name, 1), vdd, corrected)
        rows.append((f"{LABELS[name]}, curvature", gain_l, quadratic[-40.0] - linear[-40.0],
                     quadratic[125.0] - linear[125.0]))
    return rows


def table(corners, corrected=True):
    lines = ["| Term | " + " | ".join(f"{name} share at -40 / 125 °C" for name in corners) + " |",
             "|---|" + "---|" * len(corners)]
    results = {name: shares(terms, corrected) for name, terms in corners.items()}
    labels = [row[0] for row in next(iter(results.values()))]
    for index, label in enumerate(labels):
        cells = []
        for name in corners:
            _, gain, at_m40, at_125 = results[name][index]
            cells.append(f"{at_m40:+.2f} / {at_125:+.2f} (code {gain})")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="+", metavar="CORNER=LOG")
    parser.add_argument("--uncorrected", action="store_true",
                        help="terms of a release without the bow correction")
    arguments = parser.parse_args(argv)
    corners = {}
    for item in arguments.corners:
        name, _, path = item.partition("=")
        if not path:
            parser.error(f"{item!r} is not CORNER=LOG")
        corners[name] = read_terms(path)
    try:
        print(table(corners, not arguments.uncorrected))
    except ShareError as error:
        print(f"term_share: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
