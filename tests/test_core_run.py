import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import core_run  # noqa: E402


def test_core_deck_takes_the_tile_from_one_place(tmp_path):
    root = tmp_path
    (root / "cells").mkdir()
    (root / "cells" / "hf_tile.spice").write_text(".subckt hf_tile a b\nR1 a b 1k\n.ends\n")
    (root / "deck.sp").write_text("* title\n.include cells/hf_tile.spice\nX1 n 0 hf_tile\n.end\n")
    (root / "bare.sp").write_text("* title\nX1 n 0 hf_tile\n.end\n")

    text, own = core_run.core_deck("deck.sp", "/h.spice", "/n.spice", set(), root)
    lines = text.splitlines()
    assert lines[0] == "* title" and own == ["hf_tile"]
    assert lines.index(".include /h.spice") < lines.index(".include /n.spice") < lines.index("R1 a b 1k")
    # supplied by the sign-off (extracted): the deck's own copy is dropped
    text, own = core_run.core_deck("deck.sp", "/h.spice", "/n.spice", {"hf_tile"}, root)
    assert "R1 a b 1k" not in text and own == []
    # a deck with no tile from either place fails
    with pytest.raises(ValueError):
        core_run.core_deck("bare.sp", "/h.spice", "/n.spice", set(), root)
