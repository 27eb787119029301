"""Simulation results on disk, keyed by a digest of everything that decides them."""

import hashlib
import json
import os
import tempfile
from pathlib import Path
from typing import Mapping

import numpy as np


class CacheError(RuntimeError):
    pass


def file_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def digest(parts: Mapping) -> str:
    # floats arrive as repr strings
    text = json.dumps(parts, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


class Cache:
    def __init__(self, directory: Path):
        self.directory = Path(directory)

    def path(self, key: str) -> Path:
        # two-level fan-out
        return self.directory / key[:2] / f"{key}.npz"

    def load(self, key: str) -> dict[str, np.ndarray] | None:
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            with np.load(path, allow_pickle=False) as stored:
                names = [str(name) for name in stored["names"]]
                data = stored["data"]
        except Exception as error:
            raise CacheError(f"unreadable cache entry {path}: {error}") from error
        if data.ndim != 2 or data.shape[0] != len(names):
            raise CacheError(f"cache entry {path} holds {data.shape} values for {len(names)} names")
        return {name: data[row].copy() for row, name in enumerate(names)}

    def store(self, key: str, vectors: Mapping[str, np.ndarray], about: str = "") -> Path:
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        names = list(vectors)
        data = np.vstack([np.asarray(vectors[name], dtype=float) for name in names])

        # write, then rename into place
        handle, temporary = tempfile.mkstemp(prefix=f".{key[:16]}.", suffix=".tmp", dir=path.parent)
        try:
            with os.fdopen(handle, "wb") as stream:
                np.savez_compressed(stream, names=np.array(names), data=data, about=np.array(about))
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
        return path
