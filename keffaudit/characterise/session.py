"""One ngspice process in pipe mode, for searches whose next probe depends on the last."""

import hashlib
import json
import os
import queue
import subprocess
import threading
from pathlib import Path

from .. import spice

DONE = "probe_done"
PROMPT = "ngspice "


class Session:
    def __init__(self, deck, run_dir, cache_dir=None, timeout=600, executable="ngspice",
                 version=""):
        self.deck = deck
        self.run_dir = Path(run_dir)
        self.cache_dir = Path(cache_dir) if cache_dir else None
        self.timeout = timeout
        self.executable = executable
        self.version = version
        self.process = None
        self.lines = None
        self.log = []
        self.probes = 0
        self.simulated = 0
        self.cpu_seconds = 0.0

    # process
    def start(self):
        self.run_dir.mkdir(parents=True, exist_ok=True)
        for name, text in self.deck.includes.items():
            (self.run_dir / name).write_text(text)
        (self.run_dir / "deck.sp").write_text(self.deck.text)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(
                [self.executable, "-p", "deck.sp"], cwd=self.run_dir, env=environment,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, bufsize=1)
        except FileNotFoundError:
            raise spice.SpiceError(f"{self.executable} is not installed") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def process_cpu(self):
        """CPU seconds of the live ngspice process so far, from /proc."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return 0.0
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process is None:
            return
        self.cpu_seconds += self.process_cpu()
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        (self.run_dir / "ngspice.log").write_text("\n".join(self.log) + "\n")
        self.process = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    # probes
    def key(self, commands):
        digest = hashlib.sha256()
        for part in (self.deck.key(), commands, self.version):
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()

    def send(self, commands, tolerated=None):
        """Run control commands and return the output lines they printed; a failure line
        fails unless TOLERATED lets it through."""
        if self.process is None:
            self.start()
        marker = f"{DONE} {self.simulated}"
        try:
            self.process.stdin.write(commands.rstrip("\n") + f'\necho "{marker}"\n')
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spice.SpiceError(f"{self.deck.name}: ngspice ended ({self.run_dir})") from None
        output = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                self.process.kill()
                raise spice.SpiceError(f"{self.deck.name}: no answer from ngspice in "
                                       f"{self.timeout} s") from None
            if line is None:
                self.log += output
                raise spice.SpiceError(f"{self.deck.name}: ngspice ended before {marker} "
                                       f"({self.run_dir})")
            output.append(line)
            if line.strip() == marker:
                break
        self.log += output
        self.simulated += 1
        excused = False
        for line in output:
            if line.startswith(PROMPT) or not spice.FAILURE.search(line):
                continue
            if tolerated and tolerated(line):
                excused = True
                continue
            # the abort that follows an excused message
            if excused and line.strip() == "tran simulation(s) aborted":
                continue
            raise spice.SpiceError(f"{self.deck.name}: ngspice said: {line.strip()}")
        return output

    def probe(self, commands, observe, tolerated=None):
        """Observation of one probe: from the cache (keyed by the deck, the commands and the
        observer's version), or by running COMMANDS and calling OBSERVE on the run folder."""
        self.probes += 1
        key = self.key(commands)
        cache = self.cache_dir / key[:2] / f"{key}.json" if self.cache_dir else None
        if cache and cache.is_file():
            return json.loads(cache.read_text())["observation"]
        self.send(commands, tolerated)
        observation = observe(self.run_dir)
        if cache:
            cache.parent.mkdir(parents=True, exist_ok=True)
            partial = cache.with_suffix(".partial")
            partial.write_text(json.dumps({"deck": self.deck.name, "observation": observation}))
            partial.replace(cache)
        return observation
