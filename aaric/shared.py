import fcntl
import hashlib
import os
import pickle
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Everything beside the corner's header and netlist that a shared result is made from
SOURCES = ("aaric", "model", "spice", "rtl")


def store(run_folder):
    """Folder of the results shared by the runs of one signoff invocation.

    signoff gives every run its own folder spec/BENCH/RUN, under the
    invocation's folder or, for a planted fault, under the fault's, and
    empties the invocation's folder when it starts, so a result lives as long
    as the runs that may share it.
    AARIC_SHARED names another folder, for runs started by hand.
    """
    configured = os.environ.get("AARIC_SHARED")
    return Path(configured) if configured else Path(run_folder).resolve().parents[1] / "shared"


def _deck_text(path):
    # The header's comment line names the bench and its ratio parameter the
    # run's N, neither of which a shared result is simulated with.
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines
                     if not line.startswith("*") and not line.replace(" ", "").lower().startswith(".paramndiv="))


def _source_text():
    digest = hashlib.sha256()
    for folder in SOURCES:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(ROOT)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()


def key(kind, header, netlist, *values):
    """Digest of what a result is made from: the corner's decks, the sources and values."""
    digest = hashlib.sha256(kind.encode())
    digest.update(_deck_text(header).encode())
    digest.update(_deck_text(netlist).encode())
    digest.update(_source_text().encode())
    for value in values:
        digest.update(pickle.dumps(value))
    return digest.hexdigest()[:24]


def once(kind, env, values, compute, log=print):
    """Result of compute(), made by the first run that asks for it and taken by the others.

    A run that finds another making the same result waits for it. Should that
    run fail, no result is left, and the next run to ask makes its own.
    Returns the result and the folder of the run that made it.
    """
    folder = store(env.folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{kind}-{key(kind, env.header, env.netlist, *values)}"
    path = folder / f"{name}.pickle"
    with open(folder / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            origin, result = pickle.loads(path.read_bytes())
            log(f"{kind}: taken from the run in {origin}, which simulated it at this corner")
            return result, origin
        result = compute()
        partial = path.with_suffix(".partial")
        partial.write_bytes(pickle.dumps((str(env.folder), result)))
        partial.replace(path)
        return result, str(env.folder)
