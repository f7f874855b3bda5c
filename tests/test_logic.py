# ----------------------------------------------------------------------------
# test_logic.py  Dies and result reading of the logic bench
# ----------------------------------------------------------------------------

import pytest

from taflo import logic, model


@pytest.fixture(scope="module")
def dies():
    return logic.make_dies()


def line(die, code=None, verdict="pass"):
    code = die.codes[0] if code is None else code
    return (f"die {die.index} code {code} model {die.codes[0]} {die.codes[1]} "
            f"f_mhz 4.0000 beyond {int(die.beyond)} periods 48.50 {verdict}")


def closing(failures=0, unknown=0, before=5):
    return [f"bench_failures = {failures}", f"unknown_outputs = {unknown}",
            f"unknown_before_reset = {before}", "settle_periods_least = 1.990",
            "settle_periods_most = 3.100", "window_periods_least = 3.9990",
            "window_periods_most = 4.0010", "end = 1"]


# Dies
def test_dies_are_fixed_by_the_seed(dies):
    again = logic.make_dies()
    assert [die.frequencies for die in dies] == [die.frequencies for die in again]


def test_dies_reach_the_trim_ends_and_beyond(dies):
    assert len(dies) >= 20
    codes = {code for die in dies if not die.beyond for code in die.codes}
    assert min(codes) <= 1 and max(codes) >= 61
    ends = {die.end_code for die in dies if die.beyond}
    assert ends == {0, model.CODES - 1}


def test_typical_die_finds_the_nominal_code(dies):
    typical = dies[0]
    assert typical.label.startswith("tt")
    assert typical.codes == (22, 22)


def test_ring_top_stays_within_the_counter():
    assert model.count(logic.RING_TOP_HZ, logic.PHASE_TOP) < 2 ** 11 - 1


# Results
def test_clean_run_has_no_failures(dies):
    lines = [line(die) for die in dies] + closing()
    failures, unknown, periods, _, notes = logic.judge(dies, lines)
    assert (failures, unknown, notes) == (0, 0, [])
    assert len(periods) == len(dies)


def test_wrong_code_is_a_failure_even_where_the_bench_passes(dies):
    die = next(die for die in dies if not die.beyond)
    lines = [line(other) for other in dies if other is not die]
    lines += [line(die, code=(die.codes[0] + 5) % model.CODES)] + closing()
    failures, _, _, _, notes = logic.judge(dies, lines)
    assert failures == 1 and notes


def test_unfinished_search_is_a_failure(dies):
    lines = [line(die) for die in dies[1:]] + [line(dies[0], code=64, verdict="fail")] + closing(1)
    assert logic.judge(dies, lines)[0] == 1


def test_bench_failure_outside_a_die_counts(dies):
    lines = [line(die) for die in dies] + ["failure: code-pin mode"] + closing(failures=1)
    assert logic.judge(dies, lines)[0] == 1


@pytest.mark.parametrize("damage", ["missing_die", "unparsed", "no_end", "no_unknown", "never_x"])
def test_broken_output_fails_the_bench(dies, damage):
    lines = [line(die) for die in dies] + closing()
    if damage == "missing_die":
        lines.pop(3)
    elif damage == "unparsed":
        lines.insert(2, "die 2 code x")
    elif damage == "no_end":
        lines.remove("end = 1")
    elif damage == "no_unknown":
        lines = [text for text in lines if not text.startswith("unknown_outputs")]
    else:
        lines = [line(die) for die in dies] + closing(before=0)
    with pytest.raises(logic.BenchError):
        logic.judge(dies, lines)


def test_missing_simulator_fails_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.BenchError):
        logic.simulate(str(tmp_path))
