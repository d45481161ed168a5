# Block decks as the benches run them
import importlib

import pytest

from bench import spice

SETTING = spice.Setting("/corner/header.spice", "/cells/cells.spice", 1.2)
MODULES = ("dc", "pulse", "slicer_noise", "slicer_timing", "superposition", "transient")


def write_deck(tmp_path, lines):
    path = tmp_path / "deck.sp"
    path.write_text("* Test deck\n" + "\n".join(lines) + "\n.end\n")
    return path


def test_includes_become_the_setting_and_the_run_file(tmp_path):
    path = write_deck(tmp_path, [".include bench/corners/slow.inc", ".include spice/tia.sp",
                                 ".include spice/rdac.sp", ".include spice/afe.sp", ".include bench/photodiode.sp",
                                 ".include sg13g2_stdcell.spice", "R1 a 0 1k", ".include bench/runs/test.inc"])
    lines = spice.bench_deck(path, SETTING, "* run file\n").splitlines()
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == ".include /cells/cells.spice"
    assert lines[3] == f".include {spice.ROOT / 'spice' / 'afe.sp'}"
    assert lines[4] == f".include {spice.ROOT / 'bench' / 'photodiode.sp'}"
    assert lines[5:8] == [".include sg13g2_stdcell.spice", "R1 a 0 1k", ".include run.inc"]
    assert "rdac" not in "\n".join(lines)


def test_deck_without_a_corner_or_cells_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="corner include"):
        spice.bench_deck(write_deck(tmp_path, [".include spice/tia.sp"]), SETTING)
    with pytest.raises(spice.SpiceError, match="corner include"):
        spice.bench_deck(write_deck(tmp_path, [".include bench/corners/slow.inc"]), SETTING)
    with pytest.raises(spice.SpiceError, match="corner include"):
        spice.bench_deck(write_deck(tmp_path, [".include bench/corners/slow.inc", ".include bench/corners/fast.inc",
                                               ".include spice/tia.sp"]), SETTING)


def test_run_file_and_its_include_go_together(tmp_path):
    plain = write_deck(tmp_path, [".include bench/corners/slow.inc", ".include spice/tia.sp"])
    with pytest.raises(spice.SpiceError, match="run include"):
        spice.bench_deck(plain, SETTING, "* run file\n")
    runs = write_deck(tmp_path, [".include bench/corners/slow.inc", ".include spice/tia.sp",
                                 ".include bench/runs/test.inc"])
    with pytest.raises(spice.SpiceError, match="run include"):
        spice.bench_deck(runs, SETTING)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.bench_deck(tmp_path / "none.sp", SETTING)


@pytest.mark.parametrize("name", MODULES)
def test_committed_run_files_are_what_the_modules_write(name):
    module = importlib.import_module(f"bench.blocks.{name}")
    for path, text in module.example().items():
        assert (spice.ROOT / path).read_text() == text, f"{path} differs from {name}.example()"


@pytest.mark.parametrize("name", MODULES)
def test_every_block_deck_resolves_at_a_corner(name):
    module = importlib.import_module(f"bench.blocks.{name}")
    for path, text in module.example().items():
        deck = spice.ROOT / "bench" / (path.split("/")[-1][:-4] + ".sp")
        lines = spice.bench_deck(deck, SETTING, text).splitlines()
        assert ".include /corner/header.spice" in lines and ".include run.inc" in lines
