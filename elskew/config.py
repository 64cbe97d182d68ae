# Project configuration

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ElskewError

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    vdd: float
    kit_liberty: str | None
    header_from: str | None
    regress_only: bool


def load(path: Path | None = None) -> dict:
    path = Path(path) if path else ROOT / "elskew.toml"
    if not path.is_file():
        raise ElskewError(f"configuration {path} not found")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ElskewError(f"configuration {path}: {error}") from None


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ElskewError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    return Path(root)


def corners(cfg: dict) -> dict[str, Corner]:
    out = {}
    for entry in cfg["corner"]:
        out[entry["name"]] = Corner(
            name=entry["name"], section=entry["section"], temp=float(entry["temp"]),
            vdd=float(entry["vdd"]), kit_liberty=entry.get("kit_liberty"),
            header_from=entry.get("header_from"), regress_only=bool(entry.get("regress_only", False)))
    return out


def corner(cfg: dict, name: str) -> Corner:
    table = corners(cfg)
    if name not in table:
        raise ElskewError(f"unknown corner '{name}'; elskew.toml has {', '.join(table)}")
    return table[name]


def cell_names(cfg: dict) -> list[str]:
    return [entry["name"] for entry in cfg["cell"]]


def sample(cfg: dict, name: str) -> dict:
    samples = cfg.get("sample", {})
    if name not in samples:
        raise ElskewError(f"unknown sample '{name}'; elskew.toml has {', '.join(samples)}")
    return samples[name]
