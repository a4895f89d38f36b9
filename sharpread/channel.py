import argparse
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import skrf
from scipy.linalg import expm
from scipy.optimize import nnls

from sharpread.spice import ROOT, SimulationError

UI = 1 / 12e9
PORT = 40.0
PAD_CAP = 200e-15
NETLIST = ROOT / "benches" / "channel_model.sp"
PLOT = ROOT / "doc" / "channel_loss.png"


def _round(value, digits=6):
    return float(f"{value:.{digits}g}")


def _fit_steps(target, freq, poles):
    """Heights of first-order high-pass steps at the given poles that best follow target."""
    ratio = (freq[:, None] / poles[None, :]) ** 2
    basis = ratio / (1 + ratio)
    scale = np.where(target > 0, target, 1.0)
    heights, _ = nnls(basis / scale[:, None], target / scale)
    return heights


@dataclass(frozen=True)
class Route:
    lines: int = 3
    length: float = 30e-3
    delay: float = 200e-12
    impedance: float = 40.0
    segments: int = 40
    # copper: r(f) = r_dc + r_skin * sqrt(f), per metre
    r_dc: float = 20.0
    r_skin: float = 0.0332
    tan_delta: float = 0.02
    k_inductive: float = 0.04
    k_capacitive: float = 0.03
    skin_poles: tuple = (0.2e9, 1.06e9, 5.65e9, 30e9)
    dielectric_poles: tuple = (1e9, 5e9, 25e9)
    # electrical values are matched to the targets at this frequency
    reference: float = 6e9
    values: dict = field(default=None, compare=False, repr=False)

    def __post_init__(self):
        object.__setattr__(self, "values", self._elements())

    def _elements(self):
        """Element values of one segment, rounded as the netlist prints them."""
        dz = self.length / self.segments
        fit = np.geomspace(0.2e9, 30e9, 200)
        w_ref = 2 * np.pi * self.reference

        skin = []
        if self.r_skin > 0:
            poles = np.array(self.skin_poles)
            heights = _fit_steps(self.r_skin * np.sqrt(fit), fit, poles)
            for height, pole in zip(heights, poles):
                if height > 0:
                    r = _round(height * dz)
                    skin.append((r, _round(r / (2 * np.pi * pole))))

        c_line = self.delay / (self.impedance * self.length)
        dielectric = []
        if self.tan_delta > 0:
            poles = np.array(self.dielectric_poles)
            target = 2 * np.pi * fit * c_line * self.tan_delta
            heights = _fit_steps(target, fit, poles)
            for height, pole in zip(heights, poles):
                if height > 0:
                    r = _round(1 / (height * dz))
                    dielectric.append((r, _round(1 / (2 * np.pi * pole * r))))

        # take the internal inductance and the dielectric capacitance at the reference frequency
        # out of the external values, so the line is exactly 40 ohm and 200 ps there
        z_skin = sum(r * 1j * w_ref * l / (r + 1j * w_ref * l) for r, l in skin)
        y_diel = sum(1j * w_ref * c / (1 + 1j * w_ref * r * c) for r, c in dielectric)
        l_ext = self.impedance * self.delay / self.segments - np.imag(z_skin) / w_ref
        c_self = self.delay / (self.impedance * self.segments) - np.imag(y_diel) / w_ref
        return {
            "dz": dz,
            "r_dc": _round(self.r_dc * dz) if self.r_dc > 0 else 0.0,
            "skin": skin,
            "l_ext": _round(l_ext),
            "mutual": self.k_inductive,
            "c_self": _round(c_self),
            "c_mutual": _round(self.k_capacitive * c_self),
            "dielectric": dielectric,
        }

    # per-segment matrices

    def neighbours(self):
        count = np.zeros(self.lines, dtype=int)
        count[:-1] += 1
        count[1:] += 1
        return count

    def series(self, freq):
        """Series impedance matrix of one segment, shape (frequencies, lines, lines)."""
        v = self.values
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        z_line = v["r_dc"] + sum(r * s * l / (r + s * l) for r, l in v["skin"]) + 0 * s
        coupling = np.eye(self.lines) + v["mutual"] * (np.eye(self.lines, k=1) + np.eye(self.lines, k=-1))
        return z_line[:, None, None] * np.eye(self.lines) + s[:, None, None] * v["l_ext"] * coupling

    def shunt(self, freq, share=1.0):
        """Shunt admittance matrix at one node (share 0.5 at the two ends)."""
        v = self.values
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        y_line = s * v["c_self"] + sum(s * c / (1 + s * r * c) for r, c in v["dielectric"])
        coupling = -(np.eye(self.lines, k=1) + np.eye(self.lines, k=-1))
        y = y_line[:, None, None] * np.eye(self.lines) + s[:, None, None] * v["c_mutual"] * coupling
        return share * y

    def abcd(self, freq, distributed=False):
        """Chain matrix from the far end to the near end, shape (frequencies, 2n, 2n).

        distributed gives the uniform line with the same per-unit-length values, which the
        ladder approaches as the segments shrink.
        """
        n = self.lines
        count = len(np.atleast_1d(freq))
        unit = np.broadcast_to(np.eye(n), (count, n, n))
        zero = np.zeros((count, n, n), dtype=complex)
        if distributed:
            z = self.series(freq) * self.segments
            y = self.shunt(freq) * self.segments
            return expm(np.block([[zero, z], [y, zero]]))

        def series_step(z):
            return np.block([[unit, z], [zero, unit]])

        def shunt_step(y):
            return np.block([[unit, zero], [y, unit]])

        z = series_step(self.series(freq))
        edge = shunt_step(self.shunt(freq, 0.5))
        inner = shunt_step(self.shunt(freq))
        chain = edge
        for index in range(self.segments):
            chain = chain @ z
            chain = chain @ (edge if index == self.segments - 1 else inner)
        return chain

    def transfer(self, freq, source=PORT, load=PORT, pad=PAD_CAP, distributed=False):
        """Near-end voltage per volt of incident wave, indexed [frequency, near line, driven line].

        Every line has a source resistance at the far end and a load with the pad capacitance at
        the near end, so [:, i, i] is S21 of line i in the port impedance when source = load.
        """
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        n = self.lines
        chain = self.abcd(freq, distributed)
        a, b, c, d = chain[:, :n, :n], chain[:, :n, n:], chain[:, n:, :n], chain[:, n:, n:]
        y_load = (1 / load + 2j * np.pi * freq * pad)[:, None, None] * np.eye(n)
        source = np.broadcast_to(source, freq.shape)[:, None, None]
        drive = (a + b @ y_load) + source * (c + d @ y_load)
        return 2 * np.linalg.inv(drive)


DQ = Route()
WCK = replace(DQ, lines=2)

DRIVER_CURRENT = 6e-3
DRIVER_CAP = 200e-15
DRIVER_RESISTANCE = 5e3
EDGE = 20e-12


def s_parameters(freq, route=DQ, pad=PAD_CAP):
    """S-parameters in 40 ohm of the route with the pad at each near end, far-end ports first."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    n = route.lines
    chain = route.abcd(freq)
    a, b, d = chain[:, :n, :n], chain[:, :n, n:], chain[:, n:, n:]
    inverse = np.linalg.inv(b)
    # the route is reciprocal, so the far-to-near block is the transpose of the near-to-far one;
    # C - D B^-1 A would cancel to rounding noise far above the ladder's cutoff
    y_pad = (2j * np.pi * freq * pad)[:, None, None] * np.eye(n)
    y = np.block([[d @ inverse, -np.swapaxes(inverse, 1, 2)], [-inverse, inverse @ a + y_pad]])
    return skrf.network.y2s(y, PORT)


def victim(freq, route=DQ):
    """Victim S21 and the far-end crosstalk from each aggressor, keyed by name."""
    s = s_parameters(freq, route)
    middle = route.lines // 2
    near = route.lines + middle
    return {"victim": s[:, near, middle], "aggressor1": s[:, near, 0], "aggressor2": s[:, near, route.lines - 1]}


def driver_transfer(freq, route=DQ):
    """Near-end voltage per ampere sunk by the far-end drivers, indexed like Route.transfer.

    The near end is terminated in 40 ohm and loaded by the pad, as in the lane.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    source = 1 / (1 / DRIVER_RESISTANCE + 2j * np.pi * freq * DRIVER_CAP)
    return -0.5 * source[:, None, None] * route.transfer(freq, source=source)


def peak_times(route=DQ):
    """Times of the victim's and the crosstalk's largest excursion after a 1-UI driver pulse.

    Both count from the start of the pulse's first edge, and the crosstalk is that of one aggressor.
    """
    middle = route.lines // 2
    times = []
    for driven in (middle, 0):
        time, wave = pulse_response(transfer=lambda f: driver_transfer(f, route)[:, middle, driven],
                                    rise=EDGE, start=0.0)
        times.append(time[int(np.argmax(np.abs(wave)))])
    return tuple(times)


def loss_db(freq, route=DQ):
    return -20 * np.log10(np.abs(victim(freq, route)["victim"]))


def group_delay(freq, h):
    phase = np.unwrap(np.angle(h))
    return -np.gradient(phase, 2 * np.pi * np.asarray(freq))


def trapezoid(freq, width=UI, rise=20e-12, start=0.0):
    """Spectrum of a unit pulse of the given 50% width whose first ramp begins at start."""
    freq = np.asarray(freq, dtype=float)
    shift = np.exp(-2j * np.pi * freq * (start + (width + rise) / 2))
    return width * np.sinc(freq * width) * np.sinc(freq * rise) * shift


def pulse_response(transfer=None, width=UI, rise=20e-12, start=50e-12, window=8e-9, step=0.25e-12,
                   route=DQ, key="victim"):
    """Response to a 1 V incident pulse of the given width, by inverse FFT.

    transfer is a function of frequency giving the complex response; by default the route's victim
    S21 (or the crosstalk named by key).
    """
    points = int(round(window / step))
    freq = np.fft.rfftfreq(points, step)
    if transfer is None:
        h = victim(freq, route)[key]
    else:
        h = transfer(freq)
    spectrum = h * trapezoid(freq, width, rise, start) / step
    time = np.arange(points) * step
    return time, np.fft.irfft(spectrum, points)


def read_ac(path, names):
    """Complex columns of an ngspice wrdata file of an AC run, keyed by name with 'freq' first."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    if not path.read_text().strip():
        raise SimulationError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path} is garbled: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != 3 * len(names):
        raise SimulationError(f"{path} has shape {data.shape}, expected {3 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or np.any(data[:, 0::3] != freq[:, None]):
        raise SimulationError(f"{path} has a frequency column out of order")
    columns = {"freq": freq}
    for index, name in enumerate(names):
        columns[name] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return columns


def at(freq, values, target):
    """Value at one frequency of a sweep, which must contain it."""
    freq = np.asarray(freq)
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e-6 * target:
        raise SimulationError(f"the sweep has no point at {target:.4g} Hz")
    return values[index]


# netlist

def _section_lines(route, name, share):
    n = route.lines
    v = route.values
    out = []
    if share is None:
        near = [f"b{i + 1}" for i in range(n)]
        out.append(f".subckt {name}_series {' '.join(f'a{i + 1}' for i in range(n))} {' '.join(near)}")
        for i in range(n):
            line = i + 1
            nodes = [f"a{line}"] + [f"s{line}_{k}" for k in range(len(v["skin"]) + 1)] + [f"b{line}"]
            out.append(f"L{line} {nodes[0]} {nodes[1]} {v['l_ext']:.6g}")
            for k, (r, l) in enumerate(v["skin"]):
                out.append(f"Rs{line}_{k + 1} {nodes[k + 1]} {nodes[k + 2]} {r:.6g}")
                out.append(f"Ls{line}_{k + 1} {nodes[k + 1]} {nodes[k + 2]} {l:.6g}")
            out.append(f"R{line} {nodes[-2]} {nodes[-1]} {v['r_dc']:.6g}")
        for i in range(n - 1):
            out.append(f"K{i + 1} L{i + 1} L{i + 2} {v['mutual']:.6g}")
        out.append(f".ends {name}_series")
        return out

    suffix = "shunt" if share == 1 else "edge"
    out.append(f".subckt {name}_{suffix} {' '.join(f'a{i + 1}' for i in range(n))} gnd")
    neighbours = route.neighbours()
    for i in range(n):
        line = i + 1
        c_ground = share * (v["c_self"] - neighbours[i] * v["c_mutual"])
        out.append(f"C{line} a{line} gnd {c_ground:.6g}")
        for k, (r, c) in enumerate(v["dielectric"]):
            out.append(f"Rd{line}_{k + 1} a{line} d{line}_{k + 1} {r / share:.6g}")
            out.append(f"Cd{line}_{k + 1} d{line}_{k + 1} gnd {c * share:.6g}")
    for i in range(n - 1):
        out.append(f"Cm{i + 1}_{i + 2} a{i + 1} a{i + 2} {share * v['c_mutual']:.6g}")
    out.append(f".ends {name}_{suffix}")
    return out


def _route_lines(route, name, ports):
    n = route.lines
    far, near = ports[:n], ports[n:2 * n]
    nodes = [far] + [[f"m{k}_{i + 1}" for i in range(n)] for k in range(1, route.segments)] + [near]
    out = [f".subckt {name} {' '.join(ports)} gnd", f"Xfar {' '.join(far)} gnd {name}_edge"]
    for k in range(route.segments):
        out.append(f"Xs{k + 1} {' '.join(nodes[k])} {' '.join(nodes[k + 1])} {name}_series")
        if k < route.segments - 1:
            out.append(f"Xp{k + 1} {' '.join(nodes[k + 1])} gnd {name}_shunt")
    out.append(f"Xnear {' '.join(near)} gnd {name}_edge")
    out.append(f".ends {name}")
    return out


def _check_segment_values(route):
    v = route.values
    if v["c_self"] - 2 * v["c_mutual"] <= 0 or v["l_ext"] <= 0:
        raise ValueError("coupling leaves a negative ground capacitance or external inductance")


def netlist(dq=DQ, wck=WCK):
    for route in (dq, wck):
        _check_segment_values(route)
    v = dq.values
    out = [
        "* generated by python3 -m sharpread.channel; do not edit by hand",
        f"* {dq.segments} segments of {v['dz'] * 1e3:.3g} mm, {dq.delay * 1e12:.0f} ps, {dq.impedance:.0f} ohm",
        "* bench model: its values do not follow res_scale, cap_scale or wire_cap",
        "",
    ]
    for route, name, ports in (
        (dq, "channel_dq", ["far_a1", "far_v", "far_a2", "near_a1", "near_v", "near_a2"]),
        (wck, "channel_wck", ["far_t", "far_c", "near_t", "near_c"]),
    ):
        out += _section_lines(route, name, None) + [""]
        out += _section_lines(route, name, 1) + [""]
        out += _section_lines(route, name, 0.5) + [""]
        out += _route_lines(route, name, ports) + [""]
    out += [
        ".subckt pad_esd pad gnd",
        f"C1 pad gnd {PAD_CAP:.6g}",
        ".ends pad_esd",
        "",
        "* ctrl is 0 to 1 V, 1 sinks the full current",
        ".subckt far_driver ctrl out gnd",
        "G1 out gnd ctrl gnd 6m",
        "C1 out gnd 200f",
        "R1 out gnd 5k",
        ".ends far_driver",
        "",
    ]
    return "\n".join(out)


# summary and plot

def summary(route=DQ):
    v = route.values
    dz = v["dz"]
    freq = np.array([1e9, 3e9, 6e9, 12e9, 20e9])
    loss = loss_db(freq, route)
    uniform = -20 * np.log10(np.abs(route.transfer(freq, distributed=True)[:, 1, 1]))
    time, pulse = pulse_response(route=route)
    _, first = pulse_response(route=route, key="aggressor1")
    _, second = pulse_response(route=route, key="aggressor2")
    peak = int(np.argmax(pulse))
    result = {
        "segments": route.segments,
        "segment_mm": dz * 1e3,
        "l_ext_nh_per_mm": v["l_ext"] / dz * 1e6,
        "k_inductive": v["mutual"],
        "c_self_ff_per_mm": v["c_self"] / dz * 1e12,
        "c_mutual_ff_per_mm": v["c_mutual"] / dz * 1e12,
        "r_dc_ohm_per_mm": v["r_dc"] / dz * 1e-3,
    }
    for f in (1e9, 6e9, 20e9):
        z = route.series([f])[0, 1, 1] / dz
        y = route.shunt([f])[0, 1, 1] / dz
        label = f"{f / 1e9:g}ghz"
        result[f"r_{label}_ohm_per_mm"] = z.real * 1e-3
        result[f"l_{label}_nh_per_mm"] = z.imag / (2 * np.pi * f) * 1e6
        result[f"c_{label}_ff_per_mm"] = y.imag / (2 * np.pi * f) * 1e12
        result[f"tan_delta_{label}"] = y.real / y.imag
        result[f"impedance_{label}"] = abs(np.sqrt(z / y))
        result[f"delay_{label}_ps"] = np.imag(np.sqrt(z * y)) / (2 * np.pi * f) * route.length * 1e12
    for f, value, ideal in zip(freq, loss, uniform):
        result[f"loss_{f / 1e9:g}ghz_db"] = value
        result[f"ladder_error_{f / 1e9:g}ghz_db"] = value - ideal
    _, driven = pulse_response(transfer=lambda f: DRIVER_CURRENT * driver_transfer(f, route)[:, 1, 1], start=0.0)
    _, coupled = pulse_response(transfer=lambda f: DRIVER_CURRENT * driver_transfer(f, route)[:, 1, 0], start=0.0)
    victim_time, crosstalk_time = peak_times(route)
    result.update({
        "driver_pulse_mv": driven.min() * 1e3,
        "driver_crosstalk_peak_mv": np.max(np.abs(coupled)) * 1e3,
        "driver_crosstalk_peak_pct": 100 * np.max(np.abs(coupled)) / abs(driven.min()),
        "driver_victim_peak_ps": victim_time * 1e12,
        "driver_crosstalk_peak_ps": crosstalk_time * 1e12,
        "pulse_peak": pulse[peak],
        "pulse_peak_ps": time[peak] * 1e12,
        "crosstalk_peak_pct": 100 * np.max(np.abs(first)) / pulse[peak],
        "crosstalk_both_peak_pct": 100 * np.max(np.abs(first + second)) / pulse[peak],
        "crosstalk_at_cursor_pct": 100 * first[peak] / pulse[peak],
    })
    return result


def plot(path=PLOT, route=DQ):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(10e6, 20e9, 2000)
    h = victim(freq, route)
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(freq / 1e9, 20 * np.log10(np.abs(h["victim"])), label="victim S21")
    axis.plot(freq / 1e9, 20 * np.log10(np.abs(h["aggressor1"])), label="far-end crosstalk, one aggressor")
    axis.plot(freq / 1e9, 20 * np.log10(np.abs(h["aggressor1"] + h["aggressor2"])),
              label="far-end crosstalk, both aggressors")
    loss6 = loss_db([6e9], route)[0]
    axis.axvline(6, color="grey", linestyle=":")
    axis.annotate(f"{loss6:.2f} dB at 6 GHz", (6, -loss6), xytext=(7, -loss6 + 6),
                  arrowprops={"arrowstyle": "->"})
    axis.set_xlim(0, 20)
    axis.set_ylim(-60, 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("magnitude (dB)")
    axis.set_title("DQ route from the channel model, 40 ohm ports, 200 fF pad", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m sharpread.channel")
    parser.add_argument("--write", action="store_true", help="write the netlist and the loss plot")
    args = parser.parse_args()
    for key, value in summary().items():
        print(f"{key:24s} {value:.6g}")
    if args.write:
        NETLIST.write_text(netlist())
        plot()
        print(f"wrote {NETLIST.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
