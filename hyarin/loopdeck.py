"""The closed-loop deck: the analog core with its logic outputs tied to codes."""

import math

from . import spice
from .oscillator import bits

BEHAVIOURAL = spice.ROOT / "benches/behavioural"
REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ

# Behavioural parameters at tt: Kvco, slope and delays from the block benches (doc/blocks)
BEHAVIOUR = {
    "beh_f0": 4.0e9, "beh_fband": 160e6, "beh_band0": 8, "beh_kv": 18.8e9, "beh_v0": 0.425,
    "beh_sharp": 1.5, "beh_n": 16, "beh_ddiv": 44e-12, "beh_reset": 40e-12, "beh_iforce": 100e-6,
    "beh_tail": 0.25, "beh_gm_per_a": 0.333, "beh_ixor": 20e-3, "beh_vmid": 0.15, "beh_vspread": 0.08,
    "beh_greg": 1.25, "beh_freg": 300e6, "beh_itotal": 44e-6, "beh_vmid_dac": 0.34,
    "beh_ds": 30e-12, "beh_tp": 250e-12, "beh_dd": 86e-12, "beh_iring": 0.0, "beh_gring": 0.0, "beh_cring": 0.0,
    "beh_icount": 1,
}

# The behavioural divider lags the ring's crossing by beh_ddiv plus about this much: half its 10 ps output
# ramp, its 1 kOhm into the PFD and the adc_bridge's wait for the next time point (10.1 ps at ff_cold, 4 ps steps)
DIVIDER_OUTPUT_LAG = 10e-12

SAVED = ["ref", "ref_clk", "clk_p", "clk_n", "xcore.ref_s", "xcore.ref_d", "xcore.div", "xcore.p1", "xcore.n1",
         "xcore.p2", "xcore.n2", "xcore.p3", "xcore.n3",
         "xcore.vctrl", "xcore.c1", "xcore.vreg", "xcore.up", "xcore.dn", "pe_large"]


def fitted_behaviour(point, frequency, divider_delay, ring_capacitance=1e-12):
    """Behavioural ring and divider parameters from the block measurements at one lock point.

    point is the ring bench's lock point (band, vreg, kvco_vreg, slope, ring_current, ring_conductance)
    at frequency, and divider_delay the divider bench's lag from the ring's crossing to div.
    """
    vreg = float(point["vreg"])
    kvco = float(point["kvco_vreg"])
    slope = float(point["slope"])
    current = float(point["ring_current"])
    if not 0.1 < vreg < 1.0:
        raise ValueError(f"vreg {vreg:.4g} V at the lock point is not a supply level")
    if kvco <= 0 or slope <= 0:
        raise ValueError(f"the ring's tuning slope ({kvco:.3g} Hz/V) and crossing slope ({slope:.3g} V/s) "
                         "must both be positive")
    if current <= 0:
        raise ValueError(f"the ring draws {current:.3g} A from vreg")
    if not 0 < divider_delay < 0.5 / frequency:
        raise ValueError(f"divider delay {divider_delay * 1e12:.1f} ps is outside half a ring period")

    # Match the differential crossing slope, which is vreg*sharp*2*pi*f in the model
    sharp = slope / (2 * math.pi * frequency * vreg)
    return {"beh_band0": int(point["band"]), "beh_f0": float(frequency), "beh_v0": vreg, "beh_kv": kvco,
            "beh_sharp": sharp, "beh_iring": current, "beh_gring": max(float(point["ring_conductance"]), 0.0),
            "beh_cring": ring_capacitance, "beh_ddiv": max(divider_delay - DIVIDER_OUTPUT_LAG, 1e-12)}


def reference(edges, stop):
    """PWL text of the reference source: 0 to vdd, 30 ps edges, high for half a period from each rising edge."""
    points = ["0 0"]
    for edge in edges:
        if edge - 15e-12 > stop:
            break
        for time, level in ((edge - 15e-12, 0), (edge + 15e-12, 1), (edge + PERIOD / 2 - 15e-12, 1),
                            (edge + PERIOD / 2 + 15e-12, 0)):
            points.append(f"{time:.9g} {'{vdd}' if level else 0}")
    return "pwl(" + " ".join(points) + ")"


def deck(behavioural=(), band=8, divide=16, itrim=4, vlock=0.34, edges=None,
         release=None, hold=False, stop=600e-9, step=2e-12, raw="loop.raw", params=None, extra="", reltol=1e-3,
         phase_step=None, control=True):
    """Deck text for one closed-loop run.

    behavioural names the blocks that stand in as behavioural models; the rest come from the run's cells.
    edges are the reference's rising edges (default: every period from 1 ns). The divider and the PFD
    are released 60 ps after the first edge unless release says otherwise. The operating point holds c1,
    vctrl and vreg at the preset and kicks the ring from p1 low.

    With phase_step the reference comes from two sources, the second with every edge that much later,
    and the source vstep (0 V) picks the second once it is altered above 0.5 V. Without control the
    deck has no control block, for a run that a Session drives.
    """
    unknown = set(behavioural) - set(spice.BLOCKS)
    if unknown:
        raise ValueError(f"no behavioural model for {sorted(unknown)}")
    if edges is None:
        edges = [1e-9 + index * PERIOD for index in range(int(stop / PERIOD) + 2)]
    release = edges[0] + 60e-12 if release is None else release
    values = dict(BEHAVIOUR, beh_n=divide, **(params or {}))
    models = "".join((BEHAVIOURAL / f"{name}.sp").read_text() for name in behavioural)

    ties = {}
    for index, bit in enumerate(bits(band, 4)):
        ties[f"band{index}"] = bit
    for index, bit in enumerate(bits(divide, 5)):
        ties[f"ndiv{index}"] = bit
    for index, bit in enumerate(bits(itrim, 3)):
        ties[f"t{index}"] = bit
    ties.update(en_bias=1, en_reg=1, en_ref=1, en_out=1, hold=int(hold), force_up=0, force_dn=0, isolate=0,
                dac_rst=1, cmp_clk=0, boost=0, coarse=0, w0=0, w1=0, w2=1,
                **{f"d{index}": 0 for index in range(6)})
    # Logic outputs drive through 1 kOhm, as a gate does; a bare source on a gate stalls the time step
    tie_lines = "\n".join(f"V{name} {name}_drive 0 {'{vdd}' if level else 0}\nR{name} {name}_drive {name} 1k"
                           for name, level in ties.items())

    lines = [
        "* hyarin closed loop",
        ".include header.spice",
        ".include cells.spice",
        models,
        (spice.ROOT / "circuits/hyarin.sp").read_text(),
        "".join(f".param {key}={value:.6g}\n" for key, value in values.items()),
        "* supply and reference",
        "Vdd vdd 0 {vdd}",
        *sources(edges, stop, phase_step),
        "Rsource source ref 200",
        "* logic outputs",
        tie_lines,
        f"Vrelease release_drive 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 20e-12:.6g} 0)",
        "Rrelease release_drive release 1k",
        "* loads",
        "Cclk_p clk_p 0 10f",
        "Cclk_n clk_n 0 10f",
        "Cref_clk ref_clk 0 2f",
        "Cpe pe_large 0 1f",
        "Ccmp cmp 0 1f",
        "Cdiv_clk div_clk 0 2f",
        "xcore vdd 0 ref clk_p clk_n ref_clk pe_large cmp band0 band1 band2 band3",
        "+ ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 t0 t1 t2 en_bias en_reg en_ref en_out release release hold",
        "+ force_up force_dn isolate dac_rst d0 d1 d2 d3 d4 d5 cmp_clk boost div_clk coarse w0 w1 w2 hyarin",
        f".ic v(xcore.c1)={vlock:.6g} v(xcore.vctrl)={vlock:.6g}" + ("" if "ring" in behavioural else " v(xcore.p1)=0"),
        extra,
        f".option method=trap reltol={reltol:g} maxord=2 rshunt=1e12",
    ]
    if control:
        lines += [".control",
                  saves(),
                  f"tran {step:.6g} {stop:.6g}",
                  "set filetype=binary",
                  f"write {raw}",
                  "rusage totiter traniter tranpoints trantime",
                  ".endc"]
    return "\n".join([*lines, ".end"]) + "\n"


def saves():
    return f"save {' '.join(f'v({name})' for name in SAVED)} i(vdd)"


def sources(edges, stop, phase_step=None):
    """The reference source, or the pair that a phase step switches between."""
    if phase_step is None:
        return [f"Vsource source 0 {reference(edges, stop)}"]
    late = [edge + phase_step for edge in edges]
    return [f"Vearly early 0 {reference(edges, stop)}",
            f"Vlate late 0 {reference(late, stop)}",
            "Vstep step_select 0 0",
            "Bsource source 0 V = v(step_select) > 0.5 ? v(late) : v(early)"]
