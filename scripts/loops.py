#!/usr/bin/env python3
"""Loop gain and phase margin of every feedback loop of the channel, at the envelope floor and at +-20 uA.

Each loop is broken at one device terminal of a copy of the netlist that signoff hands over, where a series voltage
source and a current source inject in turn (Middlebrook). The rest of the channel stays as it is, in its bench.
Each input's operating point is found once, on the unbroken channel, and starts every loop deck at that input;
at a corner where the first deck from it still falls back to gmin stepping, the other decks start from cold.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clavik_measure import MeasureError, column, middlebrook, phase_margin, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# name, the cell that is cut, the terminals moved to a new node, whether they are the "driver" or the "load"
# side of the break, and the instance path of the copy that carries the break
LOOPS = [
    ("split_main", "clavik_split", [("xls1", 2), ("xls1", 3), ("xtl1", 0)], "driver", "xdut.xsplit"),
    ("split_regulator", "clavik_split", [("xls3", 2), ("xls3", 3), ("xtl3", 0)], "driver", "xdut.xsplit"),
    ("bias_ptat", "clavik_bias", [("xn11", 1)], "load", "xdut.xbias"),
    ("bias_vbe", "clavik_bias", [("xn310", 1)], "load", "xdut.xbias"),
    ("core_follower", "clavik_half", [("xmf", 2), ("xmp", 0)], "driver", "xdut.xcore.xhalfp"),
    ("env_attack", "clavik_env", [("xmav", 0)], "driver", "xdut.xenv"),
    ("env_floor", "clavik_env", [("xmcf", 2)], "driver", "xdut.xenv"),
    ("env_margin", "clavik_env", [("xmvp", 0), ("xmvn", 0)], "driver", "xdut.xenv"),
]

# an extracted block is flat and its devices are renamed, so there a loop's terminals are found by their nets:
# the cell and path of the copy, the net that is cut, and (other channel net, gate net) of each device moved
EXTRACTED = {"core_follower": ("clavik_core", "xdut.xcore", "xhalfp_y2", [("vdd", "i2p"), ("vss", "ibc")])}

INPUTS = {"floor": "0", "plus20u": "20u", "minus20u": "-20u"}


def terminals_on(netlist, cell, net, devices):
    """(instance, terminal) of every MOS finger in cell whose drain or source is on net, with the other channel
    terminal and the gate on one of the (net, gate) pairs of devices."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*")
    body = pattern.search(netlist)
    if not body:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    found = []
    for line in re.sub(r"\n\+", " ", body[0]).split("\n"):
        words = line.split()
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if not words or not words[0].lower().startswith("x") or len(nodes) != 5 or not nodes[4].startswith("sg13_"):
            continue
        drain, gate, source = nodes[:3]
        for other, gate_net in devices:
            if gate == gate_net and {drain, source} == {net, other}:
                found.append((words[0], 0 if drain == net else 2))
    if not found:
        raise MeasureError(f"no device of {cell} on {net}")
    return found


def cut(netlist, cell, terminals, side):
    """A copy of the cell, renamed loop_cut, with the named terminals moved off their net and the probes
    between the two sides."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*")
    body = pattern.search(netlist)
    if not body:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    lines = re.sub(r"\n\+", " ", body[0]).split("\n")
    moved, net = "loop_x" if side == "driver" else "loop_y", None
    for instance, terminal in terminals:
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0].lower() == instance.lower():
                nodes = [word for word in words[1:] if "=" not in word][:-1]
                if terminal >= len(nodes):
                    raise MeasureError(f"{instance} in {cell} has {len(nodes)} nodes, no terminal {terminal}")
                if net not in (None, nodes[terminal].lower()):
                    raise MeasureError(f"the terminals to move in {cell} are on two nets")
                net = nodes[terminal].lower()
                words[1 + terminal] = moved
                lines[index] = " ".join(words)
                break
        else:
            raise MeasureError(f"no instance {instance} in {cell}")
    driver, load = ("loop_x", net) if side == "driver" else (net, "loop_y")
    probes = [f"vloop_z {load} {driver} dc 0 ac {{loop_v}}", f"iloop_z 0 {driver} dc 0 ac {{loop_i}}",
              f"vloop_px probe_x {driver} dc 0", f"vloop_py probe_y {load} dc 0"]
    lines.insert(len(lines) - 1, "\n".join(probes))
    copy = "\n".join(lines)
    copy = re.sub(rf"(?i)^(\.subckt\s+){re.escape(cell)}\b", r"\1loop_cut", copy)
    return re.sub(rf"(?im)^(\.ends\s+){re.escape(cell)}\b", r"\1loop_cut", copy)


def retarget(text, instance, cell):
    """Point the one instance line at the cut copy."""
    pattern = re.compile(rf"(?im)^({re.escape(instance)}\s(?:.*\s)?){re.escape(cell)}(\s*)$")
    if not pattern.search(text):
        raise MeasureError(f"no instance {instance} of {cell}")
    return pattern.sub(r"\1loop_cut\2", text, count=1)


def fixture_text():
    """The bench fixture and the top cell, without the include lines that bring in the listed cells."""
    top = (ROOT / "cells" / "clavik_top.spice").read_text()
    top = "\n".join(line for line in top.split("\n") if not line.lower().startswith(".include"))
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    fixture = "\n".join(line for line in fixture.split("\n") if not line.lower().startswith(".include"))
    return re.sub(r"\n\+", " ", (ROOT / "cells" / "clavik_ctrl.spice").read_text() + top + "\n" + fixture)


PARAMETERS = (".param ipk=0 ipk2=0 fsig=10k tsig=100u tstep=1 iref_dc=1u ten=5u toff=1 ton2=2 en_dc={vddd} tone=0 ttone=0 "
              "trim_c=0 load_noisy=1 iac=0 step_phase=0")

FAILED = re.compile(r"(?m)^\s*(Error|error:)|Timestep too small|aborted|simulation\(s\) aborted")


def run_deck(folder, stem, text, what):
    """Run one deck with a single-threaded ngspice; any error in its log fails the bench."""
    (folder / f"{stem}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / f"{stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {what}; see {folder}/{stem}.log")


def nodesets(text):
    """.nodeset lines from the .ic lines that ngspice's wrnodev writes; a line of another form, or a file with no
    node, fails."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^\s()]+)\) = ([-+0-9.eE]+)", line.strip())
        if not match:
            raise MeasureError(f"unparsed line in the operating point: {line!r}")
        lines.append(f".nodeset v({match[1]})={float(match[2]):.10g}")
    if not lines:
        raise MeasureError("the operating point holds no node voltage")
    return "\n".join(lines)


def operating_point(folder, header, netlist, label, current):
    """Operating point of the unbroken channel at one input current, as .nodeset lines.

    The breaks add only sources of zero value, so the loop decks share this point. Found from cold once per input,
    it spares each loop deck the gmin and source stepping that took most of its time."""
    stem = f"op_{label}"
    run_deck(folder, stem, "\n".join([
        f"operating point at {label}",
        f'.include "{header}"',
        f'.include "{os.environ["PDK_ROOT"]}/{STDCELLS}"',
        netlist + "\n" + fixture_text(),
        PARAMETERS,
        ".param vdd_start={vdd} tvdd=1n vddd_start={vddd} tvddd=1n ramp=1u",
        f"idc 0 source dc {current}",
        ".control",
        "op",
        f"wrnodev {stem}.ic",
        ".endc",
        ".end",
    ]), f"the operating point at {label}")
    return nodesets((folder / f"{stem}.ic").read_text())


def run_loop(folder, header, netlist, loop, label, current, start):
    """Loop gain at one input, and whether ngspice fell back to gmin stepping: one deck runs the voltage and then
    the current injection, starting from the operating point in start (or from cold if start is None); a deck that
    fails from there runs again from cold."""
    name, cell, terminals, side, path = loop
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b", netlist) and name in EXTRACTED:
        cell, path, net, devices = EXTRACTED[name]
        terminals = terminals_on(netlist, cell, net, devices)
    instance = path.rpartition(".")[2]
    circuit = retarget(netlist + "\n" + fixture_text(), instance, cell) + "\n" + cut(netlist, cell, terminals, side)
    stem = f"{name}_{label}"
    columns = {"v": [f"v({path}.probe_x)", f"v({path}.probe_y)"], "i": [f"i(v.{path}.vloop_z)"]}

    def analysis(run):
        lets = [line for index, vector in enumerate(columns[run])
                for line in (f"let re_{index} = real({vector})", f"let im_{index} = imag({vector})")]
        names = " ".join(f"re_{index} im_{index}" for index in range(len(columns[run])))
        return ["ac dec 20 0.1 1G", *lets, f"wrdata {stem}_{run}.dat {names}"]

    def deck(nodeset):
        return "\n".join([
            f"loop {name} at {label}",
            f'.include "{header}"',
            f'.include "{os.environ["PDK_ROOT"]}/{STDCELLS}"',
            circuit,
            PARAMETERS,
            ".param vdd_start={vdd} tvdd=1n vddd_start={vddd} tvddd=1n ramp=1u loop_v=1 loop_i=0",
            f"idc 0 source dc {current}",
            nodeset,
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            *analysis("v"),
            f"alter @v.{path}.vloop_z[acmag]=0",
            f"alter @i.{path}.iloop_z[acmag]=1",
            *analysis("i"),
            ".endc",
            ".end",
        ])

    try:
        run_deck(folder, stem, deck(start or "* from cold"), f"loop {name} at {label}")
    except MeasureError:
        if start is None:
            raise
        (folder / f"{stem}.log").rename(folder / f"{stem}_from_op.log")
        run_deck(folder, stem, deck("* from cold"), f"loop {name} at {label}, from cold")
    stepped = "gmin stepping" in (folder / f"{stem}.log").read_text()
    voltages, currents = read_table(folder / f"{stem}_v.dat"), read_table(folder / f"{stem}_i.dat")
    loop_gain = middlebrook(column(voltages, "re_0") + 1j * column(voltages, "im_0"),
                            column(voltages, "re_1") + 1j * column(voltages, "im_1"),
                            column(currents, "re_0") + 1j * column(currents, "im_0"))
    return column(voltages, "frequency"), loop_gain, stepped


# decks at once after the first, each one single-threaded ngspice process
JOBS = 2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cases = [(loop, label, current) for label, current in INPUTS.items() for loop in LOOPS]

    # the first deck shows whether a start from the operating point converges at this corner; where it still ends
    # in gmin stepping (at 105 C it took 2.6 times as long as a cold start), every other deck starts from cold
    loop, label, current = cases[0]
    starts = {label: operating_point(folder, header, netlist, label, current)}
    first = run_loop(folder, header, netlist, loop, label, current, starts[label])
    from_op = not first[2]
    if from_op:
        for other, value in INPUTS.items():
            if other not in starts:
                starts[other] = operating_point(folder, header, netlist, other, value)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run_loop, folder, header, netlist, loop, label, current,
                               starts[label] if from_op else None) for loop, label, current in cases[1:]]
        try:
            results = [first] + [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    margins, peaks = {}, {}
    for (loop, label, _), (frequency, loop_gain, _) in zip(cases, results):
        key = f"{loop[0]}_{label}"
        # a loop whose gain stays below 1 at every frequency is stable whatever its phase, and has no margin
        if np.max(np.abs(loop_gain)) < 1:
            peaks[key] = 20 * np.log10(np.max(np.abs(loop_gain)))
        else:
            margins[key] = phase_margin(frequency, loop_gain)
    for key, value in peaks.items():
        print(f"peak_{key}_db = {value:.4g}")
    for key, value in margins.items():
        print(f"pm_{key}_deg = {value:.4g}")
    if not margins:
        raise MeasureError("no loop reaches a gain of 1, so no phase margin was found")
    print(f"phase_margin_deg = {min(margins.values()):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loops.py: {error}", file=sys.stderr)
        sys.exit(1)
