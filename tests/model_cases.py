"""Synthetic block parameters for the model tests"""

import numpy as np

PICO = 1e-12


def synthetic(corner="tt", kvco=20e9, itotal=15e-6):
    """A tt-like corner with round numbers, balanced pumps and a smooth handover."""
    vctrl = np.linspace(0.25, 0.45, 9)
    bands = [3.5e9 + 0.15e9 * band + kvco * (vctrl - 0.35) for band in range(16)]
    pump_vctrl = np.linspace(0.1, 0.6, 6)
    error = np.linspace(-80, 80, 33) * PICO
    law_error = np.linspace(0, 120, 25) * PICO
    law = 0.05 + 0.9 / (1 + np.exp(-(law_error - 30 * PICO) / (8 * PICO)))
    iss = 10e-6
    return {
        "corner": corner,
        "reference_hz": 250e6,
        "control_range": [0.25, 0.45],
        "tuning": {"vctrl": vctrl.tolist(), "frequency": [row.tolist() for row in bands]},
        "bias": {"itotal": list(itotal * np.linspace(0.5, 1.5, 8)), "boost_factor": 2.0},
        "pump": {"vctrl": pump_vctrl.tolist(), "ipfd": 10e-6,
                 "up": {str(n): [10e-6 * n / 16] * 6 for n in range(14, 19)},
                 "dn": {str(n): [10e-6 * n / 16] * 6 for n in range(14, 19)}},
        "sampler": {"phase_error": error.tolist(),
                    "charge": (iss * 40 * PICO * np.tanh(error / (40 * PICO))).tolist(), "iss": iss},
        "handover": {"phase_error": law_error.tolist(), "share": law.tolist(), "time_constant": 30e-9},
        "divider": {"delay": 44 * PICO, "release_cycles_less_n": -1, "pfd_offset": 2 * PICO},
        "regulator": {"gain": 1.25, "pole_hz": 300e6},
        "filter": {"r1": 1.5e3, "c1": 72e-12, "c2": 2.4e-12, "c1_leakage": -1e-12},
        "force": {"up_fine": 5e-6, "dn_fine": 5e-6, "up_coarse": 40e-6, "dn_coarse": 40e-6},
        "follower": {"offset": 1e-3, "leakage_vctrl": 0.2e-12},
        "dac": {"windows": [[0.23 + 0.024 * index, 0.278 + 0.024 * index] for index in range(8)], "bits": 6},
        "comparator": {"offset": 0.0, "noise": 0.4e-3},
    }
