"""The extracted netlists that signoff writes, and ngspice runs of the project's command benches."""

import os
import subprocess
from pathlib import Path

TIMEOUT = 1800  # s, one ngspice run of a command bench


class Unreadable(Exception):
    pass


def net(node):
    """The net of a node: the extraction names a net's pieces NET__..."""
    return node.split("__", 1)[0].upper()


def logical_lines(text):
    """Lines of a SPICE text with every '+' continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """The words of every line inside the subcircuit cell."""
    found, inside, seen = [], False, False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside:
            found.append(words)
    if not seen:
        raise Unreadable(f"no subcircuit {cell} in the netlist")
    return found


def environment(name):
    """The header, netlist, run folder and supply that signoff gives a command bench."""
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise Unreadable(f"{name}: the signoff environment is incomplete ({error})")
    return header, netlist, Path(os.environ.get("SIGNOFF_DIR", ".")), vdd


def simulate(folder, stem, deck):
    """Write folder/STEM.sp, run ngspice on it there and keep its output in STEM.log; the output."""
    (folder / f"{stem}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise Unreadable(f"ngspice did not finish {stem}.sp in {TIMEOUT} s")
    (folder / f"{stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise Unreadable(f"ngspice exited with {done.returncode}")
    return done.stdout
