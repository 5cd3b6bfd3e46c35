import itertools
import math


def parse(pattern, letters=None):
    """Splits a pattern such as ABBA/BAAB into rows of device letters."""
    if not isinstance(pattern, str) or pattern == "":
        raise ValueError("empty pattern")
    rows = pattern.split("/")
    for index, row in enumerate(rows):
        if row == "":
            raise ValueError(f"pattern {pattern!r}: row {index} is empty")
        for letter in row:
            if not ("A" <= letter <= "Z"):
                raise ValueError(f"pattern {pattern!r}: {letter!r} is not an upper-case letter A to Z")
            if letters is not None and letter not in letters:
                raise ValueError(f"pattern {pattern!r}: device {letter} is not defined by the array")
    if len({len(row) for row in rows}) > 1:
        lengths = ", ".join(str(len(row)) for row in rows)
        raise ValueError(f"pattern {pattern!r}: rows differ in length ({lengths})")
    return [list(row) for row in rows]


def centroids(rows, positions=None):
    """Centroid of each device, from the x and y of its units.

    positions[r][c] gives the (x, y) of a unit; by default the column and
    row indices.
    """
    sums = {}
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            x, y = positions[r][c] if positions else (c, r)
            total = sums.setdefault(letter, [0.0, 0.0, 0])
            total[0] += x
            total[1] += y
            total[2] += 1
    return {letter: (sx / n, sy / n) for letter, (sx, sy, n) in sums.items()}


def centroid_distance(rows, positions=None):
    """Largest distance between two device centroids, 0 for common centroid."""
    points = list(centroids(rows, positions).values())
    return max((math.dist(a, b) for a, b in itertools.combinations(points, 2)), default=0.0)


def orders(letters):
    """Distinct orders of a multiset of letters, in sorted order, one at a time."""
    order = sorted(letters)
    while True:
        yield order
        i = len(order) - 2
        while i >= 0 and order[i] >= order[i + 1]:
            i -= 1
        if i < 0:
            return
        j = len(order) - 1
        while order[j] <= order[i]:
            j -= 1
        order = order[:i] + [order[j]] + order[i + 1:j] + [order[i]] + order[j + 1:]
        order[i + 1:] = order[i + 1:][::-1]


def least_centroid(counts, rows=1, limit=200000):
    """Pattern of the given unit counts with the least centroid distance.

    counts maps a letter to its number of units; the units are spread over
    rows of equal length. Ties go to the pattern that sorts first.
    """
    letters = "".join(letter * counts[letter] for letter in sorted(counts))
    if len(letters) % rows:
        raise ValueError(f"{len(letters)} units do not fill {rows} equal rows")
    width = len(letters) // rows
    best = None
    for index, order in enumerate(orders(letters)):
        if index >= limit:
            raise ValueError(f"more than {limit} patterns to search")
        grid = [order[r * width:(r + 1) * width] for r in range(rows)]
        distance = round(centroid_distance(grid), 9)
        if best is None or distance < best[0]:
            best = (distance, "/".join("".join(row) for row in grid))
    return best[1], best[0]
