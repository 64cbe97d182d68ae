# Command line and CPU ledger tests

import json

import pytest

from elskew import ElskewError, cli, spice


def test_ledger_sums(tmp_path):
    ledger = spice.Ledger(tmp_path / "cpu.jsonl")
    ledger.add("sis", "a", 10, 30.0, False)
    ledger.add("sis", "b", 20, 0.0, True)
    ledger.add("cap", "c", 1, 6.0, False)
    summary = spice.summarise(tmp_path / "cpu.jsonl")
    print(summary)
    assert summary["sis"] == {"runs": 2, "cached": 1, "points": 10, "core_minutes": 0.5}
    assert summary["cap"]["core_minutes"] == pytest.approx(0.1)


@pytest.mark.parametrize("line", ["not json", json.dumps({"stage": "sis", "run": "a"}),
                                  json.dumps({"stage": "sis", "run": "a", "points": 1, "cpu_s": "x",
                                              "cached": False})])
def test_garbled_ledger_fails(tmp_path, line):
    path = tmp_path / "cpu.jsonl"
    path.write_text(line + "\n")
    print(f"summarise {line!r}")
    with pytest.raises(ElskewError, match="unparsed ledger line"):
        spice.summarise(path)


def test_cpu_without_ledger_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    config = tmp_path / "elskew.toml"
    config.write_text('[kit]\npdk = "sky130A"\nlibrary = "sky130_fd_sc_hd"\n'
                      '[sample.ci]\ncells = []\ncorners = []\nbuild = "build/ci"\n')
    print("elskew cpu with no ledger")
    assert cli.main(["--config", str(config), "cpu", "--sample", "ci"]) == 1
    assert "holds no ngspice run" in capsys.readouterr().err


def test_pending_refuses_accuracy_row(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text("design:stage:mis  not built\nci:reference  27 % median\n")
    print("elskew pending with a row on the reference check")
    assert cli.main(["pending", "--file", str(path)]) == 1
    assert "ci:reference" in capsys.readouterr().err
    path.write_text("design:stage:mis  not built\n")
    assert cli.main(["pending", "--file", str(path)]) == 0
