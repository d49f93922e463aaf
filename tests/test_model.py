# ----------------------------------------------------------------------------
# test_model.py    Model term fitting and model runs
# ----------------------------------------------------------------------------

import numpy
import pytest

from bertemp import bow, model, trim

TEMPS = numpy.arange(-40.0, 126.0, 5.0)
SUPPLY_TEMPS = numpy.array([-40.0, 15.0, 70.0, 125.0])

KNOWN = {
    "ptat_v25": 0.239, "ptat_slope": 7.97e-4, "ptat_curv": 9.6e-8, "ptat_leak": 2.5e-3, "ptat_leak_k": 32.0,
    "vi_gain25": 7.72e-7, "vi_tc1": -1.2e-4, "vi_tc2": -1.7e-7, "vi_leak": 8e-3, "vi_leak_k": 20.0,
    "rcp_p25": 2.48e-15, "rcp_tc1": -7.6e-5, "rcp_tc2": 3.1e-8, "rcp_leak": 1.9e-2, "rcp_leak_k": 13.5,
    "th_unit25": 2.483e-3, "th_unit_tc1": 1.27e-4, "th_unit_tc2": 5.5e-7, "th_unit_leak": 1e-3,
    "th_unit_leak_k": 8.0, "th_zero": -7e-5,
    "sup_vdd": 1.2, "sup_ib25": -5.3e-3, "sup_ib_tc": 2.3e-5, "sup_vth25": 9.3e-4, "sup_vth_tc": 2.2e-5,
    "ramp_cap25": 4.02e-12, "ramp_cap_tc": 4.9e-5,
    "cmp_kick25": 2.6e-3, "cmp_kick_tc1": 6.7e-6, "cmp_kick_tc2": -1.2e-9,
    "cmp_delay25": 265.0, "cmp_delay_tc1": 0.54, "cmp_delay_tc2": -3.6e-3,
    "wake_at_ns": 20000.0, "wake_lag_ns": 20.0, "wake_tau_ns": 2000.0,
}


def front_tables(terms=KNOWN):
    """DC tables that the front deck would write for the known terms."""
    def at(temps, vdd):
        dt = temps - 25.0

        def drift(name):
            return 1 + terms[f"{name}_tc1"] * dt + terms[f"{name}_tc2"] * dt ** 2 \
                + terms[f"{name}_leak"] * numpy.exp((dt - 100) / terms[f"{name}_leak_k"])

        vptat = terms["ptat_v25"] + terms["ptat_slope"] * dt + terms["ptat_curv"] * dt ** 2 \
            + terms["ptat_leak"] * numpy.exp((dt - 100) / terms["ptat_leak_k"])
        ia = vptat * terms["vi_gain25"] * drift("vi")
        ib = terms["rcp_p25"] * drift("rcp") / ia \
            * (1 + (terms["sup_ib25"] + terms["sup_ib_tc"] * dt) * (vdd - terms["sup_vdd"]))
        unit = terms["th_unit25"] * drift("th_unit")
        scale = 1 + (terms["sup_vth25"] + terms["sup_vth_tc"] * dt) * (vdd - terms["sup_vdd"])
        table = {"temp-sweep": temps, "vptat": vptat, "i(via)": -ia, "i(vhold)": ib}
        for tap in model.TAPS:
            table[model.tap_name(tap)] = (tap * unit + terms["th_zero"]) * scale
        return table
    return at(TEMPS, 1.2), at(SUPPLY_TEMPS, 1.08), at(SUPPLY_TEMPS, 1.32)


def ramp_values(cap=4.02e-12, ib=13.45e-9, vth=0.2509, added=model.I_ADD):
    values = {}
    for index, temp in enumerate(model.RAMP_TEMPS):
        slope = ib / cap
        values.update({
            f"ramp_temp_{index}": temp,
            f"ramp_slope_{index}": slope,
            f"ramp_delay_{index}": 265e-9 + 0.54e-9 * (temp - 25),
            f"ramp_vth_{index}": vth,
            f"ramp_vth_start_{index}": vth - 2.6e-3 - 6.7e-6 * (temp - 25),
            f"ramp_time_{index}": vth / slope,
            f"ramp_span_added_{index}": model.RAMP_SPAN * vth / (slope + added / cap),
        })
    return values


# ----------------------------------------------------------------------------
# Fits with known answers
# ----------------------------------------------------------------------------

def test_polynomial_recovers_known_coefficients():
    x = numpy.linspace(-65, 100, 12)
    assert model.polynomial(x, 3.0 - 2.0 * x + 0.5 * x ** 2, 2) == pytest.approx([3.0, -2.0, 0.5])


def test_polynomial_refuses_too_few_points():
    with pytest.raises(model.ModelError):
        model.polynomial([1.0, 2.0], [1.0, 2.0], 2)


def test_front_fit_recovers_every_term():
    terms = model.fit_front(*front_tables(), vdd=1.2)
    for name, value in terms.items():
        assert value == pytest.approx(KNOWN[name], rel=1e-5, abs=1e-12), name


def test_leakage_fit_finds_its_temperature():
    dt = TEMPS - 25.0
    y = 1.0 + 1e-3 * dt + 0.02 * numpy.exp((dt - 100) / 12.5)
    a0, a1, a2, a3, kelvin = model.leaky_quadratic(dt, y)
    assert kelvin == 12.5
    assert (a0, a1, a3) == pytest.approx((1.0, 1e-3, 0.02), rel=1e-6)


def test_leakage_fit_sees_a_leak_of_the_other_sign():
    dt = TEMPS - 25.0
    y = 1.0 + 1e-3 * dt - 0.02 * numpy.exp((dt - 100) / 12.5)
    assert model.leaky_quadratic(dt, y)[3] == pytest.approx(-0.02, rel=1e-6)


def test_front_fit_sees_a_doubled_slope_and_a_swapped_supply_sign():
    changed = dict(KNOWN, ptat_slope=2 * KNOWN["ptat_slope"], sup_ib25=-KNOWN["sup_ib25"])
    terms = model.fit_front(*front_tables(changed), vdd=1.2)
    assert terms["ptat_slope"] == pytest.approx(2 * KNOWN["ptat_slope"], rel=1e-6)
    assert terms["sup_ib25"] == pytest.approx(-KNOWN["sup_ib25"], rel=1e-6)


def test_front_fit_refuses_a_current_of_the_wrong_sign():
    dc, low, high = front_tables()
    dc["i(via)"] = -dc["i(via)"]
    with pytest.raises(model.ModelError):
        model.fit_front(dc, low, high, vdd=1.2)


def test_ramp_fit_recovers_capacitance_kick_and_delay():
    terms = model.fit_ramp(ramp_values())
    assert terms["ramp_cap25"] == pytest.approx(4.02e-12, rel=1e-9)
    assert terms["ramp_cap_tc"] == pytest.approx(0.0, abs=1e-12)
    assert terms["cmp_kick25"] == pytest.approx(2.6e-3, rel=1e-6)
    assert terms["cmp_kick_tc1"] == pytest.approx(6.7e-6, rel=1e-6)
    assert terms["cmp_delay25"] == pytest.approx(265.0, rel=1e-9)
    assert terms["cmp_delay_tc1"] == pytest.approx(0.54, rel=1e-6)


def test_ramp_fit_sees_a_doubled_added_current():
    terms = model.fit_ramp(ramp_values(added=2 * model.I_ADD))
    assert terms["ramp_cap25"] == pytest.approx(4.02e-12 / 2, rel=1e-9)


def test_ramp_fit_refuses_runs_out_of_order_or_missing():
    values = ramp_values()
    values["ramp_temp_0"], values["ramp_temp_2"] = values["ramp_temp_2"], values["ramp_temp_0"]
    with pytest.raises(model.ModelError):
        model.fit_ramp(values)
    values = ramp_values()
    del values["ramp_slope_1"]
    with pytest.raises(KeyError):
        model.fit_ramp(values)


def test_wake_fit_of_an_exponential():
    final, eps, tau, span = 13.4e-9, -0.01, 2e-6, 20e-6
    mean = final * (1 + eps * tau / span * (1 - numpy.exp(-span / tau)))
    terms = model.fit_wake({"wake_current": final * (1 + eps), "wake_mean": mean,
                            "wake_span": span, "wake_final": final})
    assert terms["wake_lag_ns"] == pytest.approx(20.0, rel=1e-3)
    assert terms["wake_tau_ns"] == pytest.approx(2000.0, rel=1e-3)
    assert terms["wake_tau_fitted"] == 1


def test_wake_fit_marks_a_tau_it_could_not_find():
    final = 13.4e-9
    terms = model.fit_wake({"wake_current": final * 1.00003, "wake_mean": final,
                            "wake_span": 35e-6, "wake_final": final})
    assert terms["wake_lag_ns"] == 0.0
    assert (terms["wake_tau_ns"], terms["wake_tau_fitted"]) == (model.WAKE_TAU_DEFAULT_NS, 0)


def test_wake_fit_refuses_a_dead_current():
    with pytest.raises(model.ModelError):
        model.fit_wake({"wake_current": 0.0, "wake_mean": 0.0, "wake_span": 2e-5, "wake_final": 0.0})


def test_taps_follow_the_tap_law():
    assert list(model.TAPS) == [trim.TAP_BASE + gain for gain in range(trim.GAIN_MIN, trim.GAIN_MAX + 1)]
    assert model.tap_name(model.TAPS[-1]) == "vthtop"
    assert model.tap_name(model.TAPS[0]) == f"xstring.tap{trim.TAP_BASE}"


# ----------------------------------------------------------------------------
# Block result files
# ----------------------------------------------------------------------------

def test_read_table_by_column_name(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" temp-sweep  a  b\n-40 1 2\n25 3 4\n125 5 6\n")
    table = model.read_table(path, ["temp-sweep", "b"])
    assert list(table["b"]) == [2.0, 4.0, 6.0]


@pytest.mark.parametrize("text", [
    " temp-sweep  a\n-40 1\n25 3\n125 5\n",
    " temp-sweep  a  b\n-40 1 2\n25 x 4\n125 5 6\n",
    " temp-sweep  a  b\n-40 1 2\n25 3\n125 5 6\n",
    " temp-sweep  a  b\n25 1 2\n125 3 4\n-40 5 6\n",
    " temp-sweep  a  b\n-40 1 nan\n25 3 4\n125 5 6\n",
])
def test_read_table_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_table(path, ["temp-sweep", "b"])


def test_read_table_turns_a_falling_sweep_round(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" temp-sweep  b\n125 6\n25 4\n-40 2\n")
    table = model.read_table(path, ["temp-sweep", "b"])
    assert list(table["temp-sweep"]) == [-40.0, 25.0, 125.0]
    assert list(table["b"]) == [2.0, 4.0, 6.0]


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "absent.txt", ["temp-sweep"])


# ----------------------------------------------------------------------------
# The SystemVerilog model against its equations
# ----------------------------------------------------------------------------

# These need Icarus; without it they fail, as the model bench would.
@pytest.mark.parametrize("temp, gain, offset", [(-40.0, 15, 0), (25.0, 31, -512), (125.0, 0, 100)])
def test_model_counts_its_own_ramp_time(tmp_path, temp, gain, offset):
    vvp = model.build(tmp_path)
    result = model.convert(vvp, KNOWN, temp, 1.2, gain, offset)
    counts = model.ramp_ns(KNOWN, temp, 1.2, gain) / 125.0
    assert result.ramp_counts == pytest.approx(counts, rel=1e-6)
    assert result.code == bow.pin(max(0, min(1023, offset + int(counts) + 2)))


# A tap base one higher must read as one gain code more.
def test_model_takes_the_tap_base_of_the_fit(tmp_path, monkeypatch):
    vvp = model.build(tmp_path)
    counts = model.ramp_ns(KNOWN, 25.0, 1.2, 16) / 125.0
    monkeypatch.setattr(model, "TAP_BASE", trim.TAP_BASE + 1)
    result = model.convert(vvp, KNOWN, 25.0, 1.2, 15, 0)
    assert result.ramp_counts == pytest.approx(counts, rel=1e-6)


def test_model_stops_on_a_missing_term(tmp_path):
    vvp = model.build(tmp_path)
    terms = dict(KNOWN)
    del terms["ramp_cap25"]
    with pytest.raises((model.ModelError, KeyError)):
        model.convert(vvp, terms, 25.0, 1.2, 15, 0)
