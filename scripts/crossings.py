#!/usr/bin/env python3
import argparse
import itertools
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.getcwd())

from blocks.ifamp import VICM, sizes  # noqa: E402
from huitile import margins, pending, spice  # noqa: E402
from scripts.sizing import revision  # noqa: E402

PROCESSES = ("ss", "ff", "sf", "fs")
TEMPS = (-40, 125)
SUPPLIES = (1.08, 1.2, 1.32)
NOMINAL_VDD = 1.2
RESISTORS = ("res_typ", "res_bcs", "res_wcs")


def point_name(process, temp, vdd, resistor):
    return f"{process}_{'cold' if temp < 0 else 'hot'}_{str(vdd).replace('.', 'v')}_{resistor[4:]}"


# every crossing of process, temperature, supply and rppd corner: (name, process, temp, vdd, resistor)
CROSSINGS = [(point_name(*point), *point) for point in itertools.product(PROCESSES, TEMPS, SUPPLIES, RESISTORS)]
BENCHES = {"ac": ("benches/ac.sp", ("gain_db", "f3db_ghz")),
           "current": ("benches/current.sp", ("enabled_ma", "disabled_ma")),
           "isolation": ("benches/isolation.sp", ("outp_db", "outm_db"))}
ROWS = {"gain": "gain_db", "bandwidth": "f3db_ghz", "current_enabled": "enabled_ma",
        "current_disabled": "disabled_ma", "isolation_outp": "outp_db", "isolation_outm": "outm_db"}
MARGINS = tuple(f"margin_{role}_mv" for role in margins.ROLES)
# a figure binds when it misses its row or comes this close to it
BIND_DB = 0.3
BIND_RATIO = 0.03


# The misses that remain and what was tried against them, each attempt with
# the run that made it; the report adds the figures of its own run.
ANALYSIS = (
    "VCAS is a branch of VDD, so the X nodes sit one VGS of the cascodes below the supply, and the pair "
    "and the tail share what is left above ground. The input common mode sets the tail node one VGS of "
    "the pair below it. At 1.08 V and 125 °C the pair needs a lower input common mode than the tail "
    "allows at 1.08 V and -40 °C, where its own VGS is largest, so one input common mode cannot hold "
    "both at 30 mV. The cascodes at ff, 125 °C keep VGS − vdss of the cascode less the drop of the load "
    "path, and the drop grows with the current and with the rppd (res_wcs) while VGS is least there. "
    "Current taken from the tail lowers the drop but also the isolation under mismatch, which the sizing "
    "holds at 31.5 dB at 3.5 standard deviations.")
ATTEMPTS = (
    "A review study on signoff's netlist of commit 37a6849 cut VCAS from the VDD pin and drove it as a port "
    "of its own, to ground and as VDD minus 0 to 0.2 V, with the tail and its diode scaled by 1, 2 and 3 and "
    "the input common mode from 0.600 to 0.750 V. No setting met 8.3 dB, 2.06 GHz, 2.5 mA and 30 mV at all "
    "72 crossings. The fewest misses (9 of 72) needed VCAS at 1.12 V, above the low supply, and VCAS below "
    "VDD by a drop did worse.",
    "The grid on the redrawn block of commit 8090b51 (tail three times as wide, IBIAS 91 uA, 0.675 V at the "
    "input) met every row of the specification at all 72 crossings but missed 20 margins: the pair at 1.08 V "
    "and 125 °C at every process corner (least -2.4 mV at ff with res_wcs) and the cascodes at ff, 125 °C "
    "(-11.7 mV at 1.08 V and -2.4 mV at 1.2 V with res_wcs, 20.5 mV at 1.2 V with res_typ), because the "
    "wider tail drew 3 % more current at ff, 125 °C.",
    "Core runs of the sizing at ff, 125 °C and ss, -40 °C with the tail at one, two and three times its "
    "width and IBIAS 88 or 91 uA at 0.67 V: one width leaves the tail 17 mV at ss, -40 °C, three widths at "
    "91 uA draw 2.395 mA and leave the cascodes 29.2 mV at ff, 125 °C, and at 88 uA the sizing found no "
    "candidate among four that holds 31.5 dB under mismatch. Two widths at 91 uA keep 35.2 mV and 47.2 mV.",
    "The grid on the sized block of commit f1f5973 (tail twice as wide, cascode units of 2 fingers of 2 um, "
    "loads 1.7 um long, 0.67 V at the input): the tail kept 25.8 mV at ss_cold, a specification corner, and "
    "20.0 mV at 1.08 V, the pair -46.1 to -21.2 mV at 1.08 V and 125 °C, and the gain 7.80 dB at 1.08 V with "
    "res_bcs, because the narrower cascodes take a larger VGS from the X nodes.",
)


def limits(path):
    """The bound of each row that the crossings judge, from the specification's limits file, and the margins."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    found = {}
    for row, figure in ROWS.items():
        if row not in rows or not ({"min", "max"} & set(rows[row])):
            raise ValueError(f"{path}: no row {row} with a bound")
        found[figure] = (rows[row].get("min"), rows[row].get("max"))
    for figure in MARGINS:
        found[figure] = (margins.RULE_MV, None)
    return found


def _one(args):
    crossing, bench, netlist, folder, vicm = args
    name, process, temp, vdd, resistor = crossing
    path = os.path.join(folder, f"{name}_{bench}")
    if bench == "margins":
        found = margins.devices(netlist)
        rows, _ = margins.run(netlist, found, margins.resistors(netlist), (name, process, temp, vdd), path,
                              resistor, {"vicm": vicm})
        result = {}
        for role in margins.ROLES:
            value, state, device = margins.least(rows, role)
            result[f"margin_{role}_mv"] = value
            result[f"margin_{role}_of"] = f"{device.label} {state}"
        return name, result
    deck, names = BENCHES[bench]
    return name, spice.bench(deck, [netlist], process, temp, path, list(names), vdd=vdd, resistor=resistor,
                             params={"vicm": vicm})


def _run(tasks, jobs):
    figures = {}
    with ProcessPoolExecutor(jobs) as pool:
        for name, printed in pool.map(_one, tasks):
            figures.setdefault(name, {}).update(printed)
    return figures


def run(netlist, folder, jobs, vicm=VICM, points=CROSSINGS):
    """Figures of the ac and current benches and the least margins at every crossing, by crossing name."""
    if not os.path.isfile(netlist):
        raise ValueError(f"{netlist}: no extracted netlist")
    margins.check_counts(margins.devices(netlist), sizes())
    tasks = [(crossing, bench, netlist, folder, vicm) for crossing in points
             for bench in ("ac", "current", "margins")]
    return _run(tasks, jobs)


def add_isolation(figures, netlist, folder, jobs, bounds, vicm=VICM, points=CROSSINGS):
    """The isolation bench at every crossing where another figure binds."""
    chosen = [crossing for crossing in points if binding(figures[crossing[0]], bounds)]
    for name, printed in _run([(crossing, "isolation", netlist, folder, vicm) for crossing in chosen],
                              jobs).items():
        figures[name].update(printed)
    return [crossing[0] for crossing in chosen]


def binding(row, bounds):
    """The figures of one crossing that miss their bound or come within 0.3 dB or 3 % of it."""
    found = []
    for figure, (low, high) in bounds.items():
        if figure not in row:
            continue
        value = row[figure]
        room = (value - low) if low is not None else (high - value)
        bound = low if low is not None else high
        near = BIND_DB if figure.endswith("_db") else BIND_RATIO * abs(bound)
        if room < near:
            found.append(figure)
    return found


def misses(figures, bounds):
    """(crossing, figure, value, bound) of every figure outside its row's bound."""
    found = []
    for name, row in figures.items():
        for figure, (low, high) in bounds.items():
            if figure not in row:
                if figure in ("outp_db", "outm_db"):
                    continue
                raise ValueError(f"crossing {name} has no figure {figure}")
            value = row[figure]
            if low is not None and value < low:
                found.append((name, figure, value, f"at least {low:g}"))
            if high is not None and value > high:
                found.append((name, figure, value, f"at most {high:g}"))
    return found


def worst(figures, figure, least=True):
    """The crossing with the least (or greatest) value of a figure, and that value."""
    pick = min if least else max
    present = {name: row for name, row in figures.items() if figure in row}
    if not present:
        raise ValueError(f"no crossing has a figure {figure}")
    name = pick(present, key=lambda key: present[key][figure])
    return name, present[name][figure]


def listed_keys(path, points=CROSSINGS):
    """The keys of signoff's pending list that this script judges: every crossing row, and the margins of crossings."""
    names = {point[0] for point in points}
    rows = pending.listed(path, pending.CROSSING)
    stray = sorted(set(rows) - names)
    if stray:
        raise ValueError(f"{path}: {pending.CROSSING}{stray[0]} is listed, but {stray[0]} is no crossing of the grid")
    return ({pending.CROSSING + name for name in rows}
            | {pending.MARGINS + name for name in pending.listed(path, pending.MARGINS) if name in names})


def pending_key(name, figure):
    """The key under which signoff's pending list holds a miss of one figure at one crossing."""
    return (pending.MARGINS if figure in MARGINS else pending.CROSSING) + name


def judge(found, listed):
    """Misses by key, split into known and unlisted, and the listed keys under which nothing is missed."""
    by_key = {}
    for name, figure, value, bound in found:
        by_key.setdefault(pending_key(name, figure), []).append(f"{figure} {value:.3f} at {name} ({bound})")
    unlisted, stale = pending.verdict(by_key, listed)
    known = {key: texts for key, texts in by_key.items() if key in listed}
    return known, {key: by_key[key] for key in unlisted}, stale


def report(figures, bounds, netlist, vicm, points=CROSSINGS):
    lines = [
        "# Crossings of the extracted IF amplifier",
        "",
        f"This report is generated by scripts/crossings.py from {revision()}, on {netlist}, the netlist that "
        "signoff extracts from the block ifamp with wire resistance. The specification's corners vary the "
        "transistors only at 1.2 V. The ac and current testbenches and the saturation margins (as `make margins` "
        "reads them) were run at every crossing of process (ss, ff, sf, fs), temperature (-40 and 125 °C), "
        "supply (1.08, 1.2 and 1.32 V) and rppd corner of cornerRES.lib (res_typ, res_bcs, res_wcs), with an "
        f"input common mode of {vicm:g} V. The isolation testbench was run where another figure binds, that is "
        "misses its row or comes within 0.3 dB or 3 % of it. A figure outside its row's bound is marked "
        "missed, and one within the binding distance near.",
        "",
        "| crossing | gain (dB) | f3db (GHz) | enabled (mA) | disabled (mA) | tail (mV) | pair (mV) | "
        "cascode (mV) | isolation OUTP, OUTM (dB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    missed = {(name, figure) for name, figure, _, _ in misses(figures, bounds)}
    for name, *_ in points:
        row = figures[name]
        near = set(binding(row, bounds))

        def cell(figure, digits):
            mark = " (missed)" if (name, figure) in missed else (" (near)" if figure in near else "")
            return f"{row[figure]:.{digits}f}{mark}"

        isolation = (f"{cell('outp_db', 2)}, {cell('outm_db', 2)}" if "outp_db" in row else "not run")
        lines.append(f"| {name} | {cell('gain_db', 3)} | {cell('f3db_ghz', 3)} | {cell('enabled_ma', 3)} | "
                     f"{cell('disabled_ma', 3)} | " + " | ".join(
                         f"{cell(f'margin_{role}_mv', 1)} {row[f'margin_{role}_of']}" for role in margins.ROLES)
                     + f" | {isolation} |")
    lines.append("")
    for figure, least in (("gain_db", True), ("f3db_ghz", True), ("enabled_ma", False), ("outp_db", True),
                          ("outm_db", True)) + tuple((figure, True) for figure in MARGINS):
        name, value = worst(figures, figure, least)
        lines.append(f"The {'least' if least else 'greatest'} {figure} is {value:.3f}, at {name}.")
    found = misses(figures, bounds)
    lines += ["", "Every crossing meets the rows." if not found else
              f"{len(found)} figures miss a row: " + "; ".join(
                  f"{figure} {value:.3f} at {name} ({bound})" for name, figure, value, bound in found) + "."]
    supply = [name for name, process, temp, vdd, resistor in points
              if vdd != NOMINAL_VDD and resistor == "res_typ" and not any(miss[0] == name for miss in found)
              and set(binding(figures[name], bounds)) - set(MARGINS)]
    lines += ["", "## Misses and attempts", "", ANALYSIS, "",
              "Supply crossings with typical rppd that bind and pass: "
              + (", ".join(supply) if supply else "none") + ".", "",
              "Attempts before this run:", ""]
    lines += [f"{number}. {text}" for number, text in enumerate(ATTEMPTS, 1)]
    return "\n".join(lines) + "\n", found


def main(argv=None):
    parser = argparse.ArgumentParser(description="benches and margins of the extracted block at every crossing")
    parser.add_argument("--netlist", default="build/signoff/ifamp/netlists/ifamp.spice")
    parser.add_argument("--limits", default="signoff/ifamp.limits.toml")
    parser.add_argument("--work", default="build/crossings")
    parser.add_argument("--out", default="doc/ifamp_crossings.md")
    parser.add_argument("--vicm", type=float, default=VICM, help="input common mode in V")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        bounds = limits(args.limits)
        listed = listed_keys(args.pending)
        figures = run(args.netlist, args.work, args.jobs, args.vicm)
        add_isolation(figures, args.netlist, args.work, args.jobs, bounds, args.vicm)
        text, found = report(figures, bounds, args.netlist, args.vicm)
    except (ValueError, RuntimeError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 2
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text)
    known, unlisted, stale = judge(found, listed)
    for key, texts in known.items():
        print(f"crossings.py: known miss, listed as {key} in {args.pending}: {'; '.join(texts)}")
    for key, texts in unlisted.items():
        print(f"crossings.py: missed and not listed as {key} in {args.pending}: {'; '.join(texts)}", file=sys.stderr)
    for key in stale:
        print(f"crossings.py: {key} is listed in {args.pending}, but nothing is missed there", file=sys.stderr)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
