# Build queue tests

import json
import re
import threading
import time

import pytest

from elskew import ElskewError, cli, config, liberty, sis, spice
from elskew.spice import SimulationError

NAND2 = "sky130_fd_sc_hd__nand2_1"
INV = "sky130_fd_sc_hd__inv_1"
POLLS = 500


def _deck(name: str, cost: float = 1.0) -> spice.Deck:
    return spice.Deck(name=name, text=f"* {name}\n.end\n", fields=["value"], count=1, cost=cost)


class Runner:
    """Stands in for ngspice: logs each deck, fails the named ones, and gives rows from the deck text.

    SIS rows follow a delay surface in ns over slew s (ns) and load c (pF): linear for a flat cell, with
    a load term of 20 c^2 for a curved one, whose midpoint misses make refinement add loads.
    """

    def __init__(self, fail=(), curved=(), hold=None):
        self.fail, self.curved = set(fail), set(curved)
        # deck name -> condition that the deck waits for, up to a count of polls, and whether it held
        self.hold, self.held = hold or {}, {}
        self.log: list[str] = []
        self.lock = threading.Lock()

    def __call__(self, deck, runs_dir, cache_dir):
        with self.lock:
            self.log.append(deck.name)
        if deck.name in self.fail:
            raise SimulationError(f"{deck.name}: ngspice exited 1; see run.log")
        if deck.name in self.hold:
            for _ in range(POLLS):
                if self.hold[deck.name]():
                    break
                time.sleep(0.01)
            self.held[deck.name] = self.hold[deck.name]()
        if "cap_" in deck.name:
            return [{"qrise": 3.6e-15, "qfall": 3.4e-15, "vend": 0.0}], 0.1, False
        if "compose slews" not in deck.text:
            return [{name: 1.0 for name in deck.fields}] * deck.count, 0.1, False
        slews = [float(value) * 1e9 for value in re.search(r"compose slews values (.*)", deck.text).group(1).split()]
        loads = [float(value) * 1e12 for value in re.search(r"compose loads values (.*)", deck.text).group(1).split()]
        falls = re.search(r"meas tran tlow when \S+ fall=1", deck.text) is not None
        curved = any(cell in deck.text.splitlines()[0] for cell in self.curved)
        rows = []
        for s, c in list(zip(slews, loads))[:deck.count]:
            delay = 0.05 + 0.3 * s + 3.0 * c + (20.0 * c * c if curved else 0.0)
            slew = 0.03 + 0.2 * s + 4.0 * c
            low, high = (0.2 + delay + slew, 0.2 + delay) if falls else (0.2 + delay, 0.2 + delay + slew)
            rows.append({"delay": delay * 1e-9, "tlow": low * 1e-9, "thigh": high * 1e-9, "vend": 0.0})
        return rows, 0.1, False


def test_failed_input_fails_dependants_at_once(tmp_path):
    owner = ("tt", "a")
    items = {}

    # the slow deck runs beside the failing one and ends only once the step has failed
    runner = Runner(fail={"a/first"}, hold={"a/slow": lambda: items["step"].state == "failed"})
    queue = spice.Queue(tmp_path, tmp_path / "cache", workers=2, runner=runner)
    print("queue two decks of one cell, a step on both, its dependant, and a deck of another cell")
    first = queue.deck(_deck("a/first", cost=3.0), "sis", owner)
    slow = queue.deck(_deck("a/slow", cost=2.0), "sis", owner)
    ran = []
    items["step"] = step = queue.step("a/round 1", "sis", owner, lambda: ran.append("step"), [first, slow])
    later = queue.step("a/write", "sis", owner, lambda: ran.append("write"), [step])
    other = queue.deck(_deck("b/only"), "sis", ("tt", "b"))
    queue.run()

    # the step and its dependant failed while the slow deck still ran
    print(f"events: {queue.events}")
    assert runner.held == {"a/slow": True}
    assert queue.events[:3] == [("failed", "a/first"), ("failed", "a/round 1"), ("failed", "a/write")]
    assert ran == []
    assert step.reason == "input a/first failed" and later.reason == "input a/round 1 failed"

    # the other decks still run, and the run ends with every item done or failed
    assert slow.state == "done" and other.state == "done"
    assert all(item.state in ("done", "failed") for item in queue.items.values())
    assert queue.done() == [("tt", "b")]
    assert list(queue.failed()) == [("tt", "a")]
    assert queue.failed()[("tt", "a")].startswith("a/first: ")

    # an item created later that names the failed deck fails when it is queued
    print("queue an item on the failed deck after the run")
    late = queue.step("a/late", "mis", owner, lambda: ran.append("late"), [first])
    assert late.state == "failed" and late.reason == "input a/first failed"


@pytest.mark.parametrize("order", [1, -1], ids=["created first fails first", "created first fails second"])
def test_failed_names_the_first_failure(tmp_path, order):
    names = ["a/one", "a/two"][::order]
    runner = Runner(fail=set(names))
    queue = spice.Queue(tmp_path, tmp_path / "cache", workers=1, runner=runner)

    # the second deck created is the longer one, so it runs and fails first
    queue.deck(_deck(names[0], cost=1.0), "sis", ("tt", "a"))
    queue.deck(_deck(names[1], cost=2.0), "sis", ("tt", "a"))
    queue.run()
    print(f"ran {runner.log}, listed {queue.failed()}")
    assert queue.failed()[("tt", "a")].startswith(f"{names[1]}: ")


def test_queue_refuses_unknown_and_repeated_items(tmp_path):
    queue = spice.Queue(tmp_path, tmp_path / "cache", workers=1, runner=Runner())
    stranger = spice.Item(name="x", stage="sis", owner=("tt", "x"))
    print("an item that needs an item of no queue, two items of one name, two decks of one text")
    with pytest.raises(ElskewError, match="never queued"):
        queue.step("y", "sis", ("tt", "y"), lambda: None, [stranger])
    queue.deck(_deck("a"), "sis", ("tt", "a"))
    with pytest.raises(ElskewError, match="two queued items are named a"):
        queue.step("a", "sis", ("tt", "a"), lambda: None)
    twin = spice.Deck(name="b", text="* a\n.end\n", fields=["value"], count=1)
    assert queue.deck(twin, "sis", ("tt", "b")).state == "failed"
    assert "share its run folder" in queue.items["b"].reason


@pytest.mark.parametrize("reverse", [False, True], ids=["queued in order", "queued reversed"])
def test_priority_then_longest(tmp_path, reverse):
    runner = Runner()
    queue = spice.Queue(tmp_path, tmp_path / "cache", workers=1, runner=runner)
    entries = [("short", 1.0, 0), ("long", 5.0, 0), ("later round", 0.5, 1), ("middle", 3.0, 0)]
    for name, cost, priority in reversed(entries) if reverse else entries:
        queue.deck(_deck(name, cost), "sis", ("tt", "a"), priority=priority)
    queue.run()
    print(f"ran {runner.log}")
    assert runner.log == ["later round", "long", "middle", "short"]


def test_released_deck_overtakes_waiting_ones(tmp_path):
    runner = Runner()
    queue = spice.Queue(tmp_path, tmp_path / "cache", workers=1, runner=runner)

    # a step on the longest deck queues a deck of the next round, which goes ahead of the rest
    print("queue three decks and a step on the first that queues a later round")
    first = queue.deck(_deck("first", 5.0), "sis", ("tt", "a"))
    queue.deck(_deck("second", 4.0), "sis", ("tt", "b"))
    queue.deck(_deck("third", 3.0), "sis", ("tt", "c"))
    step = queue.step("a/round 1", "sis", ("tt", "a"),
                      lambda: queue.deck(_deck("a/round 2", 0.5), "sis", ("tt", "a"), [step], priority=1), [first])
    queue.run()
    print(f"ran {runner.log}")
    assert runner.log == ["first", "a/round 2", "second", "third"]


@pytest.mark.parametrize("error", [ElskewError("output slew is not positive"), KeyError("delay")],
                         ids=["project error", "other error"])
def test_step_error_fails_the_cell(tmp_path, error):
    queue = spice.Queue(tmp_path, tmp_path / "cache", workers=2, runner=Runner())
    deck = queue.deck(_deck("a/deck"), "sis", ("tt", "a"))

    def broken():
        raise error

    print(f"a step that raises {error!r}")
    step = queue.step("a/round 1", "sis", ("tt", "a"), broken, [deck])
    later = queue.step("a/write", "sis", ("tt", "a"), lambda: None, [step])
    queue.run()
    reason = str(error) if isinstance(error, ElskewError) else "KeyError: 'delay'"
    assert step.state == "failed" and step.reason == reason
    assert queue.events[-2:] == [("failed", "a/round 1"), ("failed", "a/write")]
    assert later.reason == "input a/round 1 failed"
    assert queue.failed() == {("tt", "a"): f"a/round 1: {reason}"}


def _refine(cfg, kit_library, tmp_path, runner, cells, later):
    queue = spice.Queue(tmp_path, tmp_path / "cache", workers=2, runner=runner)
    corner = config.corner(cfg, "tt")
    states = {cell: sis.Refinement(queue, cfg, corner, kit_library.cell(cell), kit_library.header,
                                   sis.result_path(tmp_path, "tt", cell), then=[later]) for cell in cells}
    queue.run()
    return queue, states


def test_later_stage_starts_after_last_round(cfg, kit_library, tmp_path):
    runner = Runner(curved={NAND2})
    seen = {}

    def later(state):
        # a later stage queues its decks once, naming the finished SIS step as its input
        assert state.path.is_file()
        seen[state.cell.name] = (len(state.index_1), len(state.index_2), len(runner.log))
        write = state.queue.items[f"tt/{state.cell.short}/write"]
        state.queue.deck(_deck(f"tt/{state.cell.short}/mis"), "mis", state.owner, [write])

    print("refine nand2_1 on a curved surface and inv_1 on a flat one, with a later stage on each")
    queue, states = _refine(cfg, kit_library, tmp_path, runner, [NAND2, INV], later)
    rounds = json.loads(sis.result_path(tmp_path, "tt", NAND2).read_text())["refinement"]["rounds"]
    print(f"nand2_1: {rounds} rounds, index {seen[NAND2][:2]}; inv_1 index {seen[INV][:2]}")
    assert rounds >= 2 and seen[NAND2][1] > 7
    assert seen[INV][:2] == (7, 7)

    # every SIS deck of the cell ran before its later stage was queued, and the later deck ran after them
    for cell in (NAND2, INV):
        short = cell.split("__")[1]
        sis_runs = [number for number, name in enumerate(runner.log) if name.startswith(f"tt/{short}/")
                    and not name.endswith("/mis")]
        assert max(sis_runs) < seen[cell][2] <= runner.log.index(f"tt/{short}/mis")
    assert sorted(queue.done()) == [("tt", INV), ("tt", NAND2)]
    assert all(item.state == "done" for item in queue.items.values())


def test_failed_sis_deck_leaves_the_cell_out(cfg, kit_library, tmp_path):
    # an earlier build left a file for the cell that now fails
    stale = sis.result_path(tmp_path, "tt", NAND2)
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    failing = "tt/nand2_1/round 1/A_rise_B1"
    runner = Runner(fail={failing})
    called = []

    print(f"fail {failing}")
    queue, _ = _refine(cfg, kit_library, tmp_path, runner, [NAND2, INV], lambda state: called.append(state.cell.name))
    reason = queue.failed()[("tt", NAND2)]
    print(f"failed: {reason}")
    assert reason.startswith(f"{failing}: ")
    assert queue.items["tt/nand2_1/round 1"].reason == f"input {failing} failed"
    assert "tt/nand2_1/write" not in queue.items
    assert called == [INV]
    assert queue.done() == [("tt", INV)]
    assert not stale.exists()


def test_failed_capacitance_deck_leaves_the_cell_out(cfg, kit_library, tmp_path):
    failing = "tt/nand2_1/cap_A_rise_B1"
    called = []
    print(f"fail {failing}")
    queue, _ = _refine(cfg, kit_library, tmp_path, Runner(fail={failing}), [NAND2, INV],
                       lambda state: called.append(state.cell.name))
    assert queue.failed()[("tt", NAND2)].startswith(f"{failing}: ")
    assert queue.items["tt/nand2_1/write"].reason == f"input {failing} failed"
    assert called == [INV]
    assert not sis.result_path(tmp_path, "tt", NAND2).exists()


@pytest.mark.parametrize("failing", [["nand2_1"], ["nand2_1", "inv_1"]], ids=["one cell fails", "both fail"])
def test_run_lists_a_failed_cell(tmp_path, monkeypatch, capsys, failing):
    source = config.ROOT / "elskew.toml"
    path = tmp_path / "elskew.toml"
    path.write_text(source.read_text() + f'\n[sample.two]\ncells = ["{NAND2}", "{INV}"]\ncorners = ["tt"]\n'
                    f'build = "build/two"\n')
    decks = {"nand2_1": "tt/nand2_1/round 1/A_rise_B1", "inv_1": "tt/inv_1/round 1/A_rise_none"}
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spice, "run_one", Runner(fail={decks[cell] for cell in failing}))

    # an earlier build left a library of both cells
    library = tmp_path / "build/two/lib/tt/elskew_max.lib"
    library.parent.mkdir(parents=True)
    library.write_text(f'library ("old") {{ cell ("{NAND2}") {{ }} cell ("{INV}") {{ }} }}\n')

    print(f"elskew run with failing decks of {failing}")
    assert cli.main(["--config", str(path), "run", "--sample", "two"]) == 1
    error = capsys.readouterr().err
    print(error)
    for cell in failing:
        assert f"sky130_fd_sc_hd__{cell} at tt: {decks[cell]}: " in error
    if len(failing) == 2:
        assert not library.exists()
        return
    text = library.read_text()
    assert f'cell ("{INV}")' in text and f'cell ("{NAND2}")' not in text
    assert f"/* Left out: {NAND2}, {decks['nand2_1']}: " in text
