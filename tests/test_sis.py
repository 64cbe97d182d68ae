# Single-input switching tests

import math
import re
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from elskew import ElskewError, config, kit, sis, spice
from elskew.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
A22OI = "sky130_fd_sc_hd__a22oi_1"
XOR2 = "sky130_fd_sc_hd__xor2_1"
# written here rather than taken from elskew, so that the reference runs share no code with the product
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
CURRENT = 1e-6
BIASES = 180


def _start(folder: Path, text: str) -> subprocess.Popen:
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)


def _finish(process: subprocess.Popen, folder: Path) -> list[list[str]]:
    output, _ = process.communicate()
    (folder / "run.log").write_text(output)
    assert process.returncode == 0, f"ngspice failed; see {folder / 'run.log'}"
    return [line.split() for line in output.splitlines()]


def _a1_run(cell, in_edge: str) -> sis.Run:
    for run in sis.runs(cell):
        if run.pin == "A1" and run.in_edge == in_edge and dict(run.state) == {"A2": 1, "B1": 0, "B2": 0}:
            return run
    raise AssertionError(f"no A1 {in_edge} run with A2=1, B1=0, B2=0")


def test_runs_a22oi(kit_library):
    runs = sis.runs(kit_library.cell(A22OI))
    states = defaultdict(set)
    for run in runs:
        states[run.pin].add(run.state)
    print(f"a22oi_1: {len(runs)} runs, side states per pin {dict((pin, len(s)) for pin, s in states.items())}")
    assert len(runs) == 24
    assert {run.sense for run in runs} == {"negative_unate"}
    assert all(run.out_edge != run.in_edge for run in runs)
    assert {pin: len(found) for pin, found in states.items()} == {"A1": 3, "A2": 3, "B1": 3, "B2": 3}


def test_runs_xor2(kit_library):
    runs = sis.runs(kit_library.cell(XOR2))
    senses = defaultdict(set)
    for run in runs:
        senses[run.pin].add(run.sense)
        assert (run.out_edge == run.in_edge) == (run.sense == "positive_unate")
    print(f"xor2_1: {len(runs)} runs, senses {dict(senses)}")
    assert len(runs) == 8
    assert senses == {"A": {"positive_unate", "negative_unate"}, "B": {"positive_unate", "negative_unate"}}


@pytest.mark.parametrize("slow_first", [True, False], ids=["slow first", "slow second"])
def test_slowest_fastest(slow_first):
    point = (0.1, 0.01)
    slow = sis.Run("A1", (("A2", 1), ("B1", 0), ("B2", 0)), "fall", "rise", "negative_unate")
    fast = sis.Run("A1", (("A2", 1), ("B1", 1), ("B2", 0)), "fall", "rise", "negative_unate")

    # the slower state has the sharper output edge, so delay and slew come from different states
    results = {slow: {point: (0.30, 0.08)}, fast: {point: (0.20, 0.12)}}
    order = [slow, fast] if slow_first else [fast, slow]
    print(f"pick from {[run.name for run in order]}")
    key = ("A1", "negative_unate", "rise")
    assert sis.slowest(order, results)[key][point] == (0.30, 0.12)
    assert sis.fastest(order, results)[key][point] == (0.20, 0.08)


def test_measured():
    rise = sis.Run("A1", (("A2", 1),), "fall", "rise", "negative_unate")
    fall = sis.Run("A1", (("A2", 1),), "rise", "fall", "negative_unate")

    # read a rise row and a fall row
    print("read a rise row and a fall row")
    delay, slew = sis.measured(rise, {"delay": 1.5e-10, "tlow": 2e-10, "thigh": 3.2e-10, "vend": 1.8}, "rise")
    assert (delay, slew) == (pytest.approx(0.15), pytest.approx(0.12))
    delay, slew = sis.measured(fall, {"delay": 1.1e-10, "tlow": 2.9e-10, "thigh": 2e-10, "vend": 0.0}, "fall")
    assert (delay, slew) == (pytest.approx(0.11), pytest.approx(0.09))

    # read rows whose crossings belong to the other edge
    print("read rows with swapped edges")
    with pytest.raises(ElskewError, match="not positive"):
        sis.measured(rise, {"delay": 1.5e-10, "tlow": 3.2e-10, "thigh": 2e-10, "vend": 1.8}, "rise")
    with pytest.raises(ElskewError, match="not positive"):
        sis.measured(fall, {"delay": 1.1e-10, "tlow": 2e-10, "thigh": 2.9e-10, "vend": 0.0}, "fall")


def test_capacitance_a22oi_a1(cfg, kit_library, tmp_path):
    corner = config.corner(cfg, "tt")
    cell = kit_library.cell(A22OI)
    subckt = kit.netlist_text(cfg, A22OI)
    vdd = corner.vdd
    swing = 0.6 * vdd

    # start the reference deck: A1 driven from a current source, and a bias sweep with AC
    print(f"start the reference: {CURRENT * 1e6:.0f} uA into A1, and AC at {BIASES + 1} biases")
    text = (CASES / "a22oi_cap_current.sp").read_text().format(
        models=kit.models_file(cfg), section=corner.section, temp=corner.temp, vdd=vdd, current=CURRENT,
        subckt=subckt.strip(), side="vgnd vgnd", step="1p", stop=f"{0.2e-9 + 5e-15 * vdd / CURRENT:.4e}",
        low=f"{0.2 * vdd:.4f}", high=f"{0.8 * vdd:.4f}", biases=BIASES, frequency="1e4")
    reference = _start(tmp_path / "reference", text)

    # measure with the product
    print("measure A1 with sis.measure_capacitance")
    product = sis.measure_capacitance(cfg, corner, cell, subckt, kit_library.header, tmp_path / "build",
                                      tmp_path / "cache", ["A1"])["A1"]

    # take the reference figures
    lines = _finish(reference, tmp_path / "reference")
    rise_span, fall_span = next([float(value) for value in line[1:]] for line in lines if line[:1] == ["span"])
    biases = [(float(line[1]), float(line[2])) for line in lines if line[:1] == ["bias"]]
    assert len(biases) == BIASES + 1
    current_rise = CURRENT * rise_span / swing * 1e12
    current_fall = CURRENT * fall_span / swing * 1e12
    ac = sum(0.5 * (c0 + c1) * (v1 - v0) for (v0, c0), (v1, c1) in zip(biases, biases[1:])) / vdd * 1e12

    # compare, in pF
    print(f"rise: product {product['rise_capacitance'] * 1e3:.4f} fF, current {current_rise * 1e3:.4f} fF, "
          f"AC {ac * 1e3:.4f} fF")
    print(f"fall: product {product['fall_capacitance'] * 1e3:.4f} fF, current {current_fall * 1e3:.4f} fF, "
          f"AC {ac * 1e3:.4f} fF")
    assert product["rise_capacitance"] == pytest.approx(current_rise, rel=0.25)
    assert product["fall_capacitance"] == pytest.approx(current_fall, rel=0.25)

    # the bias sweep holds the whole swing, as the product's charge does, so it agrees closer
    assert product["rise_capacitance"] == pytest.approx(ac, rel=0.05)
    assert product["fall_capacitance"] == pytest.approx(ac, rel=0.05)


def test_delay_a22oi_a1_fall(cfg, kit_library, tmp_path):
    corner = config.corner(cfg, "tt")
    cell = kit_library.cell(A22OI)
    subckt = kit.netlist_text(cfg, A22OI)
    vdd = corner.vdd
    slew, load = 0.1, 0.01
    ramp = slew / 0.6 * 1e-9

    # start the fine-step deck
    print("start the reference at tran 0.1p")
    text = (CASES / "a22oi_delay_fine.sp").read_text().format(
        models=kit.models_file(cfg), section=corner.section, temp=corner.temp, vdd=vdd, subckt=subckt.strip(),
        fall_end=f"{50e-12 + ramp:.6e}", rise_end=f"{1.5e-9 + ramp:.6e}", load=f"{load * 1e3}f",
        half=f"{0.5 * vdd:.4f}", low=f"{0.2 * vdd:.4f}", high=f"{0.8 * vdd:.4f}")
    reference = _start(tmp_path / "reference", text)

    # measure with the product
    # a second point is added because a deck of one point fails, see test_one_point_deck
    print(f"run the product deck at slew {slew} ns, load {load * 1e3:.0f} fF")
    run = _a1_run(cell, "fall")
    assert run.out_edge == "rise"
    deck = sis.deck(cfg, corner, cell, subckt, run, [(slew, load), (0.2, 0.005)], kit_library.header)
    rows, _, _ = spice.run_one(deck, tmp_path / "runs", tmp_path / "cache")
    delay, out_slew = sis.measured(run, rows[0], deck.name)

    # take the reference figures
    line = next(line for line in _finish(reference, tmp_path / "reference") if line[:1] == ["fine"])
    y_rise, y_fall, fine_slew = (float(value) * 1e9 for value in line[1:])
    print(f"Y rise delay: product {delay * 1e3:.3f} ps, fine step {y_rise * 1e3:.3f} ps")
    print(f"Y rise slew:  product {out_slew * 1e3:.3f} ps, fine step {fine_slew * 1e3:.3f} ps")
    print(f"Y fall delay of the A1 rise: {y_fall * 1e3:.3f} ps")
    assert delay == pytest.approx(y_rise, rel=0.01)
    assert out_slew == pytest.approx(fine_slew, rel=0.01)

    # a swapped edge would land on the Y fall delay, well outside the 1 % band
    assert not math.isclose(delay, y_fall, rel_tol=0.05)


def test_one_point_deck(cfg, kit_library, tmp_path):
    corner = config.corner(cfg, "tt")
    cell = kit_library.cell(A22OI)
    run = _a1_run(cell, "fall")

    # run one point alone
    print("run the product deck at one point")
    deck = sis.deck(cfg, corner, cell, kit.netlist_text(cfg, A22OI), run, [(0.1, 0.01)], kit_library.header)
    rows, _, _ = spice.run_one(deck, tmp_path / "runs", tmp_path / "cache")
    delay, _ = sis.measured(run, rows[0], deck.name)
    print(f"delay {delay * 1e3:.3f} ps")
    assert 0.1 < delay < 0.4


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_takes_the_largest_state(order):
    # one side state has the larger rise charge, the other the larger fall charge
    charges = [("state0", "A1", {"qrise": 3.6e-15, "qfall": 3.0e-15, "vend": 0.0}),
               ("state1", "A1", {"qrise": 3.2e-15, "qfall": 3.4e-15, "vend": 0.0})][::order]
    table = sis.capacitance_table(charges, 1.8)
    print(f"order {order}: {table}")
    assert table["A1"]["rise_capacitance"] == pytest.approx(0.002)
    assert table["A1"]["fall_capacitance"] == pytest.approx(3.4e-15 / 1.8 * 1e12)
    assert table["A1"]["capacitance"] == pytest.approx(0.5 * (0.002 + 3.4e-15 / 1.8 * 1e12))


def test_capacitance_refuses_negative_charge():
    print("a negative charge is a swapped sign, never a capacitance")
    with pytest.raises(ElskewError, match="not positive"):
        sis.capacitance_table([("state0", "A1", {"qrise": -3.6e-15, "qfall": 3.0e-15, "vend": 0.0})], 1.8)


@pytest.mark.parametrize("stop_ns, settles", [(0.03, False), (0.04, True)])
def test_stop_time_retries(cfg, kit_library, tmp_path, stop_ns, settles):
    # at 10 ps and 0.5 fF, Y passes 80 % at about 0.135 ns and 90 % at about 0.16 ns; three tries double
    # the first stop time twice, so 0.04 ns ends at 0.16 ns and settles, while 0.03 ns ends at 0.12 ns
    corner = config.corner(cfg, "tt")
    cell = kit_library.cell(A22OI)
    run = _a1_run(cell, "fall")
    deck = sis.deck(cfg, corner, cell, kit.netlist_text(cfg, A22OI), run, [(0.01, 0.0005)], kit_library.header)
    deck.text = re.sub(r"compose stops values .*", f"compose stops values {stop_ns}n {stop_ns}n", deck.text)
    deck.name = f"retry_{stop_ns}"

    print(f"first stop time {stop_ns} ns, expect {'a value' if settles else 'a failed run'}")
    if settles:
        rows, _, _ = spice.run_one(deck, tmp_path / "runs", tmp_path / "cache")
        delay, _ = sis.measured(run, rows[0], deck.name)
        assert rows[0]["vend"] > 0.9 * corner.vdd
        assert 0.04 < delay < 0.07
    else:
        with pytest.raises(SimulationError):
            spice.run_one(deck, tmp_path / "runs", tmp_path / "cache")


def test_unequal_delay_thresholds_fail(cfg, kit_library):
    corner = config.corner(cfg, "tt")
    cell = kit_library.cell(A22OI)
    header = {**kit_library.header, "output_threshold_pct_fall": 45.0}
    print("a header whose fall output threshold differs from the others")
    with pytest.raises(ElskewError, match="thresholds differ"):
        sis.deck(cfg, corner, cell, kit.netlist_text(cfg, A22OI), _a1_run(cell, "rise"), [(0.1, 0.01)], header)
