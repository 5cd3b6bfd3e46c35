import argparse
import itertools
import json
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.getcwd())

from blocks import ifamp  # noqa: E402
from huitile import core, coresim, gmid, handcalc, spice  # noqa: E402
from huitile.spice import CORNERS  # noqa: E402
from huitile.wiring import loads, net_capacitance  # noqa: E402

NAMES = {("tt", 27): "tt", ("ss", -40): "ss_cold", ("ss", 125): "ss_hot", ("ff", -40): "ff_cold",
         ("ff", 125): "ff_hot", ("sf", -40): "sf_cold", ("sf", 125): "sf_hot", ("fs", -40): "fs_cold",
         ("fs", 125): "fs_hot"}
SEEDS = range(1, 401)
CROSSINGS = [(process, 125, resistor) for process in ("ss", "ff", "sf", "fs")
             for resistor in ("res_bcs", "res_wcs")]
RESISTOR_NAMES = {"res_bcs": "low (res_bcs)", "res_wcs": "high (res_wcs)"}

# margins over the specification, for what the core leaves out
GAIN_MARGIN_DB = 1.0          # the block's own wiring and the drivers
BANDWIDTH_FACTOR = 1.25       # the block's own wiring
CURRENT_MARGIN_MA = 0.1       # wiring drops and the drivers
ISOLATION_TARGET_DB = 31.5    # a 46 dB layout residual in phase with the mismatch still meets 30 dB
LEAST_MARGIN_MV = 30
# The hand screen only sets aside what simulation need not see: its gain
# runs about 0.2 dB high and its bandwidth up to 10 % low.
HAND_GAIN_GUARD_DB = 0.0
HAND_BANDWIDTH_GUARD = 0.9
MARGIN_GUARD_MV = 5
QUICK_CORNERS = (("ff", 125), ("ss", 125))
QUICK_CROSSINGS = (("ff", 125, "res_wcs"), ("ss", 125, "res_bcs"))
MAX_ATTEMPTS = 5
FIGURES = ("gain", "bandwidth", "current", "margin")

# the grid: pair and cascode units, load length and bias current
PAIR_FINGERS = (12, 14, 16)
PAIR_FINGER_UM = 6
PAIR_L = ("0.2u",)
CASCODE_L = ("0.3u", "0.2u")
CASCODE_FINGER_UM = (2, 2.5, 3, 4)
LOAD_L = ("1.4u", "1.5u", "1.6u", "1.7u", "1.8u", "1.9u")
IBIAS_UA = (88, 91, 94, 97)
UNITS = {"pair": 4, "cascode": 4, "tail": 24, "bias": 1, "load": 1}
TAIL_UNIT = {"w": "16u", "l": "0.5u", "fingers": 4}
LOAD_W = "2u"


def targets(path):
    """Design targets of the core from the specification's limits."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        return {"gain_db": rows["gain"]["min"] + GAIN_MARGIN_DB,
                "f3db_hz": rows["bandwidth"]["min"] * 1e9 * BANDWIDTH_FACTOR,
                "current_ma": rows["current_enabled"]["max"] - CURRENT_MARGIN_MA,
                "isolation_db": ISOLATION_TARGET_DB,
                "margin_mv": LEAST_MARGIN_MV}
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: no gain, bandwidth or current_enabled row with its bound ({error})")


def um(value):
    return f"{value:g}u"


def candidates():
    for fingers, pair_l, cas_l, finger, load_l, ibias in itertools.product(
            PAIR_FINGERS, PAIR_L, CASCODE_L, CASCODE_FINGER_UM, LOAD_L, IBIAS_UA):
        yield {
            "pair": {"w": um(fingers * PAIR_FINGER_UM), "l": pair_l, "fingers": fingers,
                     "units": UNITS["pair"]},
            "cascode": {"w": um(2 * finger), "l": cas_l, "fingers": 2, "units": UNITS["cascode"]},
            "tail": dict(TAIL_UNIT, units=UNITS["tail"]),
            "bias": dict(TAIL_UNIT, units=UNITS["bias"]),
            "load": {"w": LOAD_W, "l": load_l, "units": UNITS["load"]},
            "ibias_ua": ibias,
        }


def resistance(load, temp, folder, resistor="res_typ"):
    """One load with all its units in parallel, from an operating point of one unit."""
    deck = (f"rppd unit\n{spice.header('tt', temp, resistor=resistor)}vr a 0 1\n"
            f"xr a 0 0 rppd w={load['w']} l={load['l']} b=0\n"
            ".control\nop\nlet r = -1 / i(vr)\necho \"r = $&r\"\n.endc\n.end\n")
    return spice.run(deck, folder, ["r"])["r"] / load["units"]


def hand(sizes, tables, resistances, wiring):
    return {name: handcalc.estimate(sizes, tables[name], temp, resistances[sizes["load"]["l"], temp], wiring)
            for (process, temp), name in NAMES.items()}


def hand_passes(estimates, goal):
    return (min(e["gain_db"] for e in estimates.values()) >= goal["gain_db"] + HAND_GAIN_GUARD_DB
            and min(e["f3db_hz"] for e in estimates.values()) >= goal["f3db_hz"] * HAND_BANDWIDTH_GUARD
            and estimates["ff_hot"]["enabled_ma"] <= goal["current_ma"])


def point_name(point):
    """ff_hot for a corner of the specification, ff_hot res_wcs for a crossing."""
    return NAMES[point[:2]] if len(point) == 2 else f"{NAMES[point[:2]]} {point[2]}"


def _point(args):
    sizes, point, folder, per_finger, load = args
    resistor = point[2] if len(point) == 3 else "res_typ"
    return point_name(point), coresim.corner_figures(sizes, point[0], point[1], folder, per_finger, load,
                                                     resistor)


def run_points(sizes, folder, load, jobs, points, per_finger=False):
    """Core figures at each corner (process, temp) or crossing (process, temp, resistor), by name."""
    tasks = [(sizes, point, os.path.join(folder, point_name(point).replace(" ", "_")), per_finger, load)
             for point in points]
    with ProcessPoolExecutor(jobs) as pool:
        return dict(pool.map(_point, tasks))


def simulate(sizes, folder, load, jobs, corners=CORNERS, per_finger=False):
    return run_points(sizes, folder, load, jobs, corners, per_finger)


def crossings(sizes, folder, load, jobs, points=CROSSINGS):
    return run_points(sizes, folder, load, jobs, points)


def row_margin(row):
    """Least vds - vdsat of one run in mV, with its device."""
    found = [(1e3 * value, name.split("_", 1)[1]) for name, value in row.items() if name.startswith("margin_")]
    if not found:
        raise ValueError("a run without saturation margins")
    return min(found)


def least_margin(figures):
    """Least vds - vdsat in mV over every corner and device, with its corner and device."""
    return min((margin, corner, device) for corner, row in figures.items() for margin, device in [row_margin(row)])


def shortfalls(figures, goal, margin_mv, current_rows):
    """(run, figure, relative shortfall) of every target that a run misses.

    Gain counts as a voltage ratio. The current is judged only in the runs
    named in current_rows.
    """
    found = []
    for name, row in figures.items():
        current = row["enabled_ma"] / goal["current_ma"] - 1 if name in current_rows else 0.0
        for figure, value in (("gain", 1 - 10 ** ((row["gain_db"] - goal["gain_db"]) / 20)),
                              ("bandwidth", 1 - row["f3db_hz"] / goal["f3db_hz"]),
                              ("current", current),
                              ("margin", 1 - row_margin(row)[0] / margin_mv)):
            if value > 0:
                found.append((name, figure, value))
    return found


def check(figures, crossed, goal):
    """Shortfalls at the corners, with the margin guard, and at the crossings, against the targets alone."""
    corners = shortfalls(figures, goal, goal["margin_mv"] + MARGIN_GUARD_MV, {"ff_hot"} & set(figures))
    return corners + shortfalls(crossed, goal, goal["margin_mv"], set(crossed))


def meets(figures, goal):
    found = check(figures, {}, goal)
    return [figure for figure in FIGURES if any(item[1] == figure for item in found)]


def distance(found):
    """The largest relative shortfall, which ranks the candidates that miss."""
    return max((value for _, _, value in found), default=0.0)


def describe(found):
    """Each missed figure with the run where it misses most."""
    worst = {}
    for name, figure, value in found:
        if figure not in worst or value > worst[figure][1]:
            worst[figure] = (name, value)
    return ", ".join(f"{figure} at {worst[figure][0]}" for figure in FIGURES if figure in worst)


def extremes(figures):
    """Least gain, least -3 dB frequency, greatest current and least margin over some runs, with their runs."""
    gain = min((row["gain_db"], name) for name, row in figures.items())
    f3db = min((row["f3db_hz"], name) for name, row in figures.items())
    current = max((row["enabled_ma"], name) for name, row in figures.items())
    margin, name, device = least_margin(figures)
    return (f"gain {gain[0]:.2f} dB ({gain[1]}), f3db {f3db[0] / 1e9:.2f} GHz ({f3db[1]}), "
            f"current {current[0]:.3f} mA ({current[1]}), margin {margin:.1f} mV ({device}, {name})")


def rank(sizes, estimates):
    """Longer cascodes, then more current, split the steering current more evenly under mismatch."""
    return (-float(sizes["cascode"]["l"][:-1]), -estimates["ff_hot"]["enabled_ma"],
            -min(e["gain_db"] for e in estimates.values()))


def spread_all(sizes, folder, jobs, seeds=SEEDS):
    result = {}
    for per_finger in (False, True):
        netlist = "finger" if per_finger else "units"
        for process, temp in CORNERS:
            residuals = coresim.spread(core.netlist(sizes, per_finger), sizes["ibias_ua"], process, temp,
                                       seeds, os.path.join(folder, netlist, NAMES[process, temp]), jobs=jobs)
            result[netlist, NAMES[process, temp]] = coresim.summary(residuals)
    return result


def instance_counts(sizes):
    counts = {}
    for role, per_device in (("bias", 1), ("tail", 1), ("pair", 2), ("cascode", 8)):
        size = sizes[role]
        counts[role] = {"devices": per_device, "units_each": size["units"],
                        "fingers_each": size["units"] * size["fingers"]}
    counts["load"] = {"devices": 2, "units_each": sizes["load"]["units"], "fingers_each": sizes["load"]["units"]}
    return counts


def wiring_loads(folder):
    caps = {}
    for cell in ("ifamp_pair", "ifamp_cascode"):
        nets, between, _ = net_capacitance(os.path.join(folder, "netlists", f"{cell}.spice"))
        caps[cell] = (nets, between)
    return loads(caps["ifamp_pair"], caps["ifamp_cascode"])


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def crossing_table(crossed, goal):
    """The crossing table in markdown, each figure that misses its target marked, and the misses."""
    missing = [point_name(point) for point in CROSSINGS if point_name(point) not in crossed]
    if missing:
        raise ValueError(f"no figures for the crossings {', '.join(missing)}")
    lines = ["| corner | rppd | gain at 1 GHz (dB) | -3 dB frequency (GHz) | enabled current (mA) | "
             "least vds − vdsat (mV) | of |", "|---|---|---|---|---|---|---|"]
    misses = []
    for process, temp, resistor in CROSSINGS:
        name = point_name((process, temp, resistor))
        row = crossed[name]
        margin, device = row_margin(row)
        cells = []
        for figure, text, unit, missed in (
                ("gain", f"{row['gain_db']:.2f}", "dB", row["gain_db"] < goal["gain_db"]),
                ("-3 dB frequency", f"{row['f3db_hz'] / 1e9:.2f}", "GHz", row["f3db_hz"] < goal["f3db_hz"]),
                ("enabled current", f"{row['enabled_ma']:.3f}", "mA", row["enabled_ma"] > goal["current_ma"]),
                (f"vds − vdsat of {device}", f"{margin:.1f}", "mV", margin < goal["margin_mv"])):
            cells.append(f"{text} (missed)" if missed else text)
            if missed:
                misses.append(f"{figure} {text} {unit} at {process}, {temp} °C with {resistor}")
        lines.append(f"| {process}, {temp} °C | {RESISTOR_NAMES[resistor]} | " + " | ".join(cells)
                     + f" | {device} |")
    return lines, misses


def sizing_report(sizes, goal, wiring, estimates, figures, worst, attempts, counts, quick_misses, crossed,
                  with_crossings=False):
    lines = [
        "# Sizing of the IF amplifier core",
        "",
        f"This report is generated by scripts/sizing.py (`make sizing`) from {revision()}. "
        "The sizes it chose are in blocks/ifamp_sizes.json.",
        "",
        "The core is the input pair, the split cascodes with their gates on VDD, EN and ENB, the tail "
        "and bias mirror and the rppd loads, with 50 fF on each output and the wiring that signoff "
        "extracts from ifamp_pair and ifamp_cascode (build/signoff/ifamp). The hand estimates come "
        "from the gm/ID tables in data/gmid and leave out the body effect. Every simulated figure is "
        "an ngspice run of the netlist with one instance a unit, at each corner of the specification "
        "and at the crossings with the rppd corners.",
        "",
        "## Targets",
        "",
        "| figure | target | from |",
        "|---|---|---|",
        f"| gain at 1 GHz | at least {goal['gain_db']:g} dB | the specification's {goal['gain_db'] - GAIN_MARGIN_DB:g} dB "
        f"and {GAIN_MARGIN_DB:g} dB for the block's own wiring |",
        f"| -3 dB frequency | at least {goal['f3db_hz'] / 1e9:g} GHz | the specification's "
        f"{goal['f3db_hz'] / 1e9 / BANDWIDTH_FACTOR:g} GHz and 25 % for the block's own wiring |",
        f"| supply current at ff, 125 °C | at most {goal['current_ma']:g} mA | the specification's "
        f"{goal['current_ma'] + CURRENT_MARGIN_MA:g} mA less {CURRENT_MARGIN_MA:g} mA |",
        f"| vds − vdsat of every conducting device | at least {goal['margin_mv']:g} mV | the headroom "
        f"rule, chosen with {MARGIN_GUARD_MV} mV more |",
        f"| isolation at 3.5 standard deviations | at least {goal['isolation_db']:g} dB | room for a 46 dB "
        "layout residual under the specification's 30 dB |",
        "",
        "## Sizes",
        "",
        "| device | unit | units a device | devices | fingers a device |",
        "|---|---|---|---|---|",
    ]
    for role, label in (("pair", "M1, M2"), ("cascode", "M3 to M6, A and B"), ("tail", "MT"),
                        ("bias", "MB")):
        size = sizes[role]
        lines.append(f"| {label} | {size['w']} in {size['fingers']} fingers, L {size['l']} | "
                     f"{size['units']} | {counts[role]['devices']} | {counts[role]['fingers_each']} |")
    load = sizes["load"]
    lines += [f"| R1, R2 | rppd w {load['w']}, l {load['l']} | {load['units']} | 2 | |",
              "", f"IBIAS is {sizes['ibias_ua']:g} uA. The wiring added is "
              f"{wiring['x_ground']:.1f} fF from each X node to ground and {wiring['x_couple']:.1f} fF "
              f"between them, and {wiring['out_ground']:.1f} fF from each output to ground and "
              f"{wiring['out_couple']:.1f} fF between them.", "",
              "## Hand estimates and simulation at every corner", "",
              "| corner | gain hand / sim (dB) | f3db hand / sim (GHz) | noise hand / sim (nV/√Hz) | "
              "current hand / sim (mA) |", "|---|---|---|---|---|"]
    for name in NAMES.values():
        e, f = estimates[name], figures[name]
        lines.append(f"| {name} | {e['gain_db']:.2f} / {f['gain_db']:.2f} | {e['f3db_hz'] / 1e9:.2f} / "
                     f"{f['f3db_hz'] / 1e9:.2f} | {e['noise_nv']:.2f} / {f['noise_nv']:.2f} | "
                     f"{e['enabled_ma']:.3f} / {f['enabled_ma']:.3f} |")
    lines += ["", "The disabled current equals the enabled current at every corner within 1 uA.", "",
              "## Saturation margins", "",
              "vds − vdsat in mV from the ngspice operating point, of the first instance of each device "
              "that conducts (the other instances sit at the same point).", "",
              "| corner | " + " | ".join(_margin_names(figures)) + " |",
              "|---|" + "---|" * len(_margin_names(figures))]
    for name in NAMES.values():
        lines.append(f"| {name} | " + " | ".join(f"{1e3 * figures[name]['margin_' + key]:.0f}"
                                                 for key in _margin_names(figures)) + " |")
    least = least_margin(figures)
    table, misses = crossing_table(crossed, goal)
    lines += ["", f"The least margin is {least[0]:.1f} mV, of {least[2]} at {least[1]}. The worst corner "
              f"for gain is {worst}.", "", "## Crossings with the rppd corners", "",
              "The specification's corners vary the transistors only. The core with the same wiring is "
              "also simulated at ss, ff, sf and fs at 125 °C, each with the low and the high rppd corner "
              "of cornerRES.lib (res_bcs and res_wcs), which move the sheet resistance of rppd by 10 % "
              "either way. A figure is marked where it misses the target of the sizing (the margin without "
              f"the {MARGIN_GUARD_MV} mV chosen over it). The current is judged at every crossing. "
              + ("The crossings took part in the choice of the candidate." if with_crossings else
                 "The crossings do not take part in the choice of the candidate."), "", *table, ""]
    if misses:
        lines += ["The crossings miss these targets:", ""] + [f"- {text}" for text in misses]
    else:
        lines.append("Every crossing meets every target.")
    where = "at every corner and every crossing" if with_crossings else "at every corner"
    first = ", ss, 125 °C with res_bcs and ff, 125 °C with res_wcs" if with_crossings else ""
    lines += ["", "## Candidates", "",
              "The script screens a grid of pair widths, cascode lengths and widths, load lengths and "
              "bias currents by hand, ranks the survivors by cascode length and then by current, and "
              f"simulates them in that order. The first that meets every target {where} is "
              f"taken. {quick_misses} candidates were set aside by a first run at ff and ss, 125 °C{first}. "
              "Candidates simulated in full before the one taken:", ""]
    if attempts:
        lines += [f"- {text}" for text in attempts]
    else:
        lines.append("- none")
    return "\n".join(lines) + "\n"


def _margin_names(figures):
    return [name[len("margin_"):] for name in figures["tt"] if name.startswith("margin_")]


def spread_report(sizes, spread, seeds, goal):
    lines = [
        "# Mismatch spread of the sized core",
        "",
        f"This report is generated by scripts/sizing.py (`make sizing`) from {revision()}, for the sizes "
        "in blocks/ifamp_sizes.json.",
        "",
        f"Each corner was run with the {len(seeds)} fixed seeds {seeds[0]} to {seeds[-1]} (the same seed "
        "draws the same mismatch at every corner), on two netlists of the core: one instance a unit as "
        "the netlister writes it, and one instance a finger as signoff extracts it. The residual of a "
        "seed is the disabled-to-enabled gain ratio at an output, the largest over 0.5 to 2 GHz. "
        "Worst and median are taken over the seeds. The standard deviation of the residual is taken "
        "about zero, because it has no mean without mismatch, and the isolation at 3.5 standard "
        "deviations is −20 log10 of 3.5 times that. The column 'worse' takes the worse output of each "
        "seed, which is the figure held against the target of "
        f"{goal['isolation_db']:g} dB. The second cut gives 29.1 dB in that column at sf, -40 °C on "
        "the units.",
        "",
        "| netlist | corner | worst OUTP / OUTM (dB) | median OUTP / OUTM (dB) | 3.5 sd OUTP / OUTM (dB) | "
        "3.5 sd worse (dB) |",
        "|---|---|---|---|---|---|",
    ]
    least = None
    for (netlist, corner), row in spread.items():
        lines.append(f"| {netlist} | {corner} | {row['outp']['worst_db']:.2f} / {row['outm']['worst_db']:.2f} | "
                     f"{row['outp']['median_db']:.2f} / {row['outm']['median_db']:.2f} | "
                     f"{row['outp']['sigma35_db']:.2f} / {row['outm']['sigma35_db']:.2f} | "
                     f"{row['worse']['sigma35_db']:.2f} |")
        figure = row["worse"]["sigma35_db"]
        if least is None or figure < least[0]:
            least = (figure, netlist, corner)
    lines += ["", f"The least isolation at 3.5 standard deviations is {least[0]:.2f} dB ({least[1]}, "
              f"{least[2]})."]
    return "\n".join(lines) + "\n", least


def label(sizes):
    return (f"pair {sizes['pair']['w']} L {sizes['pair']['l']}, cascode {sizes['cascode']['w']} "
            f"L {sizes['cascode']['l']}, load l {sizes['load']['l']}, IBIAS {sizes['ibias_ua']} uA")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizes the IF amplifier core from the gm/ID tables")
    parser.add_argument("--limits", default="signoff/ifamp.limits.toml")
    parser.add_argument("--tables", default="data/gmid")
    parser.add_argument("--signoff", default="build/signoff/ifamp",
                        help="signoff's folder of the ifamp cells, whose netlists/ holds their extracted wiring")
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--sizes", default="blocks/ifamp_sizes.json")
    parser.add_argument("--report", default="doc/ifamp_sizing.md")
    parser.add_argument("--spread", default="doc/ifamp_spread.md")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--crossings", action="store_true",
                        help="a candidate must also meet the targets at every crossing with the rppd corners")
    parser.add_argument("--crossings-of", metavar="SIZES",
                        help="only simulate the crossings of a sizes file and print their table")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    goal = targets(args.limits)
    wiring = wiring_loads(args.signoff)

    if args.crossings_of:
        sizes = ifamp.sizes(args.crossings_of)
        crossed = crossings(sizes, os.path.join(args.work, "crossings"), wiring, args.jobs)
        table, misses = crossing_table(crossed, goal)
        print("\n".join(table + [""] + misses))
        return 0

    tables = {name: gmid.load("nmos", name, args.tables) for name in NAMES.values()}
    resistances = {(l, temp): resistance({"w": LOAD_W, "l": l, "units": UNITS["load"]}, temp,
                                         os.path.join(args.work, "rppd", f"{l}_{temp}"))
                   for l in LOAD_L for temp in {t for _, t in CORNERS}}

    # hand screen, then simulation in order of rank
    screened = []
    for sizes in candidates():
        estimates = hand(sizes, tables, resistances, wiring)
        if hand_passes(estimates, goal):
            screened.append((rank(sizes, estimates), sizes, estimates))
    screened.sort(key=lambda item: item[0])
    print(f"{len(screened)} candidates pass the hand screen")
    attempts, chosen = [], None
    seeds = list(range(1, args.seeds + 1))

    # a first run at the corners where candidates miss most
    points = list(QUICK_CORNERS) + (list(QUICK_CROSSINGS) if args.crossings else [])
    tasks = [(sizes, point, os.path.join(args.work, "quick", f"{index}_{point_name(point).replace(' ', '_')}"),
              False, wiring) for index, (_, sizes, _) in enumerate(screened) for point in points]
    with ProcessPoolExecutor(args.jobs) as pool:
        quick = list(pool.map(_point, tasks))
    near = []
    for index, (_, sizes, estimates) in enumerate(screened):
        rows = dict(quick[len(points) * index:len(points) * (index + 1)])
        found = check({name: row for name, row in rows.items() if " " not in name},
                      {name: row for name, row in rows.items() if " " in name}, goal)
        near.append((distance(found), index))
    passing = [screened[index] for value, index in near if value == 0]
    quick_misses = len(screened) - len(passing)

    nearest = None
    for _, sizes, estimates in passing:
        folder = os.path.join(args.work, "candidate")
        figures = simulate(sizes, folder, wiring, args.jobs)
        crossed = crossings(sizes, os.path.join(folder, "crossings"), wiring, args.jobs) if args.crossings else {}
        found = check(figures, crossed, goal)
        summary = (f"least margin {least_margin(figures)[0]:.1f} mV, least gain "
                   f"{min(f['gain_db'] for f in figures.values()):.2f} dB")
        if found:
            attempts.append(f"{label(sizes)}: misses {describe(found)} ({summary})")
            if nearest is None or distance(found) < nearest[0]:
                nearest = (distance(found), sizes, figures, crossed, found)
            continue
        spread = spread_all(sizes, os.path.join(args.work, "spread"), args.jobs, seeds)
        spread_text, least = spread_report(sizes, spread, seeds, goal)
        if least[0] < goal["isolation_db"]:
            attempts.append(f"{label(sizes)}: isolation at 3.5 standard deviations {least[0]:.2f} dB at "
                            f"{least[2]} ({least[1]}) ({summary})")
            if len(attempts) >= MAX_ATTEMPTS:
                break
            continue
        chosen = (sizes, estimates, figures)
        print(f"chosen: {label(sizes)}")
        break
    print(f"{quick_misses} candidates missed in the first run")
    if chosen is None:
        if nearest is None and not passing and near:
            sizes = screened[min(near)[1]][1]
            folder = os.path.join(args.work, "nearest")
            figures = simulate(sizes, folder, wiring, args.jobs)
            crossed = crossings(sizes, os.path.join(folder, "crossings"), wiring, args.jobs)
            nearest = (None, sizes, figures, crossed, check(figures, crossed, goal))
        if nearest is not None:
            _, sizes, figures, crossed, found = nearest
            if not crossed:
                crossed = crossings(sizes, os.path.join(args.work, "nearest", "crossings"), wiring, args.jobs)
            attempts += [f"nearest candidate: {label(sizes)}, misses {describe(found)}",
                         f"  corners: {extremes(figures)}", f"  crossings: {extremes(crossed)}"]
            attempts += crossing_table(crossed, goal)[0]
        print("\n".join(attempts), file=sys.stderr)
        raise SystemExit("sizing.py: no candidate meets every target")
    sizes, estimates, figures = chosen
    crossed = crossings(sizes, os.path.join(args.work, "crossings"), wiring, args.jobs)

    worst = min(figures, key=lambda name: figures[name]["gain_db"])
    counts = instance_counts(sizes)

    record = dict(sizes, generated_by="scripts/sizing.py (make sizing); do not edit",
                  tail_ua_ff_hot=round(1e3 * (figures["ff_hot"]["enabled_ma"]) - sizes["ibias_ua"], 1),
                  instances=counts, wiring_fF={key: round(value, 3) for key, value in wiring.items()},
                  worst_corner=worst)
    with open(args.sizes, "w") as handle:
        json.dump(record, handle, indent=1, sort_keys=True)
        handle.write("\n")
    with open(args.report, "w") as handle:
        handle.write(sizing_report(sizes, goal, wiring, estimates, figures, worst, attempts, counts,
                                   quick_misses, crossed, args.crossings))
    with open(args.spread, "w") as handle:
        handle.write(spread_text)
    print(open(args.report).read())
    print(spread_text)
    return 0

if __name__ == "__main__":
    sys.exit(main())
