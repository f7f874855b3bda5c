# ----------------------------------------------------------------------------
# test_devices.py  Known answers for the MOSFET count
# ----------------------------------------------------------------------------
import os

import pytest

from taflo import devices

NETLISTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "netlists")


def read(name):
    with open(os.path.join(NETLISTS, name)) as netlist:
        return netlist.read()


def test_counts_through_nested_subcircuits():
    found = devices.counts(read("blocks.spice"), ["first", "second", "gate"])
    assert found == {"first": 4, "second": 5, "gate": 2}


def test_passives_are_not_counted():
    blocks = devices.subcircuits(read("blocks.spice"))
    assert devices.count(blocks, "first") == 4


def test_missing_block_fails():
    with pytest.raises(devices.NetlistError):
        devices.counts(read("blocks.spice"), ["divider"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(devices.NetlistError):
        devices.counts(read("open.spice"), ["first"])


def test_command_prints_counts_and_total(capsys):
    status = devices.main(["devices", os.path.join(NETLISTS, "blocks.spice"), "first", "second"])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == ["mosfets_first = 4", "mosfets_second = 5", "mosfets_total = 9"]


def test_command_fails_on_missing_file(capsys):
    assert devices.main(["devices", os.path.join(NETLISTS, "none.spice"), "first"]) == 1
