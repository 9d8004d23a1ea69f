#!/usr/bin/env python3
"""Print the figures of one Clavik bench as 'name = value', from the tables that its deck wrote in SIGNOFF_DIR."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clavik_measure import (MeasureError, band_rms, column, corner_frequency, gain_db, half_inputs, half_units,  # noqa: E402
                            largest_difference, least_half, mean, device_totals, largest_vce, noise_totals, read_table, thd_db, tone_rms,
                            vce_pairs)

SIGNAL = 10e3
TONE = 1e6
PROBES = Path(__file__).resolve().parent.parent / "benches" / "npn_probes.inc"
STARTED_UA = 10.0

# one signal period once the envelope has settled, 100 us after the signal starts
CHANNEL_WINDOW = (200e-6, 300e-6)
# five signal periods, 100 us after the signal starts
THD_WINDOW = (150e-6, 650e-6)
# the idle current has settled by 160 us after en rises at 10 us; en falls at 300 us
IDLE_WINDOW = (200e-6, 300e-6)
EN_FALLS = 300e-6
HALF_PROBES = PROBES.parent / "half_probes.inc"
START_CASES = ("vdd_first_1us", "vddd_first_1us", "vdd_first_100us", "vddd_first_100us", "vdd_first_1ms",
               "vddd_first_1ms", "vddd_absent", "en_edges")


def differential(table):
    return column(table, "i(vsense_p)") - column(table, "i(vsense_n)")


def half_figures(runs):
    """Least current into either half and its least share of the bias, over every (table, start, stop) run."""
    least, share = [], []
    for table, start, stop in runs:
        positive, negative = half_inputs(table, half_units(HALF_PROBES.read_text()))
        current, ratio = least_half(column(table, "time"), positive, negative, start, stop)
        least.append(current)
        share.append(ratio)
    return {"half_min_na": min(least) * 1e9, "half_share_min": min(share)}


def channel(folder):
    figures, runs = {}, {}
    for name, file in (("gain_db", "channel.dat"), ("gain_held_db", "channel_held.dat"), ("gain_floor_db", "channel_floor.dat")):
        table = read_table(folder / file)
        time = column(table, "time")
        figures[name] = gain_db(time, column(table, "i(vinput)"), differential(table), SIGNAL, *CHANNEL_WINDOW)
        runs[name] = (table, *CHANNEL_WINDOW)
    figures["held_minus_floor_db"] = figures["gain_held_db"] - figures["gain_floor_db"]
    figures.update(half_figures(runs.values()))
    figures["half_min_floor_na"] = half_figures([runs["gain_floor_db"]])["half_min_na"]
    return figures


# steady inputs of the ac bench, by the suffix of their tables
STEADY_INPUTS = (("2u", "2u"), ("p16u", "16u"), ("m16u", "-16u"), ("m1u", "-1u"), ("m0p5u", "-0.5u"), ("p1u", "1u"),
                 ("m1p5u", "-1.5u"), ("m2u", "-2u"), ("m3u", "-3u"))


def response(folder, file):
    table = read_table(folder / file)
    frequency = column(table, "frequency")
    real = column(table, "re_out")
    imaginary = column(table, "im_out")
    return {"f3db_khz": corner_frequency(frequency, np.hypot(real, imaginary)) / 1e3,
            "dc_gain_db": 20 * math.log10(math.hypot(real[0], imaginary[0]))}


def ac(folder):
    """Cutoff at the envelope floor, and with each steady input; f3db_signal_khz is printed for each input, so
    the row judges every one."""
    figures = response(folder, "ac.dat")
    for name, level in STEADY_INPUTS:
        steady = response(folder, f"ac_{level}.dat")
        figures[f"f3db_{name}_khz"] = steady["f3db_khz"]
        figures[f"dc_gain_{name}_db"] = steady["dc_gain_db"]
    return figures


def core(folder):
    return response(folder, "core.dat")


def thd(folder):
    table = read_table(folder / "thd.dat")
    time = column(table, "time")
    out = differential(table)
    start, stop = THD_WINDOW
    positive, negative = column(table, "i(vsense_p)"), column(table, "i(vsense_n)")
    window = (time >= start) & (time <= stop)
    figures = {"thd_db": thd_db(time, out, SIGNAL, start, stop),
               "gain_db": gain_db(time, column(table, "i(vinput)"), out, SIGNAL, start, stop),
               "outp_min_ua": positive[window].min() * 1e6, "outp_max_ua": positive[window].max() * 1e6,
               "outn_min_ua": negative[window].min() * 1e6, "outn_max_ua": negative[window].max() * 1e6}
    figures["vce_max_v"] = largest_vce(table, vce_pairs(PROBES))
    figures.update(half_figures([(table, start, stop)]))
    return figures


def step(folder, prefix="step", stepped=150e-6):
    """Largest difference between the dynamic and the held run, before and after the step."""
    dynamic = read_table(folder / f"{prefix}.dat")
    held = read_table(folder / f"{prefix}_held.dat")
    settle, end = stepped - 80e-6, stepped + 60e-6
    figures = {}
    for name, start, stop in (("error_before_na", settle, stepped), ("error_after_na", stepped, end)):
        figures[name] = 1e9 * largest_difference(column(dynamic, "time"), differential(dynamic),
                                                 column(held, "time"), differential(held), start, stop)
    figures["error_na"] = max(figures["error_before_na"], figures["error_after_na"])
    figures.update(half_figures([(dynamic, settle, end), (held, settle, end)]))
    return figures


def step_crest(folder):
    return step(folder, "step_crest", 175e-6)


def trim(folder):
    """Channel gain at the trim codes -4 and +3; gain_db is printed for each, so the row judges both."""
    figures = {}
    for code, file in (("m4", "trim_m4.dat"), ("p3", "trim_p3.dat")):
        table = read_table(folder / file)
        figures[f"gain_{code}_db"] = gain_db(column(table, "time"), column(table, "i(vinput)"), differential(table),
                                             SIGNAL, *CHANNEL_WINDOW)
    return figures


def supply(folder):
    """Every component within three signal frequencies of the tone, at the floor and at 20 uA peak, from one run;
    the tone's own line alone is printed beside each."""
    table = read_table(folder / "supply.dat")
    time, out = column(table, "time"), differential(table)
    figures = {}
    for level, (start, stop) in (("floor", (70e-6, 170e-6)), ("signal", (220e-6, 320e-6))):
        figures[f"{level}_rms_na"] = 1e9 * band_rms(time, out, TONE, SIGNAL, start, stop)
        figures[f"{level}_line_na"] = 1e9 * tone_rms(time, out, TONE, start, stop)
    figures["output_rms_na"] = max(figures["floor_rms_na"], figures["signal_rms_na"])
    return figures


SHARE_BLOCKS = ("bias", "shift", "split", "env", "core", "sub", "all")


def supply_shares(folder):
    """Output tone and its sidebands with the supply tone on one block's pin alone, at the floor and at 20 uA
    peak."""
    figures = {}
    for level in ("floor", "signal"):
        for block in SHARE_BLOCKS:
            table = read_table(folder / level / f"shares_{block}.dat")
            figures[f"{block}_{level}_na"] = 1e9 * band_rms(column(table, "time"), differential(table), TONE,
                                                            SIGNAL, 100e-6, 200e-6)
    return figures


def idle(folder):
    """Mean supply current of vdd and vddd with en high and settled, and 20 us after en falls."""
    table = read_table(folder / "idle.dat")
    time = column(table, "time")
    total = column(table, "i(vsupply)") + column(table, "i(vlogic)")
    vdd = -mean(time, column(table, "i(vsupply)"), *IDLE_WINDOW)
    vddd = -mean(time, column(table, "i(vlogic)"), *IDLE_WINDOW)
    off = -mean(time, total, EN_FALLS + 19e-6, EN_FALLS + 21e-6)
    return {"vdd_ua": vdd * 1e6, "vddd_ua": vddd * 1e6, "supply_ua": (vdd + vddd) * 1e6, "off_ua": off * 1e6}


def supply_current_ua(table, start, stop):
    return -mean(column(table, "time"), column(table, "i(vsupply)"), start, stop) * 1e6


def start(folder):
    """Count the cases after which the bias did not start, and the largest npn13G2 collector-emitter voltage."""
    pairs = vce_pairs(PROBES)
    figures, failures, vce = {}, 0, []
    for case in START_CASES:
        table = read_table(folder / f"start_{case}.dat")
        end = column(table, "time")[-1]
        current = supply_current_ua(table, end - 20e-6, end)
        figures[f"{case}_ua"] = current
        failures += current < STARTED_UA
        vce.append(largest_vce(table, pairs))
        if case == "en_edges":
            before = supply_current_ua(table, 130e-6, 150e-6)
            figures["en_low_ua"] = supply_current_ua(table, 190e-6, 200e-6)
            failures += before < STARTED_UA
        if case == "vddd_absent":
            time, level = column(table, "time"), column(table, "xdut.en_h")
            window = (time >= 20e-6) & (time <= 1.0e-3)
            figures["en_h_absent_max_v"] = float(np.max(level[window]))
            figures["vdd_absent_ua"] = supply_current_ua(table, 500e-6, 1.0e-3)
    figures["failures"] = failures
    figures["vce_max_v"] = max(vce)
    return figures


def noise(folder):
    """Each block's share of the input-referred noise, from the per-device totals that .noise wrote."""
    totals = noise_totals(folder / "noise_totals.txt")
    figures = {"input_rms_na": totals.pop("inoise_total") * 1e9}
    shares = {}
    for name, value in device_totals(totals).items():
        block = re.search(r"xdut\.(x\w+)\.", name)
        key = block[1].removeprefix("x") if block else "bench"
        shares[key] = shares.get(key, 0.0) + value ** 2
    for key, power in sorted(shares.items()):
        figures[f"{key}_share_na"] = math.sqrt(power) * 1e9
    return figures


BENCHES = {"channel": channel, "ac": ac, "core": core, "thd": thd, "step": step, "noise": noise, "supply": supply,
           "idle": idle, "start": start, "step_crest": step_crest, "trim": trim, "supply_shares": supply_shares}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}  (reads SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure.py {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    repeated = {"trim": ("gain_db", ("gain_m4_db", "gain_p3_db")),
                "ac": ("f3db_signal_khz", tuple(f"f3db_{name}_khz" for name, _ in STEADY_INPUTS))}
    if argv[1] in repeated:
        label, names = repeated[argv[1]]
        for name in names:
            print(f"{label} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
