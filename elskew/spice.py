# ngspice runs, cache and worker pool

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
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


def _safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.=-]+", "_", name)


def run_one(deck: Deck, runs_dir: Path, cache_dir: Path) -> tuple[list[dict[str, float]], float, bool]:
    """Run one deck in its own folder, or take its rows from the cache."""
    key = deck_key(deck)
    cached = cache_dir / f"{key}.json"
    if cached.is_file():
        return json.loads(cached.read_text()), 0.0, True

    folder = runs_dir / _safe(deck.name)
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


def run_all(decks: list[Deck], build: Path, stage: str, cache_dir: Path,
            workers: int | None = None) -> dict[str, list]:
    """Run decks on a pool, longest first; any failed deck fails the stage after the rest finish."""
    build = Path(build)
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise ElskewError(f"{stage}: two decks share a name")
    ledger = Ledger(build / "cpu.jsonl")
    runs_dir = build / "runs" / stage
    workers = workers or jobs()
    results, failures = {}, []
    start = time.time()
    order = sorted(decks, key=lambda deck: -deck.cost)
    print(f"{stage}: {len(order)} runs on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, deck, runs_dir, cache_dir): deck for deck in order}
        for done, future in enumerate(as_completed(futures), 1):
            deck = futures[future]
            try:
                rows, seconds, cached = future.result()
            except ElskewError as error:
                failures.append(str(error))
                print(f"{stage}: [{done}/{len(order)}] {deck.name} FAILED", flush=True)
                continue
            ledger.add(stage, deck.name, deck.count, seconds, cached)
            results[deck.name] = rows
            note = "cached" if cached else f"{seconds:.1f} s"
            print(f"{stage}: [{done}/{len(order)}] {deck.name} {note}", flush=True)
    print(f"{stage}: done in {time.time() - start:.0f} s", flush=True)
    if failures:
        raise SimulationError(f"{stage}: {len(failures)} runs failed:\n  " + "\n  ".join(failures))
    return results
