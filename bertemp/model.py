# ----------------------------------------------------------------------------
# model.py    Fitting and running the real-number model
# ----------------------------------------------------------------------------
"""Terms of the real-number model from block simulations, and its runs.

The model (rtl/bertemp_model.sv) computes the ramp time as

    t_ramp = C(T) * (Vth(T, g, V) + kick(T)) / Ib(T, V) + delay(T) + lag

with Vptat(T), the V-to-I gain gm(T), the translinear product P(T) and the
threshold unit(T) each a quadratic in T plus a leakage term that grows
exponentially towards 125 C, Ia = Vptat * gm, Ib = P / Ia and
Vth = (TAP_BASE + g) * unit + zero, where TAP_BASE is the tap of gain
code 0 (bertemp/trim.py). kick is the swing that the ramp makes past
the static threshold: the comparator's input pair couples the ramp into the
tap and kicks it at the crossing, and the ramp slows there. Each term below is fitted from the decks
benches/model_front.sp and benches/model_ramp.sp at one corner.
"""

import math
import re
import subprocess
from pathlib import Path

import numpy

from bertemp import chain, gates
from bertemp.trim import GAIN_MAX, GAIN_MIN, TAP_BASE

ROOT = chain.ROOT
MODEL_SOURCES = gates.SEQUENCER + [ROOT / "rtl" / "bertemp_model.sv",
                                   ROOT / "benches" / "model_convert.sv"]
FRONT_DECK = ROOT / "benches" / "model_front.sp"
RAMP_DECK = ROOT / "benches" / "model_ramp.sp"

T_FIT = 25.0
TAPS = range(TAP_BASE + GAIN_MIN, TAP_BASE + GAIN_MAX + 1)
SUPPLY_LOW, SUPPLY_HIGH = 1.08, 1.32
RAMP_TEMPS = (-40.0, 25.0, 125.0)
V_HOLD = 0.125
I_ADD = 60e-9
WAKE_NS = 1e9 * chain.WAKE_CYCLES / chain.CLOCK_HZ
WAKE_TAU_DEFAULT_NS = 1000.0
RAMP_SPAN = 0.4

T_LEAK = 125.0
LEAK_KELVINS = [3.0 + 0.5 * step for step in range(115)]

TERMS = (
    "ptat_v25", "ptat_slope", "ptat_curv", "ptat_leak", "ptat_leak_k",
    "vi_gain25", "vi_tc1", "vi_tc2", "vi_leak", "vi_leak_k",
    "rcp_p25", "rcp_tc1", "rcp_tc2", "rcp_leak", "rcp_leak_k",
    "th_unit25", "th_unit_tc1", "th_unit_tc2", "th_unit_leak", "th_unit_leak_k", "th_zero",
    "sup_vdd", "sup_ib25", "sup_ib_tc", "sup_vth25", "sup_vth_tc",
    "ramp_cap25", "ramp_cap_tc", "cmp_kick25", "cmp_kick_tc1", "cmp_kick_tc2",
    "cmp_delay25", "cmp_delay_tc1", "cmp_delay_tc2",
    "wake_at_ns", "wake_lag_ns", "wake_tau_ns",
)


class ModelError(ValueError):
    """Block results that cannot give the model's terms, or a failed model run."""


# ----------------------------------------------------------------------------
# Reading block results
# ----------------------------------------------------------------------------

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first name is the sweep, which may run either way; the columns come
    back in rising order of it.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path} holds {len(lines) - 1} rows")
    header, rows = lines[0], lines[1:]
    columns = {}
    for name in names:
        if name not in header:
            raise ModelError(f"{path} has no column {name}")
        columns[name] = header.index(name)
    table = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise ModelError(f"{path}:{number} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise ModelError(f"{path}:{number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number} holds a value that is not finite")
        for name, column in columns.items():
            table[name].append(values[column])
    scale = table[names[0]]
    if all(later < earlier for earlier, later in zip(scale, scale[1:])):
        table = {name: values[::-1] for name, values in table.items()}
    elif not all(later > earlier for earlier, later in zip(scale, scale[1:])):
        raise ModelError(f"{path}: {names[0]} is not a sweep")
    return {name: numpy.array(values) for name, values in table.items()}


def printed(text, names):
    """Figures printed as 'name = number', each once at least."""
    try:
        return chain.figures(text, names)
    except chain.ChainError as error:
        raise ModelError(str(error)) from None


# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------

def polynomial(x, y, degree):
    """Least-squares coefficients c0, c1, ... of y = sum(c_k * x**k)."""
    x, y = numpy.asarray(x, float), numpy.asarray(y, float)
    if len(x) != len(y):
        raise ModelError(f"{len(x)} abscissae against {len(y)} values")
    if len(x) < degree + 1:
        raise ModelError(f"{len(x)} points cannot fit degree {degree}")
    matrix = numpy.vander(x, degree + 1, increasing=True)
    coefficients, _, rank, _ = numpy.linalg.lstsq(matrix, y, rcond=None)
    if rank < degree + 1:
        raise ModelError("the points do not determine the fit")
    return [float(value) for value in coefficients]


def relative(coefficients):
    """c0, c1/c0, c2/c0: a value at T_FIT and its relative temperature coefficients."""
    first = coefficients[0]
    if first == 0:
        raise ModelError("a term is zero at the fit temperature")
    return [first] + [value / first for value in coefficients[1:]]


def leaky_quadratic(dt, y):
    """a0, a1, a2, a3, k of y = a0 + a1*dt + a2*dt**2 + a3*exp((dt - 100)/k).

    The exponential stands for junction and subthreshold leakage, which
    grows by e every k kelvin and is largest at 125 C. k is taken from a grid
    by the least worst relative residual, the rest by least squares.
    """
    dt, y = numpy.asarray(dt, float), numpy.asarray(y, float)
    if len(dt) != len(y) or len(dt) < 6:
        raise ModelError(f"{len(y)} values cannot fit a quadratic with leakage")
    if numpy.any(y == 0):
        raise ModelError("a fitted quantity passes through zero")
    best = None
    for kelvin in LEAK_KELVINS:
        matrix = numpy.column_stack([numpy.ones_like(dt), dt, dt * dt,
                                     numpy.exp((dt - (T_LEAK - T_FIT)) / kelvin)])
        coefficients, _, rank, _ = numpy.linalg.lstsq(matrix, y, rcond=None)
        if rank < 4:
            continue
        worst = float(numpy.max(numpy.abs(matrix @ coefficients / y - 1)))
        if best is None or worst < best[0]:
            best = (worst, [float(value) for value in coefficients] + [kelvin])
    if best is None:
        raise ModelError("the points do not determine the fit")
    return best[1]


def leaky_relative(dt, y):
    """x25, tc1, tc2, leak, k, with every coefficient relative to x25."""
    a0, a1, a2, a3, kelvin = leaky_quadratic(dt, y)
    return relative([a0, a1, a2, a3]) + [kelvin]


def fit_front(dc, low, high, vdd):
    """PTAT, V-to-I, reciprocal, threshold and supply terms."""
    temps = dc["temp-sweep"]
    dt = temps - T_FIT
    vptat = dc["vptat"]
    ia = -dc["i(via)"]
    ib = dc["i(vhold)"]
    if numpy.any(vptat <= 0) or numpy.any(ia <= 0) or numpy.any(ib <= 0):
        raise ModelError("Vptat, Ia and Ib must all be positive")

    terms = {}
    (terms["ptat_v25"], terms["ptat_slope"], terms["ptat_curv"], terms["ptat_leak"],
     terms["ptat_leak_k"]) = leaky_quadratic(dt, vptat)
    (terms["vi_gain25"], terms["vi_tc1"], terms["vi_tc2"], terms["vi_leak"],
     terms["vi_leak_k"]) = leaky_relative(dt, ia / vptat)
    (terms["rcp_p25"], terms["rcp_tc1"], terms["rcp_tc2"], terms["rcp_leak"],
     terms["rcp_leak_k"]) = leaky_relative(dt, ia * ib)

    units, zeros = [], []
    for row in range(len(temps)):
        taps = [dc[tap_name(tap)][row] for tap in TAPS]
        zero, unit = polynomial(list(TAPS), taps, 1)
        units.append(unit)
        zeros.append(zero)
    units = numpy.array(units)
    (terms["th_unit25"], terms["th_unit_tc1"], terms["th_unit_tc2"], terms["th_unit_leak"],
     terms["th_unit_leak_k"]) = leaky_relative(dt, units)
    terms["th_zero"] = float(numpy.mean(zeros))

    # supply, relative change per volt against the sweep at the corner's supply
    terms["sup_vdd"] = float(vdd)
    supply_temps = low["temp-sweep"]
    if not numpy.array_equal(supply_temps, high["temp-sweep"]):
        raise ModelError("the supply sweeps do not share their temperatures")
    ib_here = numpy.interp(supply_temps, temps, ib)
    vth_here = numpy.interp(supply_temps, temps, dc["vthtop"])
    span = SUPPLY_HIGH - SUPPLY_LOW
    ib_per_volt = (high["i(vhold)"] - low["i(vhold)"]) / span / ib_here
    vth_per_volt = (high["vthtop"] - low["vthtop"]) / span / vth_here
    terms["sup_ib25"], terms["sup_ib_tc"] = polynomial(supply_temps - T_FIT, ib_per_volt, 1)
    terms["sup_vth25"], terms["sup_vth_tc"] = polynomial(supply_temps - T_FIT, vth_per_volt, 1)
    return terms


def tap_name(tap):
    return "vthtop" if tap == TAPS[-1] else f"xstring.tap{tap}"


def fit_ramp(values, added=I_ADD):
    """Ramp capacitance, threshold shift and comparator delay at RAMP_TEMPS.

    The swing past the static threshold is the mid-ramp slope times the time
    to the crossing, less the threshold just before release, so it holds the
    release step and the slowing of the ramp near the trip as well.
    """
    caps, kicks, delays = [], [], []
    for index, temp in enumerate(RAMP_TEMPS):
        if values[f"ramp_temp_{index}"] != temp:
            raise ModelError(f"ramp run {index} is at {values[f'ramp_temp_{index}']} C, not {temp}")
        slope = values[f"ramp_slope_{index}"]
        span = values[f"ramp_span_added_{index}"]
        vth = values[f"ramp_vth_{index}"]
        ramp = values[f"ramp_time_{index}"]
        if slope <= 0 or span <= 0 or vth <= 0 or ramp <= 0:
            raise ModelError(f"ramp run at {temp} C has no rising ramp")
        slope_added = RAMP_SPAN * vth / span
        if slope_added <= slope:
            raise ModelError(f"the added current does not steepen the ramp at {temp} C")
        caps.append(added / (slope_added - slope))
        kicks.append(slope * ramp - values[f"ramp_vth_start_{index}"])
        delays.append(values[f"ramp_delay_{index}"] * 1e9)
    dt = [temp - T_FIT for temp in RAMP_TEMPS]
    cap25, cap_slope = polynomial(dt, caps, 1)
    terms = {"ramp_cap25": cap25, "ramp_cap_tc": cap_slope / cap25}
    terms["cmp_kick25"], terms["cmp_kick_tc1"], terms["cmp_kick_tc2"] = polynomial(dt, kicks, 2)
    terms["cmp_delay25"], terms["cmp_delay_tc1"], terms["cmp_delay_tc2"] = polynomial(dt, delays, 2)
    return terms


def fit_wake(values, wake_ns=WAKE_NS):
    """Time lost to a charging current still settling at the ramp release.

    A current short of its final value by a share eps at release, settling
    with time constant tau, lengthens the ramp by eps * tau.

    The currents are read as printed by ngspice's echo, to six digits, so a
    lag below about 0.35 ns reads as zero. Where the readings give no tau
    between 0 and the wake time (a lag or eps of zero, or of opposite
    signs), tau is set to WAKE_TAU_DEFAULT_NS and wake_tau_fitted is 0. tau
    only scales the lag of a ramp released later than wake_at_ns after
    wake-up; the sequencer releases every ramp at wake_at_ns, where the lag
    is wake_lag_ns whatever tau is.
    """
    final = values["wake_final"]
    if final <= 0:
        raise ModelError("the charging current after wake-up is not positive")
    eps = values["wake_current"] / final - 1
    lag_ns = values["wake_span"] * (1 - values["wake_mean"] / final) * 1e9
    tau_ns = -lag_ns / eps if eps != 0 else 0.0
    fitted = 0 < tau_ns < wake_ns
    if not fitted:
        tau_ns = WAKE_TAU_DEFAULT_NS
    return {"wake_at_ns": wake_ns, "wake_lag_ns": lag_ns, "wake_tau_ns": tau_ns,
            "wake_tau_fitted": int(fitted)}


# ----------------------------------------------------------------------------
# The equations, as the model evaluates them
# ----------------------------------------------------------------------------

def leakage(terms, name, dt):
    return terms[f"{name}_leak"] * math.exp((dt - (T_LEAK - T_FIT)) / terms[f"{name}_leak_k"])


def drift(terms, name, dt):
    """1 + tc1*dt + tc2*dt**2 + leakage, for a term given relative to its value at T_FIT."""
    return 1 + terms[f"{name}_tc1"] * dt + terms[f"{name}_tc2"] * dt * dt + leakage(terms, name, dt)


def ramp_ns(terms, temp, vdd, gain, awake_ns=WAKE_NS):
    """Ramp time of rtl/bertemp_model.sv, for checks in Python."""
    dt = temp - T_FIT
    vptat = terms["ptat_v25"] + terms["ptat_slope"] * dt + terms["ptat_curv"] * dt * dt \
        + leakage(terms, "ptat", dt)
    ia = vptat * terms["vi_gain25"] * drift(terms, "vi", dt)
    ib = terms["rcp_p25"] * drift(terms, "rcp", dt) / ia \
        * (1 + (terms["sup_ib25"] + terms["sup_ib_tc"] * dt) * (vdd - terms["sup_vdd"]))
    unit = terms["th_unit25"] * drift(terms, "th_unit", dt)
    vth = ((TAP_BASE + gain) * unit + terms["th_zero"]) \
        * (1 + (terms["sup_vth25"] + terms["sup_vth_tc"] * dt) * (vdd - terms["sup_vdd"]))
    cap = terms["ramp_cap25"] * (1 + terms["ramp_cap_tc"] * dt)
    kick = terms["cmp_kick25"] + terms["cmp_kick_tc1"] * dt + terms["cmp_kick_tc2"] * dt * dt
    delay = terms["cmp_delay25"] + terms["cmp_delay_tc1"] * dt + terms["cmp_delay_tc2"] * dt * dt
    lag = terms["wake_lag_ns"] * math.exp(-(awake_ns - terms["wake_at_ns"]) / terms["wake_tau_ns"])
    return cap * (vth + kick) / ib * 1e9 + delay + lag


# ----------------------------------------------------------------------------
# Block simulations and model runs
# ----------------------------------------------------------------------------

def front_tables(folder):
    folder = Path(folder)
    names = ["temp-sweep", "vptat", "i(via)", "i(vhold)"] + [tap_name(tap) for tap in TAPS]
    dc = read_table(folder / "model_front_dc.txt", names)
    low = read_table(folder / "model_front_low.txt", ["temp-sweep", "i(vhold)", "vthtop"])
    high = read_table(folder / "model_front_high.txt", ["temp-sweep", "i(vhold)", "vthtop"])
    return dc, low, high


def simulate_front(corner, folder):
    """Run model_front.sp; the DC tables and the wake-up figures."""
    deck = chain.deck_from(FRONT_DECK, corner["header"], corner["netlist"], corner["temp"],
                           corner["vdd"], {"v_hold": V_HOLD, "t_wake": f"{WAKE_NS}n"})
    text = chain.run_deck(deck, folder, "model_front")
    wake = printed(text, ["wake_current", "wake_mean", "wake_span", "wake_final"])
    return front_tables(folder), wake


def simulate_ramp(corner, folder, dc):
    """Run model_ramp.sp with the Ia that the front sweep gave at each temperature."""
    ia = {temp: float(numpy.interp(temp, dc["temp-sweep"], -dc["i(via)"])) for temp in RAMP_TEMPS}
    params = {"ia_m40": ia[-40.0], "ia_25": ia[25.0], "ia_125": ia[125.0],
              "i_add": I_ADD, "gain_code": 15}
    deck = chain.deck_from(RAMP_DECK, corner["header"], corner["netlist"], corner["temp"],
                           corner["vdd"], params)
    text = chain.run_deck(deck, folder, "model_ramp")
    names = [f"ramp_{what}_{index}" for index in range(len(RAMP_TEMPS))
             for what in ("temp", "slope", "delay", "vth", "vth_start", "time", "span_added")]
    return printed(text, names)


def fit(front, wake, ramp, vdd):
    dc, low, high = front
    terms = fit_front(dc, low, high, vdd)
    terms.update(fit_ramp(ramp))
    terms.update(fit_wake(wake))
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise ModelError(f"terms not fitted: {', '.join(missing)}")
    return terms


def build(folder):
    """Compile the model with its conversion testbench in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model_convert.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(path) for path in MODEL_SOURCES],
                            capture_output=True, text=True)
    (folder / "model_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed, see {folder / 'model_build.log'}")
    return target


MODEL_LINE = re.compile(r"^(code|ramp_counts) = (\S+)$")


def convert(vvp, terms, temp, vdd, gain, offset):
    """One conversion of the model: its code and ramp time in clock counts."""
    arguments = [f"+{name}={terms[name]!r}" for name in TERMS]
    arguments += [f"+tap_base={TAP_BASE}", f"+temp_c={temp!r}", f"+vdd={vdd!r}",
                  f"+gain={int(gain)}", f"+offset={int(offset)}"]
    result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True,
                            timeout=60)
    found = {}
    for line in result.stdout.splitlines():
        match = MODEL_LINE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    if result.returncode != 0 or "FATAL" in result.stdout or set(found) != {"code", "ramp_counts"}:
        raise ModelError(f"model run at {temp} C failed: {(result.stdout + result.stderr).strip()[-300:]}")
    try:
        code, counts = int(found["code"]), float(found["ramp_counts"])
    except ValueError:
        raise ModelError(f"model printed code {found['code']!r} and counts {found['ramp_counts']!r}") from None
    if not 0 <= code <= 1023:
        raise ModelError(f"model code {code} is not a 10-bit code")
    return chain.Conversion(code, counts)
