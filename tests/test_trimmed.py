# ----------------------------------------------------------------------------
# test_trimmed.py  Code pick and failure handling of the trimmed bench
# ----------------------------------------------------------------------------
import os

import numpy as np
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


class LoopCorner(trimmed.Corner):
    """A corner whose loop runs are counted, not simulated."""

    def __init__(self, folder, cells_text, header_text, fail=False):
        os.makedirs(folder, exist_ok=True)
        self.folder = str(folder)
        self.netlist = os.path.join(self.folder, "cells.spice")
        with open(self.netlist, "w") as cells:
            cells.write(cells_text)
        self.header = header_text
        self.vdd, self.temp = 1.62, 0.0
        self.root = ROOT
        self.runs = 0
        self.fail = fail
        self.loops = []

    def run(self, bench, vdd, temp, params, folder=None):
        if self.fail:
            raise trimmed.BenchError("ngspice failed")
        self.loops.append((folder, vdd, temp))
        return folder, {}

    def held(self, bench, vdd, temp, params, drive, folder=None):
        return self.run(bench, vdd, temp, params, folder)[0]


@pytest.fixture
def locked(monkeypatch):
    # post.lock returns NumPy scalars
    monkeypatch.setattr(trimmed.post, "lock", lambda folder: {"f_mhz": np.float64(4.0125)})


HEADER = "* tt temp=0 vdd=1.62\n.option seed=1\n.temp 0\n.param vdd=1.62\n"


def test_reference_run_shared_by_identical_points(tmp_path, locked):
    first = LoopCorner(tmp_path / "trimmed" / "tt_temp_0_vdd_1.62", "* cells\nR1 a b 1k\n", HEADER)
    second = LoopCorner(tmp_path / "trimmed" / "tt_temp_70_vdd_1.98", "* cells\nR1 a b 1k\n",
                        HEADER.replace("temp=0 vdd=1.62", "temp=70 vdd=1.98"))
    assert trimmed.shared_loop_frequency(first, 22, 1.8, 27.0) == pytest.approx(4.0125e6)
    assert trimmed.shared_loop_frequency(second, 22, 1.8, 27.0) == pytest.approx(4.0125e6)
    assert len(first.loops) == 1 and second.loops == []
    assert first.loops[0][1:] == (1.8, 27.0)


@pytest.mark.parametrize("cells, header, code", [
    ("* cells\nR1 a b 2k\n", HEADER, 22),
    ("* cells\nR1 a b 1k\n", HEADER.replace("seed=1", "seed=2"), 22),
    ("* cells\nR1 a b 1k\n", HEADER, 23),
])
def test_reference_run_not_shared_by_other_dies(tmp_path, locked, cells, header, code):
    first = LoopCorner(tmp_path / "trimmed" / "first", "* cells\nR1 a b 1k\n", HEADER)
    other = LoopCorner(tmp_path / "trimmed" / "other", cells, header)
    trimmed.shared_loop_frequency(first, 22, 1.8, 27.0)
    trimmed.shared_loop_frequency(other, code, 1.8, 27.0)
    assert len(first.loops) == 1 and len(other.loops) == 1
    assert first.loops[0][0] != other.loops[0][0]


def test_failed_reference_run_is_run_again(tmp_path, locked):
    failing = LoopCorner(tmp_path / "trimmed" / "first", "* cells\n", HEADER, fail=True)
    with pytest.raises(trimmed.BenchError):
        trimmed.shared_loop_frequency(failing, 22, 1.8, 27.0)
    second = LoopCorner(tmp_path / "trimmed" / "second", "* cells\n", HEADER)
    assert trimmed.shared_loop_frequency(second, 22, 1.8, 27.0) == pytest.approx(4.0125e6)
    assert len(second.loops) == 1


def test_block_runs_shared_by_points(tmp_path):
    requests = [("core_values.sp", 1.8, 27.0, {"code": code}) for code in (0, 63)]
    first = LoopCorner(tmp_path / "trimmed" / "tt_temp_0_vdd_1.62", "* cells\n", HEADER)
    second = LoopCorner(tmp_path / "trimmed" / "tt_temp_70_vdd_1.98", "* cells\n",
                        HEADER.replace("temp=0 vdd=1.62", "temp=70 vdd=1.98"))
    assert first.shared_runs(requests) == [{}, {}]
    assert second.shared_runs(requests) == [{}, {}]
    assert len(first.loops) == 2 and second.loops == []


def test_busy_run_left_to_its_maker(tmp_path):
    import fcntl
    corner = LoopCorner(tmp_path / "trimmed" / "point", "* cells\n", HEADER)
    key = corner.key("core_values.sp", 1.8, 27.0, {"code": 0})
    folder = tmp_path / "shared" / key
    folder.mkdir(parents=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        assert corner.shared("core_values.sp", 1.8, 27.0, {"code": 0}, lambda path: {}, wait=False) is None
    assert corner.loops == []


def test_block_runs_shared_by_benches(tmp_path):
    # The model bench and a trimmed point fit the same block runs
    requests = [("core_values.sp", 1.8, 27.0, {"code": code}) for code in (0, 63)]
    point = LoopCorner(tmp_path / "trimmed" / "tt_temp_0_vdd_1.62", "* cells of bench trimmed\n", HEADER)
    fitted = LoopCorner(tmp_path / "model" / "tt_temp_27_vdd_1.8", "* cells of bench model\n",
                        HEADER.replace("temp=0 vdd=1.62", "temp=27 vdd=1.8"))
    assert point.shared_runs(requests) == [{}, {}]
    assert fitted.shared_runs(requests) == [{}, {}]
    assert len(point.loops) == 2 and fitted.loops == []


def test_sample_runs_no_reference_loop(tmp_path, monkeypatch):
    sample = LoopCorner(tmp_path / "trimmed" / "tt_temp_0_sample_1", "* cells\n",
                        HEADER + ".param MC_MM_SWITCH=1\n")
    nominal = LoopCorner(tmp_path / "trimmed" / "tt_temp_0_vdd_1.62", "* cells\n",
                         HEADER + ".param MC_MM_SWITCH=0\n")
    assert trimmed.mismatch_sample(sample)
    assert not trimmed.mismatch_sample(nominal)


def clock_table(frequency, stop, dt=1e-9):
    """A table whose OUT follows a frequency against time, as post.lock reads it."""
    time = np.arange(0, stop, dt)
    phase = np.cumsum(frequency(time)) * dt
    return {"time": time, "v(out)": np.where(np.mod(phase, 1.0) < 0.5, 1.8, 0.0)}


@pytest.mark.parametrize("stop, settled", [(24e-6, False), (70e-6, True)])
def test_loop_reading_settles(stop, settled):
    # 5 % above 4 MHz at the start, settling with a 5 us time constant
    table = clock_table(lambda t: 4e6 * (1 + 0.05 * np.exp(-t / 5e-6)), stop)
    assert trimmed.loop_settled(table) == settled
