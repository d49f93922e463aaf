# ----------------------------------------------------------------------------
# wakeup_bench.py    Charging-current settling and first code after enable
# ----------------------------------------------------------------------------
"""Wake-up of the whole chain at one corner and temperature.

The charging current is read from the slopes of short ramps, released and
reset again and again from enable on. The first code of an ordinary
conversion is compared with the code of a conversion whose wake phase is ten
times longer, built from the same sequencer source with WAKE_CYCLES = 1600.
"""

from bertemp import chain, measure

SETTLE_DECK = chain.ROOT / "benches" / "wakeup_settle.sp"
SETTLE_BAND = 0.005
SPAN_SKIP = 0.3e-6
FINAL_SPANS = 3


def main():
    corner = chain.environment()
    header, netlist, folder = corner["header"], corner["netlist"], corner["folder"]
    temp, vdd = corner["temp"], corner["vdd"]

    deck = chain.deck_from(SETTLE_DECK, header, netlist, temp, vdd,
                           {"gain_code": 15, "t_enable": "1u"})
    chain.run_deck(deck, folder, "settle")
    times, (ramp, enable, reset) = measure.read_wrdata(folder / "wakeup_settle.txt", 3)
    t_enable = measure.crossing(times, enable, vdd / 2)
    settle = measure.current_settle_time(times, ramp, reset, vdd / 2, t_enable,
                                         SPAN_SKIP, FINAL_SPANS, SETTLE_BAND)

    first = chain.convert(header, netlist, folder, "first", temp, vdd, 15, 0, "normal")
    settled = chain.convert(header, netlist, folder, "settled", temp, vdd, 15, 0, "wake1600")

    chain.report({
        "settle_us": f"{settle * 1e6:.3f}",
        "first_code": first.code,
        "settled_code": settled.code,
        "first_code_step": abs(first.code - settled.code),
        "first_code_lsb": f"{abs(first.ramp_counts - settled.ramp_counts):.4f}",
    })
    return 0


if __name__ == "__main__":
    chain.run_command(main, (chain.ChainError, measure.MeasureError))
