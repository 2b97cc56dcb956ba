"""Eye diagram plot."""

import numpy as np

from .eye import waveform

POINTS_PER_UI = 200


def write_eye(path, time, value, instants, ui, window=None, title=None):
    """Write a PNG of value folded on one UI centred on each sampling instant."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    time, value = waveform(time, value, "eye")
    instants = np.asarray(instants, dtype=float)
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")

    # Keep instants whose whole UI lies in the record and the window
    start, stop = (time[0], time[-1]) if window is None else window
    start = max(start, time[0])
    stop = min(stop, time[-1])
    chosen = instants[(instants - ui / 2 >= start) & (instants + ui / 2 <= stop)]
    if len(chosen) == 0:
        raise ValueError("no sampling instant with a whole UI inside the record")

    # Resample one UI around each instant
    offset = np.linspace(-0.5, 0.5, POINTS_PER_UI + 1)
    traces = np.interp(chosen[:, None] + offset[None, :] * ui, time, value)
    segments = np.stack([np.broadcast_to(offset, traces.shape), traces * 1e3], axis=-1)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.add_collection(LineCollection(segments, linewidths=0.6, colors="tab:blue", alpha=0.3))
    axes.axvline(0.0, color="black", linestyle="--", linewidth=0.8)
    axes.axhline(0.0, color="gray", linewidth=0.5)
    axes.set_xlim(-0.5, 0.5)
    limit = max(1.1 * np.max(np.abs(traces)) * 1e3, 1.0)
    axes.set_ylim(-limit, limit)
    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(title or f"{len(chosen)} sampling instants")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return len(chosen)
