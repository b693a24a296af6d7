"""Running ngspice on the kit, inside signoff's command benches or alone while designing."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hilat.limits.toml"
PDK = "ihp-sg13g2"

LEAF_CELLS = [
    "dcell", "bandcap", "rbias", "rx", "tapbuf", "monbuf", "ibuf", "interp", "clkbuf",
    "pfd", "cp", "lf", "clamp", "vmon", "pcmp", "div4",
]
PARENTS = ["vcdl", "hilat"]
KIT_CELLS = ["sg13g2_dfrbp_1"]


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def header_text(corner, **params):
    """The same model set that signoff puts into $SIGNOFF_HEADER, for runs outside signoff."""
    c = corners()[corner]
    models = pdk_root() / PDK / "libs.tech" / "ngspice" / "models"
    res = c.get("res", "typ")
    cap = c.get("cap", "typ")
    hbt = c.get("hbt", "typ")
    lines = [
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerMOShv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{c['process']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    lines += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


def netlist_text(cells=None):
    """Leaf blocks and kit flip-flops, as signoff writes $SIGNOFF_NETLIST."""
    parts = []
    for name in cells or LEAF_CELLS:
        path = ROOT / "circuits" / f"{name}.spice"
        if cells or path.exists():
            parts.append(path.read_text())
    kit = pdk_root() / PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = kit.read_text()
    for name in KIT_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", text, re.M | re.S | re.I)
        if not match:
            raise SimulationError(f"{name} is not in {kit}")
        parts.append(match.group(0))
    return "\n".join(parts) + "\n"


def environment(workdir, corner="typical", cells=None, **params):
    """Header and netlist paths: signoff's when it runs us, else written here."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    header = workdir / "header.spice"
    header.write_text(header_text(corner, **params))
    netlist = workdir / "cells.spice"
    netlist.write_text(netlist_text(cells))
    return header, netlist


def write_spiceinit(workdir):
    """ngspice reads .spiceinit from its working folder: the kit's OSDI models, one thread."""
    models = pdk_root() / PDK / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{models / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines += ["set num_threads=1", "set ngbehavior=hsa"]
    (Path(workdir) / ".spiceinit").write_text("\n".join(lines) + "\n")


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERRORS = re.compile(r"^(Error|.*\berror\b.*|.*Timestep too small.*|.*singular matrix.*|.*no such vector.*|.*failed.*)$", re.I | re.M)


def run(deck, workdir, name="run"):
    """Runs one deck in batch mode and returns the figures that it printed as name = value."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK=PDK)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [line for line in ERRORS.findall(log) if "warning" not in line.lower()]
    if proc.returncode != 0 or bad:
        tail = "\n".join(bad[:5]) or log[-2000:]
        raise SimulationError(f"{path}: ngspice exit {proc.returncode}\n{tail}")
    return figures(log)


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def fill(deck, header, netlist, **params):
    """A plain deck from benches/ with its parameters, the kit header and the leaf blocks after its title line.

    Its relative includes are resolved against the deck's own folder where that file exists, and
    left as they are otherwise, for files that a script writes into the run folder. $ROOT stands for
    the project's root, as in signoff's runs.
    """
    deck = Path(deck)
    try:
        body = deck.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {deck}: {error}") from None

    def resolve(match):
        name = match.group(1).replace("$ROOT", str(ROOT))
        target = deck.parent / name
        return f".include {target.resolve()}" if target.exists() else match.group(0)

    body = re.sub(r"^\.include\s+(\S+)", resolve, body, flags=re.M | re.I)
    title, _, rest = body.partition("\n")
    values = "".join(f".param {key}={value:.9g}\n" for key, value in params.items())
    return f"{title}\n{values}.include {header}\n.include {netlist}\n{rest}"


def main(argv=None):
    """python3 -m hilat.spice DECK [--corner C] [--param k=v ...]: one deck with the leaf blocks."""
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)
    deck = Path(args.deck)
    workdir = Path(args.dir or ROOT / "runs" / "dev" / f"{deck.stem}_{args.corner}")
    header, netlist = environment(workdir, args.corner, **params)
    try:
        found = run(fill(deck, header, netlist), workdir, deck.stem)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
