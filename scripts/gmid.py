import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from huitile import gmid, spice  # noqa: E402

WIDTH_UM = 10
FINGERS = 2
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1)
VDS_VALUES = (0.2, 0.4, 0.6)
VGS_STEP = 0.01
VGS_POINTS = 121
SUPPLY = 1.2
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd", "sid", "vth", "vdss")
SWEEP_FILE = "sweep.txt"


def instances():
    return [(l, vds) for l in LENGTHS_UM for vds in VDS_VALUES]


def vector(device, index, quantity):
    return f"@n.x{index}.nsg13_lv_{device}[{quantity}]"


def deck(device, corner):
    """One DC sweep of all L and VDS of a device type at a corner, on one swept gate source.

    The pmos sources measure magnitudes (VSG and VSD) from the supply, so both deck
    types sweep and print the same positive values.
    """
    process, temp = gmid.CORNERS[corner]
    lines = [f"gmid {device}_{corner}", spice.header(process, temp, SUPPLY).rstrip("\n")]
    if device == "nmos":
        lines.append("vg g 0 0")
    else:
        lines += [f"vsupply sup 0 {SUPPLY}", "vg sup g 0"]
    for index, (l, vds) in enumerate(instances()):
        if device == "nmos":
            lines.append(f"vd{index} d{index} 0 {vds}")
            terminals = f"d{index} g 0 0"
        else:
            lines.append(f"vd{index} sup d{index} {vds}")
            terminals = f"d{index} g sup sup"
        lines.append(f"x{index} {terminals} sg13_lv_{device} w={WIDTH_UM}u l={l}u ng={FINGERS}")

    names = " ".join(vector(device, index, quantity)
                     for index in range(len(instances())) for quantity in QUANTITIES)
    last = vector(device, len(instances()) - 1, QUANTITIES[-1])
    lines += [".control",
              f"save {names}",
              f"dc vg 0 {SUPPLY} {VGS_STEP}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {SWEEP_FILE} {names}",
              f"let points = length({last})",
              "echo \"points = $&points\"",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, device):
    """The saved vectors of a sweep file by name, each VGS_POINTS long."""
    if not os.path.exists(path):
        raise ValueError(f"{path}: ngspice wrote no sweep")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != VGS_POINTS or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: {len(rows)} rows of {len(header)} columns where "
                         f"{VGS_POINTS} full rows are expected")
    columns = dict(zip(header, np.array(rows, dtype=float).T))
    wanted = [vector(device, index, quantity)
              for index in range(len(instances())) for quantity in QUANTITIES]
    missing = [name for name in ["v-sweep"] + wanted if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    grid = np.arange(VGS_POINTS) * VGS_STEP
    if np.max(np.abs(columns["v-sweep"] - grid)) > 1e-9:
        raise ValueError(f"{path}: the swept VGS is not 0 to {SUPPLY} V in {VGS_STEP} V steps")
    return grid, columns


def figures(device, index, columns):
    """The table fields of one device, per um of width and in magnitudes."""
    def get(quantity):
        return columns[vector(device, index, quantity)]

    # PSP reports cgg and cdd without the overlaps and the drain junction, which are added
    # here. The junction is that of the shared inner drain of two fingers.
    ids = np.abs(get("ids"))
    gate = get("cgg") + get("cgsol") + get("cgdol")
    drain = get("cdd") + get("cgdol") + get("cjd")
    return {"id_w": ids / WIDTH_UM,
            "gm_id": get("gm") / ids,
            "gds_id": get("gds") / ids,
            "cgg_w": gate / WIDTH_UM,
            "cdd_w": drain / WIDTH_UM,
            "ft": get("gm") / (2 * math.pi * gate),
            "sid_w": get("sid") / WIDTH_UM,
            "vth": np.abs(get("vth")),
            "vdsat": np.abs(get("vdss"))}


def number(value):
    return f"{float(value):.4g}"


def table(device, corner, work):
    """The text of one table, from its own ngspice run in its own folder."""
    folder = os.path.join(work, f"{device}_{corner}")
    sweep = os.path.join(folder, SWEEP_FILE)
    if os.path.exists(sweep):
        os.remove(sweep)
    printed = spice.run(deck(device, corner), folder, ["points"])
    if printed["points"] != VGS_POINTS:
        raise ValueError(f"{folder}: {printed['points']:g} points where {VGS_POINTS} are expected")
    vgs, columns = read_sweep(sweep, device)

    lines = [gmid.title(device, corner), gmid.COLUMNS]
    for index, (l, vds) in enumerate(instances()):
        values = figures(device, index, columns)
        for field, data in values.items():
            if not np.all(np.isfinite(data)):
                raise ValueError(f"{folder}: {field} is not finite at L {l} um, VDS {vds} V")
        for point in range(VGS_POINTS):
            row = [l, vds, vgs[point]] + [values[field][point] for field in gmid.FIELDS]
            lines.append(" ".join(number(value) for value in row))
    text = "\n".join(lines) + "\n"
    gmid.parse(text, f"{device}_{corner}")
    return text


def write(path, text):
    partial = path + ".partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, path)


def main():
    names = [f"{device}_{corner}" for device in gmid.DEVICES for corner in gmid.CORNERS]
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--out", default="data/gmid", help="folder of the tables")
    parser.add_argument("--work", default="build/gmid", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--only", action="append", choices=names, metavar="TABLE",
                        help="one table to generate (nmos_tt, pmos_ss_cold, ...), can be repeated")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    chosen = arguments.only or names
    os.makedirs(arguments.out, exist_ok=True)
    failed = []
    with ProcessPoolExecutor(max_workers=min(arguments.jobs, len(chosen))) as pool:
        runs = {name: pool.submit(table, *name.split("_", 1), arguments.work) for name in chosen}
        for name, run in runs.items():
            try:
                text = run.result()
            except (RuntimeError, ValueError, OSError) as error:
                print(f"{name}: {error}", file=sys.stderr)
                failed.append(name)
                continue
            path = os.path.join(arguments.out, name + ".txt")
            write(path, text)
            print(path)

    if failed:
        print(f"GMID FAIL: no table written for {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"GMID PASS: {len(chosen)} tables in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
