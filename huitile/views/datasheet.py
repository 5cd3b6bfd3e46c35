import csv
import json
import os
import re
import tomllib
from datetime import datetime, timezone

from huitile.views import lef

SIGNOFF = "build/signoff/ifamp"
VALUES = os.path.join(SIGNOFF, "spec", "values.csv")
TABLE = os.path.join(SIGNOFF, "spec", "table.md")
REPORT = os.path.join(SIGNOFF, "report.json")
TOGGLE = os.path.join(SIGNOFF, "spec", "toggle", "tt", "post.log")
TOGGLE_RUN = os.path.join(SIGNOFF, "spec", "toggle", "tt", "run.log")
PENDING = "signoff/pending"
LIMITS = ("signoff/ifamp.limits.toml", "signoff/ifamp.toml")
COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
MISMATCH_ROWS = ("isolation_mismatch_outp", "isolation_mismatch_outm")
ELECTRICAL = ("gain", "bandwidth", "isolation_outp", "isolation_outm", "noise", "current_enabled",
              "current_disabled", "gain_loss", "settling_enable", "settling_disable", "isolation_tran_outp",
              "isolation_tran_outm")
REPORTS = {"mismatch": "doc/ifamp_mismatch.md", "crossings": "doc/ifamp_crossings.md",
           "couplings": "doc/ifamp_couplings.md", "extraction": "doc/ifamp_extraction.md"}


def values(path=VALUES):
    """signoff's figures: {row: {where: (value, unit)}}; a missing column or row is an error."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no values at {path}; run signoff run signoff/ifamp.toml first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path} has no column {', '.join(missing)}")
        found = {}
        for number, line in enumerate(reader, 2):
            try:
                found.setdefault(line["row"], {})[line["where"]] = (float(line["value"]), line["unit"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: line {number} has no number in its value column") from None
    absent = [row for row in (*ELECTRICAL, *MISMATCH_ROWS) if row not in found]
    if absent:
        raise ValueError(f"{path} has no section for the rows {', '.join(absent)}")
    return found


def limits(paths=LIMITS):
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def run_of(report=REPORT, commit=""):
    """signoff's version, the commit it ran on and the date of its report."""
    with open(report) as handle:
        version = json.load(handle).get("version")
    if not version:
        raise ValueError(f"{report} names no signoff version")
    date = datetime.fromtimestamp(os.path.getmtime(report), timezone.utc).strftime("%Y-%m-%d")
    return f"signoff {version} (`signoff run signoff/ifamp.toml`) on commit {commit or 'unknown'}, {date}"


def report_commit(path):
    """The commit that a generated report names, read from its text."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no report at {path}")
    with open(path) as handle:
        # the commit that made a report is named in its first paragraph
        found = re.search(r"commit ([0-9a-f]{7,40})", handle.read()[:1500])
    if not found:
        raise ValueError(f"{path} names no commit")
    return found.group(1)


def limit_text(row):
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "none"


def characteristics(figures, rows):
    """Least, typical (tt) and greatest of each row over the corners it was run at, beside its limit."""
    lines = ["| figure | least | typical (tt) | greatest | unit | limit | where least, greatest |",
             "|---|---|---|---|---|---|---|"]
    for name in ELECTRICAL:
        by_corner = figures[name]
        if "tt" not in by_corner:
            raise ValueError(f"row {name} has no figure at tt")
        unit = by_corner["tt"][1]
        least = min(by_corner, key=lambda corner: by_corner[corner][0])
        most = max(by_corner, key=lambda corner: by_corner[corner][0])
        row = rows.get(name, {})
        lines.append(f"| {row.get('about', name)} | {by_corner[least][0]:.4g} | {by_corner['tt'][0]:.4g} | "
                     f"{by_corner[most][0]:.4g} | {unit} | {limit_text(row)}{' (stretch)' if row.get('stretch') else ''} "
                     f"| {least}, {most} |")
    return lines


def mismatch(figures, rows):
    lines = ["| figure | least over 40 seeds and 9 corners | where | limit |", "|---|---|---|---|"]
    for name in MISMATCH_ROWS:
        by_sample = figures[name]
        where = min(by_sample, key=lambda key: by_sample[key][0])
        output = "OUTP" if name.endswith("outp") else "OUTM"
        lines.append(f"| isolation at {output} under mismatch | {by_sample[where][0]:.4g} {by_sample[where][1]} | "
                     f"{where} | {limit_text(rows.get(name, {}))} |")
    return lines


def toggle_gains(path=TOGGLE_RUN):
    """The gain at 1 GHz of the toggle bench at tt in each state of EN and ENB."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no toggle bench run at {path}")
    with open(path) as handle:
        found = dict(re.findall(r"^(gain_\w+_db) = (\S+)", handle.read(), re.M))
    wanted = ("gain_enabled_db", "gain_disabled_db", "gain_both_low_db", "gain_both_high_db")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"{path} prints no {', '.join(missing)}")
    return {name: float(found[name]) for name in wanted}


def crossing_misses(path=PENDING):
    """The crossings of the grid that signoff/pending lists with a miss."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no open items at {path}")
    with open(path) as handle:
        keys = [line.split()[0] for line in handle if line.strip() and not line.startswith("#")]
    return sorted({key.split(":")[-1] for key in keys
                   if key.startswith(("huitile:crossing:", "huitile:margins:")) and "_1v" in key})


def pins(path, cell="ifamp"):
    macro = lef.read(path)[cell]
    lines = ["| pin | direction | use | layer | centre (um) |", "|---|---|---|---|---|"]
    for name, pin in macro["pins"].items():
        layer, (x1, y1, x2, y2) = pin["rects"][0]
        lines.append(f"| {name} | {pin['direction'].lower()} | {pin['use'].lower()} | {layer} | "
                     f"({(x1 + x2) / 2:.3f}, {(y1 + y2) / 2:.3f}) |")
    return lines, macro["size"]


def turnoff(path=TOGGLE):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no toggle bench log at {path}")
    with open(path) as handle:
        text = handle.read()
    found = dict(re.findall(r"^(\w+_ns) = (\S+)", text, re.M))
    wanted = ("switch_enable_ns", "switch_disable_ns", "turnoff_ns")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"{path} prints no {', '.join(missing)}")
    return {name: float(found[name]) for name in wanted}
