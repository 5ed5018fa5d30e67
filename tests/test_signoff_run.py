from pathlib import Path

import pytest

from tsensor.measure import spice

NAMES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]


def set_all(monkeypatch):
    for name, value in zip(NAMES, ["h.spice", "n.spice", "/tmp/run", "1.08"]):
        monkeypatch.setenv(name, value)


def test_values_of_a_run(monkeypatch):
    set_all(monkeypatch)
    assert spice.signoff_run() == ("h.spice", "n.spice", Path("/tmp/run"), 1.08)


@pytest.mark.parametrize("missing", NAMES)
def test_each_missing_variable_is_named(monkeypatch, missing):
    set_all(monkeypatch)
    monkeypatch.delenv(missing)
    with pytest.raises(spice.SimulationError, match=missing):
        spice.signoff_run()


def test_garbled_supply_fails(monkeypatch):
    set_all(monkeypatch)
    monkeypatch.setenv("SIGNOFF_VDD", "one volt")
    with pytest.raises(ValueError):
        spice.signoff_run()
