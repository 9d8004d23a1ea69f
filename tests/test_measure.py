import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import clavik_measure as measure  # noqa: E402


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def uneven_time(stop, count=20000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / np.sum(steps)


def run_measure(folder, bench):
    """measure.py for one bench on the tables in folder."""
    script = Path(__file__).resolve().parent.parent / "scripts" / "measure.py"
    return subprocess.run([sys.executable, str(script), bench], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_gain_of_a_known_pair_in_both_orders():
    time = uneven_time(1e-3)
    small, large = sine(time, 1e-6, 10e3), sine(time, 2e-6, 10e3, 0.3)
    assert measure.gain_db(time, small, large, 10e3, 4e-4, 8e-4) == pytest.approx(6.0206, abs=0.01)
    assert measure.gain_db(time, large, small, 10e3, 4e-4, 8e-4) == pytest.approx(-6.0206, abs=0.01)


def test_thd_of_a_known_third_harmonic():
    time = uneven_time(1e-3, 60000)
    one_percent = sine(time, 1.0, 10e3) + sine(time, 0.01, 30e3)
    two_percent = sine(time, 1.0, 10e3) + sine(time, 0.02, 20e3)
    assert measure.thd_db(time, one_percent, 10e3, 5e-4, 1e-3) == pytest.approx(-40.0, abs=0.1)
    assert measure.thd_db(time, two_percent, 10e3, 5e-4, 1e-3) == pytest.approx(-33.98, abs=0.1)


def test_window_must_hold_whole_cycles_inside_the_run():
    time = uneven_time(1e-3)
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time, sine(time, 1.0, 10e3), 10e3, 5e-4, 9.5e-4)
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time, sine(time, 1.0, 10e3), 10e3, 5e-4, 1.5e-3)


def test_tone_rms_of_ten_millivolts():
    time = uneven_time(400e-6, 200000)
    signal = sine(time, 14.142e-3, 1e6) + sine(time, 1.0, 10e3)
    assert measure.tone_rms(time, signal, 1e6, 300e-6, 400e-6) == pytest.approx(10e-3, rel=0.01)


def test_band_rms_counts_the_sidebands_and_nothing_outside_the_band():
    time = uneven_time(200e-6, 200000)
    line = sine(time, 14.142e-3, 1e6)
    sidebands = sine(time, 20e-3, 0.99e6) + sine(time, 20e-3, 1.01e6, 0.4)
    outside = sine(time, 0.5, 1.05e6) + sine(time, 1.0, 10e3)
    total = measure.band_rms(time, line + sidebands + outside, 1e6, 10e3, 100e-6, 200e-6)
    assert total == pytest.approx(math.sqrt(10e-3 ** 2 + 2 * (20e-3 / math.sqrt(2)) ** 2), rel=0.01)
    alone = measure.band_rms(time, line + outside, 1e6, 10e3, 100e-6, 200e-6)
    assert alone == pytest.approx(10e-3, rel=0.01)
    wider = measure.band_rms(time, line + outside, 1e6, 10e3, 100e-6, 200e-6, width=5)
    assert wider == pytest.approx(math.sqrt(10e-3 ** 2 + 0.5 ** 2 / 2), rel=0.01)


def test_band_rms_refuses_a_partial_signal_cycle():
    time = uneven_time(200e-6, 200000)
    with pytest.raises(measure.MeasureError):
        measure.band_rms(time, sine(time, 1.0, 1e6), 1e6, 10e3, 100e-6, 150e-6)
    with pytest.raises(measure.MeasureError):
        measure.band_rms(time, sine(time, 1.0, 1e6), 1e6, 10e3, 150e-6, 250e-6)


def write_supply_table(folder, floor, signal):
    """One run: the tone at the floor up to 170 us, then at a 20 uA peak signal with sidebands, differential."""
    time = np.linspace(0.0, 320e-6, 128001)
    late = time >= 170e-6
    out = sine(time, floor * math.sqrt(2), 1e6) + late * (sine(time, 20e-6, 10e3) + sine(time, signal, 0.99e6)
                                                         + sine(time, signal, 1.01e6))
    rows = "\n".join(f"{t:.9e} {0.0:.9e} {t:.9e} {o / 2:.12e} {t:.9e} {-o / 2:.12e}" for t, o in zip(time, out))
    write(folder / "supply.dat", f"time i(vinput) time i(vsense_p) time i(vsense_n)\n{rows}\n")


def test_supply_bench_takes_the_worse_window_in_both_orders(tmp_path):
    for floor, sideband in ((5e-9, 2e-9), (1e-9, 20e-9)):
        write_supply_table(tmp_path, floor, sideband)
        result = run_measure(tmp_path, "supply")
        assert result.returncode == 0, result.stderr
        figures = printed(result)
        signal = math.sqrt(floor ** 2 + sideband ** 2) * 1e9
        assert figures["floor_rms_na"] == pytest.approx(floor * 1e9, rel=0.02)
        assert figures["signal_rms_na"] == pytest.approx(signal, rel=0.02)
        assert figures["signal_line_na"] == pytest.approx(floor * 1e9, rel=0.02)
        assert figures["output_rms_na"] == pytest.approx(max(floor * 1e9, signal), rel=0.02)


def write_idle_table(folder, on_vdd, on_vddd, off_vdd, decay):
    """Supply currents as ngspice gives them (negative out of the sources): on until en falls at 300 us, then
    falling to off_vdd with the time constant decay, vddd dropping to 10 nA."""
    time = np.linspace(0.0, 330e-6, 3301)
    after = np.clip(time - 300e-6, 0.0, None)
    falling = time >= 300e-6
    vdd = np.where(falling, off_vdd + (on_vdd - off_vdd) * np.exp(-after / decay), on_vdd)
    vddd = np.where(falling, 10e-9, on_vddd)
    rows = "\n".join(f"{t:.9e} {-a:.9e} {-b:.9e}" for t, a, b in zip(time, vdd, vddd))
    write(folder / "idle.dat", f"time i(vsupply) i(vlogic)\n{rows}\n")


def test_idle_bench_sums_both_supplies_on_and_20_us_after_en_falls(tmp_path):
    for on_vdd, on_vddd, decay in ((30e-6, 0.2e-6, 2e-6), (1e-6, 5e-6, 20e-6)):
        write_idle_table(tmp_path, on_vdd, on_vddd, 0.3e-6, decay)
        result = run_measure(tmp_path, "idle")
        assert result.returncode == 0, result.stderr
        figures = printed(result)
        assert figures["supply_ua"] == pytest.approx((on_vdd + on_vddd) * 1e6, rel=1e-3)
        assert figures["vdd_ua"] == pytest.approx(on_vdd * 1e6, rel=1e-3)
        off = 0.3e-6 + (on_vdd - 0.3e-6) * math.exp(-20e-6 / decay) + 10e-9
        assert figures["off_ua"] == pytest.approx(off * 1e6, rel=0.02)


def test_corner_frequency_of_first_order_responses():
    frequency = np.logspace(3, 7, 161)
    for corner in (100e3, 50e3):
        magnitude = 1 / np.sqrt(1 + (frequency / corner) ** 2)
        assert measure.corner_frequency(frequency, magnitude) == pytest.approx(corner, rel=0.01)


def test_corner_frequency_fails_without_a_drop():
    frequency = np.logspace(3, 4, 11)
    with pytest.raises(measure.MeasureError):
        measure.corner_frequency(frequency, np.ones(11))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 2000)
    s = 2j * math.pi * frequency
    loop = 1000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 1e6)))
    crossing = frequency[np.argmin(abs(abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 60


def test_phase_margin_refuses_positive_feedback_and_low_gain():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -10 / (1 + 1j * frequency / 1e3))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def test_largest_difference_in_both_orders():
    time = uneven_time(1e-3)
    a, b = sine(time, 1.0, 10e3), sine(time, 1.0, 10e3) + 0.25 * (time > 6e-4)
    assert measure.largest_difference(time, a, time, b, 5e-4, 9e-4) == pytest.approx(0.25, abs=1e-3)
    assert measure.largest_difference(time, b, time, a, 5e-4, 9e-4) == pytest.approx(0.25, abs=1e-3)


def test_mean_of_a_known_level():
    time = uneven_time(1e-3)
    assert measure.mean(time, 35e-6 + sine(time, 1e-6, 10e3), 3e-4, 4e-4) == pytest.approx(35e-6, rel=1e-3)


def write(path, text):
    path.write_text(text)
    return path


def test_read_table_spellings_and_repeated_scale(tmp_path):
    path = write(tmp_path / "t.dat", " time v(a) time v1#branch\n 0 1 0 2\n 1 3 1 4\n 2 5 2 6\n")
    table = measure.read_table(path)
    assert list(measure.column(table, "a")) == [1, 3, 5]
    assert list(measure.column(table, "i(v1)")) == [2, 4, 6]


def test_read_table_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat")
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path / "g.dat", " time a\n 0 1\n 1 x\n 2 3\n"))
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path / "s.dat", " time a b\n 0 1\n 1 2\n 2 3\n"))
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path / "e.dat", " time a\n"))
    with pytest.raises(measure.MeasureError):
        measure.column(measure.read_table(write(tmp_path / "c.dat", " time a\n 0 1\n 1 2\n 2 3\n")), "b")


def test_largest_vce_in_both_orders(tmp_path):
    probes = write(tmp_path / "p.inc", ".save v(c1) v(e1) $ vce c1 e1 x.q1\n.save v(c2) $ vce c2 0 x.q2\n")
    pairs = measure.vce_pairs(probes)
    table = {"time": np.array([0.0, 1.0]), "c1": np.array([1.0, 1.9]), "e1": np.array([0.6, 0.7]),
             "c2": np.array([0.8, 0.9])}
    assert measure.largest_vce(table, pairs) == pytest.approx(1.2)
    table["c2"] = np.array([1.5, 0.2])
    assert measure.largest_vce(table, pairs) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.vce_pairs(write(tmp_path / "none.inc", "* nothing\n"))


def test_largest_vce_reads_an_extracted_block(tmp_path):
    probes = write(tmp_path / "p.inc", ".save v(xdut.xcore.xhalfp.c2) $ vce xdut.xcore.xhalfp.c2 xdut.xcore.rail q\n")
    pairs = measure.vce_pairs(probes)
    flat = {"time": np.array([0.0, 1.0]), "xdut.xcore.xhalfp_c2": np.array([1.1, 1.4]),
            "xdut.xcore.rail": np.array([0.6, 0.5])}
    assert measure.largest_vce(flat, pairs) == pytest.approx(0.9)
    both = dict(flat, **{"xdut.xcore.xhalfp.c2": np.array([0.9, 0.8])})
    assert measure.largest_vce(both, pairs) == pytest.approx(0.3)
    del flat["xdut.xcore.xhalfp_c2"]
    with pytest.raises(measure.MeasureError):
        measure.largest_vce(flat, pairs)


def test_noise_totals_keep_devices_and_drop_their_generators(tmp_path):
    text = ("inoise_total = 5e-10\n"
            "inoise_total_n.xdut.xsub.xm1.nsg13_hv_pmos = 3e-10\n"
            "inoise_total_n.xdut.xsub.xm1.nsg13_hv_pmos_flicker = 2e-10\n"
            "inoise_total_n.xdut.xsplit.xr1.nr1 = 4e-10\n"
            "inoise_total_n.xdut.xsplit.xr1.nr1_body thermal noise = 4e-10\n")
    totals = measure.noise_totals(write(tmp_path / "n.txt", text))
    devices = measure.device_totals({k: v for k, v in totals.items() if k != "inoise_total"})
    assert devices == {"n.xdut.xsub.xm1.nsg13_hv_pmos": 3e-10, "n.xdut.xsplit.xr1.nr1": 4e-10}
    with pytest.raises(measure.MeasureError):
        measure.noise_totals(write(tmp_path / "bad.txt", "onoise_total = 1\n"))


def test_middlebrook_recovers_a_known_loop_with_loading():
    frequency = np.logspace(0, 8, 400)
    s = 2j * math.pi * frequency
    gain = 2000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 3e6)))
    source, load = 5e3 * np.ones_like(s), 1 / (1e-5 + s * 1e-12)
    # driver -gain * v(y) behind the source impedance, into the load
    # voltage run: v(y) = v(x) + 1, v(x) = -gain v(y) - source * v(y) / load
    voltage_y = 1 / (1 + gain + source / load)
    voltage_x = voltage_y - 1
    # current run: 1 A into x = y; driver current (-gain v - v)/source + 1 = v / load
    node = 1 / (1 / load + (gain + 1) / source)
    current_z = -(node / load)
    loop = measure.middlebrook(voltage_x, voltage_y, current_z)
    expected = gain * load / (load + source)
    assert np.allclose(loop, expected, rtol=1e-9)
    margin = measure.phase_margin(frequency, loop)
    assert 0 < margin < 90
    with pytest.raises(measure.MeasureError):
        measure.middlebrook(voltage_x, np.zeros_like(voltage_y), current_z)




def write_core_table(folder, corner, gain, file="core.dat"):
    frequency = np.logspace(3, 7, 161)
    response = gain / (1 + 1j * frequency / corner)
    rows = "\n".join(f"{f:.9e} {r.real:.9e} {r.imag:.9e}" for f, r in zip(frequency, response))
    write(folder / file, f"frequency re_out im_out\n{rows}\n")


def test_ac_bench_prints_each_steady_input_under_its_own_name_and_the_shared_one(tmp_path):
    corners = {"ac.dat": 97e3, "ac_2u.dat": 93e3, "ac_16u.dat": 76e3, "ac_-16u.dat": 121e3, "ac_-1u.dat": 119e3,
               "ac_-0.5u.dat": 60e3, "ac_1u.dat": 130e3, "ac_-1.5u.dat": 118e3, "ac_-2u.dat": 125e3,
               "ac_-3u.dat": 81e3}
    for file, corner in corners.items():
        write_core_table(tmp_path, corner, 1.0 if file != "ac_-16u.dat" else 0.5, file)
    result = run_measure(tmp_path, "ac")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["f3db_khz"] == pytest.approx(97, rel=0.01)
    assert figures["f3db_2u_khz"] == pytest.approx(93, rel=0.01)
    assert figures["f3db_p16u_khz"] == pytest.approx(76, rel=0.01)
    assert figures["f3db_m16u_khz"] == pytest.approx(121, rel=0.01)
    assert figures["f3db_m1u_khz"] == pytest.approx(119, rel=0.01)
    assert figures["f3db_m0p5u_khz"] == pytest.approx(60, rel=0.01)
    assert figures["f3db_p1u_khz"] == pytest.approx(130, rel=0.01)
    assert figures["f3db_m1p5u_khz"] == pytest.approx(118, rel=0.01)
    assert figures["f3db_m2u_khz"] == pytest.approx(125, rel=0.01)
    assert figures["f3db_m3u_khz"] == pytest.approx(81, rel=0.01)
    assert figures["dc_gain_m16u_db"] == pytest.approx(-6.02, abs=0.01)
    shared = [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith("f3db_signal_khz = ")]
    assert shared == pytest.approx([93, 76, 121, 119, 60, 130, 118, 125, 81], rel=0.01)


def test_ac_bench_reads_the_cutoff_against_the_lowest_frequency_not_a_passband_bump(tmp_path):
    # 10 Hz to 10 MHz at 40 points a decade, as the deck sweeps; a 0.1 dB bump centred at 2 kHz
    frequency = np.logspace(1, 7, 241)
    corner = 119e3
    bump = 10 ** (0.1 / 20 * np.exp(-np.log(frequency / 2e3) ** 2))
    response = bump / (1 + 1j * frequency / corner)
    rows = "\n".join(f"{f:.9e} {r.real:.9e} {r.imag:.9e}" for f, r in zip(frequency, response))
    for file in ("ac.dat", "ac_2u.dat", "ac_16u.dat", "ac_-16u.dat", "ac_-1u.dat", "ac_-0.5u.dat", "ac_1u.dat",
                 "ac_-1.5u.dat", "ac_-2u.dat", "ac_-3u.dat"):
        write(tmp_path / file, f"frequency re_out im_out\n{rows}\n")
    result = run_measure(tmp_path, "ac")
    assert result.returncode == 0, result.stderr
    # against the flat gain at 10 Hz the bump, gone by 100 kHz, leaves the 3.0 dB point where it is; read against
    # the bump's top it would come out 2 % low
    expected = 119 * math.sqrt(10 ** 0.3 - 1)
    assert printed(result)["f3db_m2u_khz"] == pytest.approx(expected, rel=0.001)


@pytest.mark.parametrize("missing", ["ac_-16u.dat", "ac_1u.dat", "ac_-2u.dat"])
def test_ac_bench_fails_without_a_steady_input_table(tmp_path, missing):
    for file in ("ac.dat", "ac_2u.dat", "ac_16u.dat", "ac_-16u.dat", "ac_-1u.dat", "ac_-0.5u.dat", "ac_1u.dat",
                 "ac_-1.5u.dat", "ac_-2u.dat", "ac_-3u.dat"):
        if file != missing:
            write_core_table(tmp_path, 97e3, 1.0, file)
    result = run_measure(tmp_path, "ac")
    assert result.returncode != 0 and " = " not in result.stdout


def test_core_bench_prints_the_corner_of_a_known_response(tmp_path):
    for corner in (90e3, 45e3):
        write_core_table(tmp_path, corner, 2.0)
        result = run_measure(tmp_path, "core")
        assert result.returncode == 0, result.stderr
        figures = printed(result)
        assert figures["f3db_khz"] == pytest.approx(corner / 1e3, rel=0.01)
        assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


@pytest.mark.parametrize("bench, file, bad", [
    ("supply", "supply.dat", "time i(vinput) time i(vsense_p) time i(vsense_n)\n0 0 0 0 0 0\n1e-4 0 1e-4 1 1e-4 1\n"
                             "2e-4 0 2e-4 2 2e-4 2\n"),
    ("idle", "idle.dat", "time i(vsupply) i(vlogic)\n0 -1e-6 0\n100e-6 -1e-6 0\n200e-6 -1e-6 0\n"),
    ("core", "core.dat", "frequency re_out im_out\n1e3 1.0 nan\n2e3 0.5 0.1\n"),
])
def test_bench_fails_on_a_missing_short_or_garbled_table(tmp_path, bench, file, bad):
    result = run_measure(tmp_path, bench)
    assert result.returncode != 0 and " = " not in result.stdout
    write(tmp_path / file, bad)
    result = run_measure(tmp_path, bench)
    assert result.returncode != 0 and " = " not in result.stdout


def q1_table(positive, negative, units=("x75", "x76")):
    """A table whose Q1 units share each half's current, three quarters as collector and a quarter as base."""
    table = {"time": np.linspace(0.0, 1e-3, len(positive))}
    halves = ([f"xdut.xcore.{unit}" for unit in units], [f"xdut.xcore.{unit}n" for unit in units])
    for paths, current in zip(halves, (positive, negative)):
        for path in paths:
            table[f"@q.{path}.qnpn13g2[ic]"] = 0.75 * current / len(paths)
            table[f"@q.{path}.qnpn13g2[ib]"] = 0.25 * current / len(paths)
    return table, halves


def test_half_inputs_sum_collector_and_base_of_every_unit():
    time = np.linspace(0.0, 1e-3, 2001)
    bias, signal = 1e-6, sine(time, 0.8e-6, 10e3)
    table, halves = q1_table(bias + signal, bias - signal)
    positive, negative = measure.half_inputs(table, halves)
    assert np.allclose(positive, bias + signal, rtol=1e-12)
    assert np.allclose(negative, bias - signal, rtol=1e-12)


def test_half_inputs_fail_on_a_missing_unit_or_terminal():
    current = np.ones(11) * 1e-6
    table, halves = q1_table(current, current, ("x75",))
    with pytest.raises(measure.MeasureError):
        measure.half_inputs(table, (halves[0] + ["xdut.xcore.x76"], halves[1]))
    table, halves = q1_table(current, current)
    del table["@q.xdut.xcore.x76n.qnpn13g2[ib]"]
    with pytest.raises(measure.MeasureError):
        measure.half_inputs(table, halves)
    with pytest.raises(measure.MeasureError):
        measure.half_inputs(table, ([], halves[1]))


def test_half_units_read_from_the_probe_file_in_order():
    text = "* generated\n* half n xdut.xcore.x83 xdut.xcore.x84\n* half p xdut.xcore.x75 xdut.xcore.x76\n.save x\n"
    assert measure.half_units(text) == (["xdut.xcore.x75", "xdut.xcore.x76"], ["xdut.xcore.x83", "xdut.xcore.x84"])


def test_half_units_fail_on_a_missing_or_garbled_half():
    for text in ("* half p xdut.xcore.x75\n", "* half p\n* half n xdut.xcore.x83\n",
                 "* half p a\n* half q b\n", "* half p a\n* half p b\n* half n c\n", ""):
        with pytest.raises(measure.MeasureError):
            measure.half_units(text)


def test_least_half_of_a_known_bias_in_both_orders():
    time = uneven_time(1e-3)
    bias = 1e-6
    deep, shallow = bias + sine(time, 0.8e-6, 10e3), bias - sine(time, 0.5e-6, 10e3)
    for positive, negative in ((deep, shallow), (shallow, deep)):
        least, share = measure.least_half(time, positive, negative, 2e-4, 8e-4)
        # the bias is the mean of the halves, 1 + 0.15 sin, so the share at the trough of the deep half is 0.2/0.85
        assert least == pytest.approx(0.2e-6, rel=1e-3)
        assert share == pytest.approx(0.2 / 0.85, rel=1e-3)
    least, share = measure.least_half(time, bias + sine(time, 0.6e-6, 10e3), bias - sine(time, 0.6e-6, 10e3), 2e-4, 8e-4)
    assert least == pytest.approx(0.4e-6, rel=1e-3)
    assert share == pytest.approx(0.4, rel=1e-3)


def test_least_half_sees_a_negative_input_and_only_the_window():
    time = uneven_time(1e-3)
    positive = 1e-6 + sine(time, 0.5e-6, 10e3)
    negative = 1e-6 - sine(time, 0.5e-6, 10e3) - 1.3e-6 * ((time > 1e-4) & (time < 1.5e-4))
    assert measure.least_half(time, positive, negative, 2e-4, 8e-4)[0] == pytest.approx(0.5e-6, rel=1e-3)
    assert measure.least_half(time, positive, negative, 0.5e-4, 8e-4)[0] < -0.25e-6


def test_least_half_refuses_a_bad_window_or_bias():
    time = uneven_time(1e-3)
    current = np.full(len(time), 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.least_half(time, current, current, 5e-4, 1.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.least_half(time, current, current, 5e-4, 4e-4)
    with pytest.raises(measure.MeasureError):
        measure.least_half(time, current, -current, 2e-4, 8e-4)
