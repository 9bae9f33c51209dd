# ----------------------------------------------------------------------------
# plot_frequency.py : oscillator frequency against temperature, PNG
# ----------------------------------------------------------------------------
"""plot_frequency.py OUT.png SCHEMATIC_RUN SCHEMATIC_TITLE EXTRACTED_RUN EXTRACTED_TITLE

Each run is a signoff output folder whose calibration bench ran at tt,
ss_cold and ff_hot, and each title names that run. Each count is that of a 1 s window behind
the divide-by-4, so the frequency is four times the count, in Hz.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_calibration import COLOURS, CORNERS, counts  # noqa: E402

DIVIDE = 4


def main(out, schematic, schematic_title, extracted, extracted_title):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, run, title in ((axes[0], schematic, schematic_title), (axes[1], extracted, extracted_title)):
        for corner in CORNERS:
            table = counts(run, corner)
            temperatures = sorted(table)
            axis.plot(temperatures, [DIVIDE * table[t] * 1e-3 for t in temperatures], marker="o",
                      color=COLOURS[corner], label=corner)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("oscillator frequency (kHz)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        raise SystemExit(__doc__)
    main(*sys.argv[1:6])
