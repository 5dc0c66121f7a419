import pathlib

import pytest

from hurdleflash import bins

# two binned kinds and one with a single card, in the kit's layout (scale 1u: sizes in um)
MODELS = """* models
.subckt  kit_nfet  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mkit_nfet  d g s b nmod l = {l} w = {w} nf = {nf}
.model nmod.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4E-7
+ wmax = 1E-6 vth0 = 0.4
.model nmod.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 5E-6 vth0 = 0.41
.model nmod.3 nmos
+ level = 54 lmin = 1E-6 lmax = 8E-6 wmin = 4E-7
+ wmax = 5E-6 vth0 = 0.42
.ends kit_nfet
.subckt  kit_pfet  d g s b
Mkit_pfet  d g s b pmod
.model pmod.1 pmos
+ lmin = 1.5E-7 lmax = 1E-6 wmin = 4E-7 wmax = 5E-6
.model pmod.2 pmos
+ lmin = 1E-6 lmax = 8E-6 wmin = 4E-7 wmax = 5E-6
.ends kit_pfet
.subckt  kit_res  a b
R1 a b 1k
.model lone r
.ends kit_res
"""


def kept(text, kind):
    block = text[text.index(f".subckt  {kind}"):]
    block = block[:block.index(".ends")]
    return [line.split()[1] for line in block.splitlines() if line.startswith(".model")]


def test_numbers_with_suffixes():
    assert bins.spice_number("650000u") == pytest.approx(0.65)
    assert bins.spice_number("0.42") == pytest.approx(0.42)
    assert bins.spice_number("1e+06u") == pytest.approx(1.0)
    assert bins.spice_number("2meg") == pytest.approx(2e6)
    assert bins.spice_number("{w}") is None
    assert bins.spice_number("") is None


def test_binned_kinds_and_their_ranges():
    kinds = bins.binned_kinds(MODELS)
    assert set(kinds) == {"kit_nfet", "kit_pfet"}
    assert kinds["kit_nfet"][1] == pytest.approx((1.5e-7, 1e-6, 1e-6, 5e-6))


def test_device_sizes_of_instances_known_answer():
    kinds = bins.binned_kinds(MODELS)
    text = ("X1 a b c d kit_nfet w=0.42 l=0.15\n"
            "X2 a b c d KIT_NFET ad=1 w=2\n+ l=0.15\n"
            "X3 a b c d kit_pfet w=1e+06u l=150000u\n"
            "X4 a b kit_res\n"
            "* X5 a b c d kit_nfet w=9 l=9\n")
    sizes = bins.device_sizes(text, kinds)
    assert sorted(sizes["kit_nfet"]) == [pytest.approx((0.15e-6, 0.42e-6)), pytest.approx((0.15e-6, 2e-6))]
    assert len(sizes["kit_pfet"]) == 1
    assert "kit_res" not in sizes
    # a size that is not a number marks its kind
    assert None in bins.device_sizes("X6 a b c d kit_nfet w={w} l=0.15\n", kinds)["kit_nfet"]


def test_pruned_models_keep_the_bins_of_the_sizes_either_order():
    for sizes in ({"kit_nfet": {(0.15e-6, 0.42e-6)}, "kit_pfet": {(2e-6, 1e-6)}},
                  {"kit_pfet": {(2e-6, 1e-6)}, "kit_nfet": {(0.15e-6, 0.42e-6)}}):
        text = bins.pruned_models(MODELS, sizes)
        assert kept(text, "kit_nfet") == ["nmod.1"]
        assert kept(text, "kit_pfet") == ["pmod.2"]
        # every other line is left as it was
        assert "Mkit_nfet  d g s b nmod l = {l} w = {w} nf = {nf}" in text
        assert ".model lone r" in text
        assert "+ wmax = 1E-6 vth0 = 0.4\n" in text and "vth0 = 0.41" not in text


def test_a_size_on_a_bin_edge_keeps_both_bins():
    text = bins.pruned_models(MODELS, {"kit_nfet": {(0.15e-6, 1e-6)}})
    assert kept(text, "kit_nfet") == ["nmod.1", "nmod.2"]


def test_unknown_sizes_keep_every_bin_and_a_size_outside_fails():
    text = bins.pruned_models(MODELS, {"kit_nfet": {None, (0.15e-6, 0.42e-6)}})
    assert kept(text, "kit_nfet") == ["nmod.1", "nmod.2", "nmod.3"]
    assert kept(bins.pruned_models(MODELS, {}), "kit_pfet") == ["pmod.1", "pmod.2"]
    with pytest.raises(ValueError):
        bins.pruned_models(MODELS, {"kit_nfet": {(20e-6, 0.42e-6)}})


def kit(tmp_path):
    root = tmp_path / "pdk"
    models = root / "sky130A" / bins.MODELS
    models.parent.mkdir(parents=True)
    models.write_text(MODELS.replace("kit_nfet", "sky130_fd_pr__nfet_01v8"))
    return root, models


def test_prune_deck_points_the_deck_at_its_own_bins(tmp_path):
    root, models = kit(tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text(f"* corner\n.include {models}\n.temp 27\n")
    (run / "cells.spice").write_text(".subckt inv a y\nX1 y a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\n")
    (run / "deck.sp").write_text(f"* deck\n.include {run / 'header.spice'}\n.include cells.spice\n"
                                 "X9 a b inv\n.end\n")
    pruned = bins.prune_deck(run, "deck", root)
    assert pruned == run / "deck_fets.spice"
    assert kept(pruned.read_text(), "sky130_fd_pr__nfet_01v8") == ["nmod.2"]
    deck = (run / "deck.sp").read_text()
    assert f".include {run / 'deck_pruned_header.spice'}" in deck
    assert f".include {run / 'header.spice'}" not in deck
    header = (run / "deck_pruned_header.spice").read_text()
    assert f".include {pruned}" in header and ".temp 27" in header and str(models) not in header


def test_prune_deck_without_a_header_or_with_a_missing_include(tmp_path):
    root, _ = kit(tmp_path)
    (tmp_path / "plain.sp").write_text("* deck\nR1 a 0 1k\n.end\n")
    assert bins.prune_deck(tmp_path, "plain", root) is None
    assert (tmp_path / "plain.sp").read_text() == "* deck\nR1 a 0 1k\n.end\n"
    (tmp_path / "broken.sp").write_text(f"* deck\n.include {tmp_path / 'none.spice'}\n.end\n")
    with pytest.raises(FileNotFoundError):
        bins.prune_deck(tmp_path, "broken", root)
    with pytest.raises(FileNotFoundError):
        bins.prune_deck(tmp_path, "absent", root)
