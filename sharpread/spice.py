import contextlib
import fcntl
import os
import re
import subprocess
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sharpread.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimulationError(RuntimeError):
    pass


def corner(name=None):
    """Corner values from the signoff environment, else from the locked corner table."""
    name = name or os.environ.get("SIGNOFF_CORNER") or "tt"
    if os.environ.get("SIGNOFF_CORNER") == name:
        return {
            "name": name,
            "process": os.environ.get("SIGNOFF_PROCESS", name),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "res_scale": float(os.environ["SIGNOFF_RES_SCALE"]),
            "cap_scale": float(os.environ["SIGNOFF_CAP_SCALE"]),
            "wire_cap": float(os.environ["SIGNOFF_WIRE_CAP"]),
        }
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return {"name": name, "process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"], **entry["params"]}
    raise SimulationError(f"unknown corner {name}")


def development_bench(name, argv=None):
    """Corner values and run folder of a development bench from --corner or the signoff environment."""
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(MODELS))
    args = parser.parse_args(argv)
    given = os.environ.get("SIGNOFF_CORNER")
    if args.corner and given and args.corner != given:
        parser.error(f"--corner {args.corner} disagrees with SIGNOFF_CORNER={given}")
    values = corner(args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / name / values["name"]))
    return values, folder


def header(values):
    """Model, temperature and parameter lines for a corner, in the form signoff writes them."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([
        f"* {values['name']}",
        f".include {pdk}/asap7/models/ngspice/{MODELS[values['process']]}",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
        f".param res_scale={values['res_scale']}",
        f".param cap_scale={values['cap_scale']}",
        f".param wire_cap={values['wire_cap']}",
        "",
    ])


def prepare(folder, values, overrides=None):
    """Header path for a run folder: the signoff header when given, else one written here.

    Overrides (such as res_scale for a swept run) are appended as .param lines after it.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    given = os.environ.get("SIGNOFF_HEADER")
    text = Path(given).read_text() if given else header(values)
    for key, value in (overrides or {}).items():
        text += f".param {key}={value}\n"
    path = folder / "header.spice"
    path.write_text(text)
    return path


def cells(paths):
    """Netlist of the cells: the signoff netlist when given, else the listed files joined."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    return "\n".join(Path(ROOT, path).read_text() for path in paths)


def _comment(line):
    """True for a whole-line comment or a blank line, which change no simulation."""
    bare = line.strip()
    return not bare or bare.startswith("*")


def _joined(text):
    """Netlist lines with continuation lines joined to the line they continue, whole-line comments
    and blank lines left out."""
    lines = []
    for line in text.splitlines():
        if _comment(line):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _instanced(line):
    """Subcircuit that an instance line names, or None for any other line."""
    if not line[:1].lower() == "x":
        return None
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower() if len(words) > 2 else None


def _blocks(text):
    """Subcircuit blocks of a netlist by lower-case name, and the lines outside them."""
    blocks, top, current = {}, [], None
    for line in _joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
        else:
            top.append(line)
    if current is not None:
        raise SimulationError(f"subcircuit {current} has no .ends")
    return blocks, top


def used_cells(netlist, deck, definitions=()):
    """The subcircuits of netlist that deck instantiates, directly or through other subcircuits
    (its own or those in definitions), with every line of netlist outside a subcircuit kept.
    Unused cells are left out so that a change to one of them does not change a deck that never
    instantiates it. Comment lines are left out too, so that two benches whose netlists differ
    only in their comments (sign-off heads each with the bench's name) write the same text."""
    blocks, top = _blocks(netlist)
    known = dict(blocks)
    for text in (deck, *definitions):
        known.update(_blocks(text)[0])
    _, roots = _blocks(deck)
    pending = [name for line in roots + top if (name := _instanced(line))]
    reached = set()
    while pending:
        name = pending.pop()
        if name in reached or name not in known:
            continue
        reached.add(name)
        pending += [child for line in known[name][1:] if (child := _instanced(line))]
    return "\n".join(top + [line for name, block in blocks.items() if name in reached for line in block]) + "\n"


def _init_dir():
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given:
        return given
    folder = ROOT / "build" / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    # written aside and renamed, so a run starting in parallel never reads a half-written file
    spare = folder / f".spiceinit.{os.getpid()}"
    spare.write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
    )
    os.replace(spare, folder / ".spiceinit")
    return str(folder)


# gmin and source stepping failures and singular-matrix warnings are steps on the way to an
# operating point, so only their final outcome counts
_FATAL = re.compile(r"(?im)^.*(timestep too small|error[: ]|no such vector|could not find|unknown subckt|"
                    r"doAnalyses: |simulation\(s\) aborted|transient op failed|transient solution failed).*$")


def fatal_line(text):
    """The first line of an ngspice log that means the run failed, or None."""
    # a paused transient (stop when ... then resume) reports the pause on a doAnalyses line
    checked = re.sub(r"(?m)(condition met: stop[^\n]*\n)doAnalyses: [^\n]*\n", r"\1", text)
    found = _FATAL.search(checked)
    return found.group(0).strip() if found else None


# Sign-off gives each bench one of the machine's cores, but a characterisation runs several
# simulations side by side. Every run takes one of the machine's cores here first, from lock files
# shared by all benches, so the machine never runs more simulations than it has cores: with twice
# as many, each took up to 1.7 times the CPU time. A process that holds no core goes first, so a
# bench's second run never keeps another bench from its first.
CORES = Path(os.environ.get("SHARPREAD_CORES", "/tmp/sharpread-cores"))
_held = [0]
_count = threading.Lock()


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _first_waiting():
    """True while a live process that holds no core waits for one."""
    for marker in (CORES / "waiting").glob("*"):
        pid = int(marker.name.split(".")[0])
        if pid != os.getpid() and _alive(pid):
            return True
    return False


@contextlib.contextmanager
def core(poll=0.5):
    """Hold one of the machine's cores for a simulation, waiting for one to come free."""
    (CORES / "waiting").mkdir(parents=True, exist_ok=True)
    with _count:
        first = _held[0] == 0
    marker = CORES / "waiting" / f"{os.getpid()}.{threading.get_ident()}"
    if first:
        marker.touch()
    try:
        while True:
            if first or not _first_waiting():
                for index in range(os.cpu_count() or 1):
                    handle = open(CORES / str(index), "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    marker.unlink(missing_ok=True)
                    with _count:
                        _held[0] += 1
                    try:
                        yield index
                    finally:
                        with _count:
                            _held[0] -= 1
                        fcntl.flock(handle, fcntl.LOCK_UN)
                        handle.close()
                    return
            time.sleep(poll)
    finally:
        marker.unlink(missing_ok=True)


def run(deck, folder, name="run", minutes=30, final_time=None):
    """Run one ngspice deck in batch mode and return its log.

    Raises SimulationError on a non-zero exit, a fatal line in the log, or (when final_time is
    given) a transient that stopped short, because ngspice can abort with exit code 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    env = dict(os.environ, SPICE_USERINIT_DIR=_init_dir(), OMP_NUM_THREADS="1")
    try:
        with core():
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                                  text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{path} ran past {minutes} minutes") from exc
    text = done.stdout + done.stderr
    log.write_text(text)
    fatal = fatal_line(text)
    if fatal:
        raise SimulationError(f"{path}: {fatal}; see {log}")
    if done.returncode != 0:
        raise SimulationError(f"{path} exited {done.returncode}; see {log}")
    if final_time is not None and not re.search(r"(?i)transient analysis|tran", text):
        raise SimulationError(f"{path} ran no transient; see {log}")
    return text


def run_stepped(write, steps, folder, name="run", **options):
    """Run the deck that write(step) gives for each largest time step of steps in turn, while
    ngspice stalls with a time step too small; return the step used and the log.

    Any other failure, and the stall at the last step, stands.
    """
    for index, step in enumerate(steps):
        try:
            return step, run(write(step), folder, name, **options)
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or index == len(steps) - 1:
                raise
    raise SimulationError("run_stepped was given no step")


def measures(log, names):
    """Values of 'name = number' lines in a log; every name must be present and finite."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not hits:
            raise SimulationError(f"measure {name} is missing from the log")
        value = float(hits[-1])
        if not np.isfinite(value):
            raise SimulationError(f"measure {name} is not finite")
        found[name] = value
    return found


def read_table(path, names, final_time=None):
    """Columns of an ngspice wrdata file as arrays keyed by name (time first).

    wrdata writes a time column before every vector, and each time column must agree. A missing
    file, a short or garbled row, or (with final_time) data that ends early raise SimulationError.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path} is garbled: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has shape {data.shape}, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path} has time running backwards")
    if final_time is not None and time[-1] < final_time * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {time[-1]:.4g} s, before {final_time:.4g} s")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns
