# Pending list

import re
from dataclasses import dataclass
from pathlib import Path

from . import ElskewError

# signoff checks whose miss is an accuracy figure: never excused by a row, but for tool: rows on arcs
ACCURACY = ("arcs", "reference", "spec")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[^\s:]+){1,2}$")


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def project_own(self) -> bool:
        return self.key.startswith("design:")

    @property
    def check(self) -> str:
        return self.key.split(":")[1]


def read(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise ElskewError(f"pending list {path} is missing")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise ElskewError(f"{path}:{number}: not a row of key and reason: {stripped!r}")
        rows.append(Row(parts[0], parts[1].strip(), number))
    keys = [row.key for row in rows]
    doubled = sorted({key for key in keys if keys.count(key) > 1})
    if doubled:
        raise ElskewError(f"{path}: rows listed twice: {', '.join(doubled)}")
    return rows


def accuracy_rows(rows: list[Row]) -> list[Row]:
    """Rows that would excuse a missed accuracy figure, which no row may do."""
    out = []
    for row in rows:
        if row.project_own or row.check not in ACCURACY:
            continue
        if row.check == "arcs" and row.reason.startswith("tool:"):
            continue
        out.append(row)
    return out
