import multiprocessing
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from aaric import shared

HEADER = """* tt_027C_1v80 ndiv=15
.include /kit/models.spice
.temp 27
.param vdd=1.8
.param ndiv=15
"""
NETLIST = """* The cells of bench loop
.subckt inv a y vdd vss
.ends inv
"""


def corner(tmp_path, bench="loop", run="tt_027C_1v80_ndiv_15", header=HEADER, netlist=NETLIST):
    folder = tmp_path / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return SimpleNamespace(folder=folder, header=str(folder / "header.spice"), netlist=str(folder / "cells.spice"))


# KEYS

def test_key_ignores_bench_name_and_ratio(tmp_path):
    loop = corner(tmp_path)
    model = corner(tmp_path, "model", "tt_027C_1v80_ndiv_10", HEADER.replace("15", "10"),
                   NETLIST.replace("loop", "model"))
    assert shared.key("fit", loop.header, loop.netlist, 750e6) == shared.key("fit", model.header, model.netlist, 750e6)


@pytest.mark.parametrize("change", [("header", ".temp 27", ".temp 125"), ("header", "vdd=1.8", "vdd=1.71"),
                                    ("netlist", ".ends inv", "m1 y a vss vss n\n.ends inv")])
def test_key_follows_corner_and_cells(tmp_path, change):
    base = corner(tmp_path)
    which, old, new = change
    other = corner(tmp_path, "settle", "tt", header=HEADER.replace(old, new) if which == "header" else HEADER,
                   netlist=NETLIST.replace(old, new) if which == "netlist" else NETLIST)
    assert shared.key("fit", base.header, base.netlist) != shared.key("fit", other.header, other.netlist)


def test_key_follows_values_and_kind(tmp_path):
    env = corner(tmp_path)
    keys = {shared.key("fit", env.header, env.netlist, 750e6), shared.key("fit", env.header, env.netlist, 500e6),
            shared.key("settle", env.header, env.netlist, 750e6)}
    assert len(keys) == 3


def test_missing_header_fails(tmp_path):
    env = corner(tmp_path)
    Path(env.header).unlink()
    with pytest.raises(FileNotFoundError):
        shared.key("fit", env.header, env.netlist)


# STORE

def test_store_is_per_invocation(tmp_path, monkeypatch):
    monkeypatch.delenv("AARIC_SHARED", raising=False)
    assert shared.store(tmp_path / "spec" / "loop" / "tt") == (tmp_path / "spec" / "shared").resolve()
    monkeypatch.setenv("AARIC_SHARED", str(tmp_path / "by_hand"))
    assert shared.store(tmp_path / "spec" / "loop" / "tt") == tmp_path / "by_hand"


def test_second_run_takes_the_first_result(tmp_path, monkeypatch):
    monkeypatch.delenv("AARIC_SHARED", raising=False)
    first, second = corner(tmp_path), corner(tmp_path, "settle")
    calls = []
    made, origin = shared.once("fit", first, (1,), lambda: calls.append(1) or {"g": 0.25}, log=lambda _: None)
    taken, taken_from = shared.once("fit", second, (1,), lambda: calls.append(2) or {"g": 0.5}, log=lambda _: None)
    assert made == taken == {"g": 0.25}
    assert origin == taken_from == str(first.folder)
    assert calls == [1]


def test_failed_run_leaves_nothing(tmp_path, monkeypatch):
    monkeypatch.delenv("AARIC_SHARED", raising=False)
    first, second = corner(tmp_path), corner(tmp_path, "settle")

    def crash():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        shared.once("fit", first, (), crash, log=lambda _: None)
    made, origin = shared.once("fit", second, (), lambda: 3, log=lambda _: None)
    assert (made, origin) == (3, str(second.folder))


def _slow_run(folder, count):
    env = SimpleNamespace(folder=Path(folder), header=str(Path(folder) / "header.spice"),
                          netlist=str(Path(folder) / "cells.spice"))

    def compute():
        with open(count, "a") as handle:
            handle.write("x")
        time.sleep(0.5)
        return 7

    return shared.once("fit", env, (), compute, log=lambda _: None)[0]


def test_concurrent_runs_simulate_once(tmp_path, monkeypatch):
    monkeypatch.delenv("AARIC_SHARED", raising=False)
    folders = [corner(tmp_path, bench).folder for bench in ("loop", "model", "settle")]
    count = tmp_path / "count"
    with multiprocessing.get_context("fork").Pool(3) as pool:
        results = pool.starmap(_slow_run, [(str(folder), str(count)) for folder in folders])
    assert results == [7, 7, 7]
    assert count.read_text() == "x"
