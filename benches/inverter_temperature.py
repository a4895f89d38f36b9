import sys

from sharpread import spice

STAGES = 10


def delay(temp):
    values = dict(spice.corner("ss"), temp=temp)
    folder = spice.ROOT / "build" / "inverter_temperature" / f"t{temp}"
    header = spice.prepare(folder, values)
    chain = "\n".join(f"x{index} n{index} n{index + 1} vdd 0 chain_inverter" for index in range(STAGES))
    deck = f"""inverter chain delay at ss, 0.665 V
.include {header}
.subckt chain_inverter a y vdd vss
N1 y a vss vss nmos_lvt nfin=2
N2 y a vdd vdd pmos_lvt nfin=2
C1 y vss {{wire_cap}}
.ends
vdd vdd 0 {{vdd}}
vin n0 0 pulse(0 {{vdd}} 50p 15p 15p 300p 600p)
{chain}
.tran 0.2p 1n
.meas tran rise_delay trig v(n2) val={{vdd/2}} rise=1 targ v(n10) val={{vdd/2}} rise=1
.meas tran fall_delay trig v(n2) val={{vdd/2}} fall=1 targ v(n10) val={{vdd/2}} fall=1
.end
"""
    log = spice.run(deck, folder)
    return spice.measures(log, ["rise_delay", "fall_delay"])


def main():
    for temp in (0, 100):
        found = delay(temp)
        print(f"temp = {temp} C: eight stages rise {found['rise_delay'] * 1e12:.2f} ps, "
              f"fall {found['fall_delay'] * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
