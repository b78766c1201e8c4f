#!/usr/bin/env python3
"""Output phase noise by source at tt"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from hyarin import model, noise, spice  # noqa: E402

BLOCKS = ROOT / "tests/cases/blocks_tt.json"
OUTPUT = ROOT / "doc/phase_noise_tt.png"


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model import noise_sources, read_table, searched_band

    os.environ.setdefault("HYARIN_CORNER", "tt")

    # Measure the sources where band search locks at 4 GHz
    blocks = model.Blocks.load(BLOCKS, "tt")
    divide = 16
    band = searched_band(blocks, divide)
    vctrl = blocks.lock_voltage(band, divide * blocks.reference_hz)
    code = read_table()[band, divide]
    print(f"noise sources at band {band}, vctrl {vctrl:.4f} V, itrim {code}", flush=True)
    found = noise.sources(spice.run_dir("phase_noise_tt"), band, vctrl, divide)
    total, shares, (frequency, spectra) = model.jitter(blocks, band, divide, code, noise_sources(found),
                                                       spice.corner_value("temp"))

    # Draw each source's single-sideband phase noise and their sum
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, spectrum in sorted(spectra.items(), key=lambda item: -shares[item[0]]):
        axis.semilogx(frequency, 10 * np.log10(spectrum / 2),
                      label=f"{name} {shares[name] * 1e12:.2f} ps", linewidth=1)
    axis.semilogx(frequency, 10 * np.log10(sum(spectra.values()) / 2), color="black",
                  label=f"total {total * 1e12:.2f} ps rms", linewidth=1.6)
    axis.set_xlabel("offset from 4 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Output phase noise at tt, estimate from simulated\n"
                   "sensitivities and device noise (model)", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}: {total * 1e12:.3f} ps rms, 100 kHz to 100 MHz")


if __name__ == "__main__":
    main()
