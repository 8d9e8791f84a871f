# =============================================================================
# ngspice.py -- ngspice runs for the command benches
# =============================================================================

import concurrent.futures
import contextlib
import dataclasses
import fcntl
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                      r"no such vector|unable to open|could not find a valid modelname|too (few|many) parameters")


SLOT_MEMORY = 1.5e9              # bytes, one converter run holds about 0.72 GB of models


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


@dataclasses.dataclass(frozen=True)
class Condition:
    """One simulation condition, as signoff sets it for a command bench."""

    corner:  str
    process: str
    vdd:     float
    vddd:    float
    temp:    float
    header:  Path
    netlist: Path
    folder:  Path

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP",
                                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environment.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_VDD"]),
                   float(environment["SIGNOFF_VDDD"]), float(environment["SIGNOFF_TEMP"]),
                   Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]))

    def header_text(self, vdd=None, temp=None):
        """The corner's model header, with supply and temperature moved where asked (a trim condition)."""
        text = self.header.read_text()
        if vdd is not None:
            text = re.sub(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}", text)
            text = re.sub(r"(?m)^\.param vddd=\S+$", f".param vddd={vdd}", text)
        if temp is not None:
            text = re.sub(r"(?m)^\.temp \S+$", f".temp {temp}", text)
        return text


def slots():
    """How many converter runs may hold models at once on this machine, by cores and memory."""
    with open("/proc/meminfo") as stream:
        total = next(int(line.split()[1]) * 1024 for line in stream if line.startswith("MemTotal:"))
    return max(1, min(len(os.sched_getaffinity(0)), int(total // SLOT_MEMORY)))


@contextlib.contextmanager
def slot():
    """Hold one of the machine's run slots. Every bench of every corner shares them, so that the
    runs that signoff starts side by side never hold more models than memory can."""
    folder = Path(tempfile.gettempdir()) / "hilweigh-ngspice-slots"
    folder.mkdir(exist_ok=True)
    while True:
        for number in range(slots()):
            handle = open(folder / f"slot{number}", "w")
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
        time.sleep(1)


def run(folder, title, body, condition, vdd=None, temp=None, minutes=30):
    """Run one deck in its own folder; return the log text. Any error raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text("\n".join([
        f"* {title}",
        condition.header_text(vdd, temp),
        f'.include "{condition.netlist}"',
        f'.include "{ROOT / "circuits" / "hilweigh_core.sp"}"',
        body,
        ".end",
        "",
    ]))
    log = folder / "run.log"
    expired = threading.Event()
    with slot(), open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        timer = threading.Timer(minutes * 60, lambda: (expired.set(), process.kill()))
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
    if expired.is_set():
        raise SimulationError(f"{title}: ngspice had not finished after {minutes} minutes; see {log}")
    returncode = process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu_seconds.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if returncode != 0 or found:
        raise SimulationError(f"{title}: ngspice failed ({found[0] if found else f'exit {returncode}'}); see {log}")
    if "Transient op finished" in text:
        raise SimulationError(f"{title}: the operating point converged only by the transient fallback; see {log}")
    return text


def cpu_minutes(folder):
    """CPU time of the last ngspice run in a folder."""
    path = Path(folder) / "cpu_seconds.txt"
    if not path.is_file():
        raise SimulationError(f"{path} is missing: no run finished there")
    return float(path.read_text()) / 60


def run_all(jobs, workers):
    """Run (folder, title, body, condition, vdd, temp) jobs side by side; results in order."""
    with concurrent.futures.ThreadPoolExecutor(max(1, workers)) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
    return [future.result() for future in futures]


def measures(text, names):
    """Values of .meas results in a log. A missing or failed measure raises SimulationError."""
    values = {}
    for name in names:
        match = re.search(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SimulationError(f"measure {name} is missing or failed")
        values[name] = float(match[1])
    return values


def bench(main):
    """Run a command bench. A failed simulation or measurement exits non-zero with its reason.

    The CPU time of every simulation the bench ran is printed as a comment line for the budget.
    """
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* simulation cpu minutes {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
