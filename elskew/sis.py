# Single-input switching characterisation

import itertools
import json
from dataclasses import dataclass
from pathlib import Path

from . import ElskewError
from . import config, kit, patterns, spice, tables

T0_NS = 0.05
RETRIES = 3
# stop time per pF of load; the .control loop doubles it where the output has not settled
NS_PER_PF = 40.0


@dataclass(frozen=True)
class Run:
    pin: str
    state: tuple[tuple[str, int], ...]
    in_edge: str
    out_edge: str
    sense: str

    @property
    def name(self) -> str:
        state = "_".join(f"{name}{value}" for name, value in self.state) or "none"
        return f"{self.pin}_{self.in_edge}_{state}"


def truth(cell: kit.KitCell):
    """The output function of a single-output cell as a callable over a pin assignment."""
    if len(cell.outputs) != 1:
        raise ElskewError(f"{cell.name} has {len(cell.outputs)} outputs; SIS handles single-output cells")
    output, function = next(iter(cell.outputs.items()))
    table = patterns.truth_table(patterns.parse_function(function, cell.inputs), cell.inputs)
    return output, lambda assignment: table["".join(str(assignment[pin]) for pin in cell.inputs)]


def runs(cell: kit.KitCell) -> list[Run]:
    """Every (pin, side state, input edge) that switches the output."""
    _, evaluate = truth(cell)
    out = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            low = evaluate({**state, pin: 0})
            high = evaluate({**state, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high else "negative_unate"
            for in_edge in ("rise", "fall"):
                out_edge = in_edge if high else ("fall" if in_edge == "rise" else "rise")
                out.append(Run(pin, tuple(state.items()), in_edge, out_edge, sense))
    return out


def node(port: str, cell: kit.KitCell, output: str) -> str:
    if port in ("VPWR", "VPB"):
        return "vpwr"
    if port in ("VGND", "VNB"):
        return "vgnd"
    if port in cell.inputs or port == output:
        return port.lower()
    raise ElskewError(f"{cell.name}: port {port} of the netlist is no pin of the kit Liberty")


def instance(cell: kit.KitCell, subckt: str, output: str) -> str:
    return " ".join(node(port, cell, output) for port in kit.subckt_ports(subckt))


def stop_ns(slew: float, load: float) -> float:
    return T0_NS + slew / 0.6 + 0.2 + NS_PER_PF * load


def step_ns(slew: float, load: float) -> float:
    return max(1e-3, min(stop_ns(slew, load) / 500.0, slew / 0.6 / 10.0))


def sources(cell: kit.KitCell, run: Run, vdd: float) -> str:
    lines = []
    state = dict(run.state)
    for pin in cell.inputs:
        name = pin.lower()
        if pin == run.pin:
            start, end = (0.0, vdd) if run.in_edge == "rise" else (vdd, 0.0)
            lines.append(f"v{name} {name} 0 pwl(0 {start} {T0_NS}n {start} '{T0_NS}n + slew / 0.6' {end})")
        else:
            lines.append(f"v{name} {name} 0 {vdd if state[pin] else 0.0}")
    return "\n".join(lines)


def deck(cfg: dict, corner: config.Corner, cell: kit.KitCell, subckt: str, run: Run,
         points: list[tuple[float, float]], header: dict, round_number: int | None = None) -> spice.Deck:
    output, _ = truth(cell)
    vdd = corner.vdd
    half = vdd * header["output_threshold_pct_rise"] / 100.0
    if run.out_edge == "rise":
        low = vdd * header["slew_lower_threshold_pct_rise"] / 100.0
        high = vdd * header["slew_upper_threshold_pct_rise"] / 100.0
        settled = f"vend > {0.9 * vdd:.4f}"
    else:
        low = vdd * header["slew_lower_threshold_pct_fall"] / 100.0
        high = vdd * header["slew_upper_threshold_pct_fall"] / 100.0
        settled = f"vend < {0.1 * vdd:.4f}"
    levels = {header[f"{side}_threshold_pct_{edge}"] for side in ("input", "output") for edge in ("rise", "fall")}
    if len(levels) != 1:
        raise ElskewError(f"delay thresholds differ ({sorted(levels)}); the deck measures every edge at one level")
    vectors = "\n".join([
        spice.vector("slews", [s * 1e-9 for s, _ in points]),
        spice.vector("loads", [c * 1e-12 for _, c in points]),
        spice.vector("stops", [stop_ns(s, c) * 1e-9 for s, c in points]),
        spice.vector("steps", [step_ns(s, c) * 1e-9 for s, c in points]),
    ])
    text = spice.render(
        "sis.sp", cell=cell.name, pin=run.pin.lower(), edge=run.in_edge, state=run.name,
        models=kit.models_file(cfg), section=corner.section, temp=corner.temp,
        options=cfg["run"]["options"], subckt=subckt.strip(), vdd=vdd,
        sources=sources(cell, run, vdd), ports=instance(cell, subckt, output), output=output.lower(),
        vectors=vectors, count=len(points), settled=settled, retries=RETRIES, half=f"{half:.4f}",
        low=f"{low:.4f}", high=f"{high:.4f}", in_edge=run.in_edge, out_edge=run.out_edge, tag=spice.TAG)
    cost = sum(stop_ns(s, c) / step_ns(s, c) for s, c in points)
    label = "" if round_number is None else f"round {round_number}/"
    return spice.Deck(name=f"{corner.name}/{cell.short}/{label}{run.name}", text=text,
                      fields=["delay", "tlow", "thigh", "vend"], count=len(points),
                      includes=[kit.models_file(cfg)], cost=cost)


def measured(run: Run, row: dict, where: str) -> tuple[float, float]:
    """Delay and output slew in ns from one echoed row; a wrong sense or order fails."""
    delay = row["delay"] * 1e9
    slew = (row["thigh"] - row["tlow"]) * 1e9
    if run.out_edge == "fall":
        slew = -slew
    if slew <= 0:
        raise ElskewError(f"{where}: output slew {slew:.4g} ns is not positive; wrong edge or no switching")
    return delay, slew


def _surfaces(cell_runs, results, pick):
    """Per (pin, sense, out_edge): point -> (delay, slew), each picked over the side states on its own.

    The slew is not taken from the state that sets the delay: where two states swap places, that
    slew jumps, and no table can interpolate a jump.
    """
    groups: dict[tuple, dict] = {}
    for run in cell_runs:
        group = groups.setdefault((run.pin, run.sense, run.out_edge), {})
        for point, value in results[run].items():
            held = group.get(point)
            group[point] = value if held is None else (pick(value[0], held[0]), pick(value[1], held[1]))
    return groups


def slowest(cell_runs, results):
    """The largest delay and the largest slew over the side states."""
    return _surfaces(cell_runs, results, max)


def fastest(cell_runs, results):
    """The least delay and the least slew over the side states."""
    return _surfaces(cell_runs, results, min)


class Refinement:
    """SIS of one cell at one corner, as its own state on the build's queue.

    Each round queues the decks of its new points and a step that reads them back. The step either
    adds the rows and columns whose midpoints miss and queues the next round, or ends the refinement
    and queues the step that writes the cell's SIS file; the later stages of the cell start from there.
    """

    def __init__(self, queue: spice.Queue, cfg: dict, corner: config.Corner, cell: kit.KitCell, header: dict,
                 path: Path, pins: list[str] | None = None, previous: dict | None = None, then=()):
        self.queue, self.cfg, self.corner, self.cell, self.header = queue, cfg, corner, cell, header
        self.path, self.previous, self.then = Path(path), previous, list(then)
        self.owner = (corner.name, cell.name)
        self.subckt = kit.netlist_text(cfg, cell.name)
        self.settings = cfg["sis"]
        self.selected = [run for run in runs(cell) if pins is None or run.pin in pins]
        if not self.selected:
            raise ElskewError(f"{cell.name}: no arc of pins {pins}")
        if previous is not None:
            self.index_1, self.index_2 = previous["index_1"], previous["index_2"]
            self.rounds = 1
        else:
            self.index_1, self.index_2 = (sorted({tables.key(value, 0)[0] for value in axis})
                                          for axis in kit.grid(cell))
            self.rounds = 1 + self.settings["refine_rounds"]
            # a file left by an earlier build must not stand in for a cell that fails now
            self.path.unlink(missing_ok=True)
        self.results: dict[Run, dict] = {run: {} for run in self.selected}
        self.worst, self.round_number = None, 0

        # queue the capacitance decks ahead of every round
        queue.expect(self.owner)
        pins_here = [pin for pin in cell.inputs if pins is None or pin in pins]
        self.caps = [(queue.deck(item, "cap", self.owner, priority=self.rounds), pin)
                     for item, pin in capacitance_decks(cfg, corner, cell, self.subckt, pins_here)]

        # queue the first round
        self._queue_round([])

    def _queue_round(self, needs: list) -> None:
        wanted = tables.grid_points(self.index_1, self.index_2)
        self.plans = []
        for run in self.selected:
            new_points = [point for point in wanted if point not in self.results[run]]
            if new_points:
                text = deck(self.cfg, self.corner, self.cell, self.subckt, run, new_points, self.header,
                            self.round_number + 1)
                # queue later rounds ahead of earlier ones
                item = self.queue.deck(text, "sis", self.owner, needs, priority=self.round_number)
                self.plans.append((item, run, new_points))
        name = f"{self.corner.name}/{self.cell.short}/round {self.round_number + 1}"
        self.step = self.queue.step(name, "sis", self.owner, self._refine,
                                    needs + [item for item, _, _ in self.plans])

    def _refine(self) -> None:
        for item, run, new_points in self.plans:
            for point, row in zip(new_points, item.rows):
                self.results[run][point] = measured(run, row, f"{item.name} at {point}")
        if self.previous is not None or not self._split():
            name = f"{self.corner.name}/{self.cell.short}/write"
            self.queue.step(name, "sis", self.owner, self._write, [self.step] + [item for item, _ in self.caps])
            return
        self.round_number += 1
        self._queue_round([self.step])

    def _split(self) -> bool:
        """Refine on the slowest side state, which the max library carries; False when refinement ends."""
        settings = self.settings
        errors = []
        for surface in slowest(self.selected, self.results).values():
            for quantity in (0, 1):
                values = {point: value[quantity] for point, value in surface.items()}
                errors += tables.misses(self.index_1, self.index_2, values, settings["bound_pct"],
                                        settings["bound_ps"], 0.0)
        self.worst = max((error for _, _, error in errors), default=0.0)
        missed = [item for item in errors if item[2] > settings["refine_share"]]
        if not missed or self.round_number == self.rounds - 1:
            return False
        add_1, add_2 = tables.splits(self.index_1, self.index_2, missed)
        room_1, room_2 = settings["max_index"] - len(self.index_1), settings["max_index"] - len(self.index_2)
        if len(add_1) > room_1 or len(add_2) > room_2:
            print(f"sis: {self.corner.name}/{self.cell.short}: index would pass {settings['max_index']} points; "
                  f"the worst misses take the room left", flush=True)
            add_1 = tables.strongest(add_1, missed, 0, room_1)
            add_2 = tables.strongest(add_2, missed, 1, room_2)
        if not add_1 and not add_2:
            return False
        print(f"sis: {self.corner.name}/{self.cell.short}: round {self.round_number + 1} adds {len(add_1)} slews "
              f"and {len(add_2)} loads (worst midpoint {self.worst:.2f} of the bound)", flush=True)
        self.index_1 = sorted(set(self.index_1) | add_1)
        self.index_2 = sorted(set(self.index_2) | add_2)
        return True

    def _write(self) -> None:
        capacitance = capacitance_table([(item.name, pin, item.rows[0]) for item, pin in self.caps], self.corner.vdd)
        data = {
            "cell": self.cell.name, "corner": self.corner.name, "index_1": self.index_1, "index_2": self.index_2,
            # worst bilinear miss over every midpoint of the slowest side state, as a share of the arc bound
            "refinement": {"rounds": self.round_number + 1, "worst_midpoint": self.worst},
            "runs": [{"pin": run.pin, "state": dict(run.state), "in_edge": run.in_edge, "out_edge": run.out_edge,
                      "sense": run.sense,
                      "points": [[s, c, *self.results[run][(s, c)]] for s, c in sorted(self.results[run])]}
                     for run in self.selected],
            "capacitance": capacitance,
        }
        if self.previous is not None:
            pins = {run.pin for run in self.selected}
            data["refinement"] = self.previous["refinement"]
            data["runs"] = [entry for entry in self.previous["runs"] if entry["pin"] not in pins] + data["runs"]
            data["capacitance"] = {**self.previous["capacitance"], **capacitance}
        self.path.parent.mkdir(parents=True, exist_ok=True)
        partial = self.path.with_suffix(".part")
        partial.write_text(json.dumps(data, indent=1))
        partial.replace(self.path)
        worst = data["refinement"]["worst_midpoint"]
        print(f"sis: wrote {self.path}: index {len(self.index_1)} x {len(self.index_2)}, worst midpoint "
              f"{'not checked' if worst is None else f'{worst:.2f} of the bound'}", flush=True)
        for later in self.then:
            later(self)


def capacitance_decks(cfg, corner, cell, subckt, pins) -> list[tuple[spice.Deck, str]]:
    """One deck per input pin and sensitising side state, for charge over swing."""
    output, _ = truth(cell)
    vdd = corner.vdd
    slew, load = 0.1, 0.005
    ramp = slew / 0.6
    rise_at, fall_at = 0.1, 0.1 + ramp + 2.0
    out = []
    for run in runs(cell):
        if run.pin not in pins or run.in_edge != "rise":
            continue
        name = run.pin.lower()
        lines = [f"v{name} {name} 0 pwl(0 0 {rise_at}n 0 {rise_at + ramp:.4f}n {vdd} "
                 f"{fall_at}n {vdd} {fall_at + ramp:.4f}n 0)"]
        for pin, value in run.state:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd if value else 0.0}")
        text = spice.render(
            "cap.sp", cell=cell.name, pin=name, state=run.name, models=kit.models_file(cfg),
            section=corner.section, temp=corner.temp, options=cfg["run"]["options"], subckt=subckt.strip(),
            vdd=vdd, sources="\n".join(lines), ports=instance(cell, subckt, output), output=output.lower(),
            load=f"{load}p", tstep="2p", tstop=f"{fall_at + ramp + 2.0:.4f}n",
            rise_from="0", rise_to=f"{fall_at:.4f}n", fall_from=f"{fall_at:.4f}n",
            fall_to=f"{fall_at + ramp + 2.0:.4f}n", tag=spice.TAG)
        out.append((spice.Deck(name=f"{corner.name}/{cell.short}/cap_{run.name}", text=text,
                               fields=["qrise", "qfall", "vend"], count=1, includes=[kit.models_file(cfg)],
                               cost=1.0), run.pin))
    return out


def measure_capacitance(cfg, corner, cell, subckt, header, build, cache_dir, pins) -> dict:
    """Input capacitance as charge over swing, the largest over the sensitising side states."""
    decks = capacitance_decks(cfg, corner, cell, subckt, pins)
    rows = spice.run_all([item for item, _ in decks], build, "cap", cache_dir)
    return capacitance_table([(item.name, pin, rows[item.name][0]) for item, pin in decks], corner.vdd)


def capacitance_table(charges, vdd: float) -> dict[str, dict[str, float]]:
    """Charge over swing in pF per pin, the largest over its side states; charges holds (run, pin, row)."""
    out: dict[str, dict[str, float]] = {}
    for name, pin, row in charges:
        if row["qrise"] <= 0 or row["qfall"] <= 0:
            raise ElskewError(f"{name}: input charge is not positive ({row['qrise']:.3g}, {row['qfall']:.3g})")
        entry = out.setdefault(pin, {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
        entry["rise_capacitance"] = max(entry["rise_capacitance"], row["qrise"] / vdd * 1e12)
        entry["fall_capacitance"] = max(entry["fall_capacitance"], row["qfall"] / vdd * 1e12)
    for entry in out.values():
        entry["capacitance"] = 0.5 * (entry["rise_capacitance"] + entry["fall_capacitance"])
    return out


def result_path(build: Path, corner: str, cell: str) -> Path:
    return Path(build) / "sis" / corner / f"{cell}.json"


def queue_sample(queue: spice.Queue, cfg: dict, sample: dict, build: Path, then=()) -> list[Refinement]:
    """Queue the SIS stage of a sample: every cell at every corner, or only the sample's pins on a prior build."""
    states = []
    for corner_name in sample["corners"]:
        corner = config.corner(cfg, corner_name)
        library = kit.read_library(cfg, corner_name)
        for cell_name in sample["cells"]:
            path = result_path(build, corner_name, cell_name)
            previous, pins = None, None
            if "sis_pins" in sample:
                pins = sample["sis_pins"].get(cell_name)
                if pins is None:
                    continue
                if not path.is_file():
                    raise ElskewError(f"{path} is missing; a pin sample rebuilds on a whole build")
                previous = json.loads(path.read_text())
            states.append(Refinement(queue, cfg, corner, library.cell(cell_name), library.header, path, pins,
                                     previous, then))
    return states
