# ngspice runs, cache and build queue

import hashlib
import heapq
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from collections import deque
from collections.abc import Callable
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import ElskewError

DECKS = Path(__file__).resolve().parent / "decks"

# ngspice reads this from the run folder before the netlist; the combined sky130 models need hsa
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

TAG = "elskew"


class SimulationError(ElskewError):
    """An ngspice run that failed or printed lines that can't be parsed."""


@dataclass
class Deck:
    name: str
    text: str
    fields: list[str]
    count: int
    includes: list[Path] = field(default_factory=list)
    cost: float = 1.0


def render(template: str, **values) -> str:
    """Fill a deck template; SPICE expressions in templates use quotes, never braces."""
    path = DECKS / template
    if not path.is_file():
        raise ElskewError(f"deck template {path} is missing")
    try:
        return path.read_text().format(**values)
    except KeyError as error:
        raise ElskewError(f"deck template {template} needs a value for {error}") from None


def vector(name: str, values) -> str:
    """A compose line for the .control block; ngspice drops continuation lines there, so it stays one line."""
    items = [f"{value:.6e}" for value in values]
    # compose makes a scalar of a lone value, which can't be indexed, so it is written twice
    if len(items) == 1:
        items *= 2
    return f"compose {name} values " + " ".join(items)


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise ElskewError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    for line in (result.stdout + result.stderr).splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise ElskewError("ngspice -v printed no version line")


# .include FILE, or .lib FILE SECTION; a lone .lib NAME opens a section and names no file
INCLUDE = re.compile(r"^[ \t]*(?:\.inc(?:lude)?[ \t]+\"?([^\"\s]+)\"?|\.lib[ \t]+\"?([^\"\s]+)\"?[ \t]+\S+)",
                     re.I | re.M)


_DIGESTS: dict[tuple, tuple[str, list[Path]]] = {}


def _digest_one(path: Path) -> tuple[str, list[Path]]:
    """Digest of one file and the files it names, kept while its size and time stamp hold."""
    if not path.is_file():
        raise ElskewError(f"included file {path} is missing")
    status = path.stat()
    stamp = (str(path), status.st_mtime_ns, status.st_size)
    if stamp not in _DIGESTS:
        data = path.read_bytes()
        named = [(path.parent / (match.group(1) or match.group(2))).resolve()
                 for match in INCLUDE.finditer(data.decode(errors="replace"))]
        _DIGESTS[stamp] = (hashlib.sha256(data).hexdigest(), named)
    return _DIGESTS[stamp]


def _file_digests(path: Path) -> tuple[tuple[str, str], ...]:
    """Digest of a file and of every file it includes, recursively."""
    seen, pending, out = set(), [path], []
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        digest, named = _digest_one(current)
        out.append((str(current), digest))
        pending += named
    return tuple(sorted(out))


def deck_key(deck: Deck) -> str:
    hasher = hashlib.sha256()
    hasher.update(deck.text.encode())
    hasher.update(SPICEINIT.encode())
    for include in deck.includes:
        for name, digest in _file_digests(Path(include).resolve()):
            hasher.update(f"{name} {digest}\n".encode())
    hasher.update(ngspice_version().encode())
    return hasher.hexdigest()


def parse(text: str, fields: list[str], count: int, where: str = "run") -> list[dict[str, float]]:
    """Rows of the echoed result lines; a missing, extra or unparsed line fails."""
    rows: dict[int, dict[str, float]] = {}
    for line in text.splitlines():
        if not line.startswith(TAG + " "):
            continue
        parts = line.split()[1:]
        if len(parts) != len(fields) + 1:
            raise SimulationError(f"{where}: unparsed line (expected {len(fields) + 1} fields): {line!r}")
        try:
            index = int(parts[0])
            values = [float(part) for part in parts[1:]]
        except ValueError:
            raise SimulationError(f"{where}: unparsed line: {line!r}") from None
        if any(not math.isfinite(value) for value in values):
            raise SimulationError(f"{where}: non-finite value in line: {line!r}")
        if index in rows:
            raise SimulationError(f"{where}: point {index} printed twice")
        if not 0 <= index < count:
            raise SimulationError(f"{where}: extra point {index}, expected {count}")
        rows[index] = dict(zip(fields, values))
    missing = [index for index in range(count) if index not in rows]
    if missing:
        raise SimulationError(f"{where}: {len(missing)} of {count} points missing, first {missing[0]}")
    return [rows[index] for index in range(count)]


class Ledger:
    """CPU seconds of every ngspice run, per stage, appended to a JSON-lines file."""

    def __init__(self, path: Path):
        self.path = Path(path)
        self.lock = threading.Lock()

    def add(self, stage: str, run: str, points: int, seconds: float, cached: bool) -> None:
        self.path.parent.mkdir(parents=True, exist_ok=True)
        with self.lock, open(self.path, "a") as handle:
            handle.write(json.dumps({"stage": stage, "run": run, "points": points, "cpu_s": round(seconds, 3),
                                     "cached": cached}) + "\n")


def summarise(path: Path) -> dict[str, dict[str, float]]:
    out: dict[str, dict[str, float]] = {}
    if not Path(path).is_file():
        return out
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            stage = out.setdefault(entry["stage"], {"runs": 0, "cached": 0, "points": 0, "core_minutes": 0.0})
            stage["runs"] += 1
            stage["cached"] += int(entry["cached"])
            stage["points"] += 0 if entry["cached"] else int(entry["points"])
            stage["core_minutes"] += float(entry["cpu_s"]) / 60.0
        except (ValueError, KeyError, TypeError):
            raise ElskewError(f"{path}:{number}: unparsed ledger line {line!r}") from None
    return out


def run_one(deck: Deck, runs_dir: Path, cache_dir: Path) -> tuple[list[dict[str, float]], float, bool]:
    """Run one deck in the folder named by its cache key, or take its rows from the cache."""
    key = deck_key(deck)
    cached = cache_dir / f"{key}.json"
    if cached.is_file():
        return json.loads(cached.read_text()), 0.0, True

    folder = runs_dir / key
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck.text)

    # time the child alone, so that parallel runs don't blur the figure
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited {process.returncode}; see {folder / 'run.log'}")
    rows = parse(text, deck.fields, deck.count, where=f"{deck.name} ({folder / 'run.log'})")

    cache_dir.mkdir(parents=True, exist_ok=True)
    partial = cached.with_suffix(".part")
    partial.write_text(json.dumps(rows))
    partial.replace(cached)
    return rows, seconds, False


def jobs() -> int:
    value = os.environ.get("ELSKEW_JOBS")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise ElskewError(f"ELSKEW_JOBS must be a whole number above 0, not {value!r}")
        return int(value)
    return len(os.sched_getaffinity(0)) or 1


def _reason(error: Exception) -> str:
    """An error as a failure reason; one that is not the project's own names its type."""
    return str(error) if isinstance(error, ElskewError) else f"{type(error).__name__}: {error}"


@dataclass(eq=False)
class Item:
    """One queued piece of work: an ngspice deck, or a Python step run when its inputs are done."""
    name: str
    stage: str
    owner: tuple[str, str]
    needs: tuple["Item", ...] = ()
    deck: Deck | None = None
    step: Callable[[], None] | None = None
    priority: int = 0
    state: str = "waiting"
    rows: list | None = None
    reason: str = ""
    unmet: int = 0


class Queue:
    """One queue of decks and steps over every cell, corner and stage of a build.

    Items name their inputs when they are created. A deck runs on the worker pool as soon as its
    inputs are done; a step runs in this thread and may queue more items. An item whose input failed
    fails at once, and the run ends when every created item is done or failed.
    """

    def __init__(self, build: Path, cache_dir: Path, workers: int | None = None, runner=None):
        self.build = Path(build)
        self.cache_dir = Path(cache_dir)
        self.workers = workers or jobs()
        self.runner = runner or run_one
        self.items: dict[str, Item] = {}
        self.keys: dict[str, str] = {}
        self.dependants: dict[int, list[Item]] = {}
        self.ready: list[tuple] = []
        self.steps: deque[Item] = deque()
        self.open: dict[tuple[str, str], int] = {}
        self.broken: set[tuple[str, str]] = set()
        self.events: list[tuple[str, str]] = []
        self.ledger = Ledger(self.build / "cpu.jsonl")
        self.count = 0

    def expect(self, owner: tuple[str, str]) -> None:
        """Count a cell and corner in the progress before its first item is queued."""
        self.open.setdefault(owner, 0)

    def done(self) -> list[tuple[str, str]]:
        """The cells and corners whose every item is done."""
        return [owner for owner, count in self.open.items() if count == 0 and owner not in self.broken]

    def failed(self) -> dict[tuple[str, str], str]:
        """Each failed cell and corner with the item that failed first, and its reason."""
        out = {}
        for event, name in self.events:
            item = self.items[name]
            if event == "failed" and item.owner not in out:
                out[item.owner] = f"{item.name}: {item.reason}"
        return out

    def deck(self, deck: Deck, stage: str, owner, needs=(), priority: int = 0) -> Item:
        item = Item(name=deck.name, stage=stage, owner=owner, needs=tuple(needs), deck=deck, priority=priority)
        key = deck_key(deck)
        twin = self.keys.get(key)
        item = self._add(item, f"same deck text as {twin}, so it would share its run folder" if twin else "")
        self.keys.setdefault(key, item.name)
        return item

    def step(self, name: str, stage: str, owner, function: Callable[[], None], needs=()) -> Item:
        return self._add(Item(name=name, stage=stage, owner=owner, needs=tuple(needs), step=function))

    def _add(self, item: Item, refused: str = "") -> Item:
        if item.name in self.items:
            raise ElskewError(f"two queued items are named {item.name}")
        unknown = [need.name for need in item.needs if self.items.get(need.name) is not need]
        if unknown:
            raise ElskewError(f"{item.name} needs {', '.join(unknown)}, which was never queued")
        self.items[item.name] = item
        self.open[item.owner] = self.open.get(item.owner, 0) + 1
        if refused:
            self._fail(item, refused)
            return item
        broken = next((need for need in item.needs if need.state == "failed"), None)
        if broken is not None:
            self._fail(item, f"input {broken.name} failed")
            return item
        item.unmet = sum(need.state != "done" for need in item.needs)
        for need in item.needs:
            if need.state != "done":
                self.dependants.setdefault(id(need), []).append(item)
        if item.unmet == 0:
            self._release(item)
        return item

    def _release(self, item: Item) -> None:
        item.state = "ready"
        if item.deck is None:
            self.steps.append(item)
        else:
            # order by priority, then longest first
            self.count += 1
            heapq.heappush(self.ready, (-item.priority, -item.deck.cost, self.count, item))

    def _done(self, item: Item) -> None:
        item.state = "done"
        self.open[item.owner] -= 1
        self.events.append(("done", item.name))
        for dependant in self.dependants.pop(id(item), []):
            if dependant.state == "waiting":
                dependant.unmet -= 1
                if dependant.unmet == 0:
                    self._release(dependant)

    def _fail(self, item: Item, reason: str) -> None:
        item.state, item.reason = "failed", reason
        self.events.append(("failed", item.name))
        self.open[item.owner] -= 1
        self.broken.add(item.owner)
        print(f"{item.stage}: {self._progress()} {item.name} FAILED: {reason}", flush=True)
        for dependant in self.dependants.pop(id(item), []):
            if dependant.state == "waiting":
                self._fail(dependant, f"input {item.name} failed")

    def _progress(self) -> str:
        decks = [item for item in self.items.values() if item.deck is not None]
        ended = sum(item.state in ("done", "failed") for item in decks)
        text = f"[{ended}/{len(decks)} runs, cells and corners {len(self.done())}/{len(self.open)} done"
        return text + (f", {len(self.broken)} failed]" if self.broken else "]")

    def _run_step(self, item: Item) -> None:
        item.state = "running"
        try:
            item.step()
        except Exception as error:
            self._fail(item, _reason(error))
            return
        self._done(item)

    def run(self) -> None:
        """Run until every created item is done or failed."""
        runs_dir = self.build / "runs"
        start = time.time()
        print(f"queue: {len(self.open)} cells and corners on {self.workers} workers", flush=True)
        running: dict = {}
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            while True:
                # run steps, then fill the free workers
                while self.steps:
                    self._run_step(self.steps.popleft())
                while self.ready and len(running) < self.workers:
                    item = heapq.heappop(self.ready)[-1]
                    item.state = "running"
                    running[pool.submit(self.runner, item.deck, runs_dir, self.cache_dir)] = item
                if not running:
                    break
                finished, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in finished:
                    item = running.pop(future)
                    try:
                        item.rows, seconds, cached = future.result()
                    except Exception as error:
                        self._fail(item, _reason(error))
                        continue
                    self.ledger.add(item.stage, item.name, item.deck.count, seconds, cached)
                    self._done(item)
                    note = "cached" if cached else f"{seconds:.1f} s"
                    print(f"{item.stage}: {self._progress()} {item.name} {note}", flush=True)

        # fail anything left waiting rather than drop it
        for item in self.items.values():
            if item.state not in ("done", "failed"):
                self._fail(item, "the queue ended before its inputs")
        print(f"queue: done in {time.time() - start:.0f} s {self._progress()}", flush=True)


def run_all(decks: list[Deck], build: Path, stage: str, cache_dir: Path,
            workers: int | None = None) -> dict[str, list]:
    """Run independent decks on one queue; any failed deck fails the stage after the rest finish."""
    queue = Queue(build, cache_dir, workers)
    items = [queue.deck(deck, stage, (stage, "")) for deck in decks]
    queue.run()
    failures = [f"{item.name}: {item.reason}" for item in items if item.state == "failed"]
    if failures:
        raise SimulationError(f"{stage}: {len(failures)} runs failed:\n  " + "\n  ".join(failures))
    return {item.name: item.rows for item in items}
