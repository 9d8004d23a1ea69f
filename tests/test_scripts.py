import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import netlist_spice  # noqa: E402
import npn_probes  # noqa: E402

KIT = {"sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"], "sg13g2_buf_1": ["X", "A", "VDD", "VSS"]}


def design(cell_type="sg13g2_nand2_1"):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "cells": {"g1": {"type": cell_type, "connections": {"A": [2], "B": [3], "Y": [4]}}},
        "netnames": {}}}}


def test_netlist_follows_the_kit_port_order():
    text = netlist_spice.convert(design(), "top", KIT, "vddd", "vss", "rtl")
    assert ".subckt top a b y vddd vss" in text
    assert "xg1 y a b vddd vss sg13g2_nand2_1" in text


def test_netlist_refuses_unknown_cells_and_constants():
    with pytest.raises(SystemExit):
        netlist_spice.convert(design("sg13g2_nokit_1"), "top", KIT, "vddd", "vss", "rtl")
    tied = design()
    tied["modules"]["top"]["cells"]["g1"]["connections"]["B"] = ["1"]
    with pytest.raises(SystemExit):
        netlist_spice.convert(tied, "top", KIT, "vddd", "vss", "rtl")


def test_probes_follow_the_hierarchy(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "a.spice").write_text(".subckt half in out vss\nxq1 out in p vss npn13G2 Nx=1\nxq2 p p vss vss npn13G2\n.ends\n")
    (cells / "b.spice").write_text(".subckt top i o vdd vss\nxh1 i mid vss half\nxh2 mid o\n+ vss half\n.ends\n")
    out = tmp_path / "probes.inc"
    npn_probes.main(["--cells", str(cells), "--top", "top", "--nodes", "n1 n2 vdd 0", "-o", str(out)])
    lines = [line for line in out.read_text().splitlines() if "$ vce" in line]
    assert lines[0].endswith("$ vce xdut.mid xdut.xh1.p xdut.xh1.xq1")
    assert lines[1].endswith("$ vce xdut.xh1.p 0 xdut.xh1.xq2")
    assert lines[2].endswith("$ vce n2 xdut.xh2.p xdut.xh2.xq1")
    assert len(lines) == 4


def test_measure_fails_on_missing_tables(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "channel"], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert "missing" in done.stderr
    assert " = " not in done.stdout


def test_loop_cut_moves_the_named_terminals_and_adds_the_probes():
    import loops
    netlist = (".subckt amp in out vdd vss\nxm1 out in vss vss sg13_hv_nmos w=1u l=1u\n"
               "xm2 out\n+ bias vdd vdd sg13_hv_pmos w=1u l=1u\nxm3 load out vss vss sg13_hv_nmos w=1u l=1u\n.ends amp\n")
    copy = loops.cut(netlist, "amp", [("xm1", 0), ("xm2", 0)], "driver")
    assert copy.startswith(".subckt loop_cut in out vdd vss")
    assert "xm1 loop_x in vss vss" in copy and "xm2 loop_x bias vdd vdd" in copy
    assert "xm3 load out vss vss" in copy
    assert "vloop_z out loop_x dc 0 ac {loop_v}" in copy and "iloop_z 0 loop_x dc 0 ac {loop_i}" in copy
    load_side = loops.cut(netlist, "amp", [("xm3", 1)], "load")
    assert "xm3 load loop_y vss vss" in load_side and "vloop_z loop_y out dc 0 ac {loop_v}" in load_side


def test_loop_cut_refuses_a_missing_instance_or_two_nets():
    import loops
    netlist = ".subckt amp in out vss\nxm1 out in vss vss sg13_hv_nmos\nxm2 in in vss vss sg13_hv_nmos\n.ends amp\n"
    with pytest.raises(loops.MeasureError):
        loops.cut(netlist, "amp", [("xm9", 0)], "driver")
    with pytest.raises(loops.MeasureError):
        loops.cut(netlist, "amp", [("xm1", 0), ("xm2", 0)], "driver")
    with pytest.raises(loops.MeasureError):
        loops.retarget("xa in out vss other\n", "xa", "amp")
    assert loops.retarget("xa in out vss amp\n", "xa", "amp") == "xa in out vss loop_cut\n"


def shares_table(path, amplitude):
    time = np.linspace(0.0, 200e-6, 40001)
    tone = amplitude * np.sin(2 * np.pi * 1e6 * time)
    rows = "\n".join(f" {t:.9e} {t:.9e} {a:.9e} {t:.9e} {-a:.9e}" for t, a in zip(time, tone))
    path.write_text(" time time i(vsense_p) time i(vsense_n)\n" + rows + "\n")


def test_supply_shares_name_the_block_and_level(tmp_path):
    blocks = ("bias", "shift", "split", "env", "core", "sub", "all")
    for level, scale in (("floor", 1e-9), ("signal", 4e-9)):
        (tmp_path / level).mkdir()
        for index, block in enumerate(blocks):
            shares_table(tmp_path / level / f"shares_{block}.dat", scale * (index + 1) * math.sqrt(2) / 2)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "supply_shares"], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["bias_floor_na"]) == pytest.approx(1.0, rel=0.01)
    assert float(figures["shift_floor_na"]) == pytest.approx(2.0, rel=0.01)
    assert float(figures["all_signal_na"]) == pytest.approx(28.0, rel=0.01)
    (tmp_path / "signal" / "shares_env.dat").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "supply_shares"], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert " = " not in done.stdout
