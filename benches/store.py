"""Results that two benches of one corner would otherwise simulate twice: the presets, which the
loop and settle benches both take, and the model fit, which the loop and model benches both take.

The first bench to need a result makes it while it holds a lock, and stores it; a bench that needs
it later waits on the lock and reads it. The key is a digest of all that the result depends on:
the corner's settings from signoff, the header and the cells without their comment lines, and every
file under benches/, model/, rtl/ and spice/. A run that fails stores nothing, and the next bench
makes the result itself. The store lies in build/, so a clean tree starts with none."""
import fcntl
import hashlib
import os
import pathlib
import pickle
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "shared"
SOURCES = ("benches", "model", "rtl", "spice")
RUN_PATHS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")   # differ from run to run, read by content


def key(kind, setting=""):
    """SETTING holds what the result depends on beyond the files and the corner, such as a
    simulator step given on the command line."""
    digest = hashlib.sha256(f"{kind}\0{setting}".encode())
    for name in sorted(os.environ):
        if name.startswith("SIGNOFF_") and name not in RUN_PATHS:
            digest.update(f"{name}={os.environ[name]}\n".encode())
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        text = pathlib.Path(os.environ[name]).read_text()
        digest.update("".join(line for line in text.splitlines(True) if not line.startswith("*")).encode())
    for folder in SOURCES:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return f"{kind}-{os.environ.get('SIGNOFF_CORNER', 'none')}-{digest.hexdigest()[:16]}"


def shared(kind, make, log, setting=""):
    """The result of MAKE() under KIND and SETTING at this corner, from the store or made now and
    stored. LOG takes one line saying which, and how long the wait was."""
    STORE.mkdir(parents=True, exist_ok=True)
    name = key(kind, setting)
    path = STORE / f"{name}.pickle"
    started = time.monotonic()
    with open(STORE / f"{name}.lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            log(f"{kind}: waiting for another bench of this corner, which is making build/shared/{path.name}")
            fcntl.flock(lock, fcntl.LOCK_EX)
        waited = (time.monotonic() - started) / 60
        if path.is_file():
            with open(path, "rb") as handle:
                stored = pickle.load(handle)
            log(f"{kind}: taken from build/shared/{path.name}, made by {stored['maker']} "
                f"(waited {waited:.2f} min)")
            return stored["result"]
        log(f"{kind}: made here and stored as build/shared/{path.name} (waited {waited:.2f} min)")
        result = make()
        partial = path.with_suffix(".partial")
        with open(partial, "wb") as handle:
            pickle.dump({"maker": os.environ.get("SIGNOFF_DIR", "an unnamed run"), "result": result}, handle)
        os.replace(partial, path)
        return result
