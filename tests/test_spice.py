# Deck runner tests

import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from elskew import kit, spice
from elskew.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
FIELDS = ["delay", "tlow", "thigh"]
POINTS = 200
# growth of the resident size allowed from the first to the last quarter of the loop; measured
# growth is 0 MB with destroy all and about 30 MB without it
GROWTH_MB = 10.0


def _rc_deck(tmp_path: Path) -> spice.Deck:
    for name in ("rc_load.inc", "rc_cap.inc"):
        shutil.copy(CASES / name, tmp_path / name)
    load = tmp_path / "rc_load.inc"
    text = (CASES / "rc_delay.sp").read_text().format(load=load)
    return spice.Deck(name="rc/delay", text=text, fields=["delay", "vend"], count=1, includes=[load])


def test_parse_good():
    print("parse three points among ngspice lines")
    text = "\n".join([
        "Circuit: * elskew sis sky130_fd_sc_hd__a22oi_1 a1 rise",
        "delay               =  1.200000e-10 targ=  2.2e-10 trig=  1.0e-10",
        "elskew 1 2.0E-10 3.0E-10 5.0E-10",
        "elskew 0 1.2E-10 4.0E-10 6.5E-10",
        "elskewer 7 1 2 3",
        " elskew 8 1 2 3",
        "elskew 2 -1.5e-11 2.5e-10 4.5e-10",
        "ngspice-45 done",
    ])
    rows = spice.parse(text, FIELDS, 3)
    assert rows == [
        {"delay": 1.2e-10, "tlow": 4.0e-10, "thigh": 6.5e-10},
        {"delay": 2.0e-10, "tlow": 3.0e-10, "thigh": 5.0e-10},
        {"delay": -1.5e-11, "tlow": 2.5e-10, "thigh": 4.5e-10},
    ]


@pytest.mark.parametrize("lines, message", [
    (["elskew 0 1e-10 2e-10 3e-10", "elskew 1 1.2e-10  4e-10", "elskew 2 1e-10 2e-10 3e-10"],
     "unparsed line"),
    (["elskew 0 1e-10 2e-10 3e-10", "elskew 1 1.2e-10 tlow 4e-10", "elskew 2 1e-10 2e-10 3e-10"],
     "unparsed line"),
    (["elskew 0 1e-10 2e-10 3e-10", "elskew 2 1e-10 2e-10 3e-10"], "1 of 3 points missing, first 1"),
    (["elskew 0 1e-10 2e-10 3e-10", "elskew 1 1e-10 2e-10 3e-10", "elskew 2 1e-10 2e-10 3e-10",
      "elskew 3 1e-10 2e-10 3e-10"], "extra point 3"),
    (["elskew 0 1e-10 2e-10 3e-10", "elskew 1 1e-10 2e-10 3e-10", "elskew 1 1e-10 2e-10 3e-10",
      "elskew 2 1e-10 2e-10 3e-10"], "point 1 printed twice"),
], ids=["empty field", "text field", "missing point", "extra point", "point twice"])
def test_parse_bad(lines, message):
    print(f"parse a block that must fail with: {message}")
    with pytest.raises(SimulationError, match=message):
        spice.parse("\n".join(lines), FIELDS, 3)


def test_failed_meas_fails_run(tmp_path):
    text = (CASES / "failed_meas.sp").read_text()
    deck = spice.Deck(name="rc/failed_meas", text=text, fields=["tgood", "tbad", "level"], count=1)

    # run a deck whose second meas fails
    print("run an RC deck whose second meas finds no crossing")
    with pytest.raises(SimulationError, match="unparsed line"):
        spice.run_one(deck, tmp_path / "runs", tmp_path / "cache")

    # check the echo and the cache
    log = (tmp_path / "runs" / spice.deck_key(deck) / "run.log").read_text()
    print("check that echo printed an empty field and nothing was cached")
    assert re.search(r"^elskew 0 \S+  1\.5\s*$", log, re.M)
    assert not (tmp_path / "cache").exists() or not list((tmp_path / "cache").iterdir())


def test_deck_key_text(tmp_path):
    deck = _rc_deck(tmp_path)
    print("key a deck, the same text again and an edited text")
    same = spice.Deck(name="rc/other", text=deck.text, fields=deck.fields, count=1, includes=deck.includes)
    edited = spice.Deck(name=deck.name, text=deck.text.replace("r1 in out 1k", "r1 in out 2k"),
                        fields=deck.fields, count=1, includes=deck.includes)
    assert spice.deck_key(same) == spice.deck_key(deck)
    assert spice.deck_key(edited) != spice.deck_key(deck)


@pytest.mark.parametrize("name, old, new, fresh", [
    ("rc_load.inc", "r2 out mid 100", "r2 out mid 200", False),
    ("rc_cap.inc", "c1 top 0 100f", "c1 top 0 120f", True),
])
def test_deck_key_include_edit(tmp_path, name, old, new, fresh):
    deck = _rc_deck(tmp_path)
    before = spice.deck_key(deck)

    # edit an included file, or the file it includes, and key again
    print(f"edit {name}: {old} -> {new}{' in a new process' if fresh else ''}")
    path = tmp_path / name
    path.write_text(path.read_text().replace(old, new))
    if fresh:
        spice._DIGESTS.clear()
    after = spice.deck_key(deck)
    print(f"key before {before[:12]}, after {after[:12]}")
    assert after != before


def test_run_folder_and_cache(tmp_path):
    deck = _rc_deck(tmp_path)

    # run once
    print("run the RC deck")
    rows, seconds, cached = spice.run_one(deck, tmp_path / "runs", tmp_path / "cache")
    print(f"delay {rows[0]['delay'] * 1e12:.2f} ps in {seconds:.2f} s")
    assert not cached
    folder = tmp_path / "runs" / spice.deck_key(deck)
    assert (folder / "deck.sp").read_text() == deck.text
    assert (folder / ".spiceinit").read_text() == spice.SPICEINIT
    assert "elskew 0 " in (folder / "run.log").read_text()
    assert list((tmp_path / "cache").iterdir()) == [tmp_path / "cache" / f"{spice.deck_key(deck)}.json"]
    assert 50e-12 < rows[0]["delay"] < 100e-12

    # run again from the cache
    print("run it again")
    again, seconds, cached = spice.run_one(deck, tmp_path / "runs", tmp_path / "cache")
    assert cached and seconds == 0.0
    assert again == rows


def _peak_by_quarter(folder: Path, text: str) -> tuple[float, float]:
    """Peak VmRSS in MB over the first and the last quarter of the points."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    log = folder / "run.log"

    # sample the resident size every 50 ms
    # stdbuf line-buffers the echoed lines, which tell the point that is running
    samples = []
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        status = Path(f"/proc/{process.pid}/status")
        while process.poll() is None:
            try:
                match = re.search(r"^VmRSS:\s+(\d+) kB", status.read_text(), re.M)
            except (FileNotFoundError, ProcessLookupError):
                break
            if match:
                done = log.read_text(errors="replace").count("\nelskew ")
                samples.append((done, int(match.group(1)) / 1024.0))
            time.sleep(0.05)
        process.wait()
    assert process.returncode == 0
    spice.parse(log.read_text(errors="replace"), ["delay"], POINTS, where=str(log))

    # take the peaks; point 0 also holds the model load, so the first quarter starts at point 1
    first = [rss for done, rss in samples if 1 <= done < POINTS // 4]
    last = [rss for done, rss in samples if done >= POINTS - POINTS // 4]
    assert len(first) >= 5 and len(last) >= 5, "too few samples per quarter"
    return max(first), max(last)


def test_memory_flat_over_loop(cfg, tmp_path):
    slews = [(0.05 + 0.1 * (k % 5)) * 1e-9 for k in range(POINTS)]
    loads = [(1 + 2 * (k % 7)) * 1e-15 for k in range(POINTS)]
    template = (CASES / "a22oi_memory_loop.sp").read_text()
    values = dict(models=kit.models_file(cfg), subckt=kit.netlist_text(cfg, "sky130_fd_sc_hd__a22oi_1").strip(),
                  vectors="\n".join([spice.vector("slews", slews), spice.vector("loads", loads)]), count=POINTS)

    # run the loop with and without destroy all at once
    print(f"run {POINTS} points with and without destroy all")
    with ThreadPoolExecutor(max_workers=2) as pool:
        destroyed = pool.submit(_peak_by_quarter, tmp_path / "destroy",
                                template.format(destroy="destroy all", **values))
        kept = pool.submit(_peak_by_quarter, tmp_path / "keep", template.format(destroy="", **values))
        first, last = destroyed.result()
        first_kept, last_kept = kept.result()

    # compare the quarters
    print(f"destroy all: first quarter {first:.1f} MB, last quarter {last:.1f} MB, growth {last - first:.1f} MB")
    print(f"no destroy:  first quarter {first_kept:.1f} MB, last quarter {last_kept:.1f} MB, "
          f"growth {last_kept - first_kept:.1f} MB")
    assert last - first < GROWTH_MB
    assert last_kept - first_kept > GROWTH_MB
