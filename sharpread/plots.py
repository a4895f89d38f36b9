import numpy as np

from sharpread import eye


def eye_plot(path, table, vdd, unit, settle_from, title):
    """Summer outputs of both paths folded on their own sampling edges, 2 UI wide."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (path_name, clock) in zip(axes, (("even", "v(xlane.clk)"), ("odd", "v(xlane.clkb)"))):
        edges = eye.crossings(time, table[clock], vdd / 2, rising=True)
        edges = edges[(edges > settle_from + unit) & (edges < time[-1] - unit)]
        wave = table[f"v(xlane.sum_{path_name}_p)"] - table[f"v(xlane.sum_{path_name}_n)"]
        offsets = np.linspace(-unit, unit, 161)
        for edge in edges:
            axis.plot(offsets * 1e12, np.interp(edge + offsets, time, wave) * 1e3, color="tab:blue",
                      linewidth=0.5, alpha=0.4)
        axis.axvline(0, color="gray", linestyle=":")
        axis.set_title(f"{path_name} summer", fontsize=9)
        axis.set_xlabel("time from slicer clock edge (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("outp - outn (mV)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
