#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

RUN = "build/signoff/ifamp/spec"
CORNER = "tt"
TOLERANCE_DB = 0.2
OUTPUTS = ("outp", "outm")

# bench, the log that holds its figures, and the figure of each output
TONE = ("isolation_tran", "post.log", "{}_db")
SWEEP = ("isolation", "run.log", "{}_1ghz_db")

LINE = re.compile(r"(\w+)\s*=(.*)")
NGSPICE_ERROR = re.compile(r"^Error\b", re.M)


class RunError(Exception):
    pass


def read(path, names):
    """The named figures of one log, each printed once as a finite number."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise RunError(f"{path}: no such log") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: unreadable ({error})") from None
    if NGSPICE_ERROR.search(text):
        raise RunError(f"{path}: the run reported an error")

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line.strip())
        if not match or match[1] not in names:
            continue
        name, word = match[1], match[2].strip()
        if name in found:
            raise RunError(f"{path}:{number}: {name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise RunError(f"{path}:{number}: {name} is not a number ({word!r})") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is not a finite number ({word!r})")
        found[name] = value

    if missing := [name for name in names if name not in found]:
        raise RunError(f"{path}: no figure {', '.join(missing)}")
    return found


def figures(run, corner, bench):
    """The figure of each output that one bench printed at one corner of signoff's run."""
    name, log, pattern = bench
    folder = os.path.join(run, name, corner)
    if not os.path.isdir(folder):
        raise RunError(f"{folder}: no run of {name} at {corner}")
    found = read(os.path.join(folder, log), [pattern.format(output) for output in OUTPUTS])
    return {output: found[pattern.format(output)] for output in OUTPUTS}


def compare(tone, sweep):
    """Each output's tone figure, sweep figure and their difference in dB, tone minus sweep."""
    return [(output, tone[output], sweep[output], round(tone[output] - sweep[output], 6))
            for output in OUTPUTS]


def misses(rows):
    return [row for row in rows if abs(row[3]) > TOLERANCE_DB]


def worst(rows):
    return max(rows, key=lambda row: abs(row[3]))


def lines(rows):
    found = [f"{output}: isolation_tran {tone:.4f} dB, isolation at 1 GHz {sweep:.4f} dB, "
             f"difference {difference:+.4f} dB" for output, tone, sweep, difference in rows]
    missed = misses(rows)
    for output, _, _, difference in missed:
        found.append(f"tone check failed: {output} differs by {difference:+.4f} dB, more than {TOLERANCE_DB:g} dB")
    if not missed:
        output, _, _, difference = worst(rows)
        found.append(f"tone check passed: both outputs within {TOLERANCE_DB:g} dB, "
                     f"largest difference {difference:+.4f} dB at {output}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="isolation_tran against the isolation bench at 1 GHz, from signoff's run folder")
    parser.add_argument("--run", default=RUN, help="the spec folder of signoff's run")
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)

    try:
        if not os.path.isdir(args.run):
            raise RunError(f"{args.run}: no run folder; run signoff run signoff/ifamp.toml first")
        rows = compare(figures(args.run, args.corner, TONE), figures(args.run, args.corner, SWEEP))
    except RunError as error:
        print(f"tone check: {error}", file=sys.stderr)
        return 2

    for line in lines(rows):
        print(line)
    return 1 if misses(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
