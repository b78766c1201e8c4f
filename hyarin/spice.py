"""ngspice runs for the block benches and the loop."""

import os
import queue
import re
import subprocess
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
BLOCKS = ["refbuf", "sampler", "pfd", "pump", "handover", "filter", "regulator",
          "ring", "divider", "outbuf", "bias", "cdac", "comparator", "follower"]

# ngspice prints these and can still exit 0
FAILURES = re.compile(r"timestep too small|aborted|simulation\(s\) aborted|"
                      r"^error|fatal|no such vector|could not find|unknown subckt|"
                      r"is not available|incomplete or empty netlist", re.IGNORECASE | re.MULTILINE)
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


# Crossings of the specification's ranges that the sign-off corners miss, each a sign-off
# corner with some of its conditions moved
CROSSINGS = {
    "ss_cold": ("ss_hot", {"temp": -40}),
    "ff_hot": ("ff_cold", {"temp": 125, "vdd": 0.665}),
    "tt_rlow": ("tt", {"rscale": 0.8, "cscale": 1.2}),
    "tt_rhigh": ("tt", {"rscale": 1.2, "cscale": 0.8}),
}
CONDITIONS = ("vdd", "temp")


def corners():
    """The locked sign-off corners."""
    limits = tomllib.loads((ROOT / "signoff/hyarin.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def moved(base, name, overrides):
    """A copy of a corner under a new name with conditions and parameters replaced."""
    result = {**base, "name": name, "params": dict(base["params"])}
    for key, value in overrides.items():
        if key in CONDITIONS:
            result[key] = value
        elif key in result["params"]:
            result["params"][key] = value
        else:
            raise SimulationError(f"corner {base['name']} has no parameter {key}")
    return result


def corner(name):
    """A sign-off corner or a crossing, with its process, conditions and parameters."""
    locked = corners()
    if name in locked:
        return locked[name]
    if name in CROSSINGS:
        base, overrides = CROSSINGS[name]
        return moved(locked[base], name, overrides)
    raise SimulationError(f"no corner named {name!r}; there are {', '.join([*locked, *CROSSINGS])}")


def corner_header(name, **overrides):
    """The models, temperature and parameters of a corner, as signoff writes them."""
    chosen = moved(corner(name), name, overrides)
    params = {"vdd": chosen["vdd"], **chosen["params"]}
    lines = [f"* {name}",
             f".include {PDK_ROOT / 'asap7/models/ngspice' / MODELS[chosen['process']]}",
             f".temp {chosen['temp']}"]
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
    chosen = corner(os.environ.get("HYARIN_CORNER", "tt"))
    if key in CONDITIONS:
        return float(chosen[key])
    if key in chosen["params"]:
        return float(chosen["params"][key])
    if default is None:
        raise SimulationError(f"no corner value {key}")
    return default


def run_dir(name):
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/benches")
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return folder


# The answer to a command can follow ngspice's prompt on the same line
PROMPT = re.compile(r"^(?:ngspice \d+ -> )+")
OUTPUTS = re.compile(r"^\s*(?:write|wrdata)\s+([^\s$]+)", re.IGNORECASE | re.MULTILINE)


def outputs(deck):
    """Files that the deck's control block writes."""
    return OUTPUTS.findall(deck)


def clear(folder, names):
    """Remove the files a run is about to write, so a failed run cannot leave an old one to be read."""
    folder = Path(folder).resolve()
    for name in names:
        path = (folder / name).resolve()
        if path.parent == folder:
            path.unlink(missing_ok=True)


def check(text, source):
    found = FAILURES.search(text)
    if found:
        raise SimulationError(f"{source}: ngspice failed ({found.group(0)})")


def run(deck, folder, name="run", timeout=3600):
    """Run one deck in folder and return its printed measures; any ngspice failure raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    clear(folder, [*outputs(deck), f"{name}.log"])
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


class Session:
    """An ngspice process that takes commands one batch at a time, so a run can stop, be read and resume."""

    def __init__(self, folder, name, timeout=3600):
        self.folder = Path(folder)
        self.name = name
        self.deadline = time.monotonic() + timeout
        self.timeout = timeout
        self.lines = queue.Queue()
        self.count = 0
        self.log = (self.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands):
        """Run commands and return what ngspice printed; a failure or the time-out raises."""
        self.count += 1
        marker = f"hyarin_done_{self.count}"
        self.process.stdin.write(f"{commands}\necho {marker}\n")
        self.process.stdin.flush()
        printed = []
        while True:
            left = self.deadline - time.monotonic()
            try:
                line = self.lines.get(timeout=max(left, 0.01))
            except queue.Empty:
                self.close()
                raise SimulationError(f"{self.folder / self.name}: ngspice ran over {self.timeout} s") from None
            if line is None:
                self.close()
                raise SimulationError(f"{self.folder / self.name}: ngspice stopped before {marker}")
            self.log.write(line)
            line = PROMPT.sub("", line)
            if line.strip() == marker:
                break
            printed.append(line)
        self.log.flush()
        text = "".join(printed)
        try:
            check(text, self.folder / self.name)
        except SimulationError:
            self.close()
            raise
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def read_raw(path):
    """Read an ngspice raw file (binary or ascii, real data) into a dict of numpy arrays, keyed in lower case.

    Only the first plot is read. A file that holds fewer points than its header gives is refused.
    """
    import numpy as np

    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        at = data.find(marker)
        if at >= 0:
            break
    else:
        raise SimulationError(f"{path}: not an ngspice raw file")
    head = data[:at].decode(errors="replace")
    flags = re.search(r"^Flags:\s*(.*)$", head, re.MULTILINE)
    if flags and "complex" in flags.group(1).lower():
        raise SimulationError(f"{path}: complex data is not read here")

    # Take the size from the header
    sizes = {key.lower(): int(value) for key, value in
             re.findall(r"^No\. (Variables|Points):\s*(\d+)", head, re.MULTILINE)}
    if set(sizes) != {"variables", "points"} or "\nVariables:" not in head:
        raise SimulationError(f"{path}: raw header has no variable or point count")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("\nVariables:")[1], re.MULTILINE)
    count, points = sizes["variables"], sizes["points"]
    if len(names) != count:
        raise SimulationError(f"{path}: header names {len(names)} variables, counts {count}")
    if points == 0:
        raise SimulationError(f"{path}: raw file holds no points")

    # Read exactly the points the header promises
    body = data[at + len(marker):]
    if binary:
        size = 8 * points * count
        rest = body[size:]
        if len(body) < size or (rest and not rest.startswith(b"Title:")):
            raise SimulationError(f"{path}: truncated or garbled, {len(body)} bytes of data for "
                                  f"{points} points of {count} variables")
        table = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    else:
        text = body.decode(errors="replace").split("Title:")[0]
        try:
            numbers = np.array(text.split(), dtype=float)
        except ValueError:
            raise SimulationError(f"{path}: garbled values") from None
        if numbers.size != points * (count + 1):
            raise SimulationError(f"{path}: truncated or garbled, {numbers.size} numbers for "
                                  f"{points} points of {count} variables")
        table = numbers.reshape(points, count + 1)[:, 1:]
        if not np.array_equal(numbers.reshape(points, count + 1)[:, 0], np.arange(points)):
            raise SimulationError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: raw file holds a value that is not finite")
    return {name.lower(): table[:, index].copy() for index, name in enumerate(names)}


def stage(name, blocks=BLOCKS, **overrides):
    """A run folder holding header.spice and cells.spice for a deck to include.

    Overrides (cwire=0.3e-15) are appended as .param lines, which ngspice takes over the earlier ones.
    """
    folder = run_dir(name)
    text = header() + "".join(f".param {key}={value}\n" for key, value in overrides.items())
    (folder / "header.spice").write_text(text)
    (folder / "cells.spice").write_text(cells(blocks))
    return folder
