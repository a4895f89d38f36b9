import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sharpread import spice  # noqa: E402

CELLS = ["circuits/bias_gen.sp", "circuits/dll_cp.sp"]
# settled control voltage of the clock bench (python3 benches/clock.py) at each corner
LOCK = {"tt": 0.3467, "ss": 0.3676, "ff": 0.3351}
# the sweep spans every corner's lock point, so each corner is checked over the whole range
STEP = 0.005
LOW = round(np.floor((min(LOCK.values()) - 0.02) / STEP) * STEP, 4)
HIGH = round(np.ceil((max(LOCK.values()) + 0.02) / STEP) * STEP, 4)
NAMES = ["up", "dn", "source_margin", "sink_margin"]

DECK = """dll charge pump currents
.include {header}
{netlist}
vsupply vdd 0 {{vdd}}
vreset reset_dll 0 0

* one pump sourcing and one sinking, each with its own bias and its inputs through two inverters
von on 0 {{vdd}}
N1 up_mid on vdd vdd pmos_lvt nfin=2
N2 up_mid on 0 0 nmos_lvt nfin=2
N3 up_pump up_mid vdd vdd pmos_lvt nfin=2
N4 up_pump up_mid 0 0 nmos_lvt nfin=2
N5 dn_mid on vdd vdd pmos_lvt nfin=2
N6 dn_mid on 0 0 nmos_lvt nfin=2
N7 dn_pump dn_mid vdd vdd pmos_lvt nfin=2
N8 dn_pump dn_mid 0 0 nmos_lvt nfin=2
xbias_up nbias_up vdd 0 bias_gen
xbias_dn nbias_dn vdd 0 bias_gen
xup up_pump 0 reset_dll vctrl_up nbias_up vdd 0 dll_cp
xdn 0 dn_pump reset_dll vctrl_dn nbias_dn vdd 0 dll_cp

* the loop capacitor's voltage, held and swept, with a meter to each pump
vhold hold 0 0
vmeter_up hold vctrl_up 0
vmeter_dn hold vctrl_dn 0
.control
save all @n.xup.n5[vdssat] @n.xdn.n14[vdssat]
dc vhold {low} {high} {step}
let up = -i(vmeter_up)
let dn = i(vmeter_dn)
let source_margin = v(xup.upmid) - v(vctrl_up) - @n.xup.n5[vdssat]
let sink_margin = v(vctrl_dn) - v(xdn.dnmid) - @n.xdn.n14[vdssat]
wrdata pump.txt up dn source_margin sink_margin
.endc
.end
"""


def figures(table, lock):
    """Currents at the lock point and the least headroom of each output mirror over the sweep."""
    sweep = table["time"]
    if sweep.size < 2 or lock < sweep.min() or lock > sweep.max():
        raise spice.SimulationError(f"the sweep does not reach the lock point {lock:.3f} V")
    up = np.interp(lock, sweep, table["up"])
    dn = np.interp(lock, sweep, table["dn"])
    if up <= 0 or dn <= 0:
        raise spice.SimulationError("a pump current is not flowing toward its rail")
    return {
        "up_ua": up * 1e6,
        "dn_ua": dn * 1e6,
        "mismatch_pct": (up - dn) / (0.5 * (up + dn)) * 100,
        "source_margin_mv": float(np.min(table["source_margin"])) * 1e3,
        "sink_margin_mv": float(np.min(table["sink_margin"])) * 1e3,
    }


def main(argv=None):
    values, folder = spice.development_bench("pump", argv)
    if values["process"] not in LOCK:
        raise spice.SimulationError(f"no lock point is known for {values['process']}")
    header = spice.prepare(folder, values)
    deck = DECK.format(header=header, netlist=spice.cells(CELLS), low=f"{LOW:.4f}", high=f"{HIGH:.4f}",
                       step=f"{STEP:.4f}")
    spice.run(deck, folder, "pump")
    table = spice.read_table(folder / "pump.txt", NAMES)
    if table["time"].size != int(round((HIGH - LOW) / STEP)) + 1:
        raise spice.SimulationError(f"the sweep holds {table['time'].size} points")
    found = figures(table, LOCK[values["process"]])
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
