"""column.model's shared block runs: where a sign-off run shares them, what the key covers, and
that one run makes them while the others read them. The block runs themselves (ngspice) and
their figures are stood in for; the decks are the stand-ins in tests/cases/model/share."""

import threading
import time
from pathlib import Path

import pytest

from column import model

SHARE = model.ROOT / "tests" / "cases" / "model" / "share"
TT = {"name": "tt", "temp": 27.0, "cap": "typ", "vdd": 3.3, "vddd": 1.2}


@pytest.fixture
def stand_in(monkeypatch):
    """The stand-in decks; _run_blocks records each call's folder (and may be told to fail or
    wait); block_figures returns the folder that it read."""
    made = []
    how = {"fail": False, "wait": 0.0}

    def run_blocks(folder, decks):
        time.sleep(how["wait"])
        if how["fail"]:
            raise model.ModelError("ngspice in settle exited 1")
        for bench, text in decks.items():
            (Path(folder) / bench).mkdir(parents=True, exist_ok=True)
            (Path(folder) / bench / "run.sp").write_text(text)
        made.append(Path(folder))

    monkeypatch.setattr(model, "BENCHES", SHARE)
    monkeypatch.setattr(model, "_run_blocks", run_blocks)
    monkeypatch.setattr(model, "block_figures", lambda folder, corner: {"read": str(folder)})
    return made, how


def test_share_root_of_a_runs_folder_and_of_any_other(tmp_path):
    run = tmp_path / "build" / "signoff" / "column"
    assert model.share_root(run / "spec" / "converter" / "tt_u_0.013") == run.resolve() / "model_blocks"
    assert model.share_root(run / "spec" / "model_ramp" / "tt") == run.resolve() / "model_blocks"
    assert model.share_root(tmp_path / "scratch" / "tt") is None
    assert model.share_root(run / "spec") is None


def test_shared_inputs_keep_the_reached_cells_and_the_netlists_top_lines(stand_in):
    header, netlist = model.shared_inputs(SHARE / "header.spice", SHARE / "cells.spice")
    assert header == ".lib /kit/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n"
    lines = netlist.splitlines()
    assert ".param kshare=1" in lines
    assert ".subckt leaf A B" in lines and ".subckt mid A B" in lines   # through the level too
    assert not any("unused" in line for line in lines)
    assert "+ leaf" in lines                                            # continuation kept
    # another order of the same cells, with one more that nothing reaches: the same text
    assert model.shared_inputs(SHARE / "header.spice", SHARE / "other_order.spice")[1] == netlist


def test_one_run_makes_the_block_runs_and_the_next_reads_them(stand_in, tmp_path):
    made, _ = stand_in
    share = tmp_path / "model_blocks"
    first = model.block_runs(tmp_path / "a", SHARE / "header.spice", SHARE / "cells.spice", TT, share)
    second = model.block_runs(tmp_path / "b", SHARE / "header.spice", SHARE / "other_order.spice", TT, share)
    assert len(made) == 1 and made[0].parent == share and made[0].name.startswith("tt_")
    assert first["folder"] == second["folder"] == str(made[0]) == first["read"] == second["read"]
    assert "made by this run" in (tmp_path / "a" / "blocks.txt").read_text()
    assert f"made by {tmp_path / 'a'}" in (tmp_path / "b" / "blocks.txt").read_text()
    # what ran is the entry's own header and reduced netlist
    deck = (made[0] / "settle" / "run.sp").read_text()
    assert f".include {(made[0] / 'header.spice').resolve()}" in deck
    assert "unused" not in (made[0] / "cells.spice").read_text()


@pytest.mark.parametrize("change", ["corner", "header", "cell", "level"])
def test_any_simulated_difference_makes_its_own_block_runs(stand_in, tmp_path, monkeypatch, change):
    made, _ = stand_in
    share = tmp_path / "model_blocks"
    header, netlist, corner = SHARE / "header.spice", SHARE / "cells.spice", TT
    model.block_runs(tmp_path / "a", header, netlist, corner, share)
    if change == "corner":
        corner = dict(TT, name="ss_cold")
    elif change == "header":
        header = tmp_path / "h.spice"
        header.write_text((SHARE / "header.spice").read_text().replace("mos_tt", "mos_ss"))
    elif change == "cell":
        netlist = tmp_path / "n.spice"
        netlist.write_text((SHARE / "cells.spice").read_text().replace("R1 A B 2k", "R1 A B 3k"))
    else:                                   # an included file of a deck changes
        decks = tmp_path / "decks"
        decks.mkdir()
        for path in SHARE.iterdir():
            (decks / path.name).write_text(path.read_text())
        (decks / "level.spice").write_text((SHARE / "level.spice").read_text() + "* edited\n")
        monkeypatch.setattr(model, "BENCHES", decks)
    model.block_runs(tmp_path / "b", header, netlist, corner, share)
    assert len(made) == 2 and made[0] != made[1]


def test_a_failed_attempt_is_made_again(stand_in, tmp_path):
    made, how = stand_in
    share = tmp_path / "model_blocks"
    how["fail"] = True
    with pytest.raises(model.ModelError, match="settle exited 1"):
        model.block_runs(tmp_path / "a", SHARE / "header.spice", SHARE / "cells.spice", TT, share)
    how["fail"] = False
    model.block_runs(tmp_path / "b", SHARE / "header.spice", SHARE / "cells.spice", TT, share)
    assert len(made) == 1 and (made[0] / "done").exists()


def test_two_runs_at_once_make_the_block_runs_once(stand_in, tmp_path):
    made, how = stand_in
    how["wait"] = 0.3
    share = tmp_path / "model_blocks"
    results = {}

    def one(name):
        results[name] = model.block_runs(tmp_path / name, SHARE / "header.spice",
                                         SHARE / "cells.spice", TT, share)
    threads = [threading.Thread(target=one, args=(name,)) for name in ("a", "b", "c")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(made) == 1
    assert {r["folder"] for r in results.values()} == {str(made[0])}


def test_unshared_block_runs_are_made_in_the_runs_own_folder(stand_in, tmp_path):
    made, _ = stand_in
    for name in ("a", "b"):
        result = model.block_runs(tmp_path / name, SHARE / "header.spice", SHARE / "cells.spice", TT)
        assert result["folder"] == str(tmp_path / name / "blocks")
    assert made == [tmp_path / "a" / "blocks", tmp_path / "b" / "blocks"]
    deck = (tmp_path / "a" / "blocks" / "settle" / "run.sp").read_text()
    assert f".include {(SHARE / 'cells.spice').resolve()}" in deck         # the run's own netlist


def test_a_netlist_with_an_unclosed_subckt_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt leaf A B\nR1 A B 1k\n")
    with pytest.raises(model.ModelError, match="leaf has no .ends"):
        model.shared_inputs(SHARE / "header.spice", bad)


def test_the_four_block_runs_all_run_and_the_first_failure_is_raised(monkeypatch, tmp_path):
    """ngspice stood in: every deck runs in its own folder even when two fail, and the error
    raised is the first failing bench's in BLOCK_BENCHES order (ota2_loop before noise)."""
    ran = []

    def run_ngspice(text, folder):
        ran.append(Path(folder).name)
        if Path(folder).name in ("noise", "ota2_loop"):
            raise model.ModelError(f"ngspice in {folder} exited 1")
        return ""
    monkeypatch.setattr(model, "run_ngspice", run_ngspice)
    decks = {bench: f"* {bench}\n.end\n" for bench in model.BLOCK_BENCHES}
    with pytest.raises(model.ModelError, match="ota2_loop exited 1"):
        model._run_blocks(tmp_path, decks)
    assert sorted(ran) == sorted(model.BLOCK_BENCHES)
