import importlib.util
import os
import re
import signal
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from pathlib import Path

import pytest

from aaric import dco, jitter, loop, ngspice

ROOT = Path(__file__).resolve().parents[1]
POLL = 0.02


def wait_for(path, seconds=10):
    limit = time.monotonic() + seconds
    while not Path(path).exists():
        if time.monotonic() > limit:
            raise AssertionError(f"{path} did not appear")
        time.sleep(POLL)


def holder(folder, count, flags, release):
    """A process that marks flags/waiting, takes a slot, marks flags/held, and keeps it until release exists."""
    Path(flags).mkdir(parents=True, exist_ok=True)
    code = textwrap.dedent(f"""
        import sys, time
        from pathlib import Path
        sys.path.insert(0, {str(ROOT)!r})
        from aaric import ngspice
        flags, release = Path({str(flags)!r}), Path({str(release)!r})
        (flags / "waiting").touch()
        with ngspice.ring_slot({str(folder)!r}, {count}, {POLL}):
            (flags / "held").touch()
            while not release.exists():
                time.sleep({POLL})
        """)
    return subprocess.Popen([sys.executable, "-c", code])


def busy(folder, index):
    """Whether another process holds slot index."""
    code = (f"import fcntl, os, sys; fd = os.open({str(folder / f'slot{index}')!r}, os.O_RDWR); "
            f"sys.exit(0 if not fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB) else 1)")
    return subprocess.run([sys.executable, "-c", code], capture_output=True).returncode != 0


# DECKS THAT HOLD THE RING

@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt buffer a y vdd vss\n.ends\n")
    return path


def test_code_sweep_and_jitter_ring_decks_hold_the_ring(tmp_path, netlist):
    segments = dco.schedule([dco.Code(0), dco.Code(200)], dco.PRIORS["tt"].frequency)
    sweep = dco.write_deck(tmp_path / "sweep.sp", "header.spice", netlist, 1.8, segments)
    ring = jitter.write_ring_deck(tmp_path / "ring.sp", "header.spice", netlist, 1.8, 4e-9, 20e-9)
    assert ngspice.holds_ring(sweep.read_text())
    assert ngspice.holds_ring(ring.read_text())


def test_stage_noise_deck_does_not_hold_the_ring(tmp_path, netlist):
    deck = tmp_path / "stage.sp"
    jitter.write_stage_deck(deck, "header.spice", netlist, 1.8, [0.9], [0.9])
    assert not ngspice.holds_ring(deck.read_text())


def test_loop_decks_hold_the_ring_on_transistors_alone(tmp_path, netlist):
    env = loop.Environment("header.spice", str(netlist), tmp_path, 1.8, 27.0, "tt", 15)
    whole, _ = loop._pll(1.8, True, 8, 15)
    counters, _ = loop._pll(1.8, False, 8, 15, divider_model=True)
    fit = dco.Fit(3.7e-9, 0.11, dco.ROWS, 0.025, 4e8, dco.Code(0))
    behavioural = loop._oscillator_model(fit, 15, 0.0) + loop._detector()
    decks = {name: loop.write_deck(tmp_path / f"{name}.sp", env, body, 1e-9, 1e-12, ["v(div)"]).read_text()
             for name, body in (("whole", whole), ("counters", counters), ("behavioural", behavioural))}
    assert ngspice.holds_ring(decks["whole"])
    assert ngspice.holds_ring(decks["counters"])
    assert not ngspice.holds_ring(decks["behavioural"])


def test_buffer_deck_holds_the_ring(tmp_path, netlist):
    spec = importlib.util.spec_from_file_location("buffer_bench", ROOT / "benches" / "buffer.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    deck = bench.write_deck(tmp_path / "buffer_1.sp", "header.spice", netlist, 1.8, (110, 8))
    assert ngspice.holds_ring(deck.read_text())


def test_signoff_decks_do_not_hold_the_ring():
    # signoff starts the plain decks itself, outside the slots, so none of the rows' decks may hold the ring.
    benches = tomllib.loads((ROOT / "signoff" / "aaric.toml").read_text())["bench"]
    decks = [ROOT / bench["deck"] for bench in benches if "deck" in bench]
    assert len(decks) >= 4
    assert not [deck.name for deck in decks if ngspice.holds_ring(deck.read_text())]
    assert ngspice.holds_ring((ROOT / "benches" / "ring.sp").read_text())


def test_every_ngspice_start_goes_through_the_slots():
    starts = re.compile(r"""\[\s*["']ngspice["']""")
    sources = sorted((ROOT / "aaric").glob("*.py")) + sorted((ROOT / "benches").glob("*.py"))
    assert len(sources) > 20
    found = [path.name for path in sources if starts.search(path.read_text())]
    assert found == ["ngspice.py"]


@pytest.mark.parametrize("text, holds", [
    ("title\nxdco out vp vdd 0\n+ fen0 fen1\n+ dco_core\n.end\n", True),
    ("title\nXPLL ref clk div vdd 0 AARIC_PLL\n.end\n", True),
    ("title\nxdco out vp vdd 0 dco_core w=1\n.end\n", True),
    ("title\n.subckt wrap a\nxdco a vp vdd 0 dco_core\n.ends\nxwrap n wrap\n.end\n", True),
    ("title\n* xdco out vp vdd 0 dco_core\n.end\n", False),
    ("xdco out vp vdd 0 dco_core\nvdd vdd 0 1.8\n.end\n", False),
    ("title\n.control\nxdco out vp vdd 0 dco_core\n.endc\n.end\n", False),
    ("title\n.include aaric_pll.spice\n.subckt dco_core out vp vdd vss\n.ends dco_core\n.end\n", False),
    ("title\nxdco out vp vdd 0 dco_core_bare\nxinv a b vdd 0 dco_inv\n.end\n", False),
    ("title\nxdco out vp vdd 0 dco_tristate ; dco_core\n.end\n", False),
    ("", False),
])
def test_ring_instances(text, holds):
    assert ngspice.holds_ring(text) is holds


# SLOTS

def test_second_process_waits_for_the_one_slot(tmp_path):
    folder = tmp_path / "slots"
    first = holder(folder, 1, tmp_path / "first", tmp_path / "release_first")
    wait_for(tmp_path / "first" / "held")
    second = holder(folder, 1, tmp_path / "second", tmp_path / "release_second")
    wait_for(tmp_path / "second" / "waiting")
    time.sleep(20 * POLL)
    assert not (tmp_path / "second" / "held").exists()
    (tmp_path / "release_first").touch()
    wait_for(tmp_path / "second" / "held")
    (tmp_path / "release_second").touch()
    assert first.wait(10) == 0 and second.wait(10) == 0


def test_second_process_takes_the_second_slot(tmp_path):
    folder = tmp_path / "slots"
    first = holder(folder, 2, tmp_path / "first", tmp_path / "release")
    wait_for(tmp_path / "first" / "held")
    second = holder(folder, 2, tmp_path / "second", tmp_path / "release")
    wait_for(tmp_path / "second" / "held")
    assert busy(folder, 0) and busy(folder, 1)
    (tmp_path / "release").touch()
    assert first.wait(10) == 0 and second.wait(10) == 0
    assert not busy(folder, 0) and not busy(folder, 1)


def test_killed_holder_frees_its_slot(tmp_path):
    folder = tmp_path / "slots"
    first = holder(folder, 1, tmp_path / "first", tmp_path / "never")
    wait_for(tmp_path / "first" / "held")
    second = holder(folder, 1, tmp_path / "second", tmp_path / "release")
    wait_for(tmp_path / "second" / "waiting")
    first.send_signal(signal.SIGKILL)
    first.wait(10)
    wait_for(tmp_path / "second" / "held")
    (tmp_path / "release").touch()
    assert second.wait(10) == 0


def test_burst_never_runs_more_than_the_slots(tmp_path):
    folder, log = tmp_path / "slots", tmp_path / "spans.txt"
    code = textwrap.dedent(f"""
        import os, sys, time
        sys.path.insert(0, {str(ROOT)!r})
        from aaric import ngspice
        with ngspice.ring_slot({str(folder)!r}, 2, {POLL}):
            start = time.monotonic()
            time.sleep(0.3)
            line = f"{{start}} {{time.monotonic()}}\\n"
        os.write(os.open({str(log)!r}, os.O_WRONLY | os.O_APPEND | os.O_CREAT), line.encode())
        """)
    burst = [subprocess.Popen([sys.executable, "-c", code]) for _ in range(5)]
    assert all(process.wait(20) == 0 for process in burst)
    spans = [tuple(map(float, line.split())) for line in log.read_text().splitlines()]
    assert len(spans) == 5
    events = sorted([(start, 1) for start, _ in spans] + [(end, -1) for _, end in spans])
    running, most = 0, 0
    for _, change in events:
        running += change
        most = max(most, running)
    assert most == 2


def test_thread_waits_for_its_own_process_slot(tmp_path):
    # The second thread waits although a second slot is free, which another process takes meanwhile.
    folder = tmp_path / "slots"
    release, order = threading.Event(), []

    def first():
        with ngspice.ring_slot(folder, 2, POLL):
            order.append("first")
            release.wait(10)

    def second():
        with ngspice.ring_slot(folder, 2, POLL):
            order.append("second")

    threads = [threading.Thread(target=first)]
    threads[0].start()
    while not order:
        time.sleep(POLL)
    threads.append(threading.Thread(target=second))
    threads[1].start()
    other = holder(folder, 2, tmp_path / "other", tmp_path / "release")
    wait_for(tmp_path / "other" / "held")
    assert order == ["first"]
    (tmp_path / "release").touch()
    assert other.wait(10) == 0
    release.set()
    for thread in threads:
        thread.join(10)
    assert order == ["first", "second"]


def test_process_of_two_slots_runs_two_threads_and_no_third(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "PROCESS_SLOTS", 2)
    folder = tmp_path / "slots"
    release, held, lock = threading.Event(), [], threading.Lock()

    def hold(name):
        with ngspice.ring_slot(folder, 3, POLL):
            with lock:
                held.append(name)
            release.wait(10)

    threads = [threading.Thread(target=hold, args=(name,)) for name in ("a", "b", "c")]
    for thread in threads:
        thread.start()
    while len(held) < 2:
        time.sleep(POLL)
    time.sleep(20 * POLL)
    assert len(held) == 2 and busy(folder, 0) and busy(folder, 1)
    release.set()
    for thread in threads:
        thread.join(10)
    assert sorted(held) == ["a", "b", "c"]


def test_nested_slot_raises(tmp_path):
    with ngspice.ring_slot(tmp_path, 2, POLL):
        with pytest.raises(RuntimeError, match="already holds"):
            with ngspice.ring_slot(tmp_path, 2, POLL):
                pass
    with ngspice.ring_slot(tmp_path, 1, POLL):
        pass


def test_no_slots_is_refused(tmp_path):
    with pytest.raises(ValueError, match="at least one"):
        with ngspice.ring_slot(tmp_path, 0, POLL):
            pass


# RUNS

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that marks its start, waits for a release file beside the deck, and exits."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ntouch started\nwhile [ ! -e release ]; do sleep 0.02; done\necho done\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "SLOT_FOLDER", tmp_path / "slots")
    monkeypatch.setattr(ngspice, "SLOTS", 1)
    monkeypatch.setattr(ngspice, "POLL_SECONDS", POLL)
    return tmp_path


RING_DECK = "ring\nxdco out vp vdd 0\n+ fen0\n+ dco_core\n.end\n"
SMALL_DECK = "pump\nxpump up dn vp vdd 0 chargepump\n.end\n"


def test_ring_deck_keeps_its_slot_until_ngspice_exits(fake_ngspice):
    # The bench is killed while its ngspice runs: the slot stays taken until ngspice ends.
    work = fake_ngspice / "run"
    work.mkdir()
    (work / "ring.sp").write_text(RING_DECK)
    code = (f"import sys; sys.path.insert(0, {str(ROOT)!r}); from aaric import ngspice; "
            f"ngspice.SLOT_FOLDER, ngspice.SLOTS = {str(fake_ngspice / 'slots')!r}, 1; "
            f"ngspice.run({str(work / 'ring.sp')!r})")
    bench = subprocess.Popen([sys.executable, "-c", code], env=os.environ.copy())
    wait_for(work / "started")
    bench.send_signal(signal.SIGKILL)
    bench.wait(10)
    assert busy(fake_ngspice / "slots", 0)
    (work / "release").touch()
    limit = time.monotonic() + 10
    while busy(fake_ngspice / "slots", 0):
        assert time.monotonic() < limit, "the slot stayed taken after ngspice exited"
        time.sleep(POLL)


def test_small_deck_runs_while_every_slot_is_taken(fake_ngspice):
    work = fake_ngspice / "run"
    work.mkdir()
    (work / "pump.sp").write_text(SMALL_DECK)
    (work / "release").touch()
    other = holder(fake_ngspice / "slots", 1, fake_ngspice / "other", fake_ngspice / "release_other")
    wait_for(fake_ngspice / "other" / "held")
    text, _ = ngspice.run(work / "pump.sp")
    assert "done" in text and (work / "pump.log").read_text() == text
    (fake_ngspice / "release_other").touch()
    assert other.wait(10) == 0


def test_ring_deck_waits_and_its_wait_is_not_counted(fake_ngspice, capsys):
    work = fake_ngspice / "run"
    work.mkdir()
    (work / "ring.sp").write_text(RING_DECK)
    (work / "release").touch()
    other = holder(fake_ngspice / "slots", 1, fake_ngspice / "other", fake_ngspice / "release_other")
    wait_for(fake_ngspice / "other" / "held")
    threading.Timer(1.2, (fake_ngspice / "release_other").touch).start()
    started = time.monotonic()
    _, seconds = ngspice.run(work / "ring.sp")
    assert time.monotonic() - started >= 1.2
    assert seconds < 1.0
    assert "waiting for a whole-ring slot" in capsys.readouterr().out
    assert other.wait(10) == 0


def test_missing_deck_fails(fake_ngspice):
    with pytest.raises(FileNotFoundError):
        ngspice.run(fake_ngspice / "absent.sp")
