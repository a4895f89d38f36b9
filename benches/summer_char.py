import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sharpread import spice  # noqa: E402

CELLS = ["circuits/bias_gen.sp", "circuits/dfe_summer.sp", "circuits/slicer.sp"]
CODES = range(16)
INPUT_CM = 0.48
# ends of the ctle output common-mode range
CM_RANGE = (0.42, 0.55)

DECK = """dfe summer characterisation
.include {header}
{netlist}
vsupply vdd 0 {{vdd}}
xbias nbias vdd 0 bias_gen

* input through the ctle output resistance
vsp sp 0 dc {cm} ac 0.5
vsn sn 0 dc {cm} ac -0.5
rsp sp inp {{1.5k*res_scale}}
rsn sn inn {{1.5k*res_scale}}

* previous bit 1
vtapp tapp 0 {{vdd}}
vtapn tapn 0 0
vcal cal_en 0 0
vdfe3 dfe3 0 0
vdfe2 dfe2 0 0
vdfe1 dfe1 0 0
vdfe0 dfe0 0 0
xsum inp inn tapp tapn outp outn dfe3 dfe2 dfe1 dfe0 cal_en nbias vdd 0 dfe_summer
* slicer load, clock low
xslice outp outn 0 q qb 0 vdd vdd vdd vdd vdd vdd 0 slicer

.control
{steps}
.endc
.end
"""


def set_code(code, vdd):
    return [f"alter vdfe{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]


def steps(vdd):
    lines = []

    # tap per code, half the output step between a previous 0 and a previous 1
    for code in CODES:
        lines += set_code(code, vdd)
        lines += ["op", f"let tapped{code} = v(outp) - v(outn)",
                  f"let cm{code} = (v(outp) + v(outn)) / 2", f"print tapped{code} cm{code}",
                  "alter vtapp dc=0", f"alter vtapn dc={vdd}", "op", f"let untapped{code} = v(outp) - v(outn)",
                  f"print untapped{code}", f"alter vtapp dc={vdd}", "alter vtapn dc=0"]

    # small-signal gain at the ends and middle of the input common-mode range
    for name, cm in (("low", CM_RANGE[0]), ("mid", INPUT_CM), ("high", CM_RANGE[1])):
        lines += [f"alter vsp dc={cm}", f"alter vsn dc={cm}", "ac dec 5 1e5 1e7",
                  "let difference = mag(v(outp) - v(outn))", f"meas ac gain_{name} find difference at=1e6"]
    return "\n".join(lines)


def main(argv=None):
    values, folder = spice.development_bench("summer_char", argv)
    header = spice.prepare(folder, values)
    deck = DECK.format(header=header, netlist=spice.cells(CELLS), cm=INPUT_CM, steps=steps(values["vdd"]))
    log = spice.run(deck, folder, "summer")
    names = [f"{kind}{code}" for code in CODES for kind in ("tapped", "cm", "untapped")]
    found = spice.measures(log, names + ["gain_low", "gain_mid", "gain_high"])

    print(f"# gain at input common mode {CM_RANGE[0]} and {CM_RANGE[1]} V: "
          f"{found['gain_low']:.3f}, {found['gain_high']:.3f}")
    print(f"dc_gain = {found['gain_mid']:.3f}")
    print(f"output_cm_v = {found['cm15']:.4f}")
    print(f"output_cm_code0_v = {found['cm0']:.4f}")
    for code in CODES:
        # a previous 1 pulls outp - outn negative, so the tap is quoted as a magnitude
        print(f"tap_code{code}_mv = {(found[f'untapped{code}'] - found[f'tapped{code}']) / 2 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
