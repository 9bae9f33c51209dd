# ----------------------------------------------------------------------------
# plot_calibration.py : trimmed error against temperature, PNG
# ----------------------------------------------------------------------------
"""plot_calibration.py OUT.png SCHEMATIC_RUN SCHEMATIC_TITLE EXTRACTED_RUN EXTRACTED_TITLE

Each run is a signoff output folder whose calibration bench ran at tt,
ss_cold and ff_hot, and each title names that run. The counts are read back
from each corner's command log and trimmed again by the product's
calibration code.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sunchill import calibration  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def counts(run, corner):
    log = Path(run) / "spec" / "calibration" / corner / "command.log"
    text = log.read_text()
    pairs = [(float(t), int(c)) for t, c in re.findall(r"^count_([-+]\d+)c = (\d+)$", text, re.M)]
    if not pairs:
        raise SystemExit(f"{log}: no counts")
    return calibration.count_table(pairs)


def errors(table, linear=False):
    cold, hot = table[-20.0], table[30.0]
    if linear:
        trim = calibration.linear_trim(cold, hot)
        convert = calibration.linear_temperature_c
    else:
        trim = calibration.two_point_trim(cold, hot)
        convert = calibration.temperature_c
    temperatures = sorted(table)
    return temperatures, [convert(trim, table[t], done=True, overflow=False) - t for t in temperatures]


def main(out, schematic, schematic_title, extracted, extracted_title):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, run, title in ((axes[0], schematic, schematic_title), (axes[1], extracted, extracted_title)):
        for corner in CORNERS:
            table = counts(run, corner)
            axis.plot(*errors(table), marker="o", color=COLOURS[corner], label=f"{corner}, nonlinear")
            axis.plot(*errors(table, linear=True), linestyle="--", color=COLOURS[corner], alpha=0.6,
                      label=f"{corner}, linear")
        axis.axhspan(-1.5, 1.5, color="0.92", zorder=0)
        axis.axhline(0.0, color="0.5", linewidth=0.6)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error after -20/+30 C trim (C)")
    axes[1].legend(fontsize=7, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        raise SystemExit(__doc__)
    main(*sys.argv[1:6])
