#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.getcwd())

from huitile.coresim import summary  # noqa: E402
from scripts.sizing import revision  # noqa: E402

BENCH = "isolation"
MISMATCH_ROWS = ("isolation_mismatch_outp", "isolation_mismatch_outm")
PLAIN_ROWS = ("isolation_outp", "isolation_outm")
ROW_SAMPLES = 40
MAX_JOBS = 4
BIN_DB = 2
BAR = 50
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$", re.M)
WORST = re.compile(r"^(\S+) dB \(at least [^)]*\) at (.+?)(?:;|$)")
SEED = re.compile(r"(?m)^\.option seed=(\d+)\b")


def specification(path):
    """Corners and the least isolation of the plain and the mismatch rows, from the limits file."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = [(corner["name"], corner["process"], corner["temp"]) for corner in table.get("corner", [])]
    rows = {row["name"]: row for row in table.get("spec", [])}
    missing = [name for name in PLAIN_ROWS + MISMATCH_ROWS if name not in rows or "min" not in rows[name]]
    if not corners or missing:
        raise ValueError(f"{path}: no corners or no least value for {', '.join(missing) or 'the rows'}")
    limits = sorted({rows[name]["min"] for name in PLAIN_ROWS + MISMATCH_ROWS}, reverse=True)
    return corners, limits


def sample_folder(corner, sample):
    return re.sub(r"[^\w.+-]", "_", f"{corner} sample {sample}")


def simulate(config, corners, samples, jobs, work):
    """Runs signoff's isolation bench with its own mismatch samples at these corners; returns its printout."""
    command = ["signoff", "sim", config, BENCH, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(jobs), "--out", os.path.join(work, "signoff")]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(work, "sim.txt"), "w") as handle:
        handle.write(" ".join(command) + "\n" + text)
    # signoff sim exits 1 when a sample misses a row as well as when a run
    # fails, so the printout and the values decide, not the exit code alone
    if result.returncode not in (0, 1):
        raise RuntimeError(f"{' '.join(command)} exited {result.returncode}: {text.strip()[-500:]}")
    return text


def read_printout(text):
    """Status, worst value and its place of each row that signoff sim printed."""
    found = {}
    for name, status, rest in ROW_LINE.findall(text):
        if status not in ("met", "missed"):
            raise ValueError(f"row {name} {status}: {rest}")
        match = WORST.match(rest)
        if not match:
            raise ValueError(f"row {name}: no worst value in '{rest}'")
        found[name] = (float(match[1]), match[2])
    missing = [name for name in PLAIN_ROWS + MISMATCH_ROWS if name not in found]
    if missing:
        raise ValueError(f"signoff sim printed no line for row {', '.join(missing)}")
    return found


def read_values(path, corners, samples):
    """{corner: (isolation in dB at OUTP and OUTM without mismatch, the same for every sample in order)}."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no values file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: not a values file of signoff")
    plain = {corner: {} for corner in corners}
    found = {corner: {name: {} for name in MISMATCH_ROWS} for corner in corners}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise ValueError(f"{path}:{number}: {len(line)} fields")
        name, where, text, unit, netlist = line
        if name not in PLAIN_ROWS + MISMATCH_ROWS:
            continue
        if unit != "dB" or netlist != "layout":
            raise ValueError(f"{path}:{number}: {unit} on the {netlist}, dB on the layout expected")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: value {text!r} is no number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value {text}")
        match = re.fullmatch(r"(\S+)(?: sample (\d+))?", where)
        corner, sample = (match[1], match[2]) if match else (None, None)
        if corner not in corners or (sample is None) != (name in PLAIN_ROWS):
            raise ValueError(f"{path}:{number}: {name} at {where!r}, not at a corner of the run")
        if name in PLAIN_ROWS:
            if name in plain[corner]:
                raise ValueError(f"{path}:{number}: {name} at {corner} a second time")
            plain[corner][name] = value
            continue
        sample = int(sample)
        if not 1 <= sample <= samples or sample in found[corner][name]:
            raise ValueError(f"{path}:{number}: {name} at {where}, one of samples 1 to {samples} once expected")
        found[corner][name][sample] = value
    result = {}
    for corner in corners:
        for name in PLAIN_ROWS:
            if name not in plain[corner]:
                raise ValueError(f"{path}: no value of {name} at {corner}")
        for name, values in found[corner].items():
            if len(values) != samples:
                raise ValueError(f"{path}: {len(values)} samples of {name} at {corner}, {samples} expected")
        table = [[found[corner][name][sample] for name in MISMATCH_ROWS] for sample in range(1, samples + 1)]
        result[corner] = (np.array([plain[corner][name] for name in PLAIN_ROWS]), np.array(table))
    return result


def seeds(folder, corner, samples):
    """The seed of each sample, read from the deck that signoff ran for it; sample k must have seed k."""
    found = []
    for sample in range(1, samples + 1):
        path = os.path.join(folder, sample_folder(corner, sample), "run.sp")
        if not os.path.isfile(path):
            raise ValueError(f"{path}: no deck of sample {sample}")
        with open(path) as handle:
            match = SEED.findall(handle.read())
        if len(match) != 1:
            raise ValueError(f"{path}: {len(match)} seed lines")
        found.append(int(match[0]))
    if found != list(range(1, samples + 1)):
        wrong = next(sample for sample, seed in enumerate(found, 1) if seed != sample)
        raise ValueError(f"{folder}: sample {wrong} of {corner} ran with the seed {found[wrong - 1]}")
    return found


def agree(printout, values):
    """signoff's printed worst of each row must be the least of the values read, over every corner."""
    least = {name: min(plain[index] for plain, _ in values.values()) for index, name in enumerate(PLAIN_ROWS)}
    least |= {name: min(table[:, index].min() for _, table in values.values())
              for index, name in enumerate(MISMATCH_ROWS)}
    for name, value in least.items():
        if abs(printout[name][0] - value) > 1e-3 * max(1, abs(value)):
            raise ValueError(f"row {name}: signoff printed {printout[name][0]}, the values give {value}")


def figures(table, limits, row_samples=ROW_SAMPLES):
    """Worst, median and 3.5-sigma isolation, yields and the worst of the rows' samples, from dB values."""
    residuals = 10 ** (-table / 20)
    result = summary(residuals)
    worse = table.min(axis=1)
    result["yield"] = {limit: float(np.mean(worse >= limit)) for limit in limits}
    result["row_worst_db"] = float(worse[:row_samples].min())
    return result


def histogram(values, width=BIN_DB, bar=BAR):
    """Lines of a text histogram in bins [low, low + width), from the lowest bin that holds a value."""
    values = np.asarray(values, dtype=float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise ValueError("a histogram needs finite values")
    first = math.floor(values.min() / width)
    last = math.floor(values.max() / width)
    counts = [int(np.sum((values >= bin * width) & (values < (bin + 1) * width))) for bin in range(first, last + 1)]
    most = max(counts)
    lines = []
    for bin, count in zip(range(first, last + 1), counts):
        marks = "#" * (max(1, round(count * bar / most)) if count else 0)
        lines.append(f"{bin * width:5g} to {(bin + 1) * width:<5g} dB {count:4d} {marks}".rstrip())
    return lines


def percent(fraction):
    return f"{100 * fraction:.1f} %"


def least_of(results, key):
    """The least value over the corners, and every corner that has it."""
    value = min(map(key, results))
    return value, [result["corner"] for result in results if key(result) == value]


def places(corners, results):
    return "at every corner" if len(corners) == len(results) else f"({', '.join(corners)})"


def report(results, limits, samples, command, run_revision, written_revision):
    high, low = limits[0], limits[-1]
    rewritten = "" if written_revision == run_revision else (
        f" The report was written from the results of that run by the script of {written_revision}.")
    lines = [
        "# Isolation of the extracted block under mismatch",
        "",
        f"This report is generated by scripts/mismatch.py (`make mismatch`), which ran `{command}` at "
        f"{run_revision}.{rewritten}",
        "",
        f"The isolation bench was run by signoff on one extraction of the block ifamp, {samples} mismatch "
        f"samples at each of the {len(results)} corners of the specification. signoff draws sample k with "
        f"the seed k, and the seeds {results[0]['seeds'][0]} to {results[0]['seeds'][-1]} were read from the "
        f"deck of each sample at each corner. Samples 1 to {ROW_SAMPLES} are therefore those that the "
        "specification's rows isolation_mismatch_outp and isolation_mismatch_outm judge in `signoff run`.",
        "",
        "The figure of a sample is the isolation of its worse output, the least enabled minus disabled "
        "gain over 0.5 to 2 GHz. The residual is the disabled-to-enabled amplitude ratio. Its standard "
        "deviation is taken about zero, because it has no mean without mismatch, and the isolation at 3.5 "
        "standard deviations is −20 log10 of 3.5 times the root mean square of the residual. The yield is "
        f"the fraction of samples whose worse output is at or above {high:g} dB (the specification's "
        f"isolation_outp and isolation_outm, without mismatch) and at or above {low:g} dB (the "
        "mismatch rows).",
        "",
        "| corner | without mismatch OUTP / OUTM (dB) | worst (dB) | median (dB) | 3.5 sd OUTP / OUTM / "
        f"worse (dB) | worst of samples 1 to {ROW_SAMPLES} (dB) | yield at {high:g} dB | yield at {low:g} dB |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        found = result["figures"]
        lines.append(
            f"| {result['corner']} ({result['process']}, {result['temp']:g} °C) | "
            f"{result['plain'][0]:.2f} / {result['plain'][1]:.2f} | {found['worse']['worst_db']:.2f} | "
            f"{found['worse']['median_db']:.2f} | {found['outp']['sigma35_db']:.2f} / "
            f"{found['outm']['sigma35_db']:.2f} / {found['worse']['sigma35_db']:.2f} | "
            f"{found['row_worst_db']:.2f} | {percent(found['yield'][high])} | {percent(found['yield'][low])} |")
    value, corners = least_of(results, lambda result: result["figures"]["worse"]["sigma35_db"])
    lines += ["", f"The least isolation at 3.5 standard deviations is {value:.2f} dB "
              f"{places(corners, results)}."]
    for limit in limits:
        value, corners = least_of(results, lambda result: result["figures"]["yield"][limit])
        lines.append(f"The least yield at {limit:g} dB is {percent(value)} {places(corners, results)}.")
    lines += ["", "## Histograms", "",
              "Each histogram counts the samples by the isolation of their worse output, in bins of "
              f"{BIN_DB:g} dB that hold their lower edge."]
    for result in results:
        lines += ["", f"### {result['corner']}", "", "```", *histogram(result["table"].min(axis=1)), "```"]
    return "\n".join(lines) + "\n"


def results_of(work, corners, samples, limits, printout):
    """Figures of each corner, (name, process, temp), from a run of signoff sim left in the work folder."""
    path = os.path.join(work, "signoff", "spec", "values.csv")
    values = read_values(path, [name for name, _, _ in corners], samples)
    agree(read_printout(printout), values)
    results = []
    for name, process, temp in corners:
        plain, table = values[name]
        found = seeds(os.path.join(work, "signoff", "spec", BENCH), name, samples)
        results.append({"corner": name, "process": process, "temp": temp, "plain": plain, "table": table,
                        "seeds": found, "figures": figures(table, limits)})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="isolation of the extracted ifamp over mismatch samples at every corner")
    parser.add_argument("--config", default="signoff/ifamp.toml")
    parser.add_argument("--limits", default="signoff/ifamp.limits.toml")
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--corner", action="append", help="this corner alone; may be given more than once")
    parser.add_argument("--work", default="build/mismatch")
    parser.add_argument("--report", default="doc/ifamp_mismatch.md")
    parser.add_argument("--read", action="store_true", help="read the run already in the work folder")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if args.samples < ROW_SAMPLES:
        parser.error(f"--samples must be at least {ROW_SAMPLES}, the rows' own count")

    try:
        corners, limits = specification(args.limits)
    except (OSError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    names = [name for name, _, _ in corners]
    if unknown := [name for name in args.corner or [] if name not in names]:
        parser.error(f"no corner {', '.join(unknown)}; the specification has {', '.join(names)}")
    chosen = [corner for corner in corners if not args.corner or corner[0] in args.corner]

    os.makedirs(args.work, exist_ok=True)
    written_revision = revision()
    stamp = os.path.join(args.work, "revision.txt")
    try:
        if args.read:
            with open(stamp) as handle:
                run_revision = handle.read().strip()
            with open(os.path.join(args.work, "sim.txt")) as handle:
                printout = handle.read()
        else:
            run_revision = written_revision
            with open(stamp, "w") as handle:
                handle.write(run_revision + "\n")
            printout = simulate(args.config, [name for name, _, _ in chosen], args.samples, args.jobs, args.work)
        results = results_of(args.work, chosen, args.samples, limits, printout)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    for result in results:
        found = result["figures"]
        print(f"{result['corner']}: worst {found['worse']['worst_db']:.2f} dB, "
              f"3.5 sd {found['worse']['sigma35_db']:.2f} dB, "
              + ", ".join(f"yield at {limit:g} dB {percent(found['yield'][limit])}" for limit in limits))

    if len(chosen) != len(corners):
        print(f"mismatch: {len(chosen)} of {len(corners)} corners, so {args.report} is left as it was")
        return 0
    command = f"signoff sim {args.config} {BENCH} --corner {','.join(names)} --samples {args.samples} -j {args.jobs}"
    with open(args.report, "w") as handle:
        handle.write(report(results, limits, args.samples, command, run_revision, written_revision))
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
