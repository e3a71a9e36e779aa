"""One ngspice process (the shared library) for a whole trim, so the models load once."""
import ctypes
import ctypes.util
import os
import re
import time

import numpy as np


class SimulationError(RuntimeError):
    """ngspice reported an error, or a vector that should be there is not."""


class TransientStopped(SimulationError):
    """A transient that ngspice gave up (timestep too small): when, and the node or device it blamed."""

    def __init__(self, what, time, trouble):
        self.what, self.time, self.trouble = what, time, trouble
        node = re.fullmatch(r'node "?([^"]*)"?', trouble)
        self.node = node[1] if node else None
        super().__init__(f"{what} stopped at {time * 1e6:.6g} us, timestep too small, trouble with {trouble.replace(chr(34), '')}")


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_ERROR = re.compile(r"^(stderr )?(Error|ERROR|Fatal)\b|[Tt]imestep too small|simulation\(s\) aborted|no such vector")
# ngspice's words when it gives a transient up: 'doAnalyses: TRAN:  Timestep too small; time = 2.32e-06,
# timestep = 1.25e-16: trouble with node "iin"' (or 'trouble with m-instance ...')
_STOPPED = re.compile(r"[Tt]imestep too small; time = ([^,\s]+)")
_TROUBLE = re.compile(r"trouble with (.+?)\s*$")


def stopped(text, errors):
    """The TransientStopped that ngspice's error lines tell of, or None."""
    times = [match[1] for match in map(_STOPPED.search, errors) if match]
    troubles = [match[1] for match in map(_TROUBLE.search, errors) if match]
    if not times:
        return None
    return TransientStopped(f"'{text}'", float(times[0]), troubles[0] if troubles else "no node named")


def _start_up():
    """The start-up commands: the library reads no .spiceinit, so signoff's (or the kit's models) are given here."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and os.path.exists(os.path.join(folder, ".spiceinit")):
        with open(os.path.join(folder, ".spiceinit")) as lines:
            return [line.strip() for line in lines if line.strip() and not line.startswith("*")]
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    return ["set num_threads=1"] + [f"osdi {os.path.join(models, name)}" for name in sorted(os.listdir(models)) if name.endswith(".osdi")]


class Ngspice:
    def __init__(self, log_path=None):
        path = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.lib = ctypes.CDLL(path)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines, self.errors = [], []
        self.log = open(log_path, "a") if log_path else None
        self._callbacks = (_SEND_CHAR(self._output), _SEND_STAT(lambda *_: 0), _EXIT(self._exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        for line in _start_up():
            self.command(line)

    def _output(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        if _ERROR.search(line):
            self.errors.append(line)
        return 0

    def _exit(self, status, *_):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        if self.log:
            self.log.write(f"command {time.strftime('%H:%M:%S')} {text}\n")
        self.errors.clear()
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused '{text}'")
        if self.errors:
            raise stopped(text, self.errors) or SimulationError(f"'{text}': " + " / ".join(self.errors[:3]))

    def note(self, text):
        if self.log:
            self.log.write(f"note {time.strftime('%H:%M:%S')} {text}\n")

    def load(self, deck_path):
        self.command(f"source {os.fspath(deck_path)}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        vector = info.contents
        if vector.complex:
            data = np.ctypeslib.as_array(ctypes.cast(vector.complex, ctypes.POINTER(ctypes.c_double)), shape=(vector.length * 2,))
            return data[0::2] + 1j * data[1::2]
        return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()

    def printed(self, expression):
        """The value of a scalar expression, through ngspice's own print."""
        del self.lines[:]
        self.command(f"print {expression}")
        for line in self.lines:
            match = re.search(r"=\s*(\S+)", line)
            if match:
                return float(match[1].rstrip(","))
        raise SimulationError(f"print {expression} gave nothing")
