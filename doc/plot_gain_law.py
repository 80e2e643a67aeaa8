import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def main(run_folder, label, output):
    figure, (law, prediction) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        path = os.path.join(run_folder, "linearity", corner, "linearity.dat")
        if not os.path.isfile(path):
            sys.exit(f"{path}: no such file")
        vctrl, gain = np.loadtxt(path, unpack=True)
        law.plot(vctrl, gain, marker=".", label=corner)
    law.axhline(-21, color="grey", linestyle=":")
    law.axhline(27, color="grey", linestyle=":")
    law.set_xlabel("VCTRL (V)")
    law.set_ylabel("gain at 4.092 MHz (dB)")
    law.set_title("Gain law")
    law.grid(True, alpha=0.3)
    law.legend(fontsize=8)
    for corner in CORNERS:
        path = os.path.join(run_folder, "atp", corner, "atp.dat")
        if not os.path.isfile(path):
            sys.exit(f"{path}: no such file")
        vctrl, reading, gain = np.loadtxt(path, unpack=True)
        middle = np.flatnonzero(np.isclose(vctrl, 0.55))[0]
        error = 60 * np.log10(reading / reading[middle]) - (gain - gain[middle])
        prediction.plot(vctrl, error, marker="o", label=corner)
    prediction.axhspan(-0.75, 0.75, color="green", alpha=0.1)
    prediction.set_xlabel("VCTRL (V)")
    prediction.set_ylabel("ATP prediction less gain change (dB)")
    prediction.set_title("ATP prediction error")
    prediction.grid(True, alpha=0.3)
    prediction.legend(fontsize=8)
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_gain_law.py RUN_SPEC_FOLDER 'LABEL' OUTPUT.png")
    main(*sys.argv[1:])
