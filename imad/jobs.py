import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from imad import spice

_folder = None
_kit = None


def workers():
    value = os.environ.get("IMAD_JOBS")
    if value:
        count = int(value)
        if count < 1:
            raise ValueError(f"IMAD_JOBS must be at least 1, not {value}")
        return count
    return len(os.sched_getaffinity(0)) or 1


def _start(base, kit):
    global _folder, _kit
    _folder = Path(base) / f"worker{os.getpid()}"
    _folder.mkdir(parents=True, exist_ok=True)
    _kit = kit


def _run(deck):
    return spice.run(deck, _folder, _kit)


def run_decks(decks, run, label):
    """Run independent decks on a process pool, one run folder a worker; raise if any failed."""
    decks = list(decks)
    if not decks:
        return []
    results = [None] * len(decks)
    failures = []
    count = min(workers(), len(decks))
    base = run.folder / "work"
    with ProcessPoolExecutor(count, initializer=_start, initargs=(base, run.kit)) as pool:
        futures = {pool.submit(_run, deck): index for index, deck in enumerate(decks)}
        done = 0
        step = max(1, len(decks) // 4)
        for future in as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
                done += 1
            except spice.SpiceError as error:
                failures.append(str(error))
            finished = done + len(failures)
            if finished % step == 0 or finished == len(decks):
                print(f"{label}: {done} done, {len(failures)} failed, {len(decks) - finished} left", flush=True)
    if failures:
        shown = "\n  ".join(failures[:5])
        raise spice.SpiceError(f"{label}: {len(failures)} of {len(decks)} decks failed:\n  {shown}")
    run.account(label, results)
    return results
