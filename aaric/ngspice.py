import resource
import subprocess
import time
from pathlib import Path

# The start-up settings that signoff gives ngspice. The kit's models read
# differently without ngbehavior=hsa, so every run gets them.
START_FILE = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class Failed(RuntimeError):
    pass


def run(deck, log=None):
    """Run ngspice in batch on a deck, in the deck's folder with the start-up file.

    Returns the output and the wall time in seconds, and keeps the output in
    log (default: the deck's name with .log). A non-zero exit raises Failed.
    """
    deck = Path(deck)
    (deck.parent / ".spiceinit").write_text(START_FILE)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    seconds = time.monotonic() - started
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
