"""libngspice through ctypes: one loaded circuit per process, altered in place."""

import copy
import ctypes
import math
import os
import re
import time
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from .. import kit
from .cache import Cache, digest, file_digest

LIBRARY = Path("/usr/local/lib/libngspice.so")
BUILD = Path(os.environ.get("FLOP_SLACK_BUILD", Path(__file__).resolve().parents[2] / "build"))
DEFAULT_CACHE = BUILD / "cache"
CACHE_FORMAT = 1

# kit spinit settings, one thread
SETUP = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set norefvalue")

# cards the session writes
RESERVED = {".lib", ".temp", ".include", ".inc", ".end", ".control", ".endc"}

# ngspice skips seed=0 and seed=2**31 with only a warning, so both are refused.
MAX_SEED = 2**31 - 1

NAME = re.compile(r"[A-Za-z_]\w*$")
PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
ERROR_WORDS = re.compile(r"error|abort|too small|cannot|undefined", re.IGNORECASE)


class SpiceError(RuntimeError):
    def __init__(self, message: str, deck: str = "", params: Mapping[str, float] | None = None,
                 lines: Sequence[str] = ()):
        self.message = message
        self.deck = deck
        self.params = dict(params or {})
        self.lines = list(lines)
        super().__init__(message)

    def __str__(self):
        text = f"{self.deck}: {self.message}" if self.deck else self.message
        if self.params:
            text += "\n  params: " + parameter_text(self.params)
        if self.lines:
            text += "\n  ngspice:\n" + "\n".join(f"    {line}" for line in self.lines)
        return text


def empty_counts() -> dict:
    """Counts of a session that has run nothing, in the form stats() returns."""
    return {"runs": 0, "hits": 0, "simulated": 0, "steps": 0, "loads": 0, "load_seconds": 0.0,
            "simulate_seconds": 0.0, "roles": {}}


def parameter_text(params: Mapping[str, float]) -> str:
    return " ".join(f"{name}={value!r}" for name, value in sorted(params.items()))


# The operating point of a flop whose scan mux selects SCD (SCE = 1, CLK = 0) needs ngspice's
# dynamic gmin stepping. The stepping only finds the start point, which every bench's own
# storing edge or settling wait then overwrites, so a completed one is accepted.
GMIN_STEPPING = ("stderr Note: Starting dynamic gmin stepping",
                 "stderr Note: Dynamic gmin stepping completed")


def failures(lines: Sequence[str]) -> list[str]:
    # Every other stderr line fails the run, because ngspice reports floating nodes, failed
    # gmin stepping and source stepping there.
    found = [line for line in lines
             if line.startswith("stderr") or (not line.startswith("stat") and ERROR_WORDS.search(line))]
    if all(note in lines for note in GMIN_STEPPING):
        found = [line for line in found if line not in GMIN_STEPPING]
    return found


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                  ctypes.c_void_p)


class Engine:
    """The process's single libngspice instance and the circuit it holds."""

    def __init__(self, library: Path = LIBRARY):
        if not library.is_file():
            raise SpiceError(f"libngspice not found at {library}")

        # Refuse to start beside a .spiceinit, because it would change results behind the cache
        # key and ngSpice_nospiceinit crashes in this build.
        startup = [folder / ".spiceinit" for folder in (Path.cwd(), Path.home())]
        found = [str(path) for path in startup if path.exists()]
        if found:
            raise SpiceError(f"ngspice would read {', '.join(found)}; move it away to run")

        # Set this before loading, because libgomp reads it only when the library is mapped.
        os.environ["OMP_NUM_THREADS"] = "1"
        self.library_digest = file_digest(library)
        self.lib = ctypes.CDLL(str(library))
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        # callbacks ngspice points to
        self.lines: list[str] = []
        self.callbacks = (SendChar(self._print), SendStat(self._status), ControlledExit(self._exit))
        self.circuit: tuple[str, ...] | None = None
        self.used = False
        self.loads = 0
        self.defaults: dict[str, str] = {}
        self.altered: set[str] = set()
        self._start()

        # version banner
        banner = self.command("version -s")
        found = [match[1] for line in banner if (match := re.search(r"ngspice-(\S+)", line))]
        if not found:
            raise SpiceError("ngspice did not report its version", lines=banner)
        self.version = f"ngspice-{found[0]}"

    def _print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace").rstrip())
        return 0

    def _status(self, text, ident, user):
        status = text.decode(errors="replace").strip()
        if not status.endswith("%"):
            self.lines.append(f"stat {status}")
        return 0

    def _exit(self, status, immediate, quit, ident, user):
        self.lines.append(f"exit status {status}: ngspice unloaded the circuit")
        self.circuit = None
        return 0

    def _start(self):
        self.lib.ngSpice_Init(*self.callbacks, None, None, None, None)
        for setting in SETUP:
            messages = self.command(setting)
            if failures(messages):
                raise SpiceError(f"`{setting}` failed", lines=messages)

    def command(self, text: str) -> list[str]:
        self.lines = []
        self.lib.ngSpice_Command(text.encode())
        return self.lines

    def load(self, circuit: tuple[str, ...], defaults: Mapping[str, str]) -> list[str]:
        # Reset the whole library before a second load, because a second `source` in one
        # process loads more slowly, even after remcirc.
        if self.used:
            self.lib.ngSpice_Reset()
            self._start()
        self.used = True
        self.circuit = None
        self.altered = set()

        cards = [line.encode() for line in circuit] + [None]
        self.lines = []
        self.lib.ngSpice_Circ((ctypes.c_char_p * len(cards))(*cards))
        messages = self.lines
        self.loads += 1
        if not failures(messages) and not any(line.startswith("exit status") for line in messages):
            self.circuit = circuit
            self.defaults = dict(defaults)
        return messages

    def vector(self, name: str) -> np.ndarray | None:
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            return None
        info = pointer.contents
        if not info.v_realdata or info.v_length <= 0:
            return None
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()


_engine: Engine | None = None


def engine() -> Engine:
    global _engine
    if _engine is None:
        _engine = Engine()
    return _engine


def deck_defaults(body: Sequence[str]) -> dict[str, str]:
    """The value text of every top-level .param, to put a parameter back when a run omits it."""
    joined: list[str] = []
    for line in body:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    defaults = {}
    depth = 0
    for line in joined:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".param" and depth == 0:
            for name, value in PARAM.findall(line.split(None, 1)[1] if len(line.split()) > 1 else ""):
                defaults[name.lower()] = value
    return defaults


class Session:
    """One deck's circuit, run many times with its top-level `.param` values altered.

    The session writes the models, temperature, seed, options and includes around the deck,
    which must not carry them, so every input of a run is in the cache key.
    """

    def __init__(self, deck: str, name: str = "deck", includes: Sequence[Path] = (), section: str = "tt",
                 temp: float = 25.0, options: str = "", cache_dir: Path | None = None,
                 kit_name: str = "sky130A", seed: int = 1):
        self.name = name
        self.section = section
        self.temp = float(temp)
        self.options = options.strip()
        if not math.isfinite(self.temp):
            raise SpiceError(f"temperature {temp!r} is not a number", name)
        # Temperature goes in `.temp` only, because ngspice drops `option temp` at every reset.
        if re.search(r"\btemp\b", self.options, re.IGNORECASE):
            raise SpiceError("temperature must come from `temp`, never from the options", name)
        if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed <= MAX_SEED:
            raise SpiceError(f"seed {seed!r} is not an integer from 1 to {MAX_SEED}", name)
        if re.search(r"\bseed\b", self.options, re.IGNORECASE):
            raise SpiceError("the seed must come from `seed`, never from the options", name)
        self.seed = seed
        self.models = kit.model_lib(kit_name)

        # included netlists
        self.includes = [Path(path).resolve() for path in includes]
        missing = [str(path) for path in self.includes if not path.is_file()]
        if missing:
            raise SpiceError(f"included netlist not found: {', '.join(missing)}", name)
        self.include_digests = [file_digest(path) for path in self.includes]

        # circuit text
        lines = [line.rstrip() for line in deck.splitlines()]
        while lines and not lines[-1].strip():
            lines.pop()
        if lines and lines[-1].strip().lower() == ".end":
            lines.pop()
        if not lines:
            raise SpiceError("deck is empty", name)
        title, body = lines[0], lines[1:]
        for number, line in enumerate(body, start=2):
            words = line.split()
            if words and words[0].lower() in RESERVED:
                raise SpiceError(f"line {number} holds {words[0]}, which the session writes itself", name)
        # noinit keeps the initial solution out of the messages, and the seed gives the same
        # draws at every reset.
        header = [f".lib {self.models} {section}", f".temp {self.temp!r}", ".options noinit klu",
                  f".options seed={self.seed}"]
        if self.options:
            header.append(f".options {self.options}")
        header += [f".include {path}" for path in self.includes]
        self.circuit = tuple([title, *header, *body, ".end"])
        self.defaults = deck_defaults(body)

        # cache and counters
        self.cache = Cache(cache_dir if cache_dir is not None else DEFAULT_CACHE)
        self.counts = empty_counts()
        self.role = "other"

    @property
    def ngspice_version(self) -> str:
        return engine().version

    def stats(self) -> dict:
        return copy.deepcopy(self.counts)

    def _add(self, role: str, name: str, amount):
        self.counts[name] += amount
        self.counts["roles"][role][name] += amount

    # cache keys
    def _key(self, analysis: dict, params: Mapping[str, float], vectors: Sequence[str]) -> str:
        library = engine()
        return digest({
            "format": CACHE_FORMAT,
            "circuit": "\n".join(self.circuit),
            "includes": self.include_digests,
            "params": {name: repr(value) for name, value in sorted(params.items())},
            "analysis": analysis,
            "vectors": list(vectors),
            "section": self.section,
            "temp": repr(self.temp),
            "seed": self.seed,
            "options": self.options,
            "ngspice": library.version,
            "library": library.library_digest,
            "setup": list(SETUP),
        })

    def key(self, params: Mapping[str, float], step: float, stop: float, vectors: Sequence[str]) -> str:
        values = self._values(params)
        return self._key({"tran": [repr(float(step)), repr(float(stop))]}, values, vectors)

    # analysis runs
    def run(self, params: Mapping[str, float], step: float, stop: float,
            vectors: Sequence[str]) -> dict[str, np.ndarray]:
        """A transient from 0 to `stop` with `step` as print and maximum step."""
        step, stop = float(step), float(stop)
        values = self._values(params)
        if not (step > 0 and stop > step and math.isfinite(stop)):
            raise SpiceError(f"transient step {step!r} and stop {stop!r} are not usable", self.name, values)
        command = f"tran {step!r} {stop!r} 0 {step!r}"

        def complete(result):
            time_axis = result["time"]
            if time_axis[0] != 0.0 or time_axis[-1] < stop * (1 - 1e-9):
                return f"transient ended at {time_axis[-1]!r} s of {stop!r} s"
            return None

        return self._simulate({"tran": [repr(step), repr(stop)]}, command, "time", values, vectors, complete)

    def dc(self, params: Mapping[str, float], source: str, start: float, stop: float, step: float,
           vectors: Sequence[str]) -> dict[str, np.ndarray]:
        """A DC sweep of one V or I source. The swept values come back as `sweep`."""
        start, stop, step = float(start), float(stop), float(step)
        values = self._values(params)
        if not NAME.match(source) or source[0].lower() not in "vi":
            raise SpiceError(f"DC sweep source {source!r} is not a V or I source", self.name, values)
        points = (stop - start) / step if step else -1
        if not (all(map(math.isfinite, (start, stop, step))) and points >= 0):
            raise SpiceError(f"DC sweep {start!r} to {stop!r} by {step!r} is not usable", self.name, values)
        count = int(math.floor(points + 1e-9)) + 1
        command = f"dc {source} {start!r} {stop!r} {step!r}"

        def complete(result):
            sweep = result["sweep"]
            if len(sweep) != count or not math.isclose(sweep[-1], start + (count - 1) * step,
                                                        rel_tol=1e-9, abs_tol=1e-12 * abs(step)):
                return f"DC sweep gave {len(sweep)} points ending at {sweep[-1]!r}, expected {count}"
            return None

        scale = f"{source[0].lower()}-sweep"
        analysis = {"dc": [source.lower(), repr(start), repr(stop), repr(step)]}
        return self._simulate(analysis, command, scale, values, vectors, complete, rename="sweep")

    def op(self, params: Mapping[str, float], vectors: Sequence[str]) -> dict[str, float]:
        values = self._values(params)
        result = self._simulate({"op": []}, "op", None, values, vectors, lambda result: None)
        return {name: float(value[0]) for name, value in result.items()}

    def _values(self, params: Mapping[str, float]) -> dict[str, float]:
        values = {}
        for name, value in params.items():
            if not NAME.match(name):
                raise SpiceError(f"parameter name {name!r} is not usable", self.name, params)
            number = float(value)
            if not math.isfinite(number):
                # Refuse it here, because ngspice unloads the whole circuit on a parameter it
                # cannot evaluate.
                raise SpiceError(f"parameter {name} = {value!r} is not a finite number", self.name, params)
            values[name.lower()] = number
        return values

    def _simulate(self, analysis, command, scale, values, vectors, complete, rename=None):
        role = self.role
        if not isinstance(role, str) or not role:
            raise SpiceError(f"run role {role!r} is not a name", self.name, values)
        self.counts["roles"].setdefault(role, {"runs": 0, "hits": 0, "simulated": 0, "steps": 0,
                                               "simulate_seconds": 0.0})
        self._add(role, "runs", 1)
        vectors = list(vectors)
        if not vectors:
            raise SpiceError("no vectors requested", self.name, values)

        # cache first
        key = self._key(analysis, values, vectors)
        stored = self.cache.load(key)
        if stored is not None:
            self._add(role, "hits", 1)
            return stored

        # alter, reset and simulate
        library = engine()
        self._ensure_loaded(library, values)
        started = time.perf_counter()
        try:
            # restore omitted parameters
            for name in sorted(library.altered - values.keys()):
                if name not in library.defaults:
                    raise SpiceError(f"parameter {name} was altered earlier and has no deck value",
                                     self.name, values)
                self._command(library, f"alterparam {name}={library.defaults[name]}", values)
                library.altered.discard(name)
            for name, value in sorted(values.items()):
                self._command(library, f"alterparam {name}={value!r}", values)
                library.altered.add(name)
            self._command(library, "reset", values)
            messages = self._command(library, command, values)

            # read the vectors
            result = {}
            names = ([scale] if scale else []) + vectors
            for name in names:
                data = library.vector(name)
                if data is None:
                    raise SpiceError(f"vector {name} is not saved or not in the circuit",
                                     self.name, values, messages)
                result[rename if name == scale and rename else name] = data
            lengths = {len(data) for data in result.values()}
            if len(lengths) != 1:
                # A name that ngspice finds only among its constants comes back with length 1.
                shapes = ", ".join(f"{name} {len(data)}" for name, data in result.items())
                raise SpiceError(f"vectors differ in length ({shapes})", self.name, values, messages)
            bad = [name for name, data in result.items() if not np.all(np.isfinite(data))]
            if bad:
                raise SpiceError(f"NaN or infinite values in {', '.join(bad)}", self.name, values, messages)
            problem = complete(result)
            if problem:
                raise SpiceError(problem, self.name, values, messages)
        finally:
            library.command("destroy all")
            self._add(role, "simulate_seconds", time.perf_counter() - started)

        self._add(role, "simulated", 1)
        if "tran" in analysis:
            self._add(role, "steps", len(result["time"]))
        self.cache.store(key, result, f"{self.name} {analysis} {parameter_text(values)}")
        return result

    def _ensure_loaded(self, library: Engine, values):
        if library.circuit == self.circuit:
            return
        changed = [str(path) for path, known in zip(self.includes, self.include_digests)
                   if not path.is_file() or file_digest(path) != known]
        if changed:
            raise SpiceError(f"included netlist changed since the session was opened: {', '.join(changed)}",
                             self.name, values)
        started = time.perf_counter()
        messages = library.load(self.circuit, self.defaults)
        self.counts["loads"] += 1
        self.counts["load_seconds"] += time.perf_counter() - started
        if library.circuit != self.circuit:
            raise SpiceError("circuit did not load", self.name, values, messages)

    def _command(self, library: Engine, text: str, values) -> list[str]:
        messages = library.command(text)
        errors = failures(messages)
        if errors or library.circuit is None:
            raise SpiceError(f"`{text}` failed", self.name, values, messages)
        return messages
