import fnmatch
from pathlib import Path


class PendingError(Exception):
    pass


def read_pending(path):
    """Rows of the pending list as {key: reason}; a row without a reason or a repeated key fails."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list not found: {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path} line {number}: a row needs a key and a reason: {line.strip()}")
        key, reason = parts[0], parts[1].strip()
        if key in rows:
            raise PendingError(f"{path} line {number}: key {key} is listed twice")
        rows[key] = reason
    return rows


def listed(rows, key):
    return any(fnmatch.fnmatchcase(key, pattern) for pattern in rows)


def gate(rows, prefix, failing):
    """Problems of a gate: a failing key that no row lists, and a row under prefix under which nothing fails.

    failing maps each failing key to its message. The keys under prefix must be exact or end in a
    wildcard, and a row that matches no failing key must be removed once its item is met."""
    problems = []
    for key, message in sorted(failing.items()):
        if not listed(rows, key):
            problems.append(f"{key} fails and is not on the pending list: {message}")
    for pattern in sorted(rows):
        if pattern.startswith(prefix) and not any(fnmatch.fnmatchcase(key, pattern) for key in failing):
            problems.append(f"nothing fails under the pending row {pattern}: remove the row")
    return problems
