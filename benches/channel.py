import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sharpread import channel, spice  # noqa: E402

# the bench runs from the netlist, and the model only cross-checks it
AGREEMENT_DB = 0.05


def deck(header, model):
    return f"""* channel insertion loss, 40 ohm ports
.include {header}
.include {model}

* victim driven, aggressors quiet and terminated
vs src 0 dc 0 ac 2
rs src far_v 40
ra1 far_a1 0 40
ra2 far_a2 0 40
xch far_a1 far_v far_a2 near_a1 near_v near_a2 0 channel_dq

* every receiver pad terminated and loaded
rl near_v 0 40
rla1 near_a1 0 40
rla2 near_a2 0 40
xpad near_v 0 pad_esd
xpada1 near_a1 0 pad_esd
xpada2 near_a2 0 pad_esd

.control
ac lin 2000 10meg 20g
wrdata ac.txt v(near_v) v(near_a1)
.endc
.end
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "dev" / "channel" / "bench")
    header = spice.prepare(folder, spice.corner())
    spice.run(deck(header, channel.NETLIST), folder, "channel")
    sweep = channel.read_ac(folder / "ac.txt", ["victim", "aggressor"])

    loss = -20 * np.log10(abs(channel.at(sweep["freq"], sweep["victim"], 6e9)))
    model = channel.loss_db([6e9])[0]
    if abs(loss - model) > AGREEMENT_DB:
        print(f"netlist gives {loss:.3f} dB and the model {model:.3f} dB at 6 GHz; "
              "regenerate with python3 -m sharpread.channel --write", file=sys.stderr)
        return 1
    print(f"loss_db = {loss:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
