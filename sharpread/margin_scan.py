import argparse
import sys
from pathlib import Path

import numpy as np

from sharpread import model


def scan(responses, noise_v=model.NOISE_V, q=model.Q):
    """Vertical margin at 1e-12 over the sampling phase, at the model's settings and worst aggressors.

    Returns offsets from the eye centre (UI), the margin of the worse half at the centred threshold
    less q*noise_v (V), the sampling offsets of the even and odd slicer at the chosen code (UI), and
    the settings.
    """
    corner = model._corner(responses)
    ctle, dfe = model.choose_settings(corner)
    eye = model.Eye(corner, ctle, dfe)
    delays = model.worst_phases(corner, ctle, dfe, eye)[0]
    one_low, zero_high = eye.levels(delays)
    threshold = eye.centred_threshold(one_low, zero_high)
    window = eye.window()
    unit = corner.unit
    offsets = (eye.offsets[window] - eye.centre) / unit
    slack = np.minimum(one_low - threshold, threshold - zero_high)[window] - q * noise_v
    code = model.best_code(corner, ctle, dfe, delays=delays)
    samples = tuple((float(eye.offset_of(edges[code])) - eye.centre) / unit for edges in (corner.clk, corner.clkb))
    return offsets, slack, samples, {"ctle": ctle, "dfe": dfe, "pi": code}


def plot(path, scans, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.4))
    for (name, (offsets, slack, samples, codes)), colour in zip(scans.items(), ("tab:blue", "tab:red", "tab:green")):
        axis.plot(offsets, slack * 1e3, color=colour,
                  label=f"{name} (CTLE {codes['ctle']}, DFE {codes['dfe']}, code {codes['pi']})")
        for sample in samples:
            axis.axvline(sample, color=colour, linestyle=":", linewidth=0.8)
    axis.axhline(0, color="gray", linewidth=0.8)
    axis.set_xlabel("sampling phase from the eye centre (UI)")
    axis.set_ylabel("vertical margin at 1e-12 (mV)")
    axis.set_xlim(-0.5, 0.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower center")
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="margin scan of the model over the sampling phase")
    parser.add_argument("responses", nargs="+", help="NAME=PATH of a responses.json written by the characterisation")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="model margin scan, aggressors at their worst phase, centred threshold")
    args = parser.parse_args(argv)
    scans = {}
    for entry in args.responses:
        name, found, path = entry.partition("=")
        if not found:
            parser.error(f"{entry} is not NAME=PATH")
        offsets, slack, samples, codes = scan(model.load(Path(path)))
        scans[name] = (offsets, slack, samples, codes)
        width = float(np.ptp(offsets[slack > 0])) if (slack > 0).any() else 0.0
        print(f"{name}: peak margin {slack.max() * 1e3:.1f} mV, open over {width:.3f} UI, codes {codes}")
    plot(args.out, scans, args.title)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.ModelError as error:
        print(f"margin scan failed: {error}", file=sys.stderr)
        sys.exit(1)
