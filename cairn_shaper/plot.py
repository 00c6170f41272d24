"""PNG of the pulse bench: SHOUT and the CSA output against time.

Run as `python3 -m cairn_shaper.plot RUN_FOLDER OUTPUT.png`, where the run
folder holds the pulse.txt and stimulus.txt that benches/pulse.sp wrote.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cairn_shaper.waveform import column, read_table, read_values  # noqa: E402


def pulse_plot(folder, output, title):
    table = read_table(Path(folder) / "pulse.txt")
    t_charge = read_values(Path(folder) / "stimulus.txt")["t_charge"]
    t = (column(table, "time") - t_charge) * 1e6
    figure, (near, far) = plt.subplots(2, 1, figsize=(7, 6), constrained_layout=True)
    for axis, span in ((near, (-0.5, 2.5)), (far, (-5, t[-1]))):
        axis.plot(t, column(table, "v(shout)"), label="SHOUT")
        axis.plot(t, column(table, "v(xdut.csaout)"), label="CSA output")
        axis.set_xlim(*span)
        axis.set_xlabel("time after the charge (us)")
        axis.set_ylabel("V")
        axis.grid(True, alpha=0.3)
    near.legend()
    near.set_title(title)
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m cairn_shaper.plot RUN_FOLDER OUTPUT.png [TITLE]", file=sys.stderr)
        return 2
    title = argv[2] if len(argv) > 2 else "150 fC pulse"
    pulse_plot(argv[0], argv[1], title)
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
