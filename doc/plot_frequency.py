# ----------------------------------------------------------------------------
# plot_frequency.py : oscillator frequency against temperature, PNG
# ----------------------------------------------------------------------------
"""plot_frequency.py OUT.png RUN TITLE

RUN is a signoff output folder whose calibration bench ran at tt, ss_cold and
ff_hot, and TITLE names that run. Each count is that of a 1 s window behind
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


def main(out, run, title):
    figure, axis = plt.subplots(figsize=(5, 3.6))
    for corner in CORNERS:
        table = counts(run, corner)
        temperatures = sorted(table)
        axis.plot(temperatures, [DIVIDE * table[t] * 1e-3 for t in temperatures], marker="o",
                  color=COLOURS[corner], label=corner)
    axis.set_title(title, fontsize=8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("oscillator frequency (kHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:4])
