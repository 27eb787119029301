"""Paths into the installed sky130A process kit."""

import os
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir(kit: str = "sky130A") -> Path:
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"process kit {kit!r} not found under {pdk_root()}")
    return path


def library_dir(kit: str = "sky130A", library: str = LIBRARY) -> Path:
    path = kit_dir(kit) / "libs.ref" / library
    if not path.is_dir():
        raise KitError(f"cell library {library!r} not found in kit {kit!r}")
    return path


def model_lib(kit: str = "sky130A") -> Path:
    # Use the combined models, because they load much faster than libs.tech/ngspice.
    path = kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"device models not found: {path}")
    return path


def magicrc(kit: str = "sky130A") -> Path:
    path = kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise KitError(f"magic setup not found: {path}")
    return path


def layout(cell: str, kit: str = "sky130A") -> Path:
    path = library_dir(kit) / "mag" / f"{cell}.mag"
    if not path.is_file():
        raise KitError(f"layout of {cell} not found: {path}")
    return path


def spice_netlist(kit: str = "sky130A") -> Path:
    return library_dir(kit) / "spice" / f"{LIBRARY}.spice"


def shipped_liberty(header: str, kit: str = "sky130A") -> Path:
    path = library_dir(kit) / "lib" / f"{header}.lib"
    if not path.is_file():
        raise KitError(f"shipped Liberty {header!r} not found in kit {kit!r}")
    return path
