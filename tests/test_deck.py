"""Tests of deck filling and echoed records"""

import pytest

from pqo.deck import DeckError, fill, records


def test_fill_replaces_every_field():
    assert fill("V1 @NODE@ 0 @VALUE@", {"NODE": "a", "VALUE": 1.5}) == "V1 a 0 1.5"


def test_fill_refuses_a_field_left_over():
    with pytest.raises(DeckError, match="@STOP@"):
        fill(".tran 5p @STOP@", {})


def test_records_reads_tagged_rows():
    output = "Note: header\ngate 0.15 0.5 1.2e-11 1.1e-11\ngate 0.15 0.55 1.3e-11 1.2e-11\nother 1\n"
    assert records(output, "gate", 4) == [[0.15, 0.5, 1.2e-11, 1.1e-11], [0.15, 0.55, 1.3e-11, 1.2e-11]]


def test_records_refuses_a_broken_row():
    with pytest.raises(DeckError, match="fields"):
        records("gate 0.15 0.5 1.2e-11 Note: Starting dynamic gmin stepping\n", "gate", 4)


def test_records_refuses_a_word():
    with pytest.raises(DeckError, match="not a number"):
        records("coupling 1e-11 nan?\n", "coupling", 2)


def test_records_refuses_a_missing_tag():
    with pytest.raises(DeckError, match="no 'divider'"):
        records("gate 1 2 3 4\n", "divider", 3)
