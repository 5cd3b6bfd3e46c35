import re

CROSSING = "huitile:crossing:"
MARGINS = "huitile:margins:"
LONGEST = 300
ROW = re.compile(r"^(\S+) {2,}(\S.*)$")
KEY = re.compile(r"^[A-Za-z0-9_\-:*.]+$")


def read(path):
    """(key, reason) of every row of a pending list, in the order of the file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: no pending list ({error.strerror})") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.rstrip())
        if not match:
            raise ValueError(f"{path}:{number}: no key and reason two or more spaces apart: {line!r}")
        key, reason = match.groups()
        if not KEY.match(key):
            raise ValueError(f"{path}:{number}: a key takes letters, digits and _ - : * . only: {line!r}")
        if key.startswith((CROSSING, MARGINS)) and len(line.rstrip()) > LONGEST:
            raise ValueError(f"{path}:{number}: the row {key} is {len(line.rstrip())} characters long, "
                             f"more than {LONGEST}")
        rows.append((key, reason))
    return rows


def listed(path, prefix):
    """Name and reason of every row whose key begins with prefix, the name being the rest of the key."""
    found = {}
    for key, reason in read(path):
        if not key.startswith(prefix):
            continue
        name = key[len(prefix):]
        # the locked list may hold a wildcard row, but the project's rows name single items
        if not name or "*" in name:
            raise ValueError(f"{path}: the row {key} names no single item")
        if name in found:
            raise ValueError(f"{path}: the row {key} is listed twice")
        found[name] = reason
    return found


def verdict(missed, names):
    """Missed names that are not listed, and listed names that are no longer missed, both sorted."""
    return sorted(set(missed) - set(names)), sorted(set(names) - set(missed))
