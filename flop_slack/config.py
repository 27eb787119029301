"""Cell list, corner table and corner-voltage names."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    header: str


@dataclass(frozen=True)
class CornerVoltage:
    corner: Corner
    volts: float

    @property
    def name(self) -> str:
        return f"{self.corner.name}_{volts_tag(self.volts)}"


def volts_tag(volts: float) -> str:
    return f"{volts:.2f}".replace(".", "v")


def load_corners(path: Path = CONFIG / "corners.toml") -> dict:
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for row in data.get("corner", []):
        corner = Corner(row["name"], row["section"], float(row["temp"]), row["header"])
        corners[corner.name] = corner
    if not corners:
        raise ConfigError(f"{path} names no corner")
    return {"corners": corners, "nominal_header": data["nominal_header"],
            "step_volts": float(data["step_volts"])}


def load_cells(path: Path = CONFIG / "cells.toml") -> dict:
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    return {row["name"]: row for row in data.get("cell", [])}


def corner_voltage(name: str) -> CornerVoltage:
    match = re.fullmatch(r"([a-z]+)_(\d)v(\d\d)", name)
    if not match:
        raise ConfigError(f"{name!r} is not a corner-voltage name such as tt_0v80")
    corners = load_corners()["corners"]
    if match.group(1) not in corners:
        raise ConfigError(f"corner {match.group(1)!r} is not in the corner table")
    return CornerVoltage(corners[match.group(1)], float(f"{match.group(2)}.{match.group(3)}"))
