"""The IP's subcircuits hold kit devices and the IP's own subcircuits only.

The specification's analog requirements allow no ideal source, switch, delay or amplifier in or between
the IP's analog blocks, and ask for the kit's resistors and capacitors. So every element of a subcircuit
in circuits/ must be an instance (X). Excepted: wires.spice, which holds the estimated wire loads that
schematics may carry until extraction, and the cell bench's two comparison cells, which are not part of
the IP.
"""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
CASES = ROOT / "tests" / "cases"
EXCEPTED = {"wires.spice", "dcell_symmetric.spice", "rbias_symmetric.spice"}

# SPICE element letters and what each stands for; X, an instance, is the only one allowed
KINDS = {
    "R": "resistor", "C": "capacitor", "L": "inductor", "K": "coupling",
    "V": "voltage source", "I": "current source", "B": "behavioural source",
    "E": "controlled source", "F": "controlled source", "G": "controlled source",
    "H": "controlled source", "S": "switch", "W": "switch", "T": "transmission line",
    "O": "transmission line", "U": "transmission line", "Y": "transmission line",
    "A": "code model", "P": "coupled lines", "N": "device model", "M": "device model",
    "D": "device model", "Q": "device model", "J": "device model", "Z": "device model",
}


def logical_lines(text):
    """The deck's lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def ideal_elements(text):
    """(subcircuit, element, kind) for every element of a subcircuit that is not an instance."""
    found = []
    inside = None
    for line in logical_lines(text):
        word = line.split()[0]
        low = word.lower()
        if low == ".subckt":
            inside = line.split()[1]
        elif low == ".ends":
            inside = None
        elif low.startswith("."):
            continue
        elif word[0].upper() != "X":
            found.append((inside, word, KINDS.get(word[0].upper(), "unknown element")))
    return found


def ip_files():
    files = sorted(p for p in CIRCUITS.glob("*.spice") if p.name not in EXCEPTED)
    if not files:
        raise FileNotFoundError(f"no subcircuits in {CIRCUITS}")
    return files


def test_known_case():
    found = ideal_elements((CASES / "netlist_ideal.spice").read_text())
    assert found == [("known", "c2", "capacitor"), ("known", "Rload", "resistor"),
                     ("known", "Vsrc", "voltage source"), ("other", "Gamp", "controlled source")]


def test_stray_continuation_is_an_error():
    with pytest.raises(ValueError):
        ideal_elements("+ a b 1f\n")


def test_every_ip_file_is_read():
    names = {p.name for p in ip_files()}
    assert {"hilat.spice", "vcdl.spice", "dcell.spice", "tapbuf.spice"} <= names


@pytest.mark.parametrize("path", ip_files(), ids=lambda p: p.name)
def test_no_ideal_element(path):
    found = ideal_elements(path.read_text())
    assert not found, "; ".join(f"{name} ({kind}) in {sub}" for sub, name, kind in found)
