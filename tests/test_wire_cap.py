from pathlib import Path

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
SUPPLIES = {"0", "vdd", "vss"}


def subcircuits(text):
    """Ports and element lines of every subcircuit in a netlist."""
    found, current = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = {"ports": [word for word in words[2:] if "=" not in word], "elements": []}
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current:
            found[current]["elements"].append(words)
    return found


def nodes(words):
    return [word for word in words[1:] if "=" not in word and not word.startswith("{")]


def loaded_nets(name, found, memo):
    """Nets of a subcircuit that carry a wire_cap capacitor, here or inside an instance on that port."""
    if name not in memo:
        loaded = set()
        for words in found[name]["elements"]:
            kind, pins = words[0][0].upper(), nodes(words)
            if kind == "C" and any("wire_cap" in word for word in words):
                loaded.update(pins[:2])
            elif kind == "X" and pins[-1] in found:
                inner = loaded_nets(pins[-1], found, memo)
                loaded.update(net for net, port in zip(pins[:-1], found[pins[-1]]["ports"]) if port in inner)
        memo[name] = loaded
    return memo[name]


def unloaded(text):
    """{subcircuit: local nets without a wire_cap capacitor}."""
    found, memo, missing = subcircuits(text), {}, {}
    for name, entry in found.items():
        nets = set()
        for words in entry["elements"]:
            kind, pins = words[0][0].upper(), nodes(words)
            count = {"N": 4, "M": 4, "R": 2, "C": 2, "L": 2}.get(kind)
            nets.update(pins[:-1] if kind == "X" else pins[:count] if count else [])
        local = nets - set(entry["ports"]) - SUPPLIES
        bare = sorted(local - loaded_nets(name, found, memo))
        if bare:
            missing[name] = bare
    return missing


def test_every_local_net_carries_wire_cap():
    text = "\n".join(path.read_text() for path in sorted(CIRCUITS.glob("*.sp")))
    assert unloaded(text) == {}


def test_a_bare_net_is_found():
    text = """
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2
N2 y a vss vss nmos_lvt nfin=2
Cy y vss {wire_cap}
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m n vdd vss inv
N3 y n p vss nmos_lvt nfin=1
Rp p vss 1k
.ends pair
"""
    # m and n are loaded inside inv, p is bare
    assert unloaded(text) == {"pair": ["p"]}


def test_a_plain_capacitor_does_not_count():
    text = """
.subckt rc a vss
R1 a b 1k
C1 b vss 1f
.ends rc
"""
    assert unloaded(text) == {"rc": ["b"]}
