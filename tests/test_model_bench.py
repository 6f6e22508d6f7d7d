# ----------------------------------------------------------------------------
# test_model_bench.py   Measurement code of the model bench
# ----------------------------------------------------------------------------
import math

import pytest

from tools.model_bench import BenchError, fit_decision, parse_figures, sigma


# ---- figures from ngspice's output -----------------------------------------------------------
def test_parse_known_values():
    text = "Note: x\nt_clk_sae_ns = 1.234e+00\n  c_rbl_ff =  61.5\nother = 3\n"
    assert parse_figures(text, ["t_clk_sae_ns", "c_rbl_ff"]) == {"t_clk_sae_ns": 1.234, "c_rbl_ff": 61.5}


def test_parse_missing_fails():
    with pytest.raises(BenchError):
        parse_figures("t_clk_sae_ns = 1.2\n", ["t_clk_sae_ns", "c_rbl_ff"])


def test_parse_garbled_fails():
    with pytest.raises(BenchError):
        parse_figures("c_rbl_ff = 6.1.5\nc_rbl_ff = nan\n", ["c_rbl_ff"])


def test_parse_nan_fails():
    with pytest.raises(BenchError):
        parse_figures("c_rbl_ff = nan\n", ["c_rbl_ff"])


# ---- decision delay fit --------------------------------------------------------------------------
def test_fit_known_answer_both_signs():
    dv = [250, -250, 40, -40, 5, -5]
    t = [0.3 + 0.05 * math.log(1.0 / abs(v)) for v in dv]
    t0, tau = fit_decision(dv, t)
    assert t0 == pytest.approx(0.3, abs=1e-9)
    assert tau == pytest.approx(0.05, abs=1e-9)


def test_fit_slower_for_smaller_input():
    t0, tau = fit_decision([100, 10, 1], [0.40, 0.52, 0.64])
    assert tau == pytest.approx(0.12 / math.log(10.0), rel=1e-6)
    assert t0 + tau * math.log(1.0 / 1) == pytest.approx(0.64, abs=1e-6)


def test_fit_garbled_fails():
    with pytest.raises(BenchError):
        fit_decision([10, 10, 10], [0.1, 0.2, 0.3])
    with pytest.raises(BenchError):
        fit_decision([10, 0.0, 5], [0.1, 0.2, 0.3])
    with pytest.raises(BenchError):
        fit_decision([10, 5], [0.1, 0.2])


# ---- offset sigma -----------------------------------------------------------------------------
def test_sigma_known_answer():
    assert sigma([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]) == pytest.approx(2.138, abs=1e-3)


def test_sigma_one_sample_fails():
    with pytest.raises(BenchError):
        sigma([3.0])
