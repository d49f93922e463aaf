# ----------------------------------------------------------------------------
# clock_check.py    Logic clock against the clock through its pin
# ----------------------------------------------------------------------------
"""One conversion with each clock at a corner, and the shift between them.

Most whole-chain benches of CI feed the clock as a logic signal. This bench
converts once so and once with the clock driven through 500 ohm with 2 ns
edges (benches/clock_pin.inc), at gain code 15 and a zero offset.
"""

from concurrent.futures import ThreadPoolExecutor

from bertemp import chain


def convert(corner, clock):
    text = chain.conversion_deck(corner["header"], corner["netlist"], corner["temp"],
                                 corner["vdd"], 15, 0, clock=clock)
    output = chain.run_deck(text, corner["folder"] / clock, "convert", minutes=60)
    values = chain.figures(output, ["code", "t_ramp_us"])
    return int(values["code"]), values["t_ramp_us"]


def main():
    corner = chain.environment()
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {clock: pool.submit(convert, corner, clock) for clock in ("logic", "pin")}
        (logic_code, logic_ramp), (pin_code, pin_ramp) = (jobs["logic"].result(), jobs["pin"].result())
    chain.report({
        "code_logic": logic_code,
        "code_pin": pin_code,
        "code_shift": abs(pin_code - logic_code),
        "ramp_shift_counts": f"{abs(pin_ramp - logic_ramp) * 1e-6 * chain.CLOCK_HZ:.4f}",
    })
    return 0


if __name__ == "__main__":
    chain.run_command(main, (chain.ChainError,))
