#!/usr/bin/env python3
import argparse
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.getcwd())

from huitile import spice  # noqa: E402
from huitile.extract import compare, network, tech  # noqa: E402
from scripts.sizing import revision  # noqa: E402

CONFIG = "signoff/ifamp.toml"
CELL = "ifamp"
SIGNOFF_NETLISTS = "build/signoff/ifamp/netlists"
OUT = "build/extract"
# the comparisons and their bounds
CAPACITANCE_FLOOR_FF = 5.0
BOUND = 0.30
LISTED = 0.10
CORNERS = (("tt", "tt", 27), ("ss_hot", "ss", 125), ("ff_hot", "ff", 125), ("ff_cold", "ff", -40))
BENCHES = {"ac": ("benches/ac.sp", ("gain_db", "f3db_ghz")),
           "isolation": ("benches/isolation.sp", ("outp_db", "outm_db")),
           "noise": ("benches/noise.sp", ("vn_nv",)),
           "current": ("benches/current.sp", ("enabled_ma", "disabled_ma"))}
# figure: (bound, kind); kind "db" is a difference in dB, "ratio" a relative difference, None unbounded
FIGURES = {"gain_db": (0.3, "db"), "f3db_ghz": (0.05, "ratio"), "vn_nv": (0.05, "ratio"),
           "enabled_ma": (0.01, "ratio"), "disabled_ma": (None, "ratio"), "outp_db": (None, "db"),
           "outm_db": (None, "db")}
ABOUT = {"gain_db": "gain at 1 GHz (dB)", "f3db_ghz": "-3 dB frequency (GHz)", "vn_nv": "input noise (nV/rtHz)",
         "enabled_ma": "current enabled (mA)", "disabled_ma": "current disabled (mA)",
         "outp_db": "isolation OUTP (dB)", "outm_db": "isolation OUTM (dB)"}


def cells(config=CONFIG):
    with open(config, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def extract_cells(names, out=OUT, sources=None):
    """Writes build/extract/CELL.spice for each cell; a refused cell leaves no netlist of it.

    sources gives the GDS, build report and netlist of a cell in place of
    those in build/.
    """
    coefficients = tech.read()
    os.makedirs(out, exist_ok=True)
    for name in names:
        path = os.path.join(out, f"{name}.spice")
        if os.path.exists(path):
            os.remove(path)
        gds, report_, netlist = (sources or {}).get(name, (f"build/gds/{name}.gds", f"build/report/{name}.json",
                                                            f"build/netlist/{name}.spice"))
        result = network.extract(name, gds, report_, netlist, coefficients)
        text = network.spice(result, f" from {gds} at {revision()}")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"{path}: {len(result.resistors)} resistors, {len(result.capacitors)} capacitors")


def capacitance_rows(own, other):
    """Net, own fF, signoff's fF and their ratio for every net above the floor in either netlist."""
    own_totals, other_totals = own.totals(), other.totals()
    spelled = {name: name for name in other_totals}
    for name in other_totals:
        if name.startswith("x") and name[1:] in own_totals and name not in own_totals:
            spelled[name] = name[1:]
    other_totals = {spelled[name]: value for name, value in other_totals.items()}
    rows = []
    for name in sorted(set(own_totals) | set(other_totals)):
        mine, theirs = own_totals.get(name, 0.0), other_totals.get(name, 0.0)
        if max(mine, theirs) <= CAPACITANCE_FLOOR_FF:
            continue
        if not mine or not theirs:
            raise ValueError(f"net {name} has {mine:.2f} fF in the own netlist and {theirs:.2f} fF in signoff's")
        rows.append((name, mine, theirs, compare.ratio(mine, theirs)))
    return rows


def resistance_rows(own, other):
    return [(net, a, b, compare.ratio(a, b)) for net in compare.RESISTANCE_NETS
            for a, b in [(compare.farthest(own, net), compare.farthest(other, net))]]


def _bench(task):
    corner, process, temp, bench, netlist, folder = task
    deck, names = BENCHES[bench]
    return corner, netlist, spice.bench(deck, [netlist], process, temp, os.path.join(folder, f"{corner}_{bench}"),
                                        list(names))


def resimulate(own, other, folder, jobs):
    """Figures of the benches at each corner on both netlists: {(corner, figure): (own, other)}."""
    tasks = [(corner, process, temp, bench, netlist, os.path.join(folder, tag))
             for corner, process, temp in CORNERS for bench in BENCHES
             for netlist, tag in ((own, "own"), (other, "signoff"))]
    found = {}
    with ProcessPoolExecutor(jobs) as pool:
        for corner, netlist, printed in pool.map(_bench, tasks):
            for figure, value in printed.items():
                found.setdefault((corner, figure), {})[netlist] = value
    return {key: (values[own], values[other]) for key, values in found.items()}


def difference(figure, mine, theirs):
    kind = FIGURES[figure][1]
    return mine - theirs if kind == "db" else (mine - theirs) / theirs


def judge(capacitance, resistance, figures):
    """Each comparison outside its bound, as a line."""
    misses = [f"capacitance of {net}: {mine:.2f} fF against {theirs:.2f} fF ({r:.3f})"
              for net, mine, theirs, r in capacitance if abs(r - 1) > BOUND]
    misses += [f"resistance of {net}: {mine:.3f} ohm against {theirs:.3f} ohm ({r:.3f})"
               for net, mine, theirs, r in resistance if abs(r - 1) > BOUND]
    for (corner, figure), (mine, theirs) in sorted(figures.items()):
        bound = FIGURES[figure][0]
        if bound is not None and abs(difference(figure, mine, theirs)) > bound:
            misses.append(f"{ABOUT[figure]} at {corner}: {mine:.4g} against {theirs:.4g}")
    return misses


def ratio_table(rows, unit, digits):
    """Markdown rows of net, own value, signoff's value and their ratio, marked outside LISTED."""
    lines = [f"| net | own ({unit}) | signoff ({unit}) | ratio |", "|---|---|---|---|"]
    for net, mine, theirs, ratio in rows:
        mark = f" (outside {LISTED * 100:g} %)" if abs(ratio - 1) > LISTED else ""
        lines.append(f"| {net} | {mine:.{digits}f} | {theirs:.{digits}f} | {ratio:.3f}{mark} |")
    return lines


def report(capacitance, resistance, figures, coefficients, own_path, other_path):
    lines = [
        "# Own RC extraction of the IF amplifier", "",
        f"Generated by scripts/extract.py (`make extract`) at {revision()}. It compares the netlist of the own "
        f"extractor ({own_path}) with signoff's extraction of the same GDS ({other_path}), written by the last "
        f"`signoff run` before this report. The bench decks of the project run on both netlists at "
        f"{', '.join(c for c, _, _ in CORNERS)}.", "",
        "## Coefficients", "",
        f"Read from {coefficients.source}, style ngspice, typical variant.", "",
        "| layer | sheet (ohm/sq) | area (aF/um2) | perimeter (aF/um) | sidewall (aF, offset um) |",
        "|---|---|---|---|---|"]
    for layer in tech.CONDUCTORS[1:]:
        sheet = coefficients.sheet.get(layer)
        side, offset = coefficients.sidewall[layer]
        sheet = sheet if sheet is not None else "not in the resistance network"
        lines.append(f"| {layer} | {sheet} | {coefficients.area[layer]} | "
                     f"{coefficients.perimeter[layer]} | {side}, {offset} |")
    lines += ["", "| cut | ohm a cut |", "|---|---|"]
    lines += [f"| {via} | {coefficients.cut[via]} |" for via in tech.VIAS]
    lines += ["", "## Capacitance", "",
              f"Total capacitance of every net above {CAPACITANCE_FLOOR_FF:g} fF, coupling counted at both nets. "
              f"The bound is {BOUND * 100:g} %, and a net outside {LISTED * 100:g} % is marked.", ""]
    lines += ratio_table(capacitance, "fF", 2)
    lines += ["", "## Resistance", "",
              "Resistance from the driving point of a net to its farthest device terminal, by a DC solve on each "
              "netlist. The driving point is the port for OUTP, OUTM and VDD, the drains of the tail for TAIL, "
              "the drain of the pair nearest the cascodes for XA and XB, and the VDD port for VCAS, whose far "
              "ends are the gates of the cascodes.", ""]
    lines += ratio_table(resistance, "ohm", 3)
    lines += ["", "## Re-simulation", "",
              "Gain within 0.3 dB, -3 dB frequency and noise within 5 % and the enabled current within 1 % of "
              "the same bench on signoff's netlist. The isolation without mismatch and the disabled current are "
              "reported without a bound.", "",
              "| corner | figure | own | signoff | difference | bound |", "|---|---|---|---|---|---|"]
    for (corner, figure), (mine, theirs) in sorted(figures.items(), key=lambda item: (
            [c for c, _, _ in CORNERS].index(item[0][0]), list(FIGURES).index(item[0][1]))):
        bound, kind = FIGURES[figure]
        change = difference(figure, mine, theirs)
        shown = f"{change:+.3f} dB" if kind == "db" else f"{change * 100:+.2f} %"
        limit = "none" if bound is None else (f"{bound} dB" if kind == "db" else f"{bound * 100:g} %")
        lines.append(f"| {corner} | {ABOUT[figure]} | {mine:.4g} | {theirs:.4g} | {shown} | {limit} |")
    misses = judge(capacitance, resistance, figures)
    lines += ["", "## Verdict", ""]
    lines += [f"- miss: {line}" for line in misses] or ["Every comparison is within its bound."]
    return "\n".join(lines) + "\n", misses


def main():
    parser = argparse.ArgumentParser(description="Own RC extraction of the cells of the IF amplifier")
    parser.add_argument("--compare", action="store_true", help="compare with signoff's extraction and write the report")
    parser.add_argument("--out", default="doc/ifamp_extraction.md")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--cells", nargs="*")
    args = parser.parse_args()
    try:
        if not args.compare:
            extract_cells(args.cells or cells())
            return 0
        own_path, other_path = os.path.join(OUT, f"{CELL}.spice"), os.path.join(SIGNOFF_NETLISTS, f"{CELL}.spice")
        for path in (own_path, other_path):
            if not os.path.isfile(path):
                raise FileNotFoundError(f"no netlist at {path}; run make extract after signoff run {CONFIG}")
        own, other = compare.Netlist(own_path), compare.Netlist(other_path)
        capacitance, resistance = capacitance_rows(own, other), resistance_rows(own, other)
        figures = resimulate(own_path, other_path, "build/extract/benches", args.jobs)
        text, misses = report(capacitance, resistance, figures, tech.read(), own_path, other_path)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"extract.py: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"{args.out}: {len(misses)} comparisons outside their bounds")
    for line in misses:
        print(f"  {line}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
