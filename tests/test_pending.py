# Pending list tests

import pytest

from elskew import ElskewError, pending


def _write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_committed_list_reads():
    rows = pending.read("signoff/pending")
    print(f"signoff/pending: {len(rows)} rows")
    assert rows
    assert not pending.accuracy_rows(rows)


def test_missing_list_fails(tmp_path):
    print("read a missing list")
    with pytest.raises(ElskewError, match="missing"):
        pending.read(tmp_path / "nothing")


@pytest.mark.parametrize("line", ["design:cell:x", "no-colon-key  a reason", "a:b:c:d  four parts"])
def test_garbled_row_fails(tmp_path, line):
    print(f"read {line!r}")
    with pytest.raises(ElskewError, match="not a row"):
        pending.read(_write(tmp_path, f"# comment\n{line}\n"))


def test_doubled_row_fails(tmp_path):
    print("read a doubled row")
    with pytest.raises(ElskewError, match="twice"):
        pending.read(_write(tmp_path, "design:a:b  one\ndesign:a:b  two\n"))


def test_accuracy_rows(tmp_path):
    text = "\n".join([
        "design:bench:mis          not built",
        "ci:arcs:sky130_fd_sc_hd__a22oi_1/tt/delay/A1-Y/fall  tool: one input only; bench minlib stands in",
        "ci:arcs:sky130_fd_sc_hd__xor2_1/tt/delay/A-X/rise    7 % over",
        "ci:reference              27 % median",
        "ci:spec:mis               bench not built",
        "ci:liberty:sky130_fd_sc_hd__xor2_1/tt/present  left out, 7 % over",
    ])
    rows = pending.read(_write(tmp_path, text))
    flagged = [row.key for row in pending.accuracy_rows(rows)]
    print(f"flagged {flagged}")
    assert flagged == ["ci:arcs:sky130_fd_sc_hd__xor2_1/tt/delay/A-X/rise", "ci:reference", "ci:spec:mis"]
