import re
from pathlib import Path

# accuracy gates whose miss may never be listed; a row may only say that the gate is not built yet
ACCURACY = re.compile(r"(^[^:]+:reference\b|^imad:(unseen_points|timed_paths|kit_median)\b)")
NOT_BUILT = "not built yet"


class PendingError(Exception):
    pass


def rows(text):
    result = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or ":" not in fields[0]:
            raise PendingError(f"line {number}: a row is a NAME:CHECK key and a reason: {line.strip()!r}")
        result.append((fields[0], fields[1].strip()))
    keys = [key for key, _ in result]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"keys listed twice: {', '.join(repeated)}")
    return result


def check(text):
    listed = rows(text)
    for key, reason in listed:
        if ACCURACY.search(key) and not reason.startswith(NOT_BUILT):
            raise PendingError(f"accuracy gate {key} stands on the list with a miss: {reason}")
    return listed


def check_file(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} does not exist")
    return check(path.read_text())


MISS = "imad:miss:"


def miss_corner(key):
    return key[len(MISS):].split("/")[0]


def compare_misses(listed, misses, built):
    """Problems and rows not run: each miss of a built corner must be listed, and each listed miss of a built
    corner must still miss; listed misses of corners the run did not build are only printed."""
    listed_keys = {key for key, _ in listed}
    problems, not_run = [], []
    current = {key: row for key, row in misses.items()}
    for key in sorted(listed_keys):
        if not key.startswith(MISS):
            continue
        if miss_corner(key) not in built:
            not_run.append(key)
        elif key not in current:
            problems.append(f"{key} is listed but no longer misses")
    for key, row in sorted(current.items()):
        if miss_corner(key) in built and key not in listed_keys:
            problems.append(f"{key} misses ({row}) and is not listed")
    return problems, not_run
