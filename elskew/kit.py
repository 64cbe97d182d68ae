# Kit Liberty and netlist access

import hashlib
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ElskewError
from . import config

THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


@dataclass
class KitCell:
    name: str
    area: float
    inputs: list[str]
    outputs: dict[str, str]
    capacitance: dict[str, dict[str, float]]
    # (related pin, output, timing_sense) -> {"index_1": [...ns], "index_2": [...pF], table: values}
    timing: list[dict] = field(default_factory=list)
    sequential: dict | None = None

    @property
    def short(self) -> str:
        return self.name.split("__", 1)[-1]


@dataclass
class KitLibrary:
    name: str
    path: Path
    header: dict
    cells: dict[str, KitCell]

    def cell(self, name: str) -> KitCell:
        if name not in self.cells:
            raise ElskewError(f"cell '{name}' is not in kit library {self.name}")
        return self.cells[name]


def kit_folder(cfg: dict) -> Path:
    kit = cfg["kit"]
    folder = config.pdk_root() / kit["pdk"] / "libs.ref" / kit["library"]
    if not folder.is_dir():
        raise ElskewError(f"kit '{kit['library']}' of {kit['pdk']} is not installed: {folder} is missing")
    return folder


def models_file(cfg: dict) -> Path:
    path = config.pdk_root() / cfg["kit"]["pdk"] / cfg["kit"]["models"]
    if not path.is_file():
        raise ElskewError(f"device models {path} are missing")
    return path


def liberty_path(cfg: dict, corner_name: str) -> Path:
    corner = config.corner(cfg, corner_name)
    name = corner.kit_liberty
    if name is None:
        if corner.header_from is None:
            raise ElskewError(f"corner {corner_name} names no kit Liberty and no header_from")
        name = config.corner(cfg, corner.header_from).kit_liberty
    path = kit_folder(cfg) / "lib" / f"{name}.lib"
    if not path.is_file():
        raise ElskewError(f"kit Liberty {path} is missing")
    return path


def netlist_path(cfg: dict) -> Path:
    path = kit_folder(cfg) / "spice" / f"{cfg['kit']['library']}.spice"
    if not path.is_file():
        raise ElskewError(f"kit netlist {path} is missing")
    return path


def netlist_text(cfg: dict, cell: str) -> str:
    """Subcircuit text of one cell, taken unchanged from the kit netlist."""
    text = netlist_path(cfg).read_text()
    match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\s*$", text, re.S | re.M | re.I)
    if not match:
        raise ElskewError(f"cell '{cell}' has no subcircuit in {netlist_path(cfg)}")
    return match.group(0) + "\n"


def subckt_ports(text: str) -> list[str]:
    return text.splitlines()[0].split()[2:]


def digest(path: Path) -> str:
    hasher = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            hasher.update(block)
    return hasher.hexdigest()


def _strip(value) -> str:
    return str(value).strip().strip('"')


def _floats(value) -> list[float]:
    return [float(item) for item in _strip(value).replace("\\", "").split(",") if item.strip()]


def _table(group) -> dict:
    rows = []
    for attribute in group.attributes:
        if attribute.name == "values":
            for row in attribute.value:
                rows.append(_floats(row))
    out = {"values": rows}
    for key in ("index_1", "index_2"):
        for attribute in group.attributes:
            if attribute.name == key:
                out[key] = _floats(attribute.value[0])
    return out


def _parse(path: Path) -> dict:
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ElskewError(f"kit Liberty {path} could not be read: {error}") from None
    header = {key: float(library[key]) for key in THRESHOLD_KEYS if library.get(key) is not None}
    missing = [key for key in THRESHOLD_KEYS if key not in header]
    if missing:
        raise ElskewError(f"kit Liberty {path} lacks {', '.join(missing)}")
    for key in ("nom_voltage", "nom_temperature", "nom_process"):
        header[key] = float(library[key])
    header["library"] = _strip(library.args[0])
    cells = {}
    for group in library.get_groups("cell"):
        name = _strip(group.args[0])
        inputs, outputs, capacitance, timing = [], {}, {}, []
        for pin in group.get_groups("pin"):
            pin_name = _strip(pin.args[0])
            direction = _strip(pin["direction"])
            if direction == "input":
                inputs.append(pin_name)
                capacitance[pin_name] = {
                    key: float(pin[key]) for key in ("capacitance", "rise_capacitance", "fall_capacitance")
                    if pin.get(key) is not None}
            elif direction == "output":
                outputs[pin_name] = _strip(pin["function"]) if pin.get("function") is not None else ""
                for arc in pin.get_groups("timing"):
                    entry = {
                        "output": pin_name,
                        "related_pin": _strip(arc["related_pin"]),
                        "timing_sense": _strip(arc["timing_sense"]) if arc.get("timing_sense") else "",
                        "timing_type": _strip(arc["timing_type"]) if arc.get("timing_type") else "combinational",
                        "when": _strip(arc["when"]) if arc.get("when") else "",
                    }
                    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                 "rise_constraint", "fall_constraint"):
                        tables = arc.get_groups(kind)
                        if tables:
                            entry[kind] = _table(tables[0])
                    timing.append(entry)
        sequential = None
        flops = group.get_groups("ff")
        if flops:
            sequential = {"clocked_on": _strip(flops[0]["clocked_on"]),
                          "next_state": _strip(flops[0]["next_state"])}
        cells[name] = {"area": float(group["area"]), "inputs": inputs, "outputs": outputs,
                       "capacitance": capacitance, "timing": timing, "sequential": sequential}
    return {"header": header, "cells": cells}


def read_library(cfg: dict, corner_name: str, cache_dir: Path | None = None) -> KitLibrary:
    """Read the kit Liberty of a corner once, then from a JSON cache keyed by its digest."""
    path = liberty_path(cfg, corner_name)
    cache_dir = Path(cache_dir) if cache_dir else config.ROOT / "build" / "kit"
    cache = cache_dir / f"{path.stem}.{digest(path)[:16]}.json"
    if cache.is_file():
        data = json.loads(cache.read_text())
    else:
        data = _parse(path)
        cache_dir.mkdir(parents=True, exist_ok=True)
        partial = cache.with_suffix(".part")
        partial.write_text(json.dumps(data))
        partial.replace(cache)
    cells = {name: KitCell(name=name, **body) for name, body in data["cells"].items()}
    return KitLibrary(name=path.stem, path=path, header=data["header"], cells=cells)


def grid(cell: KitCell) -> tuple[list[float], list[float]]:
    """The kit's slew (ns) and load (pF) index of a combinational cell."""
    for arc in cell.timing:
        table = arc.get("cell_rise") or arc.get("cell_fall")
        if table and arc["timing_type"] == "combinational" and "index_2" in table:
            return table["index_1"], table["index_2"]
    raise ElskewError(f"cell {cell.name} has no combinational delay table in the kit Liberty")
