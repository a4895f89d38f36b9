import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sharpread import clock, clock_deck, spice

CELLS = ["circuits/pi.sp", "circuits/dcc.sp", "circuits/clk_buffer.sp", "circuits/slicer.sp", "circuits/demux.sp"]
CODE = 12
CYCLES = 54
MEASURED = 10
# 2 ps at every corner: with the demultiplexer's clock inverters as the load, both duties run at ff
# with a 2 ps step, and the duty error there moved by 0.05 point against a 1 ps step
STEP = "2p"
PERIOD = clock.PERIOD


def simulate(values, folder, duty):
    folder = Path(folder) / f"duty{round(duty * 100)}"
    header = spice.prepare(folder, values)
    netlist = spice.cells(CELLS)
    vdd = values["vdd"]
    stop = CYCLES * PERIOD
    guess = {"vctrl": 0.4 * vdd, "xdcc.lz": 0.4 * vdd, "xdcc.fa1": 0.75 * vdd, "xdcc.fa2": 0.75 * vdd,
             "xdcc.fb1": 0.75 * vdd, "xdcc.fb2": 0.75 * vdd, "xpi.mix": 0.45 * vdd, "xpi.rin": 0.48 * vdd}
    deck = "\n".join([
        clock_deck.lane_clock_deck(header, netlist, vdd, duty, CODE),
        ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in guess.items()),
        ".options reltol=1e-4",
        ".control",
        # uic: the operating point of the chain of self-biased stages does not converge reliably
        f"tran {STEP} {stop:.6e} uic",
        "wrdata dcc.txt v(clk) v(clkb) v(vctrl)",
        f"meas tran idd avg i(vdut) from={stop - MEASURED * PERIOD:.6e} to={stop:.6e}",
        ".endc",
    ])
    name = f"dcc_{round(duty * 100)}"
    log = spice.run(deck, folder, name, final_time=stop)
    table = spice.read_table(folder / "dcc.txt", ["clk", "clkb", "vctrl"], final_time=stop)
    idd = -spice.measures(log, ["idd"])["idd"]
    return table, idd, stop


def measure(table, idd, stop, vdd):
    start = stop - MEASURED * PERIOD
    time = table["time"]
    clk = clock.window(clock.edges(time, table["clk"], vdd / 2), start, MEASURED - 1)
    clkb = clock.window(clock.edges(time, table["clkb"], vdd / 2), start, MEASURED - 1)
    errors = clock.duty_error(clk, clkb)
    settled = time >= start
    vctrl = float(table["vctrl"][settled].mean())
    return {
        "duty_error_pct": 100 * clock.worst(errors),
        "vctrl_v": vctrl,
        "settle_ns": clock.settling(time, table["vctrl"], 0.005, PERIOD) * 1e9,
        "idd_ua": idd * 1e6,
    }


def main():
    values, folder = spice.development_bench("dcc")
    given = os.environ.get("SIGNOFF_CLOCK_DUTY")
    if os.environ.get("SIGNOFF_NETLIST") and not given:
        # sign-off runs the bench without an input duty only for the mismatch rows, whose sweep
        # over fixed seeds is not built; both duties at nominal would only repeat the duty runs.
        # make crossed and hand runs give no netlist and run both duties
        print("dcc bench: the mismatch sweep over fixed seeds is not built, so there are no mismatch figures",
              file=sys.stderr)
        return 1
    duties = [float(given)] if given else [0.45, 0.55]
    results = []
    for duty in duties:
        table, idd, stop = simulate(values, folder, duty)
        result = measure(table, idd, stop, values["vdd"])
        results.append(result)
        for key, value in result.items():
            print(f"# duty {duty}: {key} {value:.4g}")
    # one code on bench phases does not answer the duty_error row, which takes the worst of all 32
    # codes on the DLL's phases, so the figure goes out under a name of its own
    print(f"duty_error_one_code_pct = {max(result['duty_error_pct'] for result in results):.4g}")
    print(f"vctrl_v = {results[-1]['vctrl_v']:.4g}")
    print(f"settle_ns = {max(result['settle_ns'] for result in results):.4g}")
    print(f"idd_ua = {max(result['idd_ua'] for result in results):.4g}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"dcc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
