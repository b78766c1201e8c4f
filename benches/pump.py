#!/usr/bin/env python3
"""PFD pump bench."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, characterise, spice  # noqa: E402

BENCH = Path(__file__).with_suffix(".sp")
NOMINAL_VCTRL = 0.35
TOLERANCE = 0.10
IPFD = 45e-6
PERIOD = 4e-9
LOW_CURRENTS = (15e-6, 4e-6)
# itotal of each code at tt (bias bench), all of it steered into the pump
CODE_CURRENTS = (7.44e-6, 9.28e-6, 12.03e-6, 13.86e-6, 16.61e-6, 18.44e-6, 21.18e-6, 23.01e-6)
# In lock up and dn pulse together for the PFD's reset width (pfd bench), with ipfd at the
# handover's PFD share at zero error of a 15 uA loop current (handover bench).
LOCK_IPFD = {"tt": 0.002 * 15e-6, "ss_hot": 0.072 * 15e-6, "ff_cold": 0.034 * 15e-6,
             "ss_cold": 0.0007 * 15e-6, "ff_hot": 0.199 * 15e-6, "tt_rlow": 0.040 * 15e-6,
             "tt_rhigh": 0.019 * 15e-6}
LOCK_WIDTH = {"tt": "47p", "ss_hot": "63p", "ff_cold": "36p",
              "ss_cold": "55p", "ff_hot": "41p", "tt_rlow": "45p", "tt_rhigh": "43p"}
LOCK_VCTRL = (0.25, 0.35, 0.45)
# irest of the bias block at each corner into this pump (bias bench), for the restore path
IREST = {"tt": 3.78e-6, "ss_hot": 3.15e-6, "ff_cold": 4.72e-6}
# One LSB of the DAC on C1 (0.75 mV on 72 pF x cscale) and the 100 us standby of the relock row
LSB = 0.75e-3
C1 = 72e-12
STANDBY = 100e-6
LOCK_CONTROL = """.control
tran 1p 25n
meas tran charge integ i(vctrl) from=20.5n to=24.5n
meas tran settle integ i(vctrl) from=16.5n to=20.5n
.endc
"""


def simulate(folder, name, **levels):
    text = BENCH.read_text()
    for key, value in levels.items():
        text, count = re.subn(rf"\b{key}=[0-9.]+[a-z]?", f"{key}={value}", text, count=1)
        if count != 1:
            raise spice.SimulationError(f"bench has no parameter {key}")
    spice.run(text, folder, name)
    return bench.read_table(folder / "pump.txt"), bench.read_table(folder / "pump_edge.txt")


def lock_charge(folder, name, **levels):
    """Net charge into vctrl over one reference cycle, and its change from the cycle before."""
    text = BENCH.read_text()
    text = re.sub(r"^\.control.*?^\.endc\n", LOCK_CONTROL, text, count=1, flags=re.S | re.M)
    for key, value in levels.items():
        text, count = re.subn(rf"\b{key}=[0-9.]+[a-z]?", f"{key}={value}", text, count=1)
        if count != 1:
            raise spice.SimulationError(f"bench has no parameter {key}")
    measures = spice.run(text, folder, name)
    if "charge" not in measures or "settle" not in measures:
        raise spice.SimulationError(f"{name}: the lock run printed no charge")
    return measures["charge"], measures["charge"] - measures["settle"]


def lock_corner():
    """The corner whose lock settings apply, a crossing by its own name."""
    name = spice.header().splitlines()[0].lstrip("* ").strip()
    return name if name in spice.CROSSINGS else characterise.corner_name()


def compliance(vctrl, current):
    """The vctrl range around the nominal point where the current stays within the tolerance."""
    nominal = np.interp(NOMINAL_VCTRL, vctrl, current)
    inside = np.abs(current / nominal - 1) <= TOLERANCE
    centre = int(np.argmin(np.abs(vctrl - NOMINAL_VCTRL)))
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(vctrl) - 1 and inside[high + 1]:
        high += 1
    return nominal, vctrl[low], vctrl[high]


def main():
    vdd = spice.corner_value("vdd")
    folder = spice.stage("pump", ["pump"])
    figures = {}
    worst_low, worst_high = 0.0, 1.0

    # sweep up and dn at each N
    for n in (14, 16, 18):
        bits = {f"b{index}": (n >> index) & 1 for index in range(5)}
        print(f"running N = {n}", flush=True)
        up, _ = simulate(folder, f"up_{n}", up_on=1, **bits)
        dn, _ = simulate(folder, f"dn_{n}", dn_on=1, **bits)
        vctrl = up["v(v-sweep)"] if "v(v-sweep)" in up else up["v-sweep"]
        up_nominal, up_low, up_high = compliance(vctrl, up["i(vctrl)"])
        dn_nominal, dn_low, dn_high = compliance(vctrl, -dn["i(vctrl)"])
        figures[f"up_ua_n{n}"] = up_nominal * 1e6
        figures[f"dn_ua_n{n}"] = dn_nominal * 1e6
        figures[f"gain_error_pct_n{n}"] = ((up_nominal + dn_nominal) / 2 / (IPFD * n / 16) - 1) * 100
        figures[f"mismatch_pct_n{n}"] = (up_nominal - dn_nominal) / ((up_nominal + dn_nominal) / 2) * 100
        figures[f"compliance_low_v_n{n}"] = max(up_low, dn_low)
        figures[f"compliance_high_v_n{n}"] = min(up_high, dn_high)
        worst_low = max(worst_low, up_low, dn_low)
        worst_high = min(worst_high, up_high, dn_high)
        for point in (0.1, 0.2, 0.35, 0.5, 0.6):
            print(f"  vctrl {point:.2f} V: up {np.interp(point, vctrl, up['i(vctrl)']) * 1e6:6.2f} uA, "
                  f"dn {-np.interp(point, vctrl, dn['i(vctrl)']) * 1e6:6.2f} uA")
    figures["compliance_low_v"] = worst_low
    figures["compliance_high_v"] = worst_high
    figures["mismatch_pct"] = max(abs(figures[f"mismatch_pct_n{n}"]) for n in (14, 16, 18))

    # check the compliance at lower steered currents, N = 16
    for current in LOW_CURRENTS:
        label = f"{current * 1e6:.0f}ua"
        print(f"running ipfd = {current * 1e6:.0f} uA", flush=True)
        up, _ = simulate(folder, f"up_{label}", up_on=1, ipfd_set=f"{current * 1e6:g}u")
        dn, _ = simulate(folder, f"dn_{label}", dn_on=1, ipfd_set=f"{current * 1e6:g}u")
        vctrl = up["v(v-sweep)"] if "v(v-sweep)" in up else up["v-sweep"]
        up_nominal, up_low, up_high = compliance(vctrl, up["i(vctrl)"])
        dn_nominal, dn_low, dn_high = compliance(vctrl, -dn["i(vctrl)"])
        figures[f"gain_error_pct_{label}"] = ((up_nominal + dn_nominal) / 2 / current - 1) * 100
        figures[f"mismatch_pct_{label}"] = (up_nominal - dn_nominal) / ((up_nominal + dn_nominal) / 2) * 100
        figures[f"compliance_low_v_{label}"] = max(up_low, dn_low)
        figures[f"compliance_high_v_{label}"] = min(up_high, dn_high)

    # take the pump current at each code's itotal, N = 16
    print("running the itotal codes", flush=True)
    for code, current in enumerate(CODE_CURRENTS):
        setting = f"{current * 1e6:g}u"
        up, _ = simulate(folder, f"up_code{code}", up_on=1, ipfd_set=setting)
        dn, _ = simulate(folder, f"dn_code{code}", dn_on=1, ipfd_set=setting)
        vctrl = up["v(v-sweep)"] if "v(v-sweep)" in up else up["v-sweep"]
        up_current = float(np.interp(NOMINAL_VCTRL, vctrl, up["i(vctrl)"]))
        dn_current = -float(np.interp(NOMINAL_VCTRL, vctrl, dn["i(vctrl)"]))
        print(f"  code {code}: ipfd {current * 1e6:5.2f} uA, up {up_current * 1e6:5.2f} uA, "
              f"dn {dn_current * 1e6:5.2f} uA", flush=True)
        figures[f"up_ua_code{code}"] = up_current * 1e6
        figures[f"dn_ua_code{code}"] = dn_current * 1e6

    # leakage onto c1 and vctrl in every force and hold state, up and dn low, N = 16, fine and coarse
    corner = lock_corner()
    irest = IREST[spice.CROSSINGS[corner][0] if corner in spice.CROSSINGS else corner]
    cscale = spice.corner_value("cscale")
    lsb_charge = LSB * C1 * cscale
    print(f"running force and hold states, irest {irest * 1e6:.2f} uA", flush=True)
    idle = None
    for hold, coarse in ((0, 0), (1, 0), (0, 1)):
        for force in ("none", "up", "dn"):
            name = f"hold{hold}_coarse{coarse}_force_{force}"
            levels = dict(hold_on=hold, coarse_on=coarse, force_up_on=int(force == "up"),
                          force_dn_on=int(force == "dn"), irest_set=f"{irest * 1e6:.4g}u")
            wave, edge = simulate(folder, name, **levels)
            vctrl = wave["v(v-sweep)"] if "v(v-sweep)" in wave else wave["v-sweep"]
            into_c1 = float(np.interp(NOMINAL_VCTRL, vctrl, wave["i(vc1)"]))
            into_vctrl = float(np.interp(NOMINAL_VCTRL, vctrl, wave["i(vctrl)"]))
            print(f"  hold {hold}, coarse {coarse}, force {force:4s}: into c1 {into_c1 * 1e9:10.4f} nA, "
                  f"into vctrl {into_vctrl * 1e9:8.4f} nA", flush=True)
            if coarse:
                if force != "none":
                    figures[f"force_{force}_coarse_ua"] = abs(into_c1) * 1e6
                    figures[f"force_{force}_coarse_lsb_cycle"] = abs(into_c1) * PERIOD / lsb_charge
                continue
            if force == "none":
                figures[f"c1_leak_na_hold{hold}"] = into_c1 * 1e9
                figures[f"vctrl_leak_na_hold{hold}"] = into_vctrl * 1e9
                if hold == 0:
                    figures["c1_leak_lsb_100us"] = abs(into_c1) * STANDBY / lsb_charge
            else:
                figures[f"force_{force}_ua_hold{hold}"] = abs(into_c1) * 1e6
                figures[f"vctrl_leak_na_force_{force}_hold{hold}"] = into_vctrl * 1e9
                if hold == 0:
                    figures[f"force_{force}_fine_lsb_cycle"] = abs(into_c1) * PERIOD / lsb_charge
            if hold == 0 and force == "none":
                idle, idle_edge, idle_vctrl = wave, edge, vctrl
    figures["power_idle_uw"] = -float(np.interp(NOMINAL_VCTRL, idle_vctrl, idle["i(vdd)"])) * vdd * 1e6
    edge = idle_edge

    # take the input charge of one up and dn edge
    time = edge["time"]
    window = (time > 0.15e-9) & (time < 0.8e-9)
    figures["cin_up_ff"] = -np.trapezoid(edge["i(vup)"][window], time[window]) / vdd * 1e15
    figures["cin_dn_ff"] = -np.trapezoid(edge["i(vdn)"][window], time[window]) / vdd * 1e15

    # take the net charge of a locked cycle onto vctrl
    print(f"running lock cycles at {corner}: ipfd {LOCK_IPFD[corner] * 1e9:.0f} nA, "
          f"up and dn for {LOCK_WIDTH[corner]}s", flush=True)
    worst = 0.0
    for level in LOCK_VCTRL:
        charge, drift = lock_charge(folder, f"lock_{level * 100:.0f}", ipfd_set=f"{LOCK_IPFD[corner] * 1e9:.2f}n",
                                    up_on=1, dn_on=1, pulse_delay="1n", edge="15p",
                                    width=LOCK_WIDTH[corner], vlock=level)
        print(f"  vctrl {level:.2f} V: {charge * 1e15:+.4f} fC a cycle, {drift * 1e15:+.4f} fC from the cycle before",
              flush=True)
        figures[f"lock_charge_fc_v{level * 100:.0f}"] = charge * 1e15
        worst = max(worst, abs(charge) * 1e15)
    figures["lock_charge_fc"] = worst
    figures["ngspice_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    return figures


if __name__ == "__main__":
    bench.run(main, __doc__, spec=".4g")
