"""ngspice helpers shared by the Python benches: run folders, decks and their printed figures."""

import fcntl
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias_bm", "ref_rx", "pfd", "cp", "lf", "prechg", "reg_ea", "reg_pass", "band_dac",
          "osc_core", "outbuf", "div2_tspc", "mmd23"]
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FOLDER_PARTS = ("header.spice", "cells.spice", "levels.spice", "kit.spice", ".spiceinit")
# drawn cells, simulated as their extracted layout (make extract writes them)
EXTRACTED = {"osc_core": ROOT / "build/extracted/osc_core.spice"}
FAILURE = re.compile(r"\s*(Error|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted")


class BenchError(Exception):
    pass


def kit_cells(names):
    """The named standard cells, copied out of the kit's netlist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set (scripts/setup.sh names what is missing)")
    text = Path(root, KIT_NETLIST).read_text()
    found = []
    for name in sorted(names):
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise BenchError(f"the kit has no cell {name}")
        found.append(match[0])
    return "\n".join(found) + "\n"


def leaf(name):
    """A leaf's netlist: the extracted layout for a drawn cell, else its schematic in spice/."""
    path = EXTRACTED.get(name, ROOT / "spice" / f"{name}.spice")
    if not path.is_file():
        raise BenchError(f"{path} is missing: the drawn {name} is simulated as extracted (make extract)")
    return path.read_text()


def prepare(folder, corner, levels, kit=()):
    """Header, cells, levels and kit cells in a run folder. The header and cells are signoff's
    where it gives them, else the corner's header from spice_at and the leaves from leaf()."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        if Path(header).resolve() != (folder / "header.spice").resolve():
            shutil.copy(header, folder / "header.spice")
    else:
        text = subprocess.run([sys.executable, str(ROOT / "scripts/spice_at"), corner, "-", "--header-only"],
                              capture_output=True, text=True, check=True).stdout
        (folder / "header.spice").write_text(text)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        if Path(netlist).resolve() != (folder / "cells.spice").resolve():
            shutil.copy(netlist, folder / "cells.spice")
    else:
        (folder / "cells.spice").write_text("".join(leaf(name) for name in LEAVES))
    text = "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in levels)
    (folder / "levels.spice").write_text(text)
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)) | set(kit)
    (folder / "kit.spice").write_text(kit_cells(used))
    (folder / ".spiceinit").write_text(SPICEINIT)


# Cores. signoff counts one core for each bench run it starts, so a bench's first ngspice process
# is already counted. Every further process that runs beside it takes a slot from POMREL_SLOTS, a
# folder of lock files that `make test` makes with as many files as the cores that signoff's -j
# leaves over; without it (a bench run alone) a bench may run one process beside its first.
OWN_CORE = threading.Lock()
LOCAL_EXTRA = threading.Semaphore(1)


@contextmanager
def core():
    """Hold a core for one ngspice process: the bench's own, or a slot beside it."""
    slots = os.environ.get("POMREL_SLOTS")
    files = sorted(Path(slots).glob("slot*")) if slots else []
    if slots and not files:
        raise BenchError(f"POMREL_SLOTS={slots} holds no slot files")
    while True:
        if OWN_CORE.acquire(blocking=False):
            try:
                yield
            finally:
                OWN_CORE.release()
            return
        if not slots:
            if LOCAL_EXTRA.acquire(timeout=0.5):
                try:
                    yield
                finally:
                    LOCAL_EXTRA.release()
                return
            continue
        for path in files:
            handle = open(path, "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(0.5)


class Runner:
    """Runs decks in their own folders under a prepared folder and keeps each run's cost."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.times = []
        self.cpu = []

    def run(self, deck, name, stimulus):
        """The deck's title line, the folder's includes, the deck's body, and stimulus.spice
        (which the deck includes) in FOLDER/NAME. Returns the log, seconds and time points."""
        run = self.folder / name
        run.mkdir(parents=True, exist_ok=True)
        for part in FOLDER_PARTS:
            target = run / part
            if not target.exists():
                target.symlink_to(self.folder / part)
        body = Path(deck).read_text().split("\n")
        text = "\n".join([body[0], *(f".include {part}" for part in FOLDER_PARTS[:4]), *body[1:]])
        (run / "run.sp").write_text(text)
        (run / "stimulus.spice").write_text(stimulus)
        started = time.time()
        # The child is reaped with wait4 for its own CPU time, which a shared machine's wall time
        # overstates.
        with core(), open(run / "run.log", "w") as output:
            child = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=output, stderr=subprocess.STDOUT,
                                     env=dict(os.environ, SPICE_USERINIT_DIR=str(run)))
            _, status, usage = os.wait4(child.pid, 0)
            child.returncode = os.waitstatus_to_exitcode(status)
        log = (run / "run.log").read_text(errors="replace")
        seconds = time.time() - started
        self.cpu.append((name, usage.ru_utime + usage.ru_stime))
        errors = [line for line in log.split("\n") if FAILURE.match(line)]
        if child.returncode != 0 or errors:
            raise BenchError(f"ngspice failed in {run}: {(errors or ['exit code %d' % child.returncode])[0].strip()}")
        points = sum(int(found) for found in re.findall(r"(?m)^\s*Transient timepoints\s*=\s*(\d+)", log))
        self.times.append((name, seconds, points))
        return log, seconds, points


def numbers(log, name):
    """Every value printed as 'name = number', in order."""
    return [float(found) for found in re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", log)]


def number(log, name):
    """The last value printed for name; a figure that was never printed fails the bench."""
    found = numbers(log, name)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return found[-1]


def read_table(path):
    """Columns of a wrdata file by name."""
    with open(path) as handle:
        names = handle.readline().split()
        columns = [[] for _ in names]
        for line in handle:
            values = line.split()
            if len(values) != len(names):
                continue
            for column, value in zip(columns, values):
                column.append(float(value))
    return dict(zip(names, columns))
