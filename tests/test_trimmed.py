# ----------------------------------------------------------------------------
# test_trimmed.py  Code pick and failure handling of the trimmed bench
# ----------------------------------------------------------------------------
import os

import pytest

from taflo import trimmed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class StringCorner:
    """A corner whose core values follow straight lines in the code."""

    def __init__(self, r_h0, r_h63, r_g0, r_g63):
        self.lines = (r_h0, r_h63, r_g0, r_g63)
        self.codes = []

    def run(self, bench, vdd, temp, params):
        code = params["code"]
        self.codes.append(code)
        r_h0, r_h63, r_g0, r_g63 = self.lines
        share = code / 63
        return "", {
            "r_h_mohm": r_h0 + share * (r_h63 - r_h0),
            "r_g_mohm": r_g0 + share * (r_g63 - r_g0),
            "m_ratio": 2.0,
            "c_pf": 1.0,
            "i_r_na": 200.0,
            "offset_mv": 0.0,
        }


def test_equation_known_answer():
    values = {"r_h_mohm": 2.3, "r_g_mohm": 0.65, "m_ratio": 2.0, "c_pf": 1.0, "i_r_na": 200.0, "offset_mv": 0.0}
    assert trimmed.equation(values) == pytest.approx(4.0e6)
    values["c_pf"] = 2.0
    assert trimmed.equation(values) == pytest.approx(2.0e6)


def test_offset_sign():
    # A follower output 2 mV above its input locks V_FVC 2 mV below V_REF:
    # a shorter ramp, so a higher frequency, 10 kOhm off R_EFF at 200 nA.
    values = {"r_h_mohm": 2.3, "r_g_mohm": 0.65, "m_ratio": 2.0, "c_pf": 1.0, "i_r_na": 200.0, "offset_mv": 2.0}
    assert trimmed.equation(values) == pytest.approx(4.0e6 / 0.99)
    values["offset_mv"] = -2.0
    assert trimmed.equation(values) == pytest.approx(4.0e6 / 1.01)


def test_equation_refuses_negative_resistance():
    with pytest.raises(trimmed.BenchError):
        trimmed.equation({"r_h_mohm": 1.0, "r_g_mohm": 0.6, "m_ratio": 2.0, "c_pf": 1.0, "i_r_na": 200.0, "offset_mv": 0.0})


@pytest.mark.parametrize("scale, expected", [(1.0, 31), (1.2, 15), (0.8, 57)])
def test_pick_code_nearest_target(scale, expected):
    # R_EFF runs from 0.69 to 1.311 of nominal over the codes, nominal at code 31
    r_h = (1.587 * scale, 3.016 * scale)
    r_g = (0.4485 * scale, 0.8522 * scale)
    corner = StringCorner(r_h[0], r_h[1], r_g[0], r_g[1])
    code = trimmed.pick_code(corner)
    frequencies = {c: trimmed.equation(corner.run("", 0, 0, {"code": c})[1]) for c in range(64)}
    best = min(frequencies, key=lambda c: abs(frequencies[c] - 4.0e6))
    assert code == best == expected


def test_higher_code_gives_lower_frequency():
    corner = StringCorner(1.587, 3.016, 0.4485, 0.8522)
    low = trimmed.equation(corner.run("", 0, 0, {"code": 10})[1])
    high = trimmed.equation(corner.run("", 0, 0, {"code": 50})[1])
    assert high < low


def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* broken corner\n.include no_such_model_file.spice\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    assert trimmed.main() == 1


def test_missing_environment_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trimmed.main() == 1
