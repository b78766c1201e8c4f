"""ngspice runs for the block benches and the loop."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
BLOCKS = ["refbuf", "sampler", "pfd", "pump", "handover", "filter", "regulator",
          "ring", "divider", "outbuf", "bias", "cdac", "comparator"]

# ngspice prints these and can still exit 0
FAILURES = re.compile(r"timestep too small|aborted|simulation\(s\) aborted|"
                      r"^error|fatal|no such vector|could not find|unknown subckt|"
                      r"is not available|incomplete or empty netlist", re.IGNORECASE | re.MULTILINE)
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def corners():
    limits = tomllib.loads((ROOT / "signoff/hyarin.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def corner_header(name, **overrides):
    """The models, temperature and parameters of a corner, as signoff writes them."""
    try:
        corner = corners()[name]
    except KeyError:
        raise SimulationError(f"no corner named {name!r}") from None
    params = {"vdd": corner["vdd"], **corner["params"], **overrides}
    lines = [f"* {name}",
             f".include {PDK_ROOT / 'asap7/models/ngspice' / MODELS[corner['process']]}",
             f".temp {corner['temp']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def header():
    """The corner header: signoff's where it gave one, else tt."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).read_text()
    return corner_header(os.environ.get("HYARIN_CORNER", "tt"))


def cells(names=BLOCKS):
    """The block subcircuits: signoff's netlist where it gave one, else circuits/."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    return "\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in names)


def corner_value(key, default=None):
    """A corner parameter (vdd, temp, rscale, cscale, cwire) of this run."""
    value = os.environ.get(f"SIGNOFF_{key.upper()}")
    if value is not None:
        return float(value)
    corner = corners()[os.environ.get("HYARIN_CORNER", "tt")]
    if key in corner:
        return float(corner[key])
    if key in corner["params"]:
        return float(corner["params"][key])
    if default is None:
        raise SimulationError(f"no corner value {key}")
    return default


def run_dir(name):
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/benches")
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return folder


def run(deck, folder, name="run", timeout=3600):
    """Run one deck in folder and return its printed measures; any ngspice failure raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran over {timeout} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or FAILURES.search(text):
        found = FAILURES.search(text)
        raise SimulationError(f"{path}: ngspice failed ({found.group(0) if found else done.returncode}); see {log}")
    return {key: float(value) for key, value in MEASURE.findall(text)}


def read_raw(path):
    """Read an ngspice raw file (binary or ascii, real data) into a dict of numpy arrays, keyed in lower case."""
    import numpy as np

    data = Path(path).read_bytes()
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        at = data.find(marker)
        if at >= 0:
            break
    else:
        raise SimulationError(f"{path}: not an ngspice raw file")
    head = data[:at].decode()
    if "complex" in head.lower().split("flags:")[-1].split("\n")[0]:
        raise SimulationError(f"{path}: complex data is not read here")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("\nVariables:")[1], re.MULTILINE)
    count = len(names)
    body = data[at + len(marker):]
    if binary:
        numbers = np.frombuffer(body[:len(body) // 8 * 8], dtype="<f8")
    else:
        numbers = np.array(body.split(), dtype=float)
        numbers = numbers.reshape(-1, count + 1)[:, 1:].ravel() if len(numbers) % (count + 1) == 0 else numbers[:0]
    points = len(numbers) // count
    if points == 0:
        raise SimulationError(f"{path}: raw file holds no points")
    table = numbers[:points * count].reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def stage(name, blocks=BLOCKS, **overrides):
    """A run folder holding header.spice and cells.spice for a deck to include.

    Overrides (cwire=0.3e-15) are appended as .param lines, which ngspice takes over the earlier ones.
    """
    folder = run_dir(name)
    text = header() + "".join(f".param {key}={value}\n" for key, value in overrides.items())
    (folder / "header.spice").write_text(text)
    (folder / "cells.spice").write_text(cells(blocks))
    return folder
