#!/usr/bin/env python3
"""VREF against temperature at the typical corner"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tc  # noqa: E402


def load(folder, code, mode):
    # the curve that tc writes with --keep
    table = np.loadtxt(folder / f"tc_points_{code:02d}_comp_{mode}.txt")
    return table[:, 0], table[:, 1]


def main():
    folder, code, output = Path(sys.argv[1]), int(sys.argv[2]), Path(sys.argv[3])
    print(f"plot_vref: reading the curves of code {code} in {folder}")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for mode, label in (("on", "Ia and Ib on"), ("off", "Ia and Ib off")):
        temperatures, vref = load(folder, code, mode)
        box = tc.box_ppm(temperatures, vref)
        axis.plot(temperatures, vref * 1e3, label=f"{label}, {box:.1f} ppm/C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title(f"VREF after trim, tt, extracted core, code {code:06b}", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_vref: wrote {output}")


if __name__ == "__main__":
    main()
