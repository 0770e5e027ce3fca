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
