# ----------------------------------------------------------------------------
# test_model.py  Known answers for the model, its fit and its search
# ----------------------------------------------------------------------------
import os

import pytest

from taflo import model, trimmed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NOMINAL = {"r_h0_mohm": 2.3, "r_h63_mohm": 2.3, "r_g0_mohm": 0.65, "r_g63_mohm": 0.65,
           "m_ratio": 2.0, "c_pf": 1.0, "i_r_na": 200.0, "offset_mv": 0.0}


def block(vdd, temp, code, scale=1.0, offset=0.0, ratio_slope=0.0):
    """Core values of a made-up corner at a supply, temperature and code.

    R_EFF runs from 0.69 to 1.311 of nominal over the codes, nominal at
    code 31, the strings rise with temperature and M with supply.
    """
    heat = temp - 27.0
    share = code / 63
    r_h = (1.587 + share * (3.016 - 1.587)) * scale * (1 + 500e-6 * heat + 1e-6 * heat ** 2)
    r_g = (0.4485 + share * (0.8522 - 0.4485)) * scale * (1 + 900e-6 * heat)
    return {"r_h_mohm": r_h, "r_g_mohm": r_g, "m_ratio": 2.0 * (1 + ratio_slope * (vdd - 1.8)),
            "c_pf": 1.0, "i_r_na": 200.0 + 0.5 * heat, "offset_mv": offset + 0.01 * heat * (vdd - 1.8)}


def made_up_fit(**options):
    return model.Fit([(vdd, temp, code, block(vdd, temp, code, **options)) for vdd, temp, code in model.GRID])


# ----------------------------------------------------------------------------
# Equation
# ----------------------------------------------------------------------------

def test_equation_known_answer():
    assert model.equation(NOMINAL, 22) == pytest.approx(4.0e6)
    assert model.equation(dict(NOMINAL, c_pf=2.0), 22) == pytest.approx(2.0e6)


def test_equation_matches_design_equation_without_new_terms():
    values = {"r_h_mohm": 2.1, "r_g_mohm": 0.6, "m_ratio": 2.01, "c_pf": 1.1, "i_r_na": 180.0, "offset_mv": 0.3}
    parameters = dict(values, r_h0_mohm=2.1, r_h63_mohm=2.1, r_g0_mohm=0.6, r_g63_mohm=0.6)
    assert model.equation(parameters, 40) == pytest.approx(trimmed.equation(values), rel=1e-12)


def test_charge_error_lowers_frequency():
    # 1 % less charge on C needs a 1 % longer window
    assert model.equation(dict(NOMINAL, charge_error_pct=-1.0), 0) == pytest.approx(4.0e6 * 0.99)


@pytest.mark.parametrize("charge", [0.5, 1.0, 2.0])
def test_vref_charge_known_answer(charge):
    # 1 fC a period at 4 MHz is 1 nA off I_R, 2.3 mV off VREF against a
    # 0.2 V ramp, so the frequency rises by about 1.15 % per fC
    frequency = model.equation(dict(NOMINAL, vref_charge_fc=charge), 5)
    lost = charge * 1e-15 * frequency / model.CYCLES
    effective = 2.3e6 - 2.0 * 0.65e6 - 2.3e6 * lost / 200e-9
    assert frequency == pytest.approx(model.CYCLES * 2.0 / (2 * 1e-12 * effective), rel=1e-9)
    assert frequency / 4.0e6 - 1 == pytest.approx(0.0115 * charge, rel=0.1)


def test_vref_charge_sign():
    assert model.equation(dict(NOMINAL, vref_charge_fc=1.0), 0) > 4.0e6
    assert model.equation(dict(NOMINAL, vref_charge_fc=-1.0), 0) < 4.0e6


def test_equation_refuses_negative_resistance():
    with pytest.raises(ValueError):
        model.equation(dict(NOMINAL, r_h0_mohm=1.0, r_h63_mohm=1.0), 0)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_surface_recovers_known_coefficients():
    known = [0.5, -0.2, 3e-3, 2e-5, 1e-3]
    points = [(vdd, temp, sum(c * t for c, t in zip(known, model.terms(vdd, temp))))
              for vdd, temp, _ in model.GRID]
    assert list(model.fit_surface(points)) == pytest.approx(known, rel=1e-6, abs=1e-12)


def test_surface_drops_terms_it_cannot_see():
    points = [(1.8, 0.0, 1.0), (1.8, 70.0, 1.7)]
    coefficients = model.fit_surface(points)
    assert coefficients[1] == coefficients[3] == coefficients[4] == 0
    assert coefficients[2] == pytest.approx(0.01)


def test_fit_returns_block_values_at_grid_points():
    fit = made_up_fit(offset=0.2, ratio_slope=0.002)
    for vdd, temp, code in model.GRID:
        values = block(vdd, temp, code, offset=0.2, ratio_slope=0.002)
        parameters = fit.parameters(vdd, temp)
        assert parameters[f"r_h{code}_mohm"] == pytest.approx(values["r_h_mohm"], rel=1e-9)
        assert parameters[f"r_g{code}_mohm"] == pytest.approx(values["r_g_mohm"], rel=1e-9)
        for key in ["m_ratio", "offset_mv", "i_r_na", "c_pf"]:
            assert parameters[key] == pytest.approx(values[key], rel=1e-9, abs=1e-12)


def test_fit_between_grid_points():
    # The made-up strings are quadratic in temperature, so the fit holds them anywhere
    fit = made_up_fit()
    assert fit.parameters(1.7, 40.0)["r_h0_mohm"] == pytest.approx(block(1.7, 40.0, 0)["r_h_mohm"], rel=1e-9)
    assert fit.parameters(1.9, 10.0)["r_g63_mohm"] == pytest.approx(block(1.9, 10.0, 63)["r_g_mohm"], rel=1e-9)


def test_fit_refuses_missing_code():
    runs = [(vdd, temp, code, block(vdd, temp, code)) for vdd, temp, code in model.GRID if code == 0]
    with pytest.raises(model.BenchError):
        model.Fit(runs)


@pytest.mark.parametrize("scale, nearest", [(1.0, 31), (1.2, 15), (0.8, 57)])
def test_search_on_fit_lands_near_target(scale, nearest):
    # Counting costs up to one count in 488 beside half a step, so the
    # search may keep the neighbour of the nearest code
    fit = made_up_fit(scale=scale)
    code, frequency = fit.search()
    frequencies = {c: fit.frequency(1.8, 27.0, c) for c in range(64)}
    assert min(frequencies, key=lambda c: abs(frequencies[c] - 4.0e6)) == nearest
    assert abs(code - nearest) <= 1
    assert frequency == frequencies[code]
    assert abs(frequency / 4.0e6 - 1) < 0.005 + 1 / 488


def test_figures_known_answers():
    fit = made_up_fit(ratio_slope=0.01)
    results = model.figures(fit)
    assert results["search_code"] == 31
    assert results["m_supply_pct"] == pytest.approx((1 + 0.01 * 0.18) / (1 - 0.01 * 0.18) * 100 - 100, rel=1e-6)
    assert results["tc_h_ppm"] == pytest.approx(500.0, rel=1e-3)
    assert results["tc_g_ppm"] == pytest.approx(900.0 / (1 + 0 * 900e-6), rel=1e-3)
    assert results["k_ratio"] == pytest.approx(2 * (0.4485 + 31 / 63 * 0.4037) / (1.587 + 31 / 63 * 1.429), rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_largest_offset_either_sign(sign):
    # The offset moves by 0.01 mV per C and V, so the largest is at an end of the range
    fit = made_up_fit(offset=sign * 0.1)
    largest = max(abs(sign * 0.1 + 0.01 * (temp - 27) * (vdd - 1.8)) for vdd, temp in model.ENDS)
    assert model.figures(fit)["offset_largest_mv"] == pytest.approx(largest, rel=1e-6)


# ----------------------------------------------------------------------------
# Block runs and failures
# ----------------------------------------------------------------------------

class BlockCorner:
    """A corner whose core values come from the made-up block.

    Its rotation takes CHARGE_FC from VREF each converter period, so the
    charge bench's source takes that over 1 us less than I_R - V/R_H.
    """

    CHARGE_FC = 0.6

    def __init__(self, drop=None):
        self.asked = []
        self.drop = drop

    def run(self, bench, vdd, temp, params):
        self.asked.append((bench, vdd, temp, params["code"]))
        values = block(vdd, temp, params["code"])
        if bench == "model_charge.sp":
            static = values["i_r_na"] - params["vref"] / values["r_h_mohm"] * 1e3
            values = {"source_na": static - self.CHARGE_FC, "held_v": params["vref"]}
        values.pop(self.drop, None)
        return "", values

    def shared_runs(self, requests):
        return [self.run(*request)[1] for request in requests]


@pytest.mark.parametrize("shared", [False, True])
def test_block_runs_cover_the_grid(shared):
    corner = BlockCorner()
    model.block_runs(corner, shared)
    assert corner.asked == [("core_values.sp", vdd, temp, code) for vdd, temp, code in model.GRID]


def test_block_runs_refuse_a_missing_figure():
    with pytest.raises(model.BenchError):
        model.block_runs(BlockCorner(drop="offset_mv"))


def test_charge_run_known_answer():
    corner = BlockCorner()
    fit = model.searched_fit(corner)
    bench, vdd, temp, code = corner.asked[-1]
    assert (bench, vdd, temp) == ("model_charge.sp", 1.8, 27.0)
    assert fit.parameters(1.62, 0.0)["vref_charge_fc"] == pytest.approx(BlockCorner.CHARGE_FC, rel=1e-6)
    assert model.figures(fit)["vref_charge_fc"] == pytest.approx(BlockCorner.CHARGE_FC, rel=1e-6)


def test_charge_run_held_at_lock_level():
    fit = made_up_fit()
    bench, vdd, temp, params = model.charge_request(fit, 1.62, 70.0, 40)
    values = block(1.62, 70.0, 40)
    assert params["vref"] == pytest.approx(values["i_r_na"] * values["r_h_mohm"] * 1e-3, abs=1e-5)


def test_charge_at_point_joins_the_fit():
    corner = BlockCorner()
    fit = model.searched_fit(corner)
    BlockCorner.CHARGE_FC = 0.9
    try:
        model.add_charge(corner, fit, 1.62, 0.0, 30)
    finally:
        BlockCorner.CHARGE_FC = 0.6
    assert fit.parameters(1.62, 0.0)["vref_charge_fc"] == pytest.approx(0.9, rel=1e-6)
    assert fit.parameters(1.8, 27.0)["vref_charge_fc"] == pytest.approx(0.6, rel=1e-6)


def test_charge_run_refuses_missing_figure():
    with pytest.raises(model.BenchError):
        model.vref_charge(made_up_fit(), 1.8, 27.0, 22, {"held_v": 0.46})


def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* broken corner\n.include no_such_model_file.spice\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model.main() == 1


def test_missing_environment_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main() == 1
