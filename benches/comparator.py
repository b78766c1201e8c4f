#!/usr/bin/env python3
"""Comparator testbench: resolution, decision time, kickback and noise."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
LSB = 48e-3 / 64
STEP = 0.25e-3
LEVELS = (0.25, 0.35, 0.5)
BOLTZMANN = 1.380649e-23
INTEGRATION_DROP = 0.2


def with_params(deck, **params):
    lines = "".join(f".param {key}={value}\n" for key, value in params.items())
    return deck.replace("\n.end\n", f"\n{lines}.end\n")


def input_pair(netlist):
    """The tail and input pair lines of the comparator subcircuit."""
    body = re.search(r"^\.subckt\s+comparator\b.*?^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        raise spice.SimulationError("no comparator subcircuit in the netlist")
    lines = [line.split(";")[0] for line in body.group(0).splitlines()
             if re.match(r"^N(tail|inp|inn)\s", line, re.I)]
    if len(lines) != 3:
        raise spice.SimulationError("comparator tail and input pair not found")
    return "\n".join(lines) + "\n"


def noise(folder, level, integration):
    """Input-referred noise of one decision, from .noise of the pair and kT/C of the outputs."""
    deck = with_params((HERE / "comparator_noise.sp").read_text(), cm=level)
    found = spice.run(deck, folder, f"noise_{level:g}")
    table = np.loadtxt(folder / "noise.txt")
    frequency, input_density, output_density = table[:, 0], table[:, 1], table[:, 3]
    gm = float(np.median(output_density / input_density))
    window = np.sinc(frequency * integration) ** 2
    pair = float(np.trapezoid(input_density ** 2 * window, frequency))
    kelvin = spice.corner_value("temp") + 273.15
    capacitance = found["pair_current"] * integration / INTEGRATION_DROP
    reset = 2 * BOLTZMANN * kelvin * capacitance / (gm * integration) ** 2
    return math.sqrt(pair + reset), math.sqrt(pair), math.sqrt(reset), capacitance, found


def main():
    folder = spice.stage("comparator", ["comparator"])
    netlist = (folder / "cells.spice").read_text()
    (folder / "pair.spice").write_text(input_pair(netlist))
    deck = (HERE / "comparator.sp").read_text()
    figures = {}

    # resolve a third of an LSB both ways at each level
    resolved = 0
    decision, kick_vdac, kick_c1, net_vdac, net_c1, supply, integration = [], [], [], [], [], [], {}
    for level in LEVELS:
        for sign in (1, -1):
            print(f"resolving {sign * STEP * 1e3:+.2f} mV at {level} V", flush=True)
            found = spice.run(with_params(deck, cm=level, dv=sign * STEP), folder, "decide")
            want = spice.corner_value("vdd") if sign > 0 else 0.0
            high = spice.corner_value("vdd") / 2
            correct = all((found[name] > high) == (want > high) for name in ("out2", "out3"))
            resolved += correct
            decision.append(found["tdecide"])
            integration.setdefault(level, found["tint"])
            kick_vdac.append(max(found["inn_max"] - found["inn_start"], found["inn_start"] - found["inn_min"]))
            kick_c1.append(max(found["inp_max"] - found["inp_start"], found["inp_start"] - found["inp_min"]))
            net_vdac.append(abs(found["inn_end"] - found["inn_start"]))
            net_c1.append(abs(found["inp_end"] - found["inp_start"]))
            supply.append(-found["supply"] * spice.corner_value("vdd"))
    figures["resolved_cases"] = resolved
    figures["resolve_cases_run"] = 2 * len(LEVELS)
    figures["decision_ps_max"] = max(decision) * 1e12
    figures["kick_vdac_peak_lsb"] = max(kick_vdac) / LSB
    figures["kick_vdac_net_lsb"] = max(net_vdac) / LSB
    figures["kick_c1_peak_lsb"] = max(kick_c1) / LSB
    figures["kick_c1_net_lsb"] = max(net_c1) / LSB
    figures["power_uw"] = max(supply) * 1e6
    figures["cin_clk_ff"] = abs(found["clk_charge"]) / spice.corner_value("vdd") * 1e15

    # estimate noise at each level from its own integration time
    worst = 0.0
    for level in LEVELS:
        print(f"noise at {level} V", flush=True)
        total, pair, reset, capacitance, found = noise(folder, level, integration[level])
        tag = f"{level:g}".replace(".", "p")
        figures[f"noise_uv_{tag}"] = total * 1e6
        figures[f"integration_ps_{tag}"] = integration[level] * 1e12
        figures[f"cin_ff_{tag}"] = found["input_capacitance"] * 1e15
        worst = max(worst, total)
    figures["noise_uv_max"] = worst * 1e6
    figures["majority_needed"] = int(worst > LSB / 3)
    return figures


if __name__ == "__main__":
    bench.run(main, __doc__)
