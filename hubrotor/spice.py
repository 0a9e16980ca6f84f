"""Run plain ngspice decks in a bench's own folder and read back what they wrote."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"

# ngspice can end a failed transient with exit code 0, so the log is read too
FAILURE = re.compile(
    r"(^Error|error:|Timestep too small|simulation\(s\) aborted|doAnalyses|singular matrix|"
    r"no such vector|Measurement .* failed|measure .* failed|could not find|cannot open|not found)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def bench_folder():
    """The run folder signoff gives a command bench, or a scratch folder when run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "scratch")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_files(folder):
    """Link the corner's header and the cells' netlist into the folder as header.spice and cells.spice."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff sim or signoff run)")
    for name, source in (("header.spice", header), ("cells.spice", netlist)):
        source = Path(source)
        if not source.is_file():
            raise SimulationError(f"{source} is missing")
        target = folder / name
        if source.resolve() != target.resolve():
            shutil.copyfile(source, target)


def corner_value(name, default=None):
    """A corner setting from the environment signoff gives (SIGNOFF_VDD, SIGNOFF_CFAC, ...)."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value in (None, ""):
        if default is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return value


def write_params(path, params):
    lines = [f".param {key}={value}" for key, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_deck(deck, folder, name=None, params=None, osdi=(), extra_files=(), settings=(), expected=None):
    """Copy a deck into folder, write its params.spice and .spiceinit, run ngspice in batch and check the log.

    The deck includes header.spice, cells.spice and params.spice by those names. settings are further lines of
    .spiceinit (control variables such as "set xtrtol=7"). expected, where given, is a compiled pattern for log
    text that the deck itself causes (a breakpoint's report), which is left out of the check. Returns the log's
    text.
    """
    deck, folder = Path(deck), Path(folder)
    name = name or deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(deck, folder / f"{name}.sp")
    for extra in extra_files:
        shutil.copyfile(extra, folder / Path(extra).name)
    write_params(folder / "params.spice", params or {})
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", f"osdi {KIT_OSDI}"]
    init += [f"osdi {Path(model).resolve()}" for model in osdi]
    init += list(settings)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # No wall-clock limit here: CI runs many benches at once, and the bench's own limit in signoff/hubrotor.toml
    # bounds the whole run.
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = done.stdout.decode(errors="replace")
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    checked = expected.sub("", text) if expected else text
    bad = FAILURE.search(checked)
    if bad:
        line = checked[checked.rfind("\n", 0, bad.start()) + 1:checked.find("\n", bad.end())]
        raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return text


def stopped_on_step(log):
    """True if the ngspice log exists and tells of a transient that stopped with "timestep too small"."""
    log = Path(log)
    return log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()


def read_wrdata(path, columns=None):
    """Read an ngspice wrdata file: time then value for each vector. Returns (time, values[n, k])."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a wrdata table: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < 2 or table.shape[1] % 2:
        raise SimulationError(f"{path} has {table.shape} entries, not time and value pairs")
    values = table[:, 1::2]
    if columns is not None and values.shape[1] != columns:
        raise SimulationError(f"{path} has {values.shape[1]} vectors, expected {columns}")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds values that are not finite")
    return table[:, 0], values


def read_values(text, names):
    """Values printed by the deck as 'name = number' (print or echo), each exactly once or the last one."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not matches:
            raise SimulationError(f"the log prints no value for {name}")
        found[name] = float(matches[-1])
    return found


def run_bench(main, name, errors=()):
    """Run a bench command's main; a simulation or measurement that fails exits 1 with one line on stderr."""
    from hubrotor.measure import MeasureError

    try:
        sys.exit(main())
    except (SimulationError, MeasureError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
