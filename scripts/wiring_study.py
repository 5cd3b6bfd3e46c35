import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

sys.path.insert(0, os.getcwd())

from huitile import coresim, spice  # noqa: E402
from huitile.spice import CORNERS  # noqa: E402

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
LOAD_MARKER = "c2 outm 0 {cl}\n"
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_capacitance(path):
    """Wiring capacitance in fF of each net and between each two nets.

    A capacitor between two nets is counted at both in the totals of the nets.
    """
    nets, between, total = {}, {}, 0.0
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line[:1] not in ("C", "c"):
                continue
            fields = line.split()
            if len(fields) < 4:
                raise ValueError(f"{path}:{number}: capacitor line with {len(fields)} fields")
            value = farads(fields[3]) * 1e15
            total += value
            ends = {fields[1].split("__")[0], fields[2].split("__")[0]}
            for net in ends:
                nets[net] = nets.get(net, 0.0) + value
            if len(ends) == 2:
                key = tuple(sorted(ends))
                between[key] = between.get(key, 0.0) + value
    if not nets:
        raise ValueError(f"{path}: no capacitor")
    return nets, between, total


def loads(pair, cascode):
    """Capacitance of each X node and output to ground and between the two of a pair, in fF.

    The side with more capacitance to ground stands for both.
    """
    (pair_nets, pair_between), (cascode_nets, cascode_between) = pair, cascode
    x_couple = pair_between.get(("XA", "XB"), 0.0) + cascode_between.get(("XA", "XB"), 0.0)
    x_ground = max(pair_nets[n] + cascode_nets[n] for n in ("XA", "XB")) - x_couple
    out_couple = cascode_between.get(("OUTM", "OUTP"), 0.0)
    out_ground = max(cascode_nets[n] for n in ("OUTP", "OUTM")) - out_couple
    return {"x_ground": x_ground, "x_couple": x_couple,
            "out_ground": out_ground, "out_couple": out_couple}


def feasibility(path):
    """Gain and f3db of the second cut at each corner, from its results."""
    results = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0] in {p for p, _ in CORNERS} and "=" in fields[2]:
                values = dict(field.split("=", 1) for field in fields[2:])
                results[fields[0], int(fields[1])] = (float(values["gain_db"]), float(values["f3db_hz"]))
    missing = [corner for corner in CORNERS if corner not in results]
    if missing:
        raise ValueError(f"{path}: no result for {missing}")
    return results


def simulate(fixtures, folder, process, temp, load=None):
    with open(os.path.join(fixtures, "corners.sp")) as handle:
        deck = handle.read()
    for marker in ("CORNER", ".param vdd", LOAD_MARKER):
        if marker not in deck:
            raise ValueError(f"corners.sp holds no {marker.strip()!r} to set the run by")
    deck = deck.replace("CORNER", f"mos_{process}").replace(".param vdd", f".temp {temp}\n.param vdd", 1)
    wiring = coresim.wiring_caps(load, digits=3)
    deck = deck.replace(LOAD_MARKER, LOAD_MARKER + wiring, 1)
    figures = spice.run(deck, folder, ["gain_db", "f3db_hz"])
    return figures["gain_db"], figures["f3db_hz"]


def least_bandwidth(path):
    """The specification's least bandwidth in GHz."""
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == "bandwidth"]
    if len(rows) != 1 or rows[0].get("unit") != "GHz" or "min" not in rows[0]:
        raise ValueError(f"{path}: no single bandwidth row with a min in GHz")
    return float(rows[0]["min"])


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="second-cut core loaded with the extracted wiring")
    parser.add_argument("--signoff", default="build/signoff/ifamp")
    parser.add_argument("--fixtures", default="tests/fixtures/feasibility")
    parser.add_argument("--limits", default="signoff/ifamp.limits.toml")
    parser.add_argument("--out", default="doc/wiring_study.md")
    args = parser.parse_args(argv)

    # wiring of each net, checked against the totals of signoff
    with open(os.path.join(args.signoff, "report.json")) as handle:
        figures = json.load(handle)["figures"]
    caps = {}
    for cell in ("ifamp_pair", "ifamp_cascode"):
        nets, between, total = net_capacitance(os.path.join(args.signoff, "netlists", f"{cell}.spice"))
        reported = figures[f"{cell}.wiring_fF"]
        if abs(total - reported) > 0.01 * reported:
            raise RuntimeError(f"{cell}: capacitors add up to {total:.2f} fF, signoff reports {reported} fF")
        caps[cell] = (nets, between)
    load = loads(caps["ifamp_pair"], caps["ifamp_cascode"])
    least_band = least_bandwidth(args.limits)
    pair, cascode = caps["ifamp_pair"][0], caps["ifamp_cascode"][0]

    # every corner, bare and loaded; the bare run must repeat the second cut
    reference = feasibility(os.path.join(args.fixtures, "results.txt"))
    folder = os.path.join("build", "study", "wiring")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(args.fixtures, "ifamp_core.cir"), folder)
    rows = []
    for process, temp in CORNERS:
        bare = simulate(args.fixtures, folder, process, temp)
        gain, f3db = reference[process, temp]
        if abs(bare[0] - gain) > 0.01 or abs(bare[1] - f3db) > 0.001 * f3db:
            raise RuntimeError(f"{process} {temp} degC: bare run gives {bare}, the second cut "
                               f"{(gain, f3db)}")
        loaded = simulate(args.fixtures, folder, process, temp, load)
        rows.append((process, temp, bare, loaded))

    lines = [
        "# Second-cut core loaded with the extracted wiring",
        "",
        f"This report is generated by scripts/wiring_study.py (`make wiring-study`) from {revision()}.",
        "",
        "The second-cut schematic of the core is simulated at every corner of the specification, once "
        "as it is and once with the wiring capacitance that signoff extracts from ifamp_pair and "
        "ifamp_cascode. The capacitance between XA and XB, and between OUTP and OUTM, is placed "
        "between the two nodes, because the two swing in antiphase. Every other capacitor of a node "
        "is placed to ground, which is pessimistic for coupling to a quiet net. The side with more "
        "capacitance stands for both. The wiring of the rest of the block (loads, bias, block "
        "routing) is not included.",
        "",
        "| node | to ground | between the pair | from |",
        "|---|---|---|---|",
        f"| XA, XB | {load['x_ground']:.1f} fF | {load['x_couple']:.1f} fF | ifamp_pair "
        f"{pair['XA']:.1f} and {pair['XB']:.1f} fF, ifamp_cascode {cascode['XA']:.1f} and "
        f"{cascode['XB']:.1f} fF in all |",
        f"| OUTP, OUTM | {load['out_ground']:.1f} fF | {load['out_couple']:.1f} fF | ifamp_cascode "
        f"{cascode['OUTP']:.1f} and {cascode['OUTM']:.1f} fF in all |",
        "",
        "The bare runs repeat the second-cut results within 0.01 dB and 0.1 %.",
        "",
        "| corner | gain bare (dB) | gain loaded (dB) | f3db bare (GHz) | f3db loaded (GHz) |",
        "|---|---|---|---|---|",
    ]
    for process, temp, bare, loaded in rows:
        lines.append(f"| {process} {temp} °C | {bare[0]:.2f} | {loaded[0]:.2f} | "
                     f"{bare[1] / 1e9:.2f} | {loaded[1] / 1e9:.2f} |")
    worst = min(rows, key=lambda row: row[3][1])
    lines += ["", f"The least loaded bandwidth is {worst[3][1] / 1e9:.2f} GHz ({worst[0]}, {worst[1]} °C), "
              f"against the {least_band:g} GHz of the specification."]
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
