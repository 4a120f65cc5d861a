# ============================================================================
# sim.py : one ngspice run step for the benches and studies
# ============================================================================
import math
import os
import re
import shutil
import signal
import subprocess
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

PDK = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / PDK
MODELS = KIT / "libs.tech/ngspice/models"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
LIBRARIES = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
WORKERS = 3
LOG = "ngspice.log"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
NAME = re.compile(r"[A-Za-z_]\w*")


class SimError(Exception):
    pass


# ---------------------------------------------------------------- corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: int
    res: str
    cap: str


# Resistors and capacitors follow the MOS corner: the slow devices get the
# worst-case passives, the fast ones the best case.
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
TEMPERATURES = (-40, 27, 125)
CORNERS = tuple(Corner(f"{process}_{temp}", process, temp, passive, passive)
                for process, passive in PASSIVES.items() for temp in TEMPERATURES)


def corner(name):
    for entry in CORNERS:
        if entry.name == name:
            return entry
    raise SimError(f"no corner '{name}', the corners are {', '.join(entry.name for entry in CORNERS)}")


def as_corner(value):
    return value if isinstance(value, Corner) else corner(value)


# ---------------------------------------------------------------- numbers

def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|mil|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SimError(f"cannot read '{text}' as a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parameter_text(name, value):
    if not NAME.fullmatch(str(name)):
        raise SimError(f"'{name}' is not a parameter name")
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise SimError(f"parameter {name} = {value!r} is neither a number nor an expression")
    if isinstance(value, str):
        if not value.strip() or "\n" in value:
            raise SimError(f"parameter {name} = {value!r} is empty or spans lines")
        return value.strip()
    if not math.isfinite(value):
        raise SimError(f"parameter {name} = {value} is not finite")
    return f"{value:.6g}"


# ---------------------------------------------------------------- header

@lru_cache(maxsize=None)
def sections(library):
    path = Path(library)
    if not path.is_file():
        raise SimError(f"{path} is missing")
    return frozenset(re.findall(r"^\s*\.lib\s+(\S+)\s*$", path.read_text(errors="replace"), re.M | re.I))


def library_line(kind, section):
    path = MODELS / LIBRARIES[kind]
    if section not in sections(path):
        raise SimError(f"no section {section} in {path}")
    return f".lib {path} {section}"


def header(corner, params=None, includes=(), section=None, seed=None):
    corner = as_corner(corner)
    mos = section or f"mos_{corner.process}"
    lines = [f"* {corner.name}: {mos}, res_{corner.res}, cap_{corner.cap}, {corner.temp} C",
             library_line("mos", mos),
             library_line("res", f"res_{corner.res}"),
             library_line("cap", f"cap_{corner.cap}"),
             f".temp {corner.temp}"]

    params = dict(params or {})
    width = max((len(str(name)) for name in params), default=0)
    lines += [f".param {str(name).ljust(width)} = {parameter_text(name, value)}" for name, value in params.items()]
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int):
            raise SimError(f"seed {seed!r} is not a whole number")
        lines.append(f".option seed={seed}")
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- figures

def read_figures(log, keys):
    log = Path(log)
    if not log.is_file():
        raise SimError(f"{log} is missing")
    return parse_figures(log.read_text(errors="replace"), keys, log)


def parse_figures(text, keys, log="the log"):
    """Every key's 'name = value' line, once each, as a finite number."""
    wanted = set(keys)
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = ?(.*)$", line)
        if not match or match.group(1) not in wanted:
            continue
        key, text = match.group(1), match.group(2).strip()
        if key in found:
            raise SimError(f"{key} printed twice in {log}")
        if re.fullmatch(NUMBER, text):
            value = float(text)
        elif re.fullmatch(r"[-+]?(nan|inf|infinity)", text, re.I):
            value = math.nan
        else:
            raise SimError(f"cannot read '{line.strip()}' in {log} (failed measurement?)")
        if not math.isfinite(value):
            raise SimError(f"'{line.strip()}' in {log} is not finite")
        found[key] = value

    missing = [key for key in keys if key not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise SimError(f"{shown} not printed in {log}")
    return found


# ---------------------------------------------------------------- jobs

def kit_environment():
    return dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=PDK, OMP_NUM_THREADS="1")


environment = kit_environment


class Job:
    def __init__(self, folder, deck, keys, corner, params=None, includes=(), section=None, seed=None,
                 files=None):
        self.folder, self.deck, self.keys = Path(folder), Path(deck), tuple(keys)
        self.corner = as_corner(corner)
        self.params, self.includes = dict(params or {}), tuple(includes)
        self.section, self.seed = section, seed
        self.files = dict(files or {})
        self.values, self.seconds = {}, None
        self.process = None
        self.guard = threading.Lock()

    @property
    def log(self):
        return self.folder / LOG

    def header(self):
        return header(self.corner, self.params, self.includes, self.section, self.seed)

    def prepare(self):
        for source in [self.deck, SPICEINIT] + [Path(path) for path in self.files.values()]:
            if not source.is_file():
                raise SimError(f"{source} is missing")
        for name in self.files:
            if Path(name).name != name or name in ("run.sp", "header.sp", ".spiceinit", LOG):
                raise SimError(f"'{name}' cannot be copied into a run folder")
        text = self.header()

        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / "header.sp").write_text(text)
        init = SPICEINIT.read_text()
        (self.folder / ".spiceinit").write_text(init + ("" if init.endswith("\n") else "\n")
                                                + "set num_threads=1\n")
        shutil.copy(self.deck, self.folder / "run.sp")
        for name, source in self.files.items():
            shutil.copy(source, self.folder / name)

    def execute(self, environment, halt=None):
        self.values, self.seconds = {}, None
        self.prepare()
        with open(self.log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, env=environment,
                                       stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            with self.guard:
                self.process = process
            if halt is not None and halt.is_set():
                self.stop()

            # Wait without reaping first, so that stop() never signals a
            # process id that the system may already have handed on.
            os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
            with self.guard:
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
                self.process = None
        self.seconds = usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            raise SimError(f"ngspice exited with {process.returncode} in {self.folder}, see {self.log}")
        self.values = read_figures(self.log, self.keys)
        return self

    def stop(self):
        with self.guard:
            if self.process is not None:
                os.kill(self.process.pid, signal.SIGTERM)


def check_folders(jobs):
    folders = sorted((Path(job.folder).resolve(), index) for index, job in enumerate(jobs))
    for (first, _), (second, _) in zip(folders, folders[1:]):
        if first == second:
            raise SimError(f"two jobs share the folder {first}")
        if first in second.parents:
            raise SimError(f"the folder {second} of one job lies inside the folder {first} of another")


def attempt(job, environment, halt):
    # A failed job raises the halt itself, so that a worker never starts
    # another job in the moment before run() cancels the queue.
    if halt.is_set():
        return job
    try:
        return job.execute(environment, halt)
    except BaseException:
        halt.set()
        raise


def run(jobs, environment=None, workers=WORKERS):
    jobs = list(jobs)
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise SimError(f"{workers!r} is not a count of parallel runs")
    check_folders(jobs)
    if not jobs:
        return jobs
    environment = kit_environment() if environment is None else environment
    if shutil.which("ngspice", path=environment.get("PATH")) is None:
        raise SimError("ngspice is not on the PATH")

    halt = threading.Event()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(attempt, job, environment, halt): job for job in jobs}
        try:
            done, pending = wait(futures, return_when=FIRST_EXCEPTION)
            failed = [future for future in done if future.exception() is not None]
        except BaseException:
            halt.set()
            for future in futures:
                future.cancel()
            for job in jobs:
                job.stop()
            raise
        if failed:
            halt.set()
            for future in pending:
                future.cancel()
            for job in jobs:
                job.stop()
    if failed:
        # the first to fail in the order the jobs were given
        first = min(failed, key=lambda future: jobs.index(futures[future]))
        raise first.exception()
    return jobs
