# Decks shared between benches
from concurrent.futures import ThreadPoolExecutor

import pytest

from model import spice


def divider_deck(netlist, ratio_name="ratio"):
    return f"""resistive divider
.include {netlist}
v1 in 0 1
x1 in out divider
.control
op
let {ratio_name} = v(out)
print {ratio_name}
.endc
.end
"""


def write_divider(path, title, bottom="1k"):
    path.write_text(f"* {title}\n.subckt divider in out\nr1 in out 1k\nr2 out 0 {bottom}\n.ends divider\n")
    return path


@pytest.fixture
def shared(tmp_path, monkeypatch):
    folder = tmp_path / "shared_runs"
    monkeypatch.setenv(spice.SHARED_RUNS, str(folder))
    return folder


def made_here(folder):
    return (folder / spice.CPU_NAME).is_file() and not (folder / spice.SHARED_NOTE).exists()


# Two benches at once

def test_one_of_two_benches_runs_the_deck(tmp_path, shared):
    netlist = write_divider(tmp_path / "cells.spice", "cells of one bench")
    folders = [tmp_path / name for name in ("model", "lane")]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda folder: spice.run(divider_deck(netlist), folder), folders))
    assert [result.measure("ratio") for result in results] == pytest.approx([0.5, 0.5])
    assert sorted(made_here(folder) for folder in folders) == [False, True]
    assert sum((folder / spice.SHARED_NOTE).is_file() for folder in folders) == 1


def test_titles_of_included_netlists_do_not_count(tmp_path, shared):
    first = write_divider(tmp_path / "a.spice", "cells of bench model")
    second = write_divider(tmp_path / "b.spice", "cells of bench lane")
    spice.run(divider_deck(first), tmp_path / "model")
    result = spice.run(divider_deck(second), tmp_path / "lane")
    assert result.measure("ratio") == pytest.approx(0.5)
    assert (tmp_path / "lane" / spice.SHARED_NOTE).is_file()


# Decks that must run again

def test_changed_included_netlist_runs_again(tmp_path, shared):
    first = write_divider(tmp_path / "a.spice", "cells")
    second = write_divider(tmp_path / "b.spice", "cells", bottom="3k")
    spice.run(divider_deck(first), tmp_path / "model")
    result = spice.run(divider_deck(second), tmp_path / "lane")
    assert result.measure("ratio") == pytest.approx(0.75)
    assert made_here(tmp_path / "lane")


def test_failed_run_is_not_shared(tmp_path, shared):
    netlist = write_divider(tmp_path / "cells.spice", "cells")
    broken = divider_deck(netlist).replace("x1 in out divider", "x1 in out nodivider")
    for name in ("model", "lane"):
        with pytest.raises(spice.SpiceError):
            spice.run(broken, tmp_path / name)
        assert not (tmp_path / name / spice.SHARED_NOTE).exists()


def test_without_shared_folder_every_run_is_made(tmp_path, monkeypatch):
    monkeypatch.delenv(spice.SHARED_RUNS, raising=False)
    netlist = write_divider(tmp_path / "cells.spice", "cells")
    for name in ("model", "lane"):
        spice.run(divider_deck(netlist), tmp_path / name)
        assert made_here(tmp_path / name)
