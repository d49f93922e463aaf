# ----------------------------------------------------------------------------
# test_term_share.py    Term shares of the trimmed model error
# ----------------------------------------------------------------------------

import pytest

from bertemp import model, term_share

from test_model import KNOWN


def log_of(terms, path):
    path.write_text("".join(f"term_{name} = {value!r}\n" for name, value in terms.items()))
    return path


def test_terms_read_back(tmp_path):
    terms = term_share.read_terms(log_of(KNOWN, tmp_path / "command.log"))
    assert terms == pytest.approx({name: KNOWN[name] for name in model.TERMS})


def test_missing_term_fails(tmp_path):
    terms = dict(KNOWN)
    del terms["rcp_leak"]
    with pytest.raises(term_share.ShareError, match="rcp_leak"):
        term_share.read_terms(log_of(terms, tmp_path / "command.log"))


def test_quadratic_refit_keeps_a_quadratic_factor():
    terms = dict(KNOWN, vi_leak=0.0)
    refit = term_share.refitted(terms, "vi", 2)
    for name in ("vi_gain25", "vi_tc1", "vi_tc2"):
        assert refit[name] == pytest.approx(terms[name], rel=1e-6, abs=1e-15)


def test_hot_end_share_vanishes_without_a_hot_end():
    terms = dict(KNOWN, ptat_leak=0.0, vi_leak=0.0, rcp_leak=0.0, th_unit_leak=0.0)
    rows = {label: (at_m40, at_125) for label, _, at_m40, at_125 in term_share.shares(terms)}
    assert rows["every hot end"] == pytest.approx((0.0, 0.0), abs=1e-9)


def test_a_hot_end_term_shows_at_125c():
    rows = {label: (at_m40, at_125) for label, _, at_m40, at_125 in term_share.shares(dict(KNOWN))}
    assert abs(rows["translinear product, hot end"][1]) > 0.5
