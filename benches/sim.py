"""ngspice runs for the Recolo benches"""

import contextlib
import fcntl
import os
import random
import re
import subprocess
import time
import tomllib
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK / "asap7/netlist/asap7sc7p5t_28_R.sp"
OSDI = PDK / "asap7/models/osdi/bsimcmg.osdi"
IHP = PDK / "ihp-sg13g2"
IHP_MODELS = IHP / "libs.tech/ngspice/models"


class Kit:
    """What the benches need of one kit: limits, models, cells and the control driver."""

    def __init__(self, name, limits, spice, cells, osdi, inverter):
        self.name, self.limits, self.spice, self.cells = name, limits, ROOT / spice, cells
        self.osdi, self.inverter = osdi, inverter


KITS = {
    "asap7": Kit("asap7", "signoff/recolo.limits.toml", "spice", KIT_CELLS, [OSDI],
                 lambda a, y, vdd: f"0 {vdd} {a} {y} INVx2_ASAP7_75t_R"),
    "sg13g2": Kit("sg13g2", "signoff/dcc_sg13g2.limits.toml", "spice/sg13g2",
                  IHP / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                  sorted((IHP / "libs.tech/ngspice/osdi").glob("*.osdi")),
                  lambda a, y, vdd: f"{y} {a} {vdd} 0 sg13g2_inv_1"),
}
KIT = KITS["asap7"]


def use_kit(name):
    """Make every later deck, header and run of this process the named kit's."""
    global KIT
    if name not in KITS:
        raise SimulationError(f"no kit {name}; the benches know {', '.join(KITS)}")
    KIT = KITS[name]
    return KIT

FATAL = re.compile(
    r"(timestep too small|simulation\(s\) aborted|aborted|"
    r"^error|fatal|could not find|unknown subckt|no such vector|"
    r"measure .* failed|is not defined|undefined)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def slot_count():
    """ngspice runs allowed at once on the machine: RECOLO_NGSPICE_SLOTS, else its cores."""
    text = os.environ.get("RECOLO_NGSPICE_SLOTS", "")
    if not text:
        return len(os.sched_getaffinity(0))
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"RECOLO_NGSPICE_SLOTS is '{text}', not a positive count")
    return int(text)


def slot_folder():
    """Lock files shared by every bench on the machine, fault copies too."""
    return Path(os.environ.get("RECOLO_SLOT_DIR", "/tmp/recolo-ngspice-slots"))


def _take_slot(folder, total, held):
    """Wait for a free slot, lock it and leave its file in held; return its number."""
    while True:
        start = random.randrange(total)
        for step in range(total):
            index = (start + step) % total
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            held.enter_context(handle)
            return index
        time.sleep(0.05)


@contextlib.contextmanager
def slot(count=1):
    """Slots of the machine's ngspice pool, held while a run lasts; one a core.

    Each slot is a file under an exclusive flock, which the kernel frees when the holder
    ends, killed or not; so benches, their thread pools and signoff's corners side by side
    never run more ngspice at once than there are slots. A tool of several threads takes
    as many slots as it has threads.
    """
    total = slot_count()
    folder = slot_folder()
    folder.mkdir(parents=True, exist_ok=True)
    with contextlib.ExitStack() as held:
        # Let one wide holder gather slots at a time, so that two never wait on each other.
        if count > 1:
            wide = held.enter_context(open(folder / "wide", "a"))
            fcntl.flock(wide, fcntl.LOCK_EX)
        yield [_take_slot(folder, total, held) for _ in range(min(count, total))]


def corner(name):
    limits = tomllib.loads((ROOT / KIT.limits).read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner {name} in the limits")


def corner_header(name, temp=None):
    """Header as signoff writes it, for runs outside signoff."""
    entry = corner(name)
    lines = [f"* {name}", *model_lines(entry),
             f".temp {entry['temp'] if temp is None else temp}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


def model_lines(entry):
    """The lines that load the kit's models at a corner of its limits."""
    if KIT.name == "asap7":
        return [f".include {KIT_CELLS.parent.parent}/models/ngspice/7nm_{entry['process'].upper()}.pm"]
    process = entry["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{entry.get('res', 'typ')}",
                "CAP": f"cap_{entry.get('cap', 'typ')}", "HBT": f"hbt_{entry.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    return ([f".lib {IHP_MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
            + [f".include {IHP_MODELS}/sg13g2_bondpad.lib"])


def header(temp=None):
    """The corner's header: signoff's when it runs the bench, else RECOLO_CORNER (tt)."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        text = Path(path).read_text()
        if temp is not None:
            text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.MULTILINE)
        return text
    return corner_header(os.environ.get("RECOLO_CORNER", "tt"), temp)


def corner_value(key):
    """vdd, rscale, cscale, cwire, vt_sigma or temp of the corner in use."""
    text = header()
    if key == "temp":
        match = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
        if not match:
            raise SimulationError("the header sets no .temp")
        return float(match.group(1))
    match = re.search(rf"^\.param\s+{key}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"the header sets no {key}")
    return float(match.group(1))


def kit_cell(name):
    """One kit cell with the parasitic subcircuits it calls."""
    text = KIT.cells.read_text()
    blocks = re.findall(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    bodies = re.findall(r"^(\.subckt\s+\S+.*?^\.ends.*?$)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    wanted = [body for block, body in zip(blocks, bodies)
              if block == name or block.startswith(f"PM_{name}%")]
    if not wanted:
        raise SimulationError(f"no kit cell {name}")
    if KIT.name != "asap7":
        return "\n".join(wanted) + "\n"
    # rename devices for OSDI and drop the width, as signoff does
    text = "\n".join(wanted) + "\n"
    text = re.sub(r"^M(\S+)", r"NM\1", text, flags=re.MULTILINE)
    return re.sub(r"\s[Ww]=\S+", "", text)


def netlist(cells):
    """The cells: signoff's netlist when it runs the bench, else spice/ and the kit."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    parts = []
    for cell in cells:
        own = KIT.spice / f"{cell}.sp"
        parts.append(own.read_text() if own.exists() else kit_cell(cell))
    return "\n".join(parts)


def deck(title, body, cells, temp=None, extra=()):
    """A whole deck: title, header, cells, upper levels (extra) and the bench body."""
    parts = [f"* {title}", header(temp), netlist(cells)]
    parts += [(ROOT / "spice" / f"{name}.sp").read_text() for name in extra]
    parts.append(body)
    return "\n".join(parts) + "\n.end\n"


def run(text, folder, name):
    """Run one deck in batch mode and return its log; any abort or error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Runs side by side may share a folder: the init file is replaced whole, never rewritten in
    # place, so that no ngspice reads it half written.
    init = folder / ".spiceinit"
    text_init = "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in KIT.osdi)
    if not init.exists() or init.read_text() != text_init:
        spare = folder / f".spiceinit.{name}"
        spare.write_text(text_init)
        os.replace(spare, init)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with slot(), log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    bad = FATAL.search(output)
    if bad:
        raise SimulationError(f"{name}: '{bad.group(0)}' in {log}")
    return output


# words of a SimulationError from a run that stopped, which a finer step may carry through
STOPPED = ("abort", "exit", "timestep")


def run_steps(deck, folder, name, steps, say=print):
    """Run deck(step) at each maximum step in turn until one goes through; return its log.

    Only a run that stopped is taken again; any other error, or a stop at the last step, raises.
    """
    for index, step in enumerate(steps):
        try:
            return run(deck(step), folder, name)
        except SimulationError as error:
            if index == len(steps) - 1 or not any(word in str(error) for word in STOPPED):
                raise
            say(f"{name}: the run stopped ({error}), taken again at {steps[index + 1]} steps")


def measures(log):
    """Figures printed by meas and print as 'name = value'."""
    found = {}
    for key, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        found[key.lower()] = float(value)
    return found


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    try:
        with path.open() as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: columns do not match the names")
    return {name: data[:, index] for index, name in enumerate(names)}


def cost(log):
    """Load time per device evaluation and iterations per time point, from 'rusage all'."""
    figures = {}
    for key, pattern in (("load_s", r"Transient load time = (\S+)"),
                         ("iterations", r"Transient iterations = (\S+)"),
                         ("points", r"Transient timepoints = (\S+)"),
                         ("analysis_s", r"Transient analysis time = (\S+)")):
        match = re.search(pattern, log)
        if not match:
            raise SimulationError(f"no '{key}' in the run's statistics")
        figures[key] = float(match.group(1))
    return figures


def subcircuits(text):
    """Names and bodies of the subcircuits in a netlist, in order."""
    found = re.findall(r"^(\.subckt\s+(\S+).*?^\.ends.*?$)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return {name.lower(): body for body, name in found}


def without(text, names):
    """The netlist less the named subcircuits."""
    drop = {name.lower() for name in names}
    for name, body in subcircuits(text).items():
        if name in drop:
            text = text.replace(body, "")
    return text


def device_count(text, top):
    """Transistors under one subcircuit, counting every instance of every level."""
    bodies = subcircuits(text)
    memo = {}

    def count(name):
        if name not in memo:
            if name not in bodies:
                raise SimulationError(f"no subcircuit {name} in the netlist")
            total = 0
            joined = re.sub(r"\n\+", " ", bodies[name])
            for line in joined.splitlines()[1:]:
                word = re.split(r"\s[$;]", line)[0].split()
                if not word:
                    continue
                if word[0][0] in "nN":
                    total += 1
                elif word[0][0] in "xX":
                    callee = [token for token in word[1:] if "=" not in token][-1].lower()
                    total += count(callee)
            memo[name] = total
        return memo[name]

    return count(top.lower())


def read_raw(path):
    """Vectors of an ASCII raw file (set filetype=ascii, then write)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no raw file {path}")
    header, found, values = path.read_text().partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.MULTILINE)
    if not (found and count and points):
        raise SimulationError(f"{path} is not an ASCII raw file")
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("\nVariables:\n", 1)[-1], re.MULTILINE)
    tokens = values.split()
    if len(names) != count or len(tokens) != points * (count + 1):
        raise SimulationError(f"{path}: {len(names)} names and {len(tokens)} values for "
                              f"{count} variables at {points} points")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def state(vectors, skip=()):
    """.ic lines that start a run from the last point of another, less the skipped nodes."""
    lines = []
    for name, values in vectors.items():
        node = name.lower()
        if node == "time" or "#" in node or "%" in node or node.startswith("i(") or node in skip:
            continue
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        lines.append(f".ic v({node})={values[-1]:.6g}")
    return "\n".join(lines)


def mismatch(text, seed, sigma, cells):
    """The netlist with a threshold offset (delvtrand) on every transistor of the named subcircuits.

    Each device draws its offset from a normal distribution of the given sigma, seeded by the
    seed and the device's own subcircuit and name, so a device keeps its offset when others are
    added or removed. A device that already carries delvtrand raises.
    """
    if sigma <= 0:
        raise SimulationError("mismatch needs a positive sigma")
    wanted = {name.lower() for name in cells}
    found = set()
    lines = re.sub(r"\n\+", " ", text).splitlines()
    current = None
    for index, line in enumerate(lines):
        word = line.split()
        if not word:
            continue
        if word[0].lower() == ".subckt":
            current = word[1].lower() if len(word) > 1 else None
            if current in wanted:
                found.add(current)
            continue
        if word[0].lower() == ".ends":
            current = None
            continue
        if current not in wanted or word[0][0] not in "nN":
            continue
        match = re.search(r"\s[;$]", line)
        body, comment = (line[:match.start()], line[match.start():]) if match else (line, "")
        if "delvtrand" in body.lower():
            raise SimulationError(f"{current}: {word[0]} already has a threshold offset")
        key = zlib.crc32(f"{current}/{word[0].lower()}".encode())
        offset = float(np.random.default_rng([seed, key]).normal(0.0, sigma))
        lines[index] = f"{body.rstrip()} delvtrand={offset:.6g}{comment}"
    missing = wanted - found
    if missing:
        raise SimulationError(f"no subcircuit {', '.join(sorted(missing))} to put mismatch on")
    return "\n".join(lines) + "\n"


# area coefficients of the kit's low-voltage devices: threshold (V um) and current factor (um)
AREA_MISMATCH = {"sg13_lv_nmos": (3.9e-3, 0.5e-2), "sg13_lv_pmos": (2.2e-3, 0.33e-2)}


def mismatch_models():
    """The kit's low-voltage devices as subcircuits that take a threshold offset (dvt) and a
    current factor (fu), written from the kit's own model file, where both are fixed."""
    text = (IHP_MODELS / "sg13g2_moslv_mod.lib").read_text()
    parts = []
    for model in AREA_MISMATCH:
        match = re.search(rf"^\.subckt {model}\b.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise SimulationError(f"no subcircuit {model} in the kit's models")
        body = match.group(0)
        for old, new in ((f".subckt {model}", f".subckt {model}_mm"), ("delvto=0", "delvto=dvt"),
                         ("factuo=1", "factuo=fu"),
                         (".include sg13g2_moslv_parm.lib", f".include {IHP_MODELS}/sg13g2_moslv_parm.lib")):
            if old not in body:
                raise SimulationError(f"{model}: no '{old}' in the kit's subcircuit")
            body = body.replace(old, new)
        first, rest = body.split("\n", 1)
        parts.append(f"{first} dvt=0 fu=1\n{rest}")
    return "\n".join(parts) + "\n"


def _size(words, key, default):
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() == key:
            match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
            scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}.get(match.group(2).lower()) if match else None
            if scale is None:
                raise SimulationError(f"can't read {word}")
            return float(match.group(1)) * scale
    return default


def area_mismatch(text, seed, cells):
    """The netlist with every low-voltage transistor of the named subcircuits offset in threshold
    and current factor, drawn from the seed and the device itself.

    A device is known by its subcircuit, model, gate, body, source and drain (in either order)
    and size, and devices alike in all of these by their count, so reordering the lines, renaming
    the instances or exchanging source and drain leaves every offset where it was. Each sigma is
    the kit's area coefficient over the square root of w l m in um2.
    """
    wanted = {name.lower() for name in cells}
    found = set()
    lines = re.sub(r"\n\+", " ", text).splitlines()
    current, seen = None, {}
    for index, line in enumerate(lines):
        word = line.split()
        if not word:
            continue
        if word[0].lower() == ".subckt":
            current = word[1].lower() if len(word) > 1 else None
            if current in wanted:
                found.add(current)
            continue
        if word[0].lower() == ".ends":
            current = None
            continue
        if current not in wanted or word[0][0] not in "xX":
            continue
        match = re.search(r"\s[;$]", line)
        body, comment = (line[:match.start()], line[match.start():]) if match else (line, "")
        word = body.split()
        model = word[5].lower() if len(word) > 5 else ""
        if model not in AREA_MISMATCH:
            continue
        if any(token.lower().startswith(("dvt=", "fu=")) for token in word):
            raise SimulationError(f"{current}: {word[0]} already has an offset")
        drain, gate, source, bulk = (net.lower() for net in word[1:5])
        w, l = _size(word[6:], "w", None), _size(word[6:], "l", None)
        if w is None or l is None:
            raise SimulationError(f"{current}: {word[0]} has no w or l")
        ng, m = _size(word[6:], "ng", 1.0), _size(word[6:], "m", 1.0)
        name = (f"{current}/{model}/{gate}/{bulk}/{'/'.join(sorted((drain, source)))}"
                f"/{w * 1e6:.6g}/{l * 1e6:.6g}/{ng:g}/{m:g}")
        count = seen[name] = seen.get(name, 0) + 1
        area = w * l * m * 1e12
        vt_area, factor_area = AREA_MISMATCH[model]
        draw = np.random.default_rng([seed, zlib.crc32(f"{name}#{count}".encode())]).normal(size=2)
        dvt = draw[0] * vt_area / np.sqrt(area)
        factor = 1 + draw[1] * factor_area / np.sqrt(area)
        word[5] = f"{model}_mm"
        lines[index] = f"{' '.join(word)} dvt={dvt:.6g} fu={factor:.6g}{comment}"
    missing = wanted - found
    if missing:
        raise SimulationError(f"no subcircuit {', '.join(sorted(missing))} to put mismatch on")
    return mismatch_models() + "\n".join(lines) + "\n"


def control_driver(name, level, vdd):
    """One control from a source through a kit inverter, as the logic drives it.

    level is 0 or 1, or (start, stop, at_ns) for one step at at_ns.
    """
    if isinstance(level, tuple):
        start, stop, at = level
        source = (f"PWL(0 {vdd * (1 - start)} {at}n {vdd * (1 - start)} "
                  f"{at + 0.02}n {vdd * (1 - stop)})")
    else:
        source = f"DC {vdd * (1 - level)}"
    return [f"V{name} {name}_n 0 {source}",
            f"X{name} {KIT.inverter(f'{name}_n', name, 'vdd_bench')}",
            f"Cw_{name} {name} 0 {{cwire}}"]


def filter_node(text):
    """The node between the filter's resistor and C1, for the preset."""
    body = subcircuits(text).get("lpf")
    if body is None:
        raise SimulationError("no lpf subcircuit")
    for line in body.splitlines():
        word = line.split()
        if word and word[0][0] in "rR" and "vctrl" in (word[1].lower(), word[2].lower()):
            return word[2] if word[1].lower() == "vctrl" else word[1]
    raise SimulationError("the filter has no resistor on vctrl")
