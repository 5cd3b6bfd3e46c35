import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from huitile.wiring import net_capacitance  # noqa: E402
from scripts.sizing import revision  # noqa: E402

NETLIST = "build/signoff/ifamp/netlists/ifamp.spice"
REPORT = "doc/ifamp_couplings.md"
X_NODES = ("XA", "XB")
INPUTS = ("INP", "INM")
OUTPUTS = ("OUTP", "OUTM")

# tolerances of the wiring rules in fF
TARGET_FF = 0.35
BUDGET_FF = 6.0
CONTROL_FF = 0.5
BIAS_FF = 1.0
TOTAL_FF = 2.0
OUTPUT_RULE = "output"
MIRROR_PAIRS = ((("XA", "OUTP"), ("XB", "OUTM")), (("XA", "OUTM"), ("XB", "OUTP")))
# The wiring of each output in fF as read from signoff's netlist of the layout
# before the cascode array became one row, total and effective.
EARLIER = {"source": "commit 37a6849", "OUTP": (47.468, 55.248), "OUTM": (47.423, 55.203)}
OUTPUT_COLUMNS = ("VSS", "XA", "XB", "VDD")


def measure(path, en, enb):
    """Capacitance in fF from each X node and input to each net of interest, and its total."""
    nets, between, _ = net_capacitance(path)
    # SPICE names are blind to case, and Magic writes the inner nets of a block in lower case
    nets = _folded(nets.items())
    between = _folded((tuple(sorted(a.upper() for a in pair)), value) for pair, value in between.items())
    en, enb = en.upper(), enb.upper()
    others = (*OUTPUTS, enb, en, "IBIAS")
    missing = [net for net in (*X_NODES, *INPUTS, *others) if net not in nets]
    if missing:
        found = sorted(nets)
        listed = ", ".join(found[:20]) + (f" and {len(found) - 20} more" if len(found) > 20 else "")
        raise ValueError(f"{path}: no capacitor on {', '.join(missing)} (nets found: {listed})")
    table = {}
    for net in (*X_NODES, *INPUTS):
        table[net] = {other: between.get(tuple(sorted((net, other))), 0.0) for other in others}
        table[net]["total"] = nets[net]
    return table


def _other(output):
    return OUTPUTS[1] if output == OUTPUTS[0] else OUTPUTS[0]


def output_wiring(path):
    """Wiring capacitance in fF of each output to each other net, its total and its effective total.

    Ground (0) counts as VSS. The effective total counts the capacitance
    between the two outputs twice, because they swing in antiphase.
    """
    nets, between, _ = net_capacitance(path)
    nets = _folded(nets.items())
    missing = [net for net in OUTPUTS if net not in nets]
    if missing:
        raise ValueError(f"{path}: no capacitor on {', '.join(missing)}")
    table = {}
    for output in OUTPUTS:
        values = {}
        for pair, value in between.items():
            ends = [end.upper() for end in pair]
            if output not in ends:
                continue
            net = ends[1] if ends[0] == output else ends[0]
            net = "VSS" if net == "0" else net
            values[net] = values.get(net, 0.0) + value
        values["total"] = nets[output]
        values["effective"] = nets[output] + values.get(_other(output), 0.0)
        table[output] = values
    return table


def _folded(items):
    folded = {}
    for key, value in items:
        key = key.upper() if isinstance(key, str) else key
        folded[key] = folded.get(key, 0.0) + value
    return folded


def judge(first, second, rule):
    """The verdict on a twin pair and whether it is a miss."""
    difference = abs(first - second)
    if rule == OUTPUT_RULE:
        if difference <= TARGET_FF:
            return "meets the target", False
        if difference <= BUDGET_FF:
            return "meets the budget, misses the target", False
        return "misses the budget", True
    if difference <= rule:
        return "meets", False
    return "misses", True


def twin_pairs(en, enb):
    """The judged pairs as ((net, other), (net, other), rule), with "total" for a net's total."""
    pairs = []
    for x in X_NODES:
        pairs.append(((x, "OUTP"), (x, "OUTM"), OUTPUT_RULE))
    for output in OUTPUTS:
        pairs.append((("XA", output), ("XB", output), OUTPUT_RULE))
    for output in OUTPUTS:
        pairs.append((("INP", output), ("INM", output), OUTPUT_RULE))
    for first, second in (X_NODES, INPUTS):
        for control in (enb, en):
            pairs.append(((first, control), (second, control), CONTROL_FF))
        pairs.append(((first, "IBIAS"), (second, "IBIAS"), BIAS_FF))
    pairs.append((("XA", "total"), ("XB", "total"), TOTAL_FF))
    return pairs


def signed(value):
    return f"{round(value, 3) + 0.0:+.3f}"


def name(coupling):
    net, other = coupling
    return f"total of {net}" if other == "total" else f"{net} to {other}"


def rows(table, en, enb):
    """A row for each judged pair: its name, both values, signed difference, tolerance, verdict and miss."""
    result = []
    for first, second, rule in twin_pairs(en, enb):
        a, b = table[first[0]][first[1]], table[second[0]][second[1]]
        verdict, miss = judge(a, b, rule)
        tolerance = f"{TARGET_FF} (target), {BUDGET_FF:g} (budget)" if rule == OUTPUT_RULE else f"{rule:g}"
        result.append({"pair": f"{name(first)} against {name(second)}", "first": a, "second": b,
                       "difference": a - b, "tolerance": tolerance, "verdict": verdict, "miss": miss})
    return result


def output_section(wiring, en, enb):
    columns = (*OUTPUT_COLUMNS, enb, en)
    lines = ["## Wiring of the outputs", "",
             "Each output is loaded by its wiring beside the 50 fF load and the drains of the cascode array. "
             "The table gives its capacitance to the nets that take most of it, the total to every net and "
             "ground, and the effective total, which counts the capacitance between the two outputs twice "
             "because they swing in antiphase. The column of the other output holds OUTM in the row of OUTP "
             "and OUTP in the row of OUTM.", "",
             f"| output | {' | '.join(columns)} | other output | rest | total | effective |",
             "|---|" + "---|" * (len(columns) + 4)]
    for output, values in wiring.items():
        other = _other(output)
        shown = sum(values.get(net, 0.0) for net in (*columns, other))
        rest = values["total"] - shown
        cells = " | ".join(f"{values.get(net, 0.0):.2f}" for net in (*columns, other))
        lines.append(f"| {output} | {cells} | {rest:.2f} | {values['total']:.2f} | {values['effective']:.2f} |")
    earlier = ", ".join(f"{output} {EARLIER[output][0]:.2f} fF in total and {EARLIER[output][1]:.2f} fF "
                        "effective" for output in OUTPUTS)
    lines += ["", f"Read the same way from signoff's netlist of {EARLIER['source']}, before the cascode array "
              f"was drawn as one row with its outputs on pins of their own tracks, the outputs held {earlier}."]
    return lines


def report(table, judged, netlist, en, enb, source, wiring=None):
    misses = [row["pair"] for row in judged if row["miss"]]
    short = [row["pair"] for row in judged if row["verdict"] == "meets the budget, misses the target"]
    lines = ["# Couplings of the extracted IF amplifier", "",
             f"This report is generated by scripts/couplings.py (`make couplings`) from {netlist} at {source}.",
             "",
             "The capacitances are summed from the capacitor lines of the flat netlist that signoff extracts "
             "with Magic. The pieces into which the wire resistance cuts a net (XA__1, XA__2 and so on) are "
             f"merged into that net. {enb} and {en} are the outputs of the ENB and EN drivers, which drive the "
             "gates of M5 and M4. The total of a net is its wiring capacitance to every other net and to "
             "ground, and a capacitor between two pieces of the same net is counted in it once. Every value "
             "is in fF.", ""]
    if misses:
        lines.append(f"{len(misses)} of the {len(judged)} judged pairs miss: {', '.join(misses)}.")
    else:
        lines.append(f"None of the {len(judged)} judged pairs misses the 46 dB budget or its rule.")
    if short:
        lines.append(f"{len(short)} pairs meet the 46 dB budget but not the 70 dB target: {', '.join(short)}.")
    lines += ["", "## Couplings", "",
              f"| net | OUTP | OUTM | {enb} (ENB gate) | {en} (EN gate) | IBIAS | total |",
              "|---|---|---|---|---|---|---|"]
    for net, values in table.items():
        cells = " | ".join(f"{values[other]:.3f}" for other in (*OUTPUTS, enb, en, "IBIAS", "total"))
        lines.append(f"| {net} | {cells} |")
    lines += ["", "## Twin pairs", "",
              "The pairs are judged against the five wiring rules of the section Assembly of the huitile "
              "architecture. Each output must couple equally to XA and to XB, which in a mirror image reads "
              "that each X node couples equally to both outputs, and both forms are judged. The couplings of "
              "an X node or an input to the outputs must be equal within "
              f"about {TARGET_FF} fF for the 70 dB target and about {BUDGET_FF:g} fF for the 46 dB budget. "
              f"The couplings of the twin nets to {enb} and {en} must be equal within {CONTROL_FF:g} fF, to "
              f"IBIAS within {BIAS_FF:g} fF, and the totals of XA and XB within {TOTAL_FF:g} fF. A pair that "
              "misses the budget or one of these rules is a miss. The difference is the first value less "
              "the second.", "",
              "| pair | first | second | difference | tolerance | verdict |", "|---|---|---|---|---|---|"]
    for row in judged:
        lines.append(f"| {row['pair']} | {row['first']:.3f} | {row['second']:.3f} | {signed(row['difference'])} | "
                     f"{row['tolerance']} | {row['verdict']} |")
    lines += ["", "## Mirror-image pairs", "",
              "These pairs are equal when the wiring is a mirror image about the axis of the block. They are "
              "given for information and not judged, because a mirror maps XA to OUTP onto XB to OUTM and "
              "leaves the residual at each output in place.", "",
              "| pair | first | second | difference |", "|---|---|---|---|"]
    for first, second in MIRROR_PAIRS:
        a, b = table[first[0]][first[1]], table[second[0]][second[1]]
        lines.append(f"| {name(first)} against {name(second)} | {a:.3f} | {b:.3f} | {signed(a - b)} |")
    if wiring is not None:
        lines += [""] + output_section(wiring, en, enb)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables the couplings of the extracted IF amplifier and "
                                                 "judges its twin pairs")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--out", default=REPORT)
    parser.add_argument("--en-net", default="ENO", help="the net that drives the M4 gates")
    parser.add_argument("--enb-net", default="ENBO", help="the net that drives the M5 gates")
    parser.add_argument("--strict", action="store_true",
                        help="exit with status 1 after writing the report when a pair misses the 46 dB "
                             "budget or its rule")
    args = parser.parse_args(argv)
    try:
        table = measure(args.netlist, args.en_net, args.enb_net)
        wiring = output_wiring(args.netlist)
    except OSError as error:
        raise SystemExit(f"couplings.py: cannot read {args.netlist}: {error.strerror}") from None
    except ValueError as error:
        raise SystemExit(f"couplings.py: {error}") from None

    judged = rows(table, args.en_net, args.enb_net)
    # the revision is read before the report is opened, which would mark the tree as changed
    text = report(table, judged, args.netlist, args.en_net, args.enb_net, revision(), wiring)
    with open(args.out, "w") as handle:
        handle.write(text)
    misses = [row["pair"] for row in judged if row["miss"]]
    print(f"couplings.py: wrote {args.out}, {len(misses)} of {len(judged)} pairs miss")
    if args.strict and misses:
        raise SystemExit(f"couplings.py: {len(misses)} pairs miss: {', '.join(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
