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


DRAW = """* draw
V1 a 0 {vlevel}
.control
set num_threads=1
foreach level 0 0.35 1.45
  alterparam vlevel = $level
  tran 0.1n 70n
end
.endc
.end
"""


def test_draw_decks_one_a_level():
    decks = core_run.draw_decks(DRAW, levels=(0.0, 0.35, 1.45))
    assert list(decks) == ["vcal_draw_0", "vcal_draw_0.35", "vcal_draw_1.45"]
    assert "foreach level 0.35\n" in decks["vcal_draw_0.35"]
    assert "foreach level 0 0.35" not in decks["vcal_draw_0.35"]
    assert decks["vcal_draw_0"].replace("foreach level 0\n", "") == DRAW.replace("foreach level 0 0.35 1.45\n", "")
    # a deck whose loop is not the levels' fails
    with pytest.raises(ValueError):
        core_run.draw_decks(DRAW, levels=(0.0, 0.7))


SEQUENCE = """* calerr
.param a=1 b=2
.control
set num_threads=1

* first
save x
tran 1n 10n
wrdata first.txt x
destroy all

* second
alterparam a=3
reset
save x
tran 1n 20n
wrdata second.txt x
destroy all

* third
alterparam b=4
reset
save x
tran 1n 30n
wrdata third.txt x
destroy all
.endc
.end
"""


def test_split_analyses_keep_each_analysis_parameters():
    first, second, third = core_run.split_analyses(SEQUENCE)
    for deck in (first, second, third):
        assert deck.startswith("* calerr\n.param a=1 b=2\n.control\nset num_threads=1\n")
        assert deck.endswith(".endc\n.end\n") and deck.count("tran ") == 1
    assert "alterparam" not in first and "wrdata first.txt x" in first
    assert "alterparam a=3" in second and "alterparam b=4" not in second and "tran 1n 20n" in second
    # the third takes the second's alterparam before its own, as the whole deck ran it
    assert third.index("alterparam a=3") < third.index("alterparam b=4") < third.index("tran 1n 30n")


def test_split_analyses_refuses_a_deck_of_one_analysis_or_a_tail():
    with pytest.raises(ValueError):
        core_run.split_analyses("* one\n.control\nsave x\ntran 1n 1n\ndestroy all\n.endc\n.end\n")
    with pytest.raises(ValueError):
        core_run.split_analyses(SEQUENCE.replace("destroy all\n.endc", "destroy all\ntran 1n 5n\n.endc"))
    with pytest.raises(ValueError):
        core_run.split_analyses("* no control\n.end\n")
