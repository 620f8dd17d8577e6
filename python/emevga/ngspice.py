"""One ngspice session through the shared library, for searches that must
keep a die's mismatch across alterparam and reset."""

import ctypes
import ctypes.util
import math
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_SV_VOLTAGE = 3  # ngspice's vector type of a node voltage

# ngspice reports failed analyses on stdout as well as stderr
_FAILURE_MARKS = ("error", "aborted", "timestep too small", "singular matrix", "no convergence", "could not find")


class Session:
    """A single ngspice instance. Every command's output is kept in `log`; a
    command whose output reports an error raises SpiceError."""

    _library = None

    def __init__(self, echo=None):
        if Session._library is not None:
            raise SpiceError("one ngspice session per process")
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            library = ctypes.CDLL(name)
        except OSError as error:
            raise SpiceError(f"cannot load the ngspice shared library ({name}): {error}") from error
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.restype = ctypes.c_int
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib = library
        self.log = []
        self.echo = echo
        self._pending = []
        self._exited = None
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        status = library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                                      self._callbacks[3], None)
        if status != 0:
            raise SpiceError(f"ngSpice_Init returned {status}")
        Session._library = library

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self._pending.append(line)
        self.log.append(line)
        if self.echo:
            self.echo(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = status
        return 0

    def command(self, text, failures=_FAILURE_MARKS):
        self._pending = []
        self.log.append(f"> {text}")
        status = self.lib.ngSpice_Command(text.encode())
        output = list(self._pending)
        if self._exited is not None:
            raise SpiceError(f"ngspice exited ({self._exited}) on: {text}")
        if status != 0:
            raise SpiceError(f"ngspice refused: {text}")
        bad = [line for line in output if any(mark in line.lower() for mark in failures)]
        if bad:
            raise SpiceError(f"{text}: " + " | ".join(bad[:5]))
        return output

    def load(self, path):
        self.command(f"source {path}")
        if not self.plot_name() and not self.log:
            raise SpiceError(f"nothing loaded from {path}")

    def plot_name(self):
        name = self.lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def analysis(self, text):
        """Run an analysis and check that it made a new plot."""
        before = self.plot_name()
        self.command(text)
        after = self.plot_name()
        if after == before or after in ("", "const"):
            raise SpiceError(f"{text}: no result (plot {after or 'none'})")
        return after

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name} in plot {self.plot_name()}")
        vector = info.contents
        length = vector.length
        if length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if vector.realdata:
            values = np.ctypeslib.as_array(vector.realdata, shape=(length,)).copy()
        elif vector.compdata:
            pairs = np.ctypeslib.as_array(
                ctypes.cast(vector.compdata, ctypes.POINTER(ctypes.c_double)), shape=(2 * length,)).copy()
            values = pairs[0::2] + 1j * pairs[1::2]
        else:
            raise SpiceError(f"vector {name} has no data")
        if not np.all(np.isfinite(values)):
            raise SpiceError(f"vector {name} is not finite")
        return values

    def node_voltages(self):
        """Every node voltage of the current plot, device-internal nodes (names with '#') left out."""
        plot = self.plot_name()
        names = self.lib.ngSpice_AllVecs(plot.encode())
        voltages, index = {}, 0
        while names and names[index]:
            name = names[index].decode()
            index += 1
            info = self.lib.ngGet_Vec_Info(f"{plot}.{name}".encode())
            if not info or info.contents.type != _SV_VOLTAGE or "#" in name or not info.contents.realdata:
                continue
            value = info.contents.realdata[0]
            if not math.isfinite(value):
                raise SpiceError(f"node {name} is not finite")
            voltages[name] = value
        if not voltages:
            raise SpiceError(f"no node voltages in plot {plot or 'none'}")
        return voltages

    def scalar(self, name):
        values = self.vector(name)
        value = complex(values[0]) if np.iscomplexobj(values) else float(values[0])
        if isinstance(value, float) and not math.isfinite(value):
            raise SpiceError(f"{name} is not finite")
        return value


def write_nodesets(path, voltages, note):
    """A deck's nodesets from an operating point's node voltages, with a comment line first."""
    Path(path).write_text(f"* {note}\n" + "".join(f".nodeset v({name})={value:.12g}\n"
                                                   for name, value in sorted(voltages.items())))


def reload_warm(session, deck, nodeset, voltages, note, prepare=None):
    """Load the deck again with the operating point as its nodesets: each operating point that follows starts
    there instead of from ngspice's junction guesses (about a thousand Newton iterations through gmin stepping
    on the macro). prepare() sets the conditions of the first operating point again. Returns the largest move
    of a node between the two loads' operating points, and its name, so that a caller can show that the deck
    loaded again is the same circuit (the header seeds any mismatch)."""
    write_nodesets(nodeset, voltages, note)
    session.command("remcirc")
    session.load(str(deck))
    if prepare:
        prepare()
    session.analysis("op")
    again = session.node_voltages()
    session.command("destroy all")
    return max((abs(again.get(name, math.inf) - value), name) for name, value in voltages.items())
