"""Figures for doc/: statistical eye, bathtub and training trace, each a PNG of about 800 x 500."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kakrx.model.reference import STATES  # noqa: E402

SIZE = (8, 5)
DPI = 100
FLOOR = 1e-18


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def statistical_eye(eye_map, path, title="Statistical eye at the even latch input"):
    """log10 of the eye map's probability over time and voltage, with its ber contour."""
    if eye_map.probability.shape != (eye_map.voltages.size, eye_map.offsets.size) or eye_map.offsets.size < 2:
        raise ValueError("the eye map's probability does not span its voltages and offsets")
    figure, axes = plt.subplots(figsize=SIZE)
    level = np.log10(np.clip(eye_map.probability, FLOOR, 1.0))
    voltage = eye_map.voltages * 1e3
    shading = axes.pcolormesh(eye_map.offsets, voltage, level, shading="auto", cmap="viridis",
                              vmin=np.log10(FLOOR), vmax=0)
    axes.contour(eye_map.offsets, voltage, level, levels=[np.log10(eye_map.ber)], colors="white", linewidths=1.5)
    figure.colorbar(shading, ax=axes, label="log10 probability")
    reach = np.abs(voltage[(level > np.log10(FLOOR)).any(axis=1)]).max(initial=voltage.max())
    axes.set_ylim(-reach, reach)
    axes.set_xlabel("sampling time offset (UI)")
    axes.set_ylabel("latch input (mV)")
    axes.set_title(f"{title}, white: {eye_map.ber:g} contour")
    _save(figure, path)


def bathtub(found, path, title="Bathtub at threshold 0"):
    if found.ratio.shape != found.offsets.shape or found.offsets.size < 2:
        raise ValueError("the bathtub's ratio does not span its offsets")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogy(found.offsets, np.clip(found.ratio, FLOOR, 1.0), color="tab:blue")
    axes.axhline(found.ber, color="tab:red", linestyle="--", label=f"{found.ber:g}")
    axes.set_ylim(FLOOR, 1.0)
    axes.set_xlabel("sampling time offset (UI)")
    axes.set_ylabel("bit error ratio")
    axes.set_title(f"{title}, margin {found.margin:.3f} UI")
    axes.legend(loc="upper center")
    axes.grid(True, which="major", alpha=0.3)
    _save(figure, path)


def training(trace, path, title="Training on the plant", optimum=None):
    """Codes against word count, with the state on a second axis and the optimum dashed."""
    if trace.words.size == 0:
        raise ValueError("the trace holds no words")
    figure, axes = plt.subplots(figsize=SIZE)
    names = ("tap", "level", "trim_even", "trim_odd", "trim_error")
    for name, colour in zip(names, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")):
        axes.step(trace.words, trace.codes[name], where="post", color=colour, label=name)
        if optimum is not None and name in optimum:
            axes.axhline(optimum[name], color=colour, linestyle="--", linewidth=0.8)
    axes.set_ylim(-1, 64)
    axes.set_xlabel("word")
    axes.set_ylabel("code")
    state = axes.twinx()
    state.step(trace.words, trace.state, where="post", color="grey", linewidth=0.8)
    state.set_yticks(list(STATES.values()), list(STATES))
    state.set_ylim(-0.5, 7.5)
    axes.legend(loc="upper center", ncol=5)
    axes.set_title(title)
    _save(figure, path)
