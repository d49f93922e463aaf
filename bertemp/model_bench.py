# ----------------------------------------------------------------------------
# model_bench.py    Model against the whole chain on transistors
# ----------------------------------------------------------------------------
"""Fit the model at one corner and compare its codes with the transistors'.

The model's terms come from block sweeps and from ramps at -40, 25 and
125 C, so it is also compared at 0 and 105 C, between the temperatures of
its ramp fit. The block decks and the five whole-chain conversions are
independent, so they run side by side, each in a folder of its own.
"""

from concurrent.futures import ThreadPoolExecutor

from bertemp import chain, model

TEMPS = (-40.0, 0.0, 25.0, 105.0, 125.0)
GAIN, OFFSET = 15, 0


def figure_name(temp):
    return f"{'m' if temp < 0 else ''}{abs(int(temp))}"


def fitted_terms(corner):
    folder = corner["folder"] / "blocks"
    front, wake = model.simulate_front(corner, folder)
    ramp = model.simulate_ramp(corner, folder, front[0])
    return model.fit(front, wake, ramp, corner["vdd"])


def transistor_code(corner, temp):
    folder = corner["folder"] / f"chain_{figure_name(temp)}"
    return chain.convert(corner["header"], corner["netlist"], folder, "convert",
                         temp, corner["vdd"], GAIN, OFFSET)


def main():
    corner = chain.environment()
    with ThreadPoolExecutor(max_workers=len(TEMPS) + 1) as pool:
        fit_job = pool.submit(fitted_terms, corner)
        chain_jobs = {temp: pool.submit(transistor_code, corner, temp) for temp in TEMPS}
        terms = fit_job.result()
        spice = {temp: job.result() for temp, job in chain_jobs.items()}

    vvp = model.build(corner["folder"] / "model")
    figures = {}
    differences = []
    for temp in TEMPS:
        estimate = model.convert(vvp, terms, temp, corner["vdd"], GAIN, OFFSET)
        name = figure_name(temp)
        figures[f"code_model_{name}"] = estimate.code
        figures[f"code_spice_{name}"] = spice[temp].code
        figures[f"counts_model_{name}"] = f"{estimate.ramp_counts:.3f}"
        figures[f"counts_spice_{name}"] = f"{spice[temp].ramp_counts:.3f}"
        differences.append(estimate.code - spice[temp].code)

    for name in model.TERMS:
        figures[f"term_{name}"] = f"{terms[name]:.6g}"
    figures["wake_tau_fitted"] = terms["wake_tau_fitted"]
    figures["agreement_lsb"] = max(abs(difference) for difference in differences)
    chain.report(figures)
    return 0


if __name__ == "__main__":
    chain.run_command(main, (chain.ChainError, model.ModelError))
