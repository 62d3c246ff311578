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


def pam3_eye(t, v, instants, symbols, thresholds, title, path):
    """v(inp) folded on each symbol's sampling instant, coloured by symbol, with the four effective thresholds."""
    colours = {0: "tab:blue", 1: "tab:green", 2: "tab:red"}
    symbols = np.asarray(symbols)
    if len(instants) != len(symbols) or not len(symbols) or not set(np.unique(symbols)) <= set(colours):
        raise ValueError("a PAM3 eye needs one symbol of 0, 1 or 2 for each sampling instant")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    span = np.linspace(-UI, UI, 161)
    for instant, symbol in zip(instants, symbols):
        window = np.interp(instant + span, t, v)
        axes.plot(span * 1e12, window * 1e3, color=colours[int(symbol)], linewidth=0.4, alpha=0.5)
    # the even and odd thresholds lie close together, so their labels go on opposite sides
    for index, (name, level) in enumerate(thresholds.items()):
        axes.axhline(level * 1e3, color="grey", linewidth=0.6, linestyle="--")
        side = UI if index % 4 < 2 else -UI
        axes.annotate(name, (side * 1e12, level * 1e3), fontsize=7, ha="right" if side > 0 else "left", va="bottom")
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


def sbr_departure(indices, bits, values, model_values, sbr_values, worst, title, path, span=30):
    """Sampled v(inp) of the schematic, the MER model and the SBR prediction over `span` bits around `worst`."""
    first = int(np.clip(worst - span // 2, 0, max(len(values) - span, 0)))
    shown = slice(first, first + span)
    x = np.asarray(indices)[shown]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": (3, 2)})
    for series, label, style in ((values, "schematic", dict(color="black", marker="o", markersize=4)),
                                 (model_values, "MER model", dict(color="tab:blue", marker="x", markersize=5)),
                                 (sbr_values, "SBR", dict(color="tab:red", marker="+", markersize=7))):
        top.plot(x, np.asarray(series)[shown] * 1e3, linewidth=0.6, label=label, **style)
    for index, bit in zip(x, np.asarray(bits)[shown]):
        top.annotate(str(bit), (index, 0), xycoords=("data", "axes fraction"), xytext=(0, 3),
                     textcoords="offset points", ha="center", fontsize=6)
    top.axvline(indices[worst], color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("v(inp) (mV)")
    top.legend(fontsize=7, loc="best")
    top.set_title(title, fontsize=9)

    for series, color in ((model_values, "tab:blue"), (sbr_values, "tab:red")):
        error = (np.asarray(series) - np.asarray(values))[shown] * 1e3
        bottom.plot(x, error, color=color, marker=".", linewidth=0.6)
    bottom.axhline(0.0, color="grey", linewidth=0.6)
    bottom.axvline(indices[worst], color="grey", linewidth=0.6, linestyle="--")
    bottom.set_xlabel("bit index (the sent bits run along the foot of the upper panel)")
    bottom.set_ylabel("minus schematic (mV)")
    figure.tight_layout()
    save_small(figure, path)
