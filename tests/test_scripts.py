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
import half_probes  # noqa: E402
import pace  # noqa: E402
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


def test_probes_also_name_the_nodes_of_an_extracted_block(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "a.spice").write_text(".subckt half in out vss\nxq1 out in p vss npn13G2 Nx=1\n.ends\n"
                                   ".subckt core i o vss\nxh1 i o vss half\n.ends\n"
                                   ".subckt top i o vss\nxc i o vss core\n.ends\n")
    out = tmp_path / "probes.inc"
    npn_probes.main(["--cells", str(cells), "--top", "top", "--nodes", "n1 n2 0", "-o", str(out)])
    line = out.read_text().splitlines()[1]
    assert line.startswith(".save v(n2) v(xdut.xc.xh1.p) v(xdut.xc.xh1_p) $ vce n2 xdut.xc.xh1.p xdut.xc.xh1.xq1")


FLAT_CORE = (".subckt clavik_core ap an op on vss\nX3 an an rail vss npn13g2 nx=1\nX1 ap ap rail vss npn13g2 nx=1\n"
             "X2 op ap x vss npn13g2 nx=1\n{extra}.ends\n")


def test_half_probes_find_the_input_units_by_their_nets(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(FLAT_CORE.format(extra="X4 ap ap rail vss npn13g2 nx=1\nX5 ap ap rail vss npn13g2 nx=1\n"
                                              "X6 ap ap rail vss npn13g2 nx=1\nX7 an an rail vss npn13g2 nx=1\n"
                                              "X8 an an rail vss npn13g2 nx=1\nX9 an an rail vss npn13g2 nx=1\n"))
    out = tmp_path / "half.inc"
    half_probes.main([str(netlist), "-o", str(out)])
    lines = out.read_text().splitlines()
    assert lines[1] == "* half p xdut.xcore.x1 xdut.xcore.x4 xdut.xcore.x5 xdut.xcore.x6"
    assert lines[2] == "* half n xdut.xcore.x3 xdut.xcore.x7 xdut.xcore.x8 xdut.xcore.x9"
    assert ".save @q.xdut.xcore.x1.qnpn13g2[ic] @q.xdut.xcore.x1.qnpn13g2[ib]" in lines
    assert not any("x2." in line for line in lines)


def test_half_probes_follow_the_schematic_hierarchy(tmp_path):
    half = ".subckt half a o vss\n" + "".join(f"xq1{k} a a rail vss npn13G2 Nx=1\n" for k in range(4)) + ".ends\n"
    core = ".subckt clavik_core ap an op on vss\nxhalfp ap op vss half\nxhalfn an on vss half\n.ends\n"
    netlist = tmp_path / "core.spice"
    netlist.write_text(core + half)
    out = tmp_path / "half.inc"
    half_probes.main([str(netlist), "-o", str(out)])
    assert out.read_text().splitlines()[2].startswith("* half n xdut.xcore.xhalfn.xq10 ")


def test_half_probes_refuse_a_core_without_four_units_a_half(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(FLAT_CORE.format(extra=""))
    with pytest.raises(SystemExit):
        half_probes.main([str(netlist), "-o", str(tmp_path / "half.inc")])
    netlist.write_text(".subckt other a vss\n.ends\n")
    with pytest.raises(SystemExit):
        half_probes.main([str(netlist), "-o", str(tmp_path / "half.inc")])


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


def test_loop_terminals_of_an_extracted_block_by_their_nets():
    import loops
    netlist = (".subckt core a y vdd vss\nX0 vdd y x_y2 vss sg13_hv_nmos w=10u l=0.5u\nX1 x_y2 y vdd vss sg13_hv_nmos w=10u\n"
               "X2 x_y2 b vss vss sg13_hv_nmos w=1u\nX3 x_y2 y vss vss sg13_hv_nmos w=1u\nX4 a\n+ x_y2 vss vss npn13G2\n"
               "C0 x_y2 vss 1f\n.ends\n")
    terminals = loops.terminals_on(netlist, "core", "x_y2", [("vdd", "y"), ("vss", "b")])
    assert terminals == [("X0", 2), ("X1", 0), ("X2", 0)]
    copy = loops.cut(netlist, "core", terminals, "driver")
    assert "X0 vdd y loop_x vss" in copy and "X1 loop_x y vdd vss" in copy and "X3 x_y2 y vss vss" in copy
    with pytest.raises(loops.MeasureError):
        loops.terminals_on(netlist, "core", "x_y2", [("vdd", "c")])
    with pytest.raises(loops.MeasureError):
        loops.terminals_on(netlist, "half", "x_y2", [("vdd", "y")])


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


def test_loop_start_from_the_operating_point_that_wrnodev_wrote():
    import loops
    written = ("* Intermediate Transient Solution\n* Circuit: loop\n.ic v(vdd) = 3.3\n"
               ".ic v(xdut.xbias.n1) = -1.250000000e-01\n\n")
    assert loops.nodesets(written) == ".nodeset v(vdd)=3.3\n.nodeset v(xdut.xbias.n1)=-0.125"
    with pytest.raises(loops.MeasureError):
        loops.nodesets("* nothing but comments\n")
    with pytest.raises(loops.MeasureError):
        loops.nodesets(".ic v(vdd) = 3.3\n.ic v(n1) 0.7\n")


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


def test_pace_gives_a_corner_every_50_ns_for_3_us_after_en():
    text = " ".join(line.lstrip("+ ") for line in pace.pace_lines())
    assert text.startswith("vpace pace 0 pwl(0 0 50n 1 100n 0 ") and text.endswith(") td={ten}")
    words = text[text.index("(") + 1:text.index(")")].split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    assert len(times) == 61 and times[-1] == 3000
    assert all(later - earlier == 50 for earlier, later in zip(times, times[1:]))
    assert all(len(line) <= 110 for line in pace.pace_lines())


def test_ramp_pace_covers_the_supply_ramps_from_zero():
    text = " ".join(line.lstrip("+ ") for line in pace.pace_lines(count=80, name="ramp_pace", delay="0"))
    assert text.startswith("vramp_pace ramp_pace 0 pwl(0 0 50n 1 100n 0 ") and text.endswith(") td=0")
    words = text[text.index("(") + 1:text.index(")")].split()
    assert len(words) == 162 and words[-2] == "4000n"
