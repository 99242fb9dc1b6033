"""Deck rendering, ngspice runs, the result cache and measurement parsing."""

import functools
import hashlib
import json
import math
import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from .kit import model_files

DECKS = Path(__file__).parent / "decks"
PLACEHOLDER = re.compile(r"@@([a-z_0-9]+)@@")
BLOCK = re.compile(r"^\*@@begin point\n(.*?)^\*@@end point\n", re.MULTILINE | re.DOTALL)
RESULT = re.compile(r"^([a-z][a-z_0-9]*) = (\S+)$")
FAILURE = re.compile(r"error|failed|fatal|abort|singular|timestep too small|no convergence",
                     re.IGNORECASE)
RESULTS_FILE = "results.txt"
# what a deck prints for a measurement that found no crossing, where it allows one
NOT_CROSSED = -1.0
CACHE_VERSION = 1


class SpiceError(Exception):
    pass


def render(template, values, points=()):
    """Fill @@name@@ placeholders; the *@@begin point block repeats once per point."""
    blocks = BLOCK.findall(template)
    if len(blocks) > 1:
        raise SpiceError("a template holds at most one point block")
    used = set()

    def fill(text, table):
        def replace(match):
            name = match.group(1)
            if name not in table:
                raise SpiceError(f"placeholder @@{name}@@ has no value")
            used.add(name)
            return str(table[name])
        return PLACEHOLDER.sub(replace, text)

    if blocks:
        if not points:
            raise SpiceError("a template with a point block needs points")
        body = "".join(fill(blocks[0], {**values, **point}) for point in points)
        template = BLOCK.sub(lambda match: body, template)
    elif points:
        raise SpiceError("points given to a template without a point block")
    deck = fill(template, values)
    unused = set(values) - used
    if unused:
        raise SpiceError(f"values not used by the template: {sorted(unused)}")
    return deck


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template {name} is missing")
    return path.read_text()


@functools.lru_cache(maxsize=None)
def ngspice_version(executable="ngspice"):
    try:
        done = subprocess.run([executable, "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SpiceError(f"{executable} is not installed") from None
    lines = [line.strip("* ") for line in done.stdout.splitlines() if "ngspice" in line]
    if done.returncode != 0 or not lines:
        raise SpiceError(f"{executable} --version failed: {done.stdout}{done.stderr}")
    return lines[0]


@functools.lru_cache(maxsize=None)
def model_text(models, section):
    body, files = model_files(Path(models), section)
    return body + "".join(path.read_text(errors="replace") for path in files)


@dataclass
class Deck:
    """A rendered deck, the files it includes by name, and the names it must print."""

    name: str
    text: str
    includes: dict
    expected: list
    models: str = ""
    section: str = ""
    # estimated run time, to start the longest decks first; not part of the key
    cost: float = 0.0
    # measurements that print NOT_CROSSED when they find no crossing, instead of failing the deck
    unmeasured: tuple = ()

    def key(self):
        digest = hashlib.sha256()
        parts = [str(CACHE_VERSION), self.text, ngspice_version()]
        parts += [f"{name}\n{text}" for name, text in sorted(self.includes.items())]
        if self.models:
            parts += [self.models, self.section, model_text(self.models, self.section)]
        for part in parts:
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()


def parse_results(text, expected):
    """name = value lines; every line must parse and every expected name appear once."""
    results = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = RESULT.match(line)
        if not match:
            raise SpiceError(f"line {number} is not 'name = value': {line!r}")
        name, value = match.groups()
        if name in results:
            raise SpiceError(f"line {number}: {name} printed twice")
        try:
            results[name] = float(value)
        except ValueError:
            raise SpiceError(f"line {number}: {name} has no number: {line!r}") from None
        if not math.isfinite(results[name]):
            raise SpiceError(f"line {number}: {name} is not finite: {line!r}")
    missing = [name for name in expected if name not in results]
    if missing:
        raise SpiceError(f"missing measurements: {missing[:5]}{' ...' if len(missing) > 5 else ''}")
    extra = sorted(set(results) - set(expected))
    if extra:
        raise SpiceError(f"unexpected measurements: {extra[:5]}")
    return results


# the two lines ngspice prints for a .measure that finds no crossing
MEASURE_FAILED = (re.compile(r"^Error: measure\s+([a-z_0-9]+)\s+\S+ : out of interval$"),
                  re.compile(r"^meas tran ([a-z_0-9]+) .* failed!$"))


def check_log(log, unmeasured=()):
    """Every failure line raises, except the failure of a measurement named in UNMEASURED,
    whose deck marks a missing crossing with its own value."""
    for number, line in enumerate(log.splitlines(), 1):
        text = line.strip()
        matches = [pattern.match(text) for pattern in MEASURE_FAILED]
        if any(match and match.group(1) in unmeasured for match in matches):
            continue
        if FAILURE.search(line):
            raise SpiceError(f"ngspice log line {number}: {text}")


def run_child(command, run_dir, environment, log_path, timeout):
    """Exit code, CPU seconds and time-out of one child. Its own rusage comes from wait4,
    because RUSAGE_CHILDREN also counts the children of other worker threads."""
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, cwd=run_dir, env=environment, stdout=log,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SpiceError(f"{command[0]} is not installed") from None
        expired = threading.Event()

        def kill():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, expired.is_set()


# ngspice 45 can stop with "Timestep too small" right at a PWL corner, whatever the solver
# options (seen at 20.60252 and 31.38443 ns, each after 10.2 ns at the maximum step). Moving
# that corner and every later one, with any stop condition there, by a fraction of a step
# clears it, so such a deck runs again with each nudge in turn, and its results are kept
# under the deck's own key.
NUDGES_S = (10e-15, 0.37e-12, 1.3e-12)
TOO_SMALL = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
PWL_LIST = re.compile(r"(\[pwl\] = \[ )([^]]*)( \])")
STOP_TIME = re.compile(r"^(stop when time > )(\S+)", re.MULTILINE)


def pwl_corners(text):
    corners = []
    for match in PWL_LIST.finditer(text):
        values = match.group(2).split()
        corners += [float(value) for value in values[0::2]]
    return corners


def stopped_at_corner(log, text):
    """The time of a 'Timestep too small' stop at one of the deck's PWL corners, or None."""
    match = TOO_SMALL.search(log)
    if not match:
        return None
    time = float(match.group(1))
    # the log prints six significant digits
    if any(corner > 0 and abs(corner - time) <= 1e-5 * corner for corner in pwl_corners(text)):
        return time
    return None


def nudged(text, after, seconds):
    """The deck with every PWL corner and stop time from AFTER on SECONDS later; AFTER is
    read to six significant digits."""
    def later(time):
        return time + seconds if time > 0 and time >= after * (1 - 1e-5) else time

    def shift(match):
        values = match.group(2).split()
        for position in range(0, len(values), 2):
            values[position] = f"{later(float(values[position])):.9e}"
        return match.group(1) + " ".join(values) + match.group(3)

    def shift_stop(match):
        return f"{match.group(1)}{later(float(match.group(2))):.9e}"

    return STOP_TIME.sub(shift_stop, PWL_LIST.sub(shift, text))


def run(deck, run_dir, cache_dir=None, timeout=3600, executable="ngspice"):
    """Run one deck in its own folder with one thread; parsed results are cached."""
    return run_timed(deck, run_dir, cache_dir, timeout, executable)[0]


def run_timed(deck, run_dir, cache_dir=None, timeout=3600, executable="ngspice"):
    """Results and the CPU seconds of this run's ngspice, 0 for a cached deck."""
    key = deck.key()
    cache = Path(cache_dir) / key[:2] / f"{key}.json" if cache_dir else None
    if cache and cache.is_file():
        return json.loads(cache.read_text())["results"], 0.0

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for name, text in deck.includes.items():
        (run_dir / name).write_text(text)
    results, cpu_seconds, log, error = run_text(deck, deck.text, run_dir, "deck", timeout,
                                                executable)
    stop = stopped_at_corner(log, deck.text) if error else None
    if error and stop is None:
        raise error
    nudges = iter(NUDGES_S)
    nudge = None
    while error:
        nudge = next(nudges, None)
        if nudge is None:
            raise error
        results, more, _, error = run_text(deck, nudged(deck.text, stop, nudge), run_dir,
                                           "nudged", timeout, executable)
        cpu_seconds += more

    if cache:
        cache.parent.mkdir(parents=True, exist_ok=True)
        partial = cache.with_suffix(".partial")
        record = {"deck": deck.name, "results": results, "cpu_s": cpu_seconds}
        if nudge is not None:
            record["nudged"] = {"stop_s": stop, "by_s": nudge}
        partial.write_text(json.dumps(record))
        partial.replace(cache)
    return results, cpu_seconds


def run_text(deck, text, run_dir, name, timeout, executable):
    """Results, CPU seconds, log and error of one ngspice run of TEXT as NAME.sp."""
    results_path = run_dir / RESULTS_FILE
    results_path.unlink(missing_ok=True)
    (run_dir / f"{name}.sp").write_text(text)
    log_path = run_dir / ("ngspice.log" if name == "deck" else f"{name}.log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    returncode, cpu_seconds, timed_out = run_child([executable, "-b", f"{name}.sp"], run_dir,
                                                   environment, log_path, timeout)
    if timed_out:
        raise SpiceError(f"{deck.name}: ngspice still running after {timeout} s")
    log = log_path.read_text(errors="replace")
    try:
        if returncode != 0:
            raise SpiceError(f"ngspice exited {returncode}")
        check_log(log, deck.unmeasured)
        if not results_path.is_file():
            raise SpiceError("no results file")
        return parse_results(results_path.read_text(), deck.expected), cpu_seconds, log, None
    except SpiceError as error:
        return None, cpu_seconds, log, SpiceError(f"{deck.name}: {error} ({log_path})")
