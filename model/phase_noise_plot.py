import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAMES = {"reference": "reference x 24", "tank": "tank", "injector": "injector", "filter": "loop filter",
         "pulse": "pulse ramps"}


def plot(record, path):
    offsets = np.asarray(record["offset_hz"])
    levels = record["l_dbc_hz"]
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    total = 10 * np.log10(sum(10 ** (np.asarray(value) / 10) for value in levels.values()))
    for name, value in levels.items():
        if np.max(value) < -170:
            continue
        label = f"{NAMES.get(name, name)}, {record['jitter_ps'][name]:.3f} ps"
        axes.semilogx(offsets, value, label=label, linewidth=1.2)
    axes.semilogx(offsets, total, color="black", linewidth=1.6, label="sum of these")
    parts = record["jitter_ps"]
    axes.set_title(f"Output phase noise by source at {record['corner']}, estimate (model)\n"
                   f"10 kHz to 50 MHz: {parts['total']:.3f} ps with pump {parts['pump']:.3f}, sclk"
                   f" {parts['sclk']:.3f} and dither {parts['dither']:.3f} ps", fontsize=9)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -90)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model bench's phase noise by source.")
    parser.add_argument("record", type=Path, help="noise/phase_noise.json of a model bench run")
    parser.add_argument("image", type=Path)
    arguments = parser.parse_args(argv)
    plot(json.loads(arguments.record.read_text()), arguments.image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
