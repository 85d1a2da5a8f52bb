"""Corner simulation for the command benches"""

import concurrent.futures
import contextlib
import fcntl
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
import uuid
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path(sys.argv[0]).stem or "bench"
MEMORY_LEDGER = Path(tempfile.gettempdir()) / "zamfly-memory.ledger"
MEMORY_RESERVE = 4.0  # GB left to signoff, Python and the small decks
MEMORY_FLOOR = 4.0
MEMORY_POLL = 2.0
# The lock bench's chain of runs sets the time of the whole sign-off run, so it marks itself
# critical: its simulations take memory ahead of the others and run at normal priority, while
# every other bench's run at nice 10.
CRITICAL = False
NICENESS = 10


def say(text):
    print(f"{BENCH}: {text}", flush=True)


def fail(text):
    raise SystemExit(f"{BENCH}: {text}")


def timed(main):
    """Run a bench's main and print its wall time and the CPU time of the simulations and tools it ran."""
    started = time.monotonic()
    try:
        return main()
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        say(f"took {(time.monotonic() - started) / 60:.1f} min of wall time and "
            f"{(used.ru_utime + used.ru_stime) / 60:.1f} min of CPU in its simulations and tools")


class Corner:
    """What signoff tells the command about the corner it runs."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            fail(f"{missing} is not set; run this bench through signoff")
        self.word = float(os.environ.get("SIGNOFF_WORD", "4"))


def flat_mux_names(netlist, text):
    """Deck text with the phase mux's inner nets named as in its extracted netlist, where that is the one included.

    The extraction is flat, so the schematic's xcell0.x becomes xcell0_x inside the phase_mux subcircuit.
    """
    if not re.search(r"\bxcell0_x\b", Path(netlist).read_text()):
        return text
    return re.sub(r"(xphase_mux\.xcell\d)\.(\w+)", r"\1_\2", text)


def deck(corner, title, body):
    """A deck of the project's cells and the corner's models around one body."""
    return "\n".join([
        title,
        f'.include "{corner.netlist}"',
        *(f'.include "{ROOT / "spice" / name}"' for name in ("pll.spice", "selector.spice", "zamfly.spice")),
        flat_mux_names(corner.netlist, body),
        # Load the header last, so that its vdd overrides a default in the body.
        f'.include "{corner.header}"',
        ".end",
        "",
    ])


def simulate(corner, name, text, gigabytes=0):
    """Run one deck in the corner's folder and return its log, failing on any ngspice error."""
    return simulate_all(corner, {name: text}, gigabytes={name: gigabytes})[name]


def problems(log):
    """Lines of an ngspice log that void its run."""
    # A warning that one stepping method failed is followed by ngspice's next method, and only the
    # failure of the last one aborts the run, so the warning alone is no failure.
    return [line.strip() for line in log.splitlines()
            if re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|no such vector|failed!?\s*$", line)
            and not re.match(r"\s*Warning: (Dynamic gmin|True gmin|gmin|source) stepping failed\s*$", line)]


def memory_budget():
    """Gigabytes that simulations may hold at once on this machine, leaving room for the rest."""
    for line in Path("/proc/meminfo").read_text().splitlines():
        if line.startswith("MemTotal:"):
            return max(MEMORY_FLOOR, int(line.split()[1]) / 1e6 - MEMORY_RESERVE)
    fail("/proc/meminfo gives no MemTotal")


def _holders(ledger):
    """The ledger's lines whose process still runs: reservations, and requests still waiting (marked want)."""
    ledger.seek(0)
    holders = []
    for line in ledger.read().splitlines():
        token, gigabytes = line.split()
        try:
            os.kill(int(token.split(":")[0]), 0)
        except ProcessLookupError:
            continue
        holders.append((token, float(gigabytes)))
    return holders


def rank(token):
    """The priority that a ledger token carries, 0 for a token without one."""
    fields = token.removesuffix(":want").split(":")
    return int(fields[2]) if len(fields) > 2 and fields[2].isdigit() else 0


def _rewrite(ledger, holders):
    ledger.seek(0)
    ledger.truncate()
    ledger.write("".join(f"{token} {gigabytes:g}\n" for token, gigabytes in holders))
    ledger.flush()


def admits(held, waiting, need, budget, priority=0):
    """Whether a request fits beside what is held, leaving room for every request still waiting ahead of it.

    A waiting request (gigabytes, priority) is ahead when its priority is higher, or equal and its
    size larger. The larger requests are the whole-IP runs, which would otherwise wait behind a
    stream of smaller runs that each fit on their own, and the lock bench's runs set the time of
    the whole sign-off run.
    """
    ahead = sum(size for size, rank in waiting if (rank, size) > (priority, need))
    return held + need + ahead <= budget


@contextlib.contextmanager
def reserve(gigabytes):
    """Hold memory for one simulation in a ledger that every bench on the machine shares.

    Every kit device carries its own model copy, so a whole-IP run holds over 3 GB, and benches
    that signoff starts side by side, fault copies of the project included, could otherwise run
    the machine out of memory. A run waits here until the others leave it room.
    """
    need = min(gigabytes, memory_budget())
    priority = int(CRITICAL)
    token = f"{os.getpid()}:{uuid.uuid4().hex}:{priority}"
    wanted = f"{token}:want"
    announced = False
    try:
        while True:
            with open(MEMORY_LEDGER, "a+") as ledger:
                fcntl.flock(ledger, fcntl.LOCK_EX)
                holders = [holder for holder in _holders(ledger) if holder[0] != wanted]
                held = sum(size for name, size in holders if not name.endswith(":want"))
                waiting = [(size, rank(name)) for name, size in holders if name.endswith(":want")]
                if admits(held, waiting, need, memory_budget(), priority):
                    _rewrite(ledger, holders + [(token, need)])
                    break
                # Mark the request as waiting, so that smaller runs leave it room
                _rewrite(ledger, holders + [(wanted, need)])
            if not announced:
                say(f"waiting for {need:g} GB of memory that other simulations hold")
                announced = True
            time.sleep(MEMORY_POLL)
        yield
    finally:
        # Drop the reservation, or the request of a wait that was interrupted
        with open(MEMORY_LEDGER, "a+") as ledger:
            fcntl.flock(ledger, fcntl.LOCK_EX)
            _rewrite(ledger, [holder for holder in _holders(ledger) if holder[0] not in (token, wanted)])


def ngspice(*arguments):
    """The command line of one ngspice run at the bench's priority."""
    return ["nice", "-n", str(0 if CRITICAL else NICENESS), "ngspice", *arguments]


def run_deck(corner, name, text, gigabytes=0):
    """Run one deck in the corner's folder, holding its memory, and return ngspice's exit code."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    with reserve(gigabytes) if gigabytes else contextlib.nullcontext():
        say(f"running {name}")
        with open(corner.folder / f"{name}.log", "w") as log:
            return subprocess.run(ngspice("-b", path.name), cwd=corner.folder, stdout=log, stderr=subprocess.STDOUT).returncode


def simulate_all(corner, decks, jobs=None, gigabytes=None):
    """Run decks side by side, one ngspice thread each and at most `jobs` at once, and return their logs.

    gigabytes maps a deck's name to the memory that it holds, for decks large enough to count.
    """
    jobs = jobs or max(1, len(decks))
    gigabytes = gigabytes or {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = dict(zip(decks, pool.map(lambda name: run_deck(corner, name, decks[name], gigabytes.get(name, 0)), decks)))
    logs = {}
    for name in decks:
        logs[name] = (corner.folder / f"{name}.log").read_text(errors="replace")
        bad = problems(logs[name])
        if codes[name] != 0 or bad:
            fail(f"{name} did not run ({bad[0] if bad else 'exit ' + str(codes[name])}); see {corner.folder / name}.log")
        say(f"{name} done")
    return logs


def figures(log):
    """name -> value of the lines 'name = number' in a log."""
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)", log)}


def bench_body(name):
    """A block bench deck without its title and end, to run here on the corner's netlist."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


# Streamed transients

def stream_control(vectors):
    """Save lines and the batch control of a streamed run."""
    return "\n".join([".save " + " ".join(vectors), ".control", "set num_threads=1", ".endc"])


class Stream:
    """One transient in batch mode, whose saved vectors ngspice writes to a raw file while it runs.

    The bench reads the file as it grows, and may stop the run once it has seen enough. A run that
    pauses in ngspice's pipe mode gains about 50 MB of memory at every pause on the PLL alone,
    which a long run of the whole IP cannot afford.
    """

    def __init__(self, corner, name, text, vectors, gigabytes):
        self.corner, self.name, self.vectors, self.gigabytes = corner, name, list(vectors), gigabytes
        self.path = corner.folder / f"{name}.sp"
        self.raw = corner.folder / f"{name}.raw"
        self.path.write_text(text)
        self.stopped = False

    def __enter__(self):
        self.memory = reserve(self.gigabytes)
        self.memory.__enter__()
        self.raw.unlink(missing_ok=True)
        self.log = open(self.corner.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(ngspice("-b", "-r", self.raw.name, self.path.name), cwd=self.corner.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)
        return self

    def __exit__(self, kind, value, traceback):
        try:
            if self.process.poll() is None:
                self.stopped = True
                self.process.kill()
            code = self.process.wait()
            self.log.close()
        finally:
            self.memory.__exit__(kind, value, traceback)
        if kind is None:
            self.check(0 if self.stopped else code)

    def check(self, code):
        bad = problems((self.corner.folder / f"{self.name}.log").read_text(errors="replace"))
        if code != 0 or bad:
            fail(f"{self.name} did not run ({bad[0] if bad else 'exit ' + str(code)}); see {self.corner.folder / self.name}.log")

    def read(self):
        """The vectors written so far, or None before the first two records."""
        try:
            content = self.raw.read_bytes()
        except FileNotFoundError:
            return None
        if waveform.RAW_DATA not in content:
            return None
        try:
            columns, data = waveform.raw_table(content, self.raw)
            return waveform.raw_vectors(columns, data, self.vectors, self.raw) if len(data) >= 2 else None
        except ValueError as err:
            fail(f"{self.name}: {err}")

    def run_to(self, stop=None, poll=MEMORY_POLL):
        """Wait until the run has passed stop, or has ended, and return the vectors written so far."""
        while True:
            ended = self.process.poll() is not None
            data = self.read()
            if data is not None and stop is not None and data[self.vectors[0]][0][-1] > stop:
                return data
            if ended:
                self.check(self.process.returncode)
                data = self.read()
                if data is None:
                    fail(f"{self.name} wrote no records; see {self.corner.folder / self.name}.log")
                if stop is not None and data[self.vectors[0]][0][-1] < stop:
                    fail(f"{self.name} ended at {data[self.vectors[0]][0][-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
                return data
            time.sleep(poll)
