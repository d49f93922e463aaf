# ----------------------------------------------------------------------------
# wakeup_bench.py    Charging-current settling and first code after enable
# ----------------------------------------------------------------------------
"""Wake-up of the whole chain at one corner and temperature.

The charging current is read from the slope of a ramp that starts with
enable. The first code of an ordinary conversion is compared with the code
of a conversion whose wake phase is ten times longer, built from the same
sequencer source with WAKE_CYCLES = 1600.
"""

import sys

from bertemp import chain, measure

SETTLE_DECK = chain.ROOT / "benches" / "wakeup_settle.sp"
SETTLE_BAND = 0.005
SLOPE_WINDOW = 0.5e-6
FINAL_SPAN = 5e-6


def main():
    corner = chain.environment()
    header, netlist, folder = corner["header"], corner["netlist"], corner["folder"]
    temp, vdd = corner["temp"], corner["vdd"]

    deck = chain.deck_from(SETTLE_DECK, header, netlist, temp, vdd,
                           {"gain_code": 15, "t_enable": "1u", "t_release": "1u"})
    chain.run_deck(deck, folder, "settle")
    times, (ramp, enable) = measure.read_wrdata(folder / "wakeup_settle.txt", 2)
    t_enable = measure.crossing(times, enable, vdd / 2)
    settle = measure.slope_settle_time(times, ramp, t_enable, SLOPE_WINDOW, FINAL_SPAN, SETTLE_BAND)

    first = chain.convert(header, netlist, folder, "first", temp, vdd, 15, 0, "normal")
    settled = chain.convert(header, netlist, folder, "settled", temp, vdd, 15, 0, "wake1600")

    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"first_code = {first.code}")
    print(f"settled_code = {settled.code}")
    print(f"first_code_step = {abs(first.code - settled.code)}")
    print(f"first_code_lsb = {abs(first.ramp_counts - settled.ramp_counts):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (chain.ChainError, measure.MeasureError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
