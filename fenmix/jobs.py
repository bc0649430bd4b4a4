"""Simulation slots of the model testbenches."""
import contextlib
import fcntl
import os
import time
from pathlib import Path

# a testbench run by hand, without FENMIX_MODEL_JOBS, runs this many decks at once
DEFAULT_JOBS = 4

# how often a deck that waits for a shared slot looks again
POLL_S = 0.1


class JobError(Exception):
    """A job count or slot folder that cannot be used."""


def job_count(environment=os.environ):
    """Return how many decks one model testbench runs at once."""
    text = environment.get("FENMIX_MODEL_JOBS", "").strip()
    if not text:
        return DEFAULT_JOBS
    try:
        count = int(text)
    except ValueError:
        raise JobError(f"FENMIX_MODEL_JOBS is '{text}', not a whole number") from None
    if count < 1:
        raise JobError(f"FENMIX_MODEL_JOBS is {count}, so no deck could run")
    return count


def slot_folder(environment=os.environ):
    """Return the folder of slots that every model testbench of a CI run shares, or None."""
    text = environment.get("FENMIX_MODEL_SLOTS", "").strip()
    if not text:
        return None
    folder = Path(text)
    if not folder.is_dir():
        raise JobError(f"FENMIX_MODEL_SLOTS names {folder}, which is no folder")
    slots = sorted(folder.glob("slot_*"))
    if not slots:
        raise JobError(f"{folder} holds no slot_* file")
    return folder


@contextlib.contextmanager
def slot(folder):
    """Hold one of the shared slot files of a folder for as long as a deck runs.

    Each slot is a file locked with flock, so a process that dies frees its slot, and the decks of
    every model testbench of one CI run together never hold more slots than the folder has.
    """
    if folder is None:
        yield None
        return
    paths = sorted(Path(folder).glob("slot_*"))
    while True:
        for path in paths:
            stream = open(path, "a")
            try:
                fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                stream.close()
                continue
            try:
                yield path
            finally:
                fcntl.flock(stream, fcntl.LOCK_UN)
                stream.close()
            return
        time.sleep(POLL_S)
