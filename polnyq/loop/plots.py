"""PNG plots of the loop study."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from polnyq.loop import diagram, spectrum  # noqa: E402


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def folding_table(rows, delta, path):
    osrs = [row.osr for row in rows]
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    axes.semilogx(osrs, [row.conventional for row in rows], "o-", color="tab:blue",
                  label="conventional, delta 0")
    axes.semilogx(osrs, [row.conventional_delta for row in rows], "o--", color="tab:blue",
                  label=f"conventional, delta {delta:.2%}")
    axes.semilogx(osrs, [row.modified for row in rows], "s-", color="tab:red",
                  label="type II, delta 0")
    axes.semilogx(osrs, [row.modified_delta for row in rows], "s--", color="tab:red",
                  label=f"type II, delta {delta:.2%}")
    axes.set_xscale("log", base=2)
    axes.set_xticks(osrs, [str(osr) for osr in osrs])
    axes.set_xlabel("OSR")
    axes.set_ylabel("in-band SQNR (dB)")
    axes.set_title("Single-bit loops, half-scale sine")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    return _save(figure, path)


def multibit(osrs, curves, linear, delta, path):
    """curves: {(label, bits): SQNR at delta}; linear: {"shaped": [...], "folded": [...]}."""
    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    styles = {"conventional": ("o-", "tab:blue"), "modified": ("s-", "tab:red")}
    shades = {1: 1.0, 3: 0.7, 5: 0.45}
    for (label, bits), values in sorted(curves.items()):
        marker, color = styles[label]
        name = "conventional" if label == "conventional" else "type II"
        axes.plot(osrs, values, marker, color=color, alpha=shades.get(bits, 1.0),
                  label=f"{name}, {bits} bit")
    axes.plot(osrs, linear["shaped"], ":", color="black", label="5 bit, shaped noise alone (2)")
    axes.plot(osrs, linear["folded"], "-.", color="black", label="5 bit, folded noise alone (9)")
    axes.set_xscale("log", base=2)
    axes.set_xticks(osrs, [str(osr) for osr in osrs])
    axes.set_xlabel("OSR")
    axes.set_ylabel("in-band SQNR (dB)")
    axes.set_title(f"Double sampling, delta {delta:.2%}, half-scale sine")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    return _save(figure, path)


def ntf(loop, title, path):
    """|NTF(z)| and the folded |NTF(-z)| on the unit circle, as in the paper's Figs. 6 and 7."""
    top, bottom = diagram.polynomials(diagram.transfer(loop)[0])
    frequency = np.linspace(0.0, 0.5, 1001)
    omega = 2 * np.pi * frequency
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for row, (shift, label) in enumerate(((0.0, "|NTF(z)|"), (np.pi, "|NTF(-z)|"))):
        magnitude = np.abs(spectrum.response(top, bottom, omega + shift))
        axes[row].plot(frequency, magnitude, color="tab:blue")
        axes[row].set_ylabel(label)
        axes[row].grid(True, alpha=0.3)
    axes[1].set_xlabel("f / fs")
    axes[0].set_title(title)
    return _save(figure, path)
