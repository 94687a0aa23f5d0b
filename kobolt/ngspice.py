# ----------------------------------------------------------------------------
# ngspice.py      in-process ngspice through libngspice
# ----------------------------------------------------------------------------

import ctypes
import ctypes.util
import os
import re

import numpy as np


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice reports most failures only as text, so the log is scanned after each command.
_FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                      r"could not find a valid modelname|no such command|unable to open|singular matrix|"
                      r"gmin stepping failed|source stepping failed|transient op", re.I)


def start_file():
    """The .spiceinit that the ngspice program would read, or None."""
    for folder in (os.environ.get("SPICE_USERINIT_DIR"), os.getcwd(), os.environ.get("HOME")):
        if folder and os.path.isfile(os.path.join(folder, ".spiceinit")):
            return os.path.join(folder, ".spiceinit")
    return None


class Simulator:
    """One ngspice circuit, kept loaded so that a mismatch sample survives every analysis."""

    _library = None

    def __init__(self, log=None, start=False):
        if Simulator._library is None:
            path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
            if not path:
                raise SimulationError("libngspice is not installed")
            Simulator._library = ctypes.CDLL(path)
            Simulator._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            Simulator._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines, self.exited, self.log = [], False, log
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *_: 0), _EXIT(self._exit))
        self._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        # The shared library starts a second OpenMP thread that spins unless told otherwise.
        self.command("set num_threads=1")

        # The shared library reads no .spiceinit, and without its compatibility
        # mode the kit's models give other currents, so the file is replayed.
        if start:
            path = start_file()
            if path is None:
                raise SimulationError("no .spiceinit to start ngspice with")
            for line in open(path).read().split("\n"):
                if line.strip() and not line.lstrip().startswith(("*", "#")):
                    self.command(line.strip())

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        status = self._library.ngSpice_Command(text.encode())
        new = self.lines[start:]
        bad = [line for line in new if _FAILURE.search(line)]
        if status != 0 or self.exited or bad:
            raise SimulationError(f"ngspice '{text}': " + (bad[0].strip() if bad else f"status {status}"))
        return new

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"ngspice has no vector {name}")
        info = info.contents
        if info.length <= 0:
            raise SimulationError(f"the vector {name} is empty")
        if info.real:
            return np.ctypeslib.as_array(info.real, (info.length,)).copy()
        data = np.ctypeslib.as_array(info.complex, (info.length,)).copy()
        return np.array([value[0] + 1j * value[1] for value in data])

    def value(self, name):
        return float(self.vector(name)[0])
