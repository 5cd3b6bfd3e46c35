import os

import numpy as np

WAVES = "toggle.txt"
COLUMNS = ("v(en)", "v(enb)", "v(xdut.eno)", "v(xdut.enbo)", "v(outp)", "v(outm)")
BAND_MV = 4.0
FLAT_MV = 0.5
FLAT_NS = 2.0
AFTER_NS = 5.0
TURNOFF = 0.1
ALIGNED_PS = 1.0
GUARD_NS = 0.1
FIGURES = ("enable_error_mv", "disable_error_mv", "switch_enable_ns", "switch_disable_ns",
           "turnoff_ns", "turnoff_enb_early_ns", "turnoff_enb_late_ns")


def read(path):
    """Time and the named waves of a wrdata file written with its vector names."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: no waves to read ({error})") from None
    if names != ["time", *COLUMNS]:
        raise RuntimeError(f"{path}: columns {' '.join(names) or 'none'}, {' '.join(COLUMNS)} expected")
    if data.shape[1] != len(names) or len(data) < 10:
        raise RuntimeError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RuntimeError(f"{path}: time runs backwards")
    # steps closer than the printed digits of time show as repeated rows; the last is kept
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    columns = dict(zip(names, data.T))
    return columns["time"], {name: columns[name] for name in COLUMNS}


def crossings(time, wave, level):
    """Times at which the wave crosses level, interpolated, each with its sense (True rising)."""
    above = wave >= level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        moment = time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
        found.append((float(moment), bool(above[k + 1])))
    return found


def settled(time, wave, stop):
    """The wave's level at stop, refused when it moves by more than FLAT_MV over FLAT_NS before."""
    final = np.interp(stop, time, wave)
    tail = (time >= stop - FLAT_NS * 1e-9) & (time <= stop)
    if not tail.any() or np.max(np.abs(wave[tail] - final)) > FLAT_MV * 1e-3:
        raise RuntimeError(f"not settled within {FLAT_MV} mV over the {FLAT_NS} ns before "
                           f"{stop * 1e9:.3f} ns")
    return final


def switching(time, wave, start, stop):
    """Time from start until the wave stays within BAND_MV of its level at stop, in ns."""
    final = settled(time, wave, stop)
    window = (time >= start) & (time <= stop)
    t, distance = time[window], np.abs(wave[window] - final) - BAND_MV * 1e-3
    outside = np.nonzero(distance > 0)[0]
    if not len(outside):
        raise RuntimeError(f"no move of more than {BAND_MV} mV after {start * 1e9:.3f} ns")
    k = outside[-1]
    moment = t[k] + distance[k] * (t[k + 1] - t[k]) / (distance[k] - distance[k + 1])
    return (moment - start) * 1e9


def edges(time, waves):
    """Each EN edge with its sense, the skew of the ENB edge against it and the end of its hold.

    An edge of either input is where it crosses half the EN swing. The hold of an EN edge ends
    GUARD_NS before the next edge of either input, or at the end of the run.
    """
    en, enb = waves["v(en)"], waves["v(enb)"]
    half = (en.max() + en.min()) / 2
    en_edges, enb_edges = crossings(time, en, half), crossings(time, enb, half)
    if not en_edges or len(en_edges) != len(enb_edges):
        raise RuntimeError(f"{len(en_edges)} EN edges and {len(enb_edges)} ENB edges")
    result = []
    for index, ((moment, sense), (other, other_sense)) in enumerate(zip(en_edges, enb_edges)):
        if other_sense == sense:
            raise RuntimeError(f"EN and ENB move the same way at {moment * 1e9:.3f} ns")
        following = [t for t, _ in en_edges[index + 1:index + 2] + enb_edges[index + 1:index + 2]]
        stop = min(following) - GUARD_NS * 1e-9 if following else time[-1]
        if stop < max(moment, other) + (AFTER_NS + FLAT_NS) * 1e-9:
            raise RuntimeError(f"the hold after {moment * 1e9:.3f} ns is shorter than "
                               f"{AFTER_NS + FLAT_NS} ns")
        result.append({"time": moment, "enable": sense, "skew_ps": (other - moment) * 1e12,
                       "first": min(moment, other), "stop": stop})
    return result


def turnoff(time, difference, edge):
    """Time from the EN edge until the differential output falls to TURNOFF of its swing, in ns."""
    before = edge["first"] - GUARD_NS * 1e-9
    on = np.interp(before, time, difference)
    off = settled(time, difference, edge["stop"])
    if abs(on - off) < BAND_MV * 1e-3:
        raise RuntimeError(f"differential output moves by {abs(on - off) * 1e3:.3f} mV at the edge "
                           f"{edge['time'] * 1e9:.3f} ns, {BAND_MV} mV or more expected")
    share = (difference - off) / (on - off)
    window = (time >= before) & (time <= edge["stop"])
    t, s = time[window], share[window]
    below = np.nonzero(s <= TURNOFF)[0]
    if not len(below) or below[0] == 0:
        raise RuntimeError(f"no fall to {TURNOFF:g} of the swing after {edge['time'] * 1e9:.3f} ns")
    k = below[0] - 1
    moment = t[k] + (s[k] - TURNOFF) * (t[k + 1] - t[k]) / (s[k] - s[k + 1])
    return (moment - edge["time"]) * 1e9


def figures(time, waves):
    """The figures of the toggle bench from its waves.

    The common-mode error and the switching time are the greatest over the aligned edges of
    each sense. The turn-off times are those of the disabling edges with ENB aligned, early and
    late, the greatest of each.
    """
    common = (waves["v(outp)"] + waves["v(outm)"]) / 2
    difference = waves["v(outp)"] - waves["v(outm)"]
    found = {}
    for edge in edges(time, waves):
        moment, stop = edge["time"], edge["stop"]
        sense = "enable" if edge["enable"] else "disable"
        values = {}
        if abs(edge["skew_ps"]) < ALIGNED_PS:
            final = settled(time, common, stop)
            values[f"{sense}_error_mv"] = abs(np.interp(moment + AFTER_NS * 1e-9, time, common) - final) * 1e3
            values[f"switch_{sense}_ns"] = max(switching(time, waves[gate], moment, stop)
                                               for gate in ("v(xdut.eno)", "v(xdut.enbo)"))
            if not edge["enable"]:
                values["turnoff_ns"] = turnoff(time, difference, edge)
        elif edge["enable"]:
            raise RuntimeError(f"ENB skewed by {edge['skew_ps']:.0f} ps at the enabling edge "
                               f"{moment * 1e9:.3f} ns")
        else:
            late = "late" if edge["skew_ps"] > 0 else "early"
            values[f"turnoff_enb_{late}_ns"] = turnoff(time, difference, edge)
        for name, value in values.items():
            found[name] = max(found.get(name, value), value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RuntimeError(f"no edge for {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR") or "."
    time, waves = read(os.path.join(folder, WAVES))
    for name, value in figures(time, waves).items():
        print(f"{name} = {value:.6g}")
