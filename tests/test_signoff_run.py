"""The run that signoff hands a command bench"""

import time
from pathlib import Path

import pytest

from pqo.deck import DeckError, run_time, signoff_run

ENVIRONMENT = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
               "SIGNOFF_NETLIST": "/tmp/run/cells.spice", "SIGNOFF_CORNER": "fast_1p26V_m40C",
               "SIGNOFF_VDD": "1.26"}


def test_every_field_is_read():
    run = signoff_run(ENVIRONMENT)
    assert run.folder == Path("/tmp/run")
    assert run.header == Path("/tmp/run/header.spice")
    assert run.netlist == Path("/tmp/run/cells.spice")
    assert run.corner == "fast_1p26V_m40C"
    assert run.vdd == pytest.approx(1.26)


def test_a_missing_variable_is_named():
    environment = dict(ENVIRONMENT)
    del environment["SIGNOFF_NETLIST"]
    with pytest.raises(DeckError, match="SIGNOFF_NETLIST"):
        signoff_run(environment)


def test_a_garbled_supply_raises():
    with pytest.raises(DeckError, match="SIGNOFF_VDD"):
        signoff_run({**ENVIRONMENT, "SIGNOFF_VDD": "1.2 V"})


def test_run_time_counts_from_the_start():
    started = time.monotonic() - 2.0
    wall, cpu = run_time(started)
    assert 2.0 <= wall < 10.0
    assert cpu >= 0.0
