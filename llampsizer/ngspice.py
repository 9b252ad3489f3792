# ---------------------------------------------------------------------------
#  ngspice.py : batch ngspice runner and log reader
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from llampsizer import kit

NGSPICE = "ngspice"
DECK    = "deck.cir"
LOG     = "ngspice.log"

RUN_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")
FIGURE   = re.compile(r"^\s*(?P<name>[^\s=]+)\s*=(?P<rest>.*)$")
VALUE    = re.compile(r"\s*(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)"
                      r"(?:\s+\w+=\s*\S+)*\s*")

# Messages of ngspice 45 that spoil a run. The stepping warnings are left out
# because ngspice goes on to the next method, and a final failure prints
# "failed" or "aborted" again.
TROUBLE = re.compile(r"\berror\b|\baborted\b|timestep too small|doAnalyses"
                     r"|iteration limit|\binterrupted\b|\bfatal\b"
                     r"|singular matrix|\bfailed\b|no simulations run"
                     r"|no such (?:command|variable|vector)"
                     r"|not available or has zero length|can't find",
                     re.IGNORECASE)
STEPPING = re.compile(r"^\s*Warning: (?:Dynamic |True )?gmin stepping failed\s*$"
                      r"|^\s*Warning: source stepping failed\s*$")
# A singular matrix at the first iterations of an operating point, which the
# next stepping method then solves, is ngspice's start from a poor guess (seen
# on rppd chains and PSP gate nodes under mismatch). It spoils the run unless a
# "stepping completed" note follows it, with nothing between but blank lines,
# more such warnings and the stepping notes.
SINGULAR  = re.compile(r"^\s*Warning: singular matrix:", re.IGNORECASE)
STARTING  = re.compile(r"^\s*Note: Starting [\w ]*stepping\s*$", re.IGNORECASE)
RECOVERED = re.compile(r"^\s*(?:Note:\s*)?(?:(?:Dynamic|True|spice3) gmin|Source) stepping "
                       r"completed\s*$", re.IGNORECASE)
# A deck's own `stop when` halts a transient on purpose, and ngspice then
# reports the pause as below ("tran" is left out when the stop comes after a
# `resume`). Those two lines are read as trouble unless they follow the
# breakpoint's own line, with only blank lines between.
BREAKPOINT = re.compile(r"^\s*\d+\s*: condition met: stop\s+when\b", re.IGNORECASE)
PAUSED     = (re.compile(r"^\s*doAnalyses: pause requested\s*$"),
              re.compile(r"^\s*(?:tran )?simulation interrupted\s*$"))
SHOWN    = 5

# The kit's rppd model (r3_cmc) prints limit warnings through OSDI on
# ngspice's standard output while the iterates of an operating point pass
# through, and ngspice writes its own notes and warnings to standard error.
# A log that holds both can have a note written into the middle of such a
# warning, so the warnings are taken out whole before the log is read.
OSDI_LINE    = re.compile(r"(?m)^O")
OSDI_WARNING = re.compile(r"OSDI\(debug\) [^\s:]+: WARNING: [^\n]*? is greater than specified by [vj]max")
OSDI_SPLIT   = 8
WRITTEN_INTO = ("Warning:", "Note:", "Error", "\n")


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    name:    str
    deck:    str
    figures: tuple = ()

    def __post_init__(self):
        if not RUN_NAME.fullmatch(self.name):
            raise ValueError(f"run name {self.name!r} is not a plain folder name")
        object.__setattr__(self, "figures", tuple(self.figures))
        if len(set(self.figures)) != len(self.figures):
            raise ValueError(f"run {self.name} expects a figure twice")


@dataclass(frozen=True)
class Result:
    name:       str
    folder:     Path
    ok:         bool
    reason:     str
    figures:    dict = field(default_factory=dict)
    returncode: int | None = None

    def check(self):
        if not self.ok:
            raise RunError(f"run {self.name} failed: {self.reason} (log in {self.folder / LOG})")
        return self


# ---------------------------------------------------------------------------
#  Log reading
# ---------------------------------------------------------------------------

def parse_value(rest):
    match = VALUE.fullmatch(rest)
    if not match:
        return None
    value = float(match["number"])
    return value if math.isfinite(value) else None


def _osdi_warning(text, start):
    """End of the OSDI warning at start and the lines written into it, or None."""
    first = text.find("\n", start)
    first = len(text) if first < 0 else first
    if OSDI_WARNING.fullmatch(text[start:first]):
        return first + 1, ""
    for cut in range(start + 1, first + 1):
        if not text.startswith(WRITTEN_INTO, cut):
            continue
        end = first
        for _ in range(OSDI_SPLIT):
            if end >= len(text):
                break
            following = text.find("\n", end + 1)
            following = len(text) if following < 0 else following
            if OSDI_WARNING.fullmatch(text[start:cut] + text[end + 1:following]):
                return following + 1, text[cut:end + 1]
            end = following
    return None


def without_osdi_warnings(text):
    """The log with every OSDI resistor warning taken out, whole or split,
    even where the split falls inside its first word."""
    kept, position = [], 0
    for line in OSDI_LINE.finditer(text):
        start = line.start()
        if start < position:
            continue
        found = _osdi_warning(text, start)
        if found is not None:
            kept.append(text[position:start])
            position, written = found
            kept.append(written)
    kept.append(text[position:])
    return "".join(kept)


def parse_log(text, expected):
    text     = without_osdi_warnings(text)
    counts   = {name: 0 for name in expected}
    figures  = {}
    garbled  = []
    trouble  = []
    unsettled = []
    paused    = 0
    for line in text.splitlines():
        if BREAKPOINT.match(line):
            paused = 1
            continue
        if paused and not line.strip():
            continue
        if paused and PAUSED[paused - 1].match(line):
            paused = paused + 1 if paused < len(PAUSED) else 0
            continue
        paused = 0
        if SINGULAR.match(line):
            unsettled.append(line.strip())
            continue
        if RECOVERED.match(line):
            unsettled = []
            continue
        if unsettled and not (line.strip() == "" or STARTING.match(line) or STEPPING.match(line)):
            trouble += [item for item in unsettled if item not in trouble]
            unsettled = []
        match = FIGURE.match(line)
        if match and match["name"] in counts:
            name = match["name"]
            counts[name] += 1
            value = parse_value(match["rest"])
            if value is None:
                garbled.append(f"garbled line {line.strip()!r}")
            else:
                figures[name] = value
            continue
        if TROUBLE.search(line) and not STEPPING.match(line) and line.strip() not in trouble:
            trouble.append(line.strip())
    for line in unsettled:
        if line not in trouble:
            trouble.append(line)

    problems = [f"log says {line!r}" for line in trouble[:SHOWN]]
    if len(trouble) > SHOWN:
        problems.append(f"{len(trouble) - SHOWN} more trouble lines in the log")
    problems += garbled
    for name, count in counts.items():
        if count == 0:
            problems.append(f"{name} not printed")
        elif count > 1:
            problems.append(f"{name} printed {count} times")
    return figures, problems


# ---------------------------------------------------------------------------
#  Runs
# ---------------------------------------------------------------------------

def run_one(run, folder, spiceinit, environment):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / DECK).write_text(run.deck)
    if shutil.which(NGSPICE) is None:
        return Result(run.name, folder, False, f"ngspice did not start: no {NGSPICE} on the path")

    try:
        with (folder / LOG).open("w") as log:
            # line-buffered, as signoff runs it, so that whole lines of the two streams keep their order
            process = subprocess.run(["stdbuf", "-oL", NGSPICE, "-b", DECK], cwd=folder, env=environment,
                                     stdin=subprocess.DEVNULL, stdout=log,
                                     stderr=subprocess.STDOUT)
    except OSError as error:
        return Result(run.name, folder, False, f"ngspice did not start: {error}")

    text = (folder / LOG).read_text(errors="replace")
    figures, problems = parse_log(text, run.figures)
    if process.returncode < 0:
        problems.insert(0, f"ngspice ended by signal {-process.returncode}")
    elif process.returncode > 0:
        problems.insert(0, f"ngspice exited with {process.returncode}")

    # a failed run hands back no figures, so a partial run is never read
    if problems:
        return Result(run.name, folder, False, "; ".join(problems), {}, process.returncode)
    return Result(run.name, folder, True, "", figures, process.returncode)


def run_batch(runs, root, jobs, check=False):
    runs = list(runs)
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"worker count must be a whole number of at least 1, not {jobs!r}")
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise ValueError("two runs of a batch share a folder name")

    root        = Path(root)
    spiceinit   = kit.spiceinit_text()
    environment = kit.environment()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, run, root / run.name, spiceinit, environment)
                   for run in runs]
        results = [future.result() for future in futures]

    if check:
        for result in results:
            result.check()
    return results
