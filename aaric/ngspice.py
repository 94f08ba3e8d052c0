import fcntl
import os
import resource
import subprocess
import threading
import time
from contextlib import contextmanager, nullcontext
from pathlib import Path

# The start-up settings that signoff gives ngspice. The kit's models read
# differently without ngbehavior=hsa, so every run gets them.
START_FILE = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# WHOLE-RING SLOTS
# A deck that holds the ring core, alone or in the whole PLL, takes one of
# these slots for as long as its ngspice runs, whichever bench starts it. On
# the extracted core such a deck holds 1.83 GB (the ring alone) to 2.07 GB
# (the whole PLL), so five of them beside the smaller decks and the benches'
# own processes keep CI under 16 GB of used memory (the CI time note, memory
# bound).
RING_CELLS = ("dco_core", "aaric_pll")
SLOTS = 5
# Every bench process of the machine must see the same folder, the planted
# faults' copies of the tree too, so it lies outside the project.
SLOT_FOLDER = Path("/tmp/aaric-ring-slots")
POLL_SECONDS = 1.0
# Slots that one bench process may hold at once. The loop bench raises it to
# two for its step and lock decks, which run side by side.
PROCESS_SLOTS = 1

_process_slots = threading.Condition()
_process_held = 0
_held = threading.local()


class Failed(RuntimeError):
    pass


def statements(text):
    """The deck's circuit lines with continuations joined, without its title, comments and control block."""
    joined, control = [], False
    for line in text.splitlines()[1:]:
        line = line.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def holds_ring(text, cells=RING_CELLS):
    """Whether a deck instantiates one of cells, at its top or inside a subcircuit of its own.

    Included files are not read: the project's decks include the cells'
    definitions and instantiate them in the deck itself.
    """
    wanted = {cell.lower() for cell in cells}
    for statement in statements(text):
        words = statement.lower().split()
        if not words[0].startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word and word != "params:"]
        if nodes and nodes[-1] in wanted:
            return True
    return False


def _take(folder, count, poll):
    """Descriptor of a free slot's file under its exclusive flock, waiting for one if none is free.

    The waiters of the machine queue on one more lock, so that only the
    first of them polls the slots.
    """
    if count < 1:
        raise ValueError(f"{count} whole-ring slots: at least one is needed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    queue = os.open(folder / "queue", os.O_RDWR | os.O_CREAT, 0o666)
    try:
        fcntl.flock(queue, fcntl.LOCK_EX)
        while True:
            for index in range(count):
                slot = os.open(folder / f"slot{index}", os.O_RDWR | os.O_CREAT, 0o666)
                try:
                    fcntl.flock(slot, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    return slot
                except BlockingIOError:
                    os.close(slot)
            time.sleep(poll)
    finally:
        os.close(queue)


@contextmanager
def ring_slot(folder=None, count=None, poll=None):
    """Hold one of count slots of the machine (default SLOTS in SLOT_FOLDER); gives the slot's
    descriptor and the seconds waited.

    A process holds PROCESS_SLOTS slots at most, and a thread one: the
    process's other threads wait here while they hold none, so no thread
    holds one slot while it waits for another and the slots cannot deadlock.
    The kernel drops the flock when the last process that holds the
    descriptor exits, so a killed bench leaves no slot taken.
    """
    global _process_held
    if getattr(_held, "slot", False):
        raise RuntimeError("this thread already holds a whole-ring slot")
    if PROCESS_SLOTS < 1:
        raise ValueError(f"{PROCESS_SLOTS} whole-ring slots a process: at least one is needed")
    started = time.monotonic()
    with _process_slots:
        _process_slots.wait_for(lambda: _process_held < PROCESS_SLOTS)
        _process_held += 1
    try:
        slot = _take(SLOT_FOLDER if folder is None else folder, SLOTS if count is None else count,
                     POLL_SECONDS if poll is None else poll)
        _held.slot = True
        try:
            yield slot, time.monotonic() - started
        finally:
            _held.slot = False
            os.close(slot)
    finally:
        with _process_slots:
            _process_held -= 1
            _process_slots.notify()


def batch(deck, cwd=None, **options):
    """ngspice -b on a deck, through subprocess.run with options; gives the result and the seconds in ngspice.

    A deck that holds the ring core runs in a whole-ring slot (ring_slot),
    and the time spent waiting for it is not counted. The deck's name is
    given as it is, relative to cwd where that is given.
    """
    path = Path(cwd or ".") / deck
    ring = holds_ring(path.read_text())
    with ring_slot() if ring else nullcontext((None, 0.0)) as (slot, waited):
        if waited >= 1:
            print(f"{path.name}: {waited:.0f} s waiting for a whole-ring slot", flush=True)
        # ngspice keeps the slot's descriptor, so that the slot stays taken
        # until ngspice exits even if the bench is killed first.
        started = time.monotonic()
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, pass_fds=(slot,) if ring else (), **options)
        return result, time.monotonic() - started


def run(deck, log=None):
    """Run ngspice in batch on a deck, in the deck's folder with the start-up file.

    Returns the output and the wall time in seconds, and keeps the output in
    log (default: the deck's name with .log). A non-zero exit raises Failed.
    """
    deck = Path(deck)
    (deck.parent / ".spiceinit").write_text(START_FILE)
    result, seconds = batch(deck.name, cwd=deck.parent, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log = Path(log) if log else deck.with_suffix(".log")
    log.write_text(text)
    if result.returncode != 0:
        raise Failed(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    return text, seconds


def cpu_seconds():
    """CPU time of this process and of every child process that has finished, ngspice and compilers alike."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        used = resource.getrusage(who)
        total += used.ru_utime + used.ru_stime
    return total
