"""Small PNG plots of the lane for the datasheet."""

import io

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from dilinkscan.lanedeck import UI  # noqa: E402


def lane_eye(t, v, instants, bits, thresholds, title, path):
    """v(inp) folded on each bit's own sampling instant, with the four effective thresholds."""
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    span = np.linspace(-UI, UI, 161)
    for instant, bit in zip(instants, bits):
        window = np.interp(instant + span, t, v)
        axes.plot(span * 1e12, window * 1e3, color="tab:red" if bit else "tab:blue", linewidth=0.4, alpha=0.5)
    for name, level in thresholds.items():
        axes.axhline(level * 1e3, color="grey", linewidth=0.6, linestyle="--")
        axes.annotate(name, (UI * 1e12, level * 1e3), fontsize=7, ha="right", va="bottom")
    axes.axvline(0.0, color="black", linewidth=0.6)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("v(inp) (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    save_small(figure, path)


def save_small(figure, path):
    """A palette PNG, a tenth of the size of matplotlib's own."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
