"""Figures of the Clavik benches, computed from the tables that the decks write with wrdata."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure can't be computed from what the simulation wrote."""


def read_table(path):
    """{column name: values} of a wrdata file written with wr_vecnames. A repeated scale column is dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another length")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(canonical(name), rows[:, index])
    return table


def canonical(name):
    """One spelling for a vector: v(node) and node are node; source#branch and i(source) are i(source)."""
    name = name.lower()
    if name.endswith("#branch"):
        return f"i({name.removesuffix('#branch')})"
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def column(table, name):
    try:
        return table[canonical(name)]
    except KeyError:
        raise MeasureError(f"no column {name}; there are {', '.join(table)}") from None


def uniform(time, values, start, stop, points):
    """The signal on an even grid of points over [start, stop), by linear interpolation."""
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} .. {stop:g} s lies outside the run ({time[0]:g} .. {time[-1]:g} s)")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, values)


def cycles(frequency, start, stop):
    count = (stop - start) * frequency
    if count < 1 - 1e-6 or abs(count - round(count)) > 1e-6:
        raise MeasureError(f"the window {start:g} .. {stop:g} s holds {count:.4g} cycles of {frequency:g} Hz, not a whole number")
    return int(round(count))


def spectrum(time, values, frequency, start, stop, per_cycle=256):
    """Complex amplitudes of the harmonics 0, 1, 2, ... of frequency over a whole number of its cycles."""
    count = cycles(frequency, start, stop)
    samples = uniform(time, values, start, stop, count * per_cycle)
    bins = np.fft.rfft(samples) / len(samples)
    bins[1:] *= 2
    return bins[::count]


def amplitude(time, values, frequency, start, stop):
    """Peak amplitude of the component at frequency."""
    return float(abs(spectrum(time, values, frequency, start, stop)[1]))


def gain_db(time, source, response, frequency, start, stop):
    into = amplitude(time, source, frequency, start, stop)
    out = amplitude(time, response, frequency, start, stop)
    if into <= 0 or out <= 0:
        raise MeasureError("no signal at the test frequency")
    return 20 * math.log10(out / into)


def thd_db(time, values, frequency, start, stop, harmonics=9):
    """Power of harmonics 2 .. harmonics+1 over the fundamental, in dB."""
    lines = np.abs(spectrum(time, values, frequency, start, stop, per_cycle=max(256, 8 * (harmonics + 2))))
    if lines[1] <= 0:
        raise MeasureError("no fundamental")
    rest = math.sqrt(float(np.sum(lines[2:harmonics + 2] ** 2)))
    return 20 * math.log10(max(rest, 1e-30) / lines[1])


def tone_rms(time, values, frequency, start, stop):
    """rms of the component at frequency alone."""
    return amplitude(time, values, frequency, start, stop) / math.sqrt(2)


def band_rms(time, values, tone, signal, start, stop, width=3, per_tone_cycle=32):
    """rms of every component within width signal frequencies of tone, the tone's own line and the sidebands that
    it puts on the signal included. The window must hold whole cycles of the signal and of the tone."""
    if width < 0 or signal <= 0 or tone <= width * signal:
        raise MeasureError(f"no band of {width} times {signal:g} Hz around {tone:g} Hz")
    count = cycles(signal, start, stop)
    tones = cycles(tone, start, stop)
    samples = uniform(time, values, start, stop, tones * per_tone_cycle)
    peaks = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    band = peaks[tones - width * count: tones + width * count + 1]
    return float(np.sqrt(np.sum(band ** 2) / 2))


def mean(time, values, start, stop):
    if stop <= start:
        raise MeasureError("empty window")
    samples = uniform(time, values, start, stop, 4096)
    return float(np.mean(samples))


def largest_difference(time_a, values_a, time_b, values_b, start, stop, points=20000):
    """Largest |a - b| over the window, both taken on one grid."""
    a = uniform(time_a, values_a, start, stop, points)
    b = uniform(time_b, values_b, start, stop, points)
    return float(np.max(np.abs(a - b)))


def corner_frequency(frequency, magnitude, drop_db=3.0):
    """First frequency at which the magnitude is drop_db below its value at the lowest frequency."""
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise MeasureError("the sweep is empty, unordered or has a zero magnitude")
    level = 20 * np.log10(magnitude)
    target = level[0] - drop_db
    below = np.flatnonzero(level < target)
    if len(below) == 0:
        raise MeasureError(f"the response never falls {drop_db:g} dB within the sweep")
    at = below[0]
    if at == 0:
        raise MeasureError("the response starts below its own reference")
    low, high = math.log10(frequency[at - 1]), math.log10(frequency[at])
    share = (level[at - 1] - target) / (level[at - 1] - level[at])
    return 10 ** (low + share * (high - low))


def phase_margin(frequency, loop):
    """Phase margin in degrees of a loop gain T, signed so that negative feedback gives T > 0 at low frequency
    (a phase within 90 degrees of zero at the lowest frequency),
    at the first frequency where |T| falls through 1."""
    magnitude = np.abs(loop)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep is empty or unordered")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so there is no crossing")
    start = math.degrees(np.angle(loop[0]))
    if abs(start) > 90:
        raise MeasureError(f"the loop gain starts at {start:.0f} degrees, so this is no negative-feedback loop")
    crossing = np.flatnonzero(magnitude <= 1)
    if len(crossing) == 0:
        raise MeasureError("the loop gain never falls to 1 within the sweep")
    at = crossing[0]
    share = math.log(magnitude[at - 1]) / (math.log(magnitude[at - 1]) - math.log(magnitude[at]))
    phase = np.unwrap(np.angle(loop[: at + 1]))
    return 180.0 + math.degrees(phase[at - 1] + share * (phase[at] - phase[at - 1]))


def vce_pairs(path):
    """[(collector, emitter)] node names from the '$ vce C E DEVICE' notes of a probe file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    pairs = []
    for line in path.read_text().splitlines():
        if "$ vce " in line:
            words = line.split("$ vce ", 1)[1].split()
            if len(words) < 2:
                raise MeasureError(f"{path}: unreadable probe line {line!r}")
            pairs.append((words[0].lower(), words[1].lower()))
    if not pairs:
        raise MeasureError(f"{path} names no npn13G2")
    return pairs


def probed_node(table, name):
    """A probed node's values. In an extracted block the hierarchy below the block is flat (x1.x2.n is x1.x2_n),
    so the deepest dotted name that the table holds is taken."""
    if name == "0":
        return np.zeros(len(column(table, "time")))
    parts = name.split(".")
    for flat in range(len(parts)):
        candidate = ".".join(parts[:len(parts) - flat - 1] + ["_".join(parts[len(parts) - flat - 1:])])
        if canonical(candidate) in table:
            return table[canonical(candidate)]
    raise MeasureError(f"no column {name}, flat or hierarchical")


def largest_vce(table, pairs):
    """Largest collector-emitter voltage over the run and over every probed device."""
    def node(name):
        return probed_node(table, name)
    return max(float(np.max(node(collector) - node(emitter))) for collector, emitter in pairs)


def noise_totals(path):
    """{name: value} of the inoise_total lines that ngspice printed from its integrated noise plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or not name.startswith("inoise_total"):
            continue
        try:
            found[name.lower()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
    if "inoise_total" not in found:
        raise MeasureError(f"{path} has no inoise_total")
    return found


def device_totals(totals):
    """The per-device entries of inoise_total_*, leaving out each device's own generators (the entries that
    extend another entry's name with an underscore)."""
    names = {name.removeprefix("inoise_total_"): value for name, value in totals.items() if name.startswith("inoise_total_")}
    return {name: value for name, value in names.items()
            if not any(name.startswith(other + "_") for other in names if other != name)}


def middlebrook(voltage_x, voltage_y, current_z):
    """Loop gain at a break from driver node x to load node y, from two AC runs (Middlebrook's double injection).

    voltage_x, voltage_y: node voltages with a series source of 1 V (y = x + 1) and no current injected.
    current_z: the current through that series source (ngspice's i(source), from y through it to x) when it is
    0 V and 1 A is injected into x.
    """
    voltage_x, voltage_y, current_z = map(np.asarray, (voltage_x, voltage_y, current_z))
    if np.any(voltage_y == 0) or np.any(current_z == 0):
        raise MeasureError("a probe reads exactly zero, so the break is not in a loop")
    by_voltage = -voltage_x / voltage_y
    into_load = -current_z
    by_current = -(into_load - 1) / into_load
    return (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def half_units(text):
    """([half P device paths], [half N device paths]) from the '* half p' and '* half n' lines of a probe file."""
    halves = {}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["*", "half"]:
            if len(words) < 4 or words[2] not in ("p", "n") or words[2] in halves:
                raise MeasureError(f"unreadable probe line: {line!r}")
            halves[words[2]] = words[3:]
    if set(halves) != {"p", "n"}:
        raise MeasureError("the probe file names the Q1 units of " + (" and ".join(sorted(halves)) or "no half"))
    return halves["p"], halves["n"]


def half_inputs(table, halves):
    """Current into each half's input diode array: collector plus base current of every Q1 unit, summed.

    halves holds one list of device paths per half; returns one array per half, in that order.
    """
    currents = []
    for units in halves:
        if not units:
            raise MeasureError("no Q1 units named")
        total = 0.0
        for unit in units:
            for terminal in ("ic", "ib"):
                total = total + column(table, f"@q.{unit}.qnpn13g2[{terminal}]")
        currents.append(total)
    return currents


def least_half(time, positive, negative, start, stop):
    """Least current into either half over [start, stop], and the least ratio of that current to the bias.

    The bias is the mean of the two halves' inputs (I_b + i and I_b - i).
    """
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"the window {start:g} .. {stop:g} s lies outside the run ({time[0]:g} .. {time[-1]:g} s)")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two time points in the window")
    lower = np.minimum(positive[window], negative[window])
    bias = (positive[window] + negative[window]) / 2
    if np.any(bias <= 0):
        raise MeasureError("the bias into the halves is not positive")
    return float(np.min(lower)), float(np.min(lower / bias))
