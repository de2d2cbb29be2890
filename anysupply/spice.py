"""ngspice in batch: one thread a run, one run folder a worker, counts bounded, each run stopped at a time-out.

A run has three outcomes:
- `Values`: every figure the deck printed as `name = number`;
- `Miss`: a functional miss that the deck declares itself (it prints, say, `captured = 0`, and the
  caller named `captured` in `declared`); a study records such a point as infeasible;
- `SpiceError` (raised): non-convergence, missing output, an ngspice error, an unparsed figure
  line, a failed measure that the caller did not list in `may_fail`, a run stopped at its time-out,
  or a kit or model file that is missing. It stops the caller.

Before a run folder is emptied, the runner checks what ngspice will read from outside it: the kit's
.spiceinit, the OSDI files that it loads, and every file that the deck names with .lib or .include (and that
those name in turn). A missing one fails and leaves every run folder as it was.

An ngspice error names the log and its line, and where ngspice points into the deck or a file that the deck
includes (a cell's schematic or extracted netlist), that file and its line as well.
"""
from __future__ import annotations

import functools
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import template

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)")
# A line that starts like a figure but whose value does not parse (`tpd = nan`, `x = `).
FIGURE_LIKE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)")
# A failed measure: netlist `.meas tran NAME ... failed!` or control-mode `meas tran NAME ... failed!`.
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed!", re.IGNORECASE)
ERROR_PATTERNS = (
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"iteration limit reached", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"^\s*Error on line", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    # "Warning: Dynamic gmin stepping failed" is followed by true gmin or source stepping, which may
    # succeed; the operating point is lost only when ngspice says so.
    re.compile(r"transient op failed|dc solution failed|op point failed", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"is not a valid .* line, ignored", re.IGNORECASE),
    re.compile(r"unknown parameter", re.IGNORECASE),
    re.compile(r"^\s*Error:", re.IGNORECASE),
)
# Figure-like lines that ngspice itself prints and that are no figure.
NOT_FIGURES = {"Reference", "TEMP", "TNOM", "Total", "No", "vdd#branch"}
DONE_MARK = "anysupply_run_done"

# A run that does not end is stopped at its job's `timeout_s`, in seconds of wall time, and fails. This is the
# stop of a hung ngspice, not a budget: budgets count transients (`Budget`). The longest job that the project
# runs through this module is a flip-flop table row: dfflc_mscc_1 at ss, CLK slew 1.5 ns, its five loads in
# one deck, on the extracted netlist, took 24 s of wall time (2026-12-20, five such rows side by side on the
# 8 shared cores); a flip-flop leakage walk took 5 s, the VDDL sweep's longest job 7 s. The 1 ms holds of the
# static benches are run by signoff, not here. The default is 25 times the longest job measured.
TIMEOUT_S = 600.0

# Where ngspice points at a card: "in line no. 5 from file /path/cell.spice" after an "Error:" line, or
# "Error on line 5 or its substitute:" followed by the card as ngspice expanded it (m.x1.m5 ...). ngspice 45
# names the outer file where the card lies in a file included from an included file, so the runner checks
# the place against the card's name before it names it.
NGSPICE_PLACE = re.compile(r"^\s*(?:in\s+)?line\s+no\.\s*(\d+)\s+from\s+file\s+(.+?)\s*$", re.IGNORECASE)
ERROR_ON_LINE = re.compile(r"^\s*Error on line (\d+)", re.IGNORECASE)
CHECK_LINE = re.compile(r"^\s*Check line (.+?)\s*$", re.IGNORECASE)
# .include FILE, .inc FILE, .lib FILE SECTION; a .lib with one word opens a section of a model library.
FILE_CARD = re.compile(r"^\s*\.(include|inc|lib)\s+(.*?)\s*$", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A run that gave no usable result. The message names the file and, where known, the line."""


@dataclass
class Values:
    values: dict[str, float]
    log: Path

    def __getitem__(self, key: str) -> float:
        if key not in self.values:
            raise SpiceError(f"{self.log}: no figure named {key!r} was printed")
        return self.values[key]


@dataclass
class Miss:
    reason: str
    values: dict[str, float]
    log: Path


@dataclass
class Job:
    """One ngspice run. `deck` is a full deck; the runner adds nothing but the .spiceinit."""

    name: str
    deck: str
    declared: dict[str, float] = field(default_factory=dict)  # figure -> value that means a miss
    may_fail: tuple[str, ...] = ()  # measures allowed to fail (then absent from the values)
    transients: int = 1  # transients this job spends against the caller's budget
    timeout_s: float = TIMEOUT_S  # wall time after which ngspice is stopped and the run fails


class Budget:
    """A bound by count: fails when a plan would exceed it."""

    def __init__(self, name: str, limit: int):
        self.name, self.limit, self.planned, self.done = name, limit, 0, 0

    def plan(self, count: int) -> None:
        if count < 0:
            raise ValueError("a plan cannot be negative")
        if self.planned + count > self.limit:
            raise SpiceError(
                f"budget {self.name}: plan of {self.planned + count} transients exceeds the bound of {self.limit}"
            )
        self.planned += count

    def spend(self, count: int) -> None:
        if self.done + count > self.planned:
            raise SpiceError(f"budget {self.name}: {self.done + count} transients done, only {self.planned} planned")
        self.done += count

    def report(self) -> str:
        return f"{self.name}: {self.done} of {self.planned} transients done (bound {self.limit})"


@dataclass(frozen=True)
class Kit:
    """The kit's ngspice set-up as the runner checked it."""

    spiceinit: Path
    sourcepath: tuple[Path, ...]  # the folders that the .spiceinit puts on ngspice's sourcepath and that exist


def kit() -> Kit:
    """Read the kit's .spiceinit: every OSDI file that it loads must be there; the folders it puts on the
    sourcepath are where ngspice looks up a model file named without a path. PDK_ROOT unset, a missing
    .spiceinit or a missing OSDI file fails, naming the file (and the .spiceinit's line)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: the kit's ngspice set-up cannot be found")
    path = Path(root) / template.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"{path}: the kit's .spiceinit is missing")
    env = ngspice_env()

    def expand(word: str) -> str:
        word = word.strip("'\"")
        return re.sub(r"\$(\w+)|\$\{(\w+)\}", lambda m: env.get(m.group(1) or m.group(2), m.group(0)), word)

    folders: list[Path] = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "osdi" and len(words) >= 2:
            osdi = Path(expand(" ".join(words[1:])))
            if not osdi.is_file():
                raise SpiceError(f"{path}:{number}: the OSDI file {osdi} is missing")
        elif words[0] in ("set", "setcs") and len(words) >= 3 and words[1] == "sourcepath":
            inner = line[line.find("(") + 1:line.rfind(")")] if "(" in line else ""
            folders += [Path(expand(w)) for w in inner.split() if w != "$sourcepath"]
    return Kit(path, tuple(f for f in dict.fromkeys(folders) if f.is_dir()))  # in order, each folder once


def spiceinit_source() -> Path:
    """The kit's .spiceinit, once it and the OSDI files it loads are found."""
    return kit().spiceinit


def ngspice_env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK"] = template.KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def _file_word(rest: str) -> tuple[str, str]:
    """The file name at the start of a card's remainder (quoted or not), and what follows it."""
    rest = rest.strip()
    if rest[:1] in ("'", '"'):
        close = rest.find(rest[0], 1)
        if close > 0:
            return rest[1:close], rest[close + 1:].strip()
    word, _, after = rest.partition(" ")
    return word, after.strip()


def file_cards(lines: list[str]) -> tuple[list[tuple[int, str, str | None]], dict[str, tuple[int, int]]]:
    """The files that a deck or a library names, as (line, file, section or None), outside any .control
    block; and the sections that it holds, by name (lower case), as (first line, .endl line)."""
    cards, sections, open_at, control = [], {}, None, False
    for number, raw in enumerate(lines, 1):
        low = raw.strip().lower()
        if low.startswith(".control"):
            control = True
        elif low.startswith(".endc"):
            control = False
        elif control:
            continue
        elif low.startswith(".endl"):
            if open_at is not None:
                sections[open_at[1]] = (open_at[0], number)
            open_at = None
        else:
            m = FILE_CARD.match(raw)
            if not m:
                continue
            name, rest = _file_word(m.group(2))
            if m.group(1).lower() == "lib" and not rest:
                open_at = (number, name.lower())  # a section of this library starts here
            else:
                section = rest.split()[0].strip("'\"") if m.group(1).lower() == "lib" else None
                cards.append((number, name, section))
    return cards, sections


@functools.lru_cache(maxsize=256)
def _cards_of(path: str, stamp: tuple[int, int]):
    """file_cards of a file, read once for each (modification time, size)."""
    return file_cards(Path(path).read_text(errors="replace").splitlines())


def _find(name: str, near: Path | None, folders: tuple[Path, ...]) -> Path | None:
    """A file named by a card: a whole path as it stands; a bare name beside the file that names it, then on
    the sourcepath (ngspice's order; the run folder itself holds only the deck and the .spiceinit)."""
    path = Path(os.path.expanduser(name))
    if path.is_absolute():
        return path if path.is_file() else None
    for folder in ((near,) if near else ()) + folders:
        if (folder / path).is_file():
            return folder / path
    return None


def check_files(deck: str, where: Path, setup: Kit) -> None:
    """Every file that the deck names with .lib or .include is there, and so is every file that those name
    in turn (within the named section of a model library); a named section that its library lacks fails too.
    `where` is the deck's path in its run folder (it need not exist yet): messages name it and its line."""
    seen: set[tuple[Path, str | None]] = set()
    todo = [(where, number, name, section, None) for number, name, section in file_cards(deck.splitlines())[0]]
    while todo:
        source, number, name, section, near = todo.pop()
        path = _find(name, near, setup.sourcepath)
        if path is None:
            looked = ", ".join(str(f) for f in setup.sourcepath) or "none"
            raise SpiceError(f"{source}:{number}: {name} is missing (a bare name is looked up on the kit's sourcepath: {looked}); "
                             "nothing was run and no run folder was emptied")
        if (path, section) in seen:
            continue
        seen.add((path, section))
        stat = path.stat()
        cards, sections = _cards_of(str(path), (stat.st_mtime_ns, stat.st_size))
        if section is not None:
            if section.lower() not in sections:
                raise SpiceError(f"{source}:{number}: {path} has no section {section}; nothing was run and no run folder was emptied")
            first, last = sections[section.lower()]
            cards = [c for c in cards if first < c[0] < last]
        todo += [(path, n, child, s, path.parent) for n, child, s in cards]


def prepare(job: Job, folder: Path) -> Kit:
    """What a run needs from outside its folder, checked before the folder is touched: ngspice on PATH, a
    time-out that bounds, the kit's set-up and every file that the deck names."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    timeout = job.timeout_s
    if isinstance(timeout, bool) or not isinstance(timeout, (int, float)) or not math.isfinite(timeout) or timeout <= 0:
        raise SpiceError(f"job {job.name}: time-out {timeout!r} s bounds nothing; it must be a positive number of seconds")
    setup = kit()
    check_files(job.deck, Path(folder) / f"{job.name}.sp", setup)
    return setup


def _included(deck: Path) -> list[Path]:
    """The deck and the files that it names with .include, in turn (not model libraries, named by .lib)."""
    found, todo = [], [deck]
    while todo:
        path = todo.pop(0)
        if path in found or not path.is_file():
            continue
        found.append(path)
        cards, _ = file_cards(path.read_text(errors="replace").splitlines())
        for _, name, section in cards:
            if section is None:
                child = _find(name, path.parent, ())
                if child is not None:
                    todo.append(child)
    return found


def _card_name(text: str) -> str:
    """The instance name of a card as ngspice prints it (m.x1.m5 -> m5; x1.xq -> xq), in lower case."""
    words = text.strip().strip("'\"").split()
    return words[0].split(".")[-1].lower() if words else ""


def _lines_of(path: Path) -> list[str]:
    try:
        return path.read_text(errors="replace").splitlines()
    except OSError:
        return []


def _first_word(line: str) -> str:
    words = line.split()
    return words[0].lower() if words else ""


def where_in_sources(lines: list[str], index: int, deck: Path | None) -> str:
    """Where the error at lines[index] of a log lies in the deck or a file that it includes, as 'file:line';
    '' where ngspice gives no place and none can be found. A place that ngspice gives is checked against the
    card's name; where it does not hold the card, the file and line that do are named instead."""
    error = lines[index]
    after = lines[index + 1:index + 6]  # ngspice gives the place within the next five lines
    sources = _included(deck) if deck is not None else []
    claim = next((NGSPICE_PLACE.match(l) for l in after[:2] if NGSPICE_PLACE.match(l)), None)
    on_line = ERROR_ON_LINE.match(error)
    check = next((CHECK_LINE.match(l) for l in after if CHECK_LINE.match(l)), None)
    if claim or on_line:
        number = int((claim or on_line).group(1))
        if claim:
            tail = error.split(":", 1)[1] if ":" in error else error
            name = _card_name(tail.rsplit(": ", 1)[-1])
        else:
            name = _card_name(after[0] if after else "")
        claimed = claim.group(2).strip("'\"") if claim else ""  # ngspice keeps the opening quote of a quoted name
        named = Path(claimed) if claim else None
        if named is not None and not named.is_absolute() and deck is not None:
            named = deck.parent / named  # ngspice prints a name as the card gave it, from the run folder
        differs = f"; ngspice names {claimed}:{number}" if claim else ""
        for path in ([named] if named else []) + sources:
            text = _lines_of(path)
            if name and number <= len(text) and _first_word(text[number - 1]) == name:
                return f"{path}:{number}" + (differs if named is None or path.resolve() != named.resolve() else "")
        anywhere = [f"{path}:{n}" for path in sources for n, l in enumerate(_lines_of(path), 1) if name and _first_word(l) == name]
        if len(anywhere) == 1:
            return anywhere[0] + differs
        return f"{claimed}:{number}, as ngspice names it" if claim else ""
    if check:
        wanted = " ".join(check.group(1).lower().split())
        found = [f"{path}:{n}" for path in sources for n, l in enumerate(_lines_of(path), 1) if " ".join(l.lower().split()) == wanted]
        return found[0] if len(found) == 1 else ""
    quoted = re.search(r"'([^']+)'", error)
    if quoted:
        name = _card_name(quoted.group(1))
        found = [f"{path}:{n}" for path in sources for n, l in enumerate(_lines_of(path), 1) if name and _first_word(l) == name]
        return found[0] if len(found) == 1 else ""
    return ""


def _error_text(lines: list[str], index: int) -> str:
    """The error line, with the card and the reason that follow an 'Error on line N' line."""
    text = lines[index].strip()
    if ERROR_ON_LINE.match(lines[index]):
        text += " " + "; ".join(l.strip() for l in lines[index + 1:index + 3] if l.strip())
    return text


def parse_log(text: str, log: Path, declared: dict[str, float] | None = None, may_fail=(), deck: Path | None = None) -> Values | Miss:
    """Read an ngspice log into one of the three outcomes. With `deck`, an error also names the place in the
    deck or in a file that it includes."""
    declared = declared or {}
    values: dict[str, float] = {}
    failed: list[tuple[int, str]] = []
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        m = FAILED_MEASURE.match(line)
        if m:
            failed.append((number, m.group(1)))
            continue
        if re.match(r"^\s*Error: measure\s+(\w+)", line):
            continue  # the matching '.meas ... failed!' line decides
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                where = where_in_sources(lines, number - 1, deck)
                raise SpiceError(f"{log}:{number}: ngspice: {_error_text(lines, number - 1)}" + (f" ({where})" if where else ""))
        m = FIGURE_LINE.match(line)
        if m:
            if m.group(1) not in NOT_FIGURES:
                values[m.group(1)] = float(m.group(2))
            continue
        m = FIGURE_LIKE.match(line)
        if m and m.group(1) not in NOT_FIGURES and not line.lstrip().startswith("."):
            raise SpiceError(f"{log}:{number}: unparsed figure line: {line.strip()}")
    if DONE_MARK not in text:
        raise SpiceError(f"{log}: the run did not finish (no '{DONE_MARK}' line)")
    for number, name in failed:
        if name not in may_fail:
            raise SpiceError(f"{log}:{number}: measure {name} failed and the deck did not allow it")
    for name, miss_value in declared.items():
        if name not in values:
            raise SpiceError(f"{log}: declared figure {name!r} was not printed")
        if values[name] == miss_value:
            return Miss(f"{name} = {miss_value:g}", values, log)
    return Values(values, log)


def run(job: Job, folder: Path) -> Values | Miss:
    """Run one job in its own folder. What the run reads from outside the folder is checked first
    (`prepare`); only then is the folder emptied. ngspice is stopped at the job's time-out."""
    folder = Path(folder)
    setup = prepare(job, folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(setup.spiceinit, folder / ".spiceinit")
    deck = folder / f"{job.name}.sp"
    deck.write_text(job.deck)
    log = folder / f"{job.name}.log"
    try:
        proc = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            env=ngspice_env(),
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
            timeout=job.timeout_s,
        )
    except subprocess.TimeoutExpired as stopped:  # subprocess.run has killed ngspice and waited for it
        partial = stopped.output or ""
        log.write_text(partial.decode(errors="replace") if isinstance(partial, bytes) else partial)
        raise SpiceError(f"{deck}: ngspice did not finish within the job's time-out of {job.timeout_s:g} s; "
                         f"it was stopped (its output so far: {log})") from None
    log.write_text(proc.stdout)
    # The log is read first, so that an error names its line; a bad exit with a clean log still fails.
    outcome = parse_log(proc.stdout, log, job.declared, job.may_fail, deck=deck)
    if proc.returncode != 0:
        lines = proc.stdout.splitlines()
        for index, line in enumerate(lines):
            if re.match(r"^\s*Error\b", line, re.IGNORECASE):
                where = where_in_sources(lines, index, deck)
                raise SpiceError(f"{log}:{index + 1}: ngspice: {_error_text(lines, index)}" + (f" ({where})" if where else "")
                                 + f"; ngspice exited with {proc.returncode}")
        raise SpiceError(f"{log}: ngspice exited with {proc.returncode}")
    return outcome


def run_many(jobs: list[Job], root: Path, budget: Budget | None = None, workers: int | None = None):
    """Run jobs in parallel, one thread each, one folder each. Results keep the jobs' order."""
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise SpiceError("two jobs share a run folder name")
    for j in jobs:  # before the first folder is emptied: a missing file or a bad time-out stops them all
        prepare(j, Path(root) / j.name)
    if budget is not None:
        budget.plan(sum(j.transients for j in jobs))
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, j, Path(root) / j.name) for j in jobs]
        results = [f.result() for f in futures]
    if budget is not None:
        budget.spend(sum(j.transients for j in jobs))
    return results


def control_block(body: str) -> str:
    """The .control block every deck ends with: one thread, the body, the finish mark."""
    return f".control\nset num_threads=1\n{body.rstrip()}\necho {DONE_MARK}\nquit\n.endc\n"
