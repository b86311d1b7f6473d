# Datasheet curves
#
# Run from the project root after a sign-off run, with the run's name:
#   python3 doc/plot_curves.py build/signoff/lna/spec "signoff run signoff/lna.toml, commit abc1234"
# It reads ac/CORNER/curves.dat and noise/CORNER/nf.dat, which the ac and
# noise post scripts write, and writes doc/gain_nf_s11.png and doc/balance.png.

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow", "fast", "fast_low"]
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red", "fast_low": "tab:orange"}


def read_curves(path):
    if not os.path.isfile(path):
        sys.exit(f"missing file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    if not rows or any(len(row) != len(header) for row in rows):
        sys.exit(f"{path} is empty or garbled")
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


def band(axis, limit=None):
    axis.axvspan(0.3, 2.5, color="0.93", zorder=0)
    if limit is not None:
        axis.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    axis.grid(True, linewidth=0.3)
    axis.set_xlim(0.1, 3.0)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_curves.py RUN_SPEC_FOLDER RUN_NAME")
    folder, run = sys.argv[1], sys.argv[2]
    ac = {corner: read_curves(os.path.join(folder, "ac", corner, "curves.dat")) for corner in CORNERS}
    nf = {corner: read_curves(os.path.join(folder, "noise", corner, "nf.dat")) for corner in CORNERS}

    # gain, NF and S11
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    for corner in CORNERS:
        ghz = [f / 1e9 for f in ac[corner]["frequency"]]
        axes[0].plot(ghz, ac[corner]["gain_db"], color=COLOURS[corner], label=corner)
        axes[2].plot(ghz, ac[corner]["s11_db"], color=COLOURS[corner])
        axes[1].plot([f / 1e9 for f in nf[corner]["frequency"]], nf[corner]["nf_db"], color=COLOURS[corner])
    band(axes[0], 13)
    band(axes[1], 4.5)
    band(axes[2], -8)
    axes[0].set_ylabel("gain (dB)")
    axes[1].set_ylabel("NF (dB)")
    axes[2].set_ylabel("S11 (dB)")
    axes[2].set_xlabel("frequency (GHz)")
    axes[0].legend(ncol=4, fontsize=8, loc="lower center")
    axes[0].set_title(f"Extracted core, schematic bias blocks\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/gain_nf_s11.png", dpi=80)

    # balance
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        ghz = [f / 1e9 for f in ac[corner]["frequency"]]
        axes[0].plot(ghz, ac[corner]["imbalance_db"], color=COLOURS[corner], label=corner)
        axes[1].plot(ghz, ac[corner]["phase_deg"], color=COLOURS[corner])
    band(axes[0])
    band(axes[1])
    # mark the limits, which hold at 2.5 GHz
    axes[0].plot([2.5, 2.5], [-1, 1], color="0.4", linewidth=4, alpha=0.4, label="limit at 2.5 GHz")
    axes[1].plot([2.5, 2.5], [172, 188], color="0.4", linewidth=4, alpha=0.4)
    axes[0].set_ylabel("|OUTP| / |OUTN| (dB)")
    axes[1].set_ylabel("phase OUTP - OUTN (deg)")
    axes[1].set_xlabel("frequency (GHz)")
    axes[0].legend(ncol=4, fontsize=8, loc="upper left")
    axes[0].set_title(f"Extracted core, schematic bias blocks\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/balance.png", dpi=80)


main()
