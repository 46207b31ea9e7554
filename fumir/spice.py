"""ngspice as a shared library, for benches that act inside one transient."""

import ctypes
import ctypes.util
import os
import re

import numpy as np


class SpiceError(RuntimeError):
    pass


FAULTS = re.compile(
    r"^(stderr )?(error|fatal)|simulation\(s\) aborted|timestep too small|"
    r"could not find|unknown (subckt|model|device)|no such vector|cannot (open|find)|too few nodes|"
    r"redefinition of \.subckt",
    re.IGNORECASE,
)


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue")


def _library():
    name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") or "libngspice.so"
    try:
        return ctypes.CDLL(name)
    except OSError as error:
        raise SpiceError(f"libngspice not found ({error})") from None


class Session:
    """One ngspice in this process. Every command's output is kept, and an error line fails the command."""

    def __init__(self, log_path=None):
        self.lines = []
        self.exited = None
        self.log = open(log_path, "w") if log_path else None
        self._lib = _library()
        self._print = _PRINT(self._on_print)
        self._quiet = _PRINT(lambda text, ident, data: 0)
        self._exit = _EXIT(self._on_exit)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        if self._lib.ngSpice_Init(self._print, self._quiet, self._exit, None, None, None, None) != 0:
            raise SpiceError("ngSpice_Init failed")
        for line in INIT:
            self.command(line)

    def _on_print(self, text, ident, data):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _on_exit(self, status, unload, quit_, ident, data):
        self.exited = status
        return 0

    def command(self, text):
        start = len(self.lines)
        status = self._lib.ngSpice_Command(text.encode())
        faults = [line for line in self.lines[start:] if FAULTS.search(line.replace("stdout ", ""))]
        if status != 0 or faults or self.exited is not None:
            raise SpiceError(f"'{text}' failed: " + "; ".join(faults[:5] or [f"status {status}"]))
        return self.lines[start:]

    def source(self, path):
        self.command(f"source {path}")

    def stop_at(self, time):
        self.command("delete all")
        self.command(f"stop when time > {time:.6e}")

    def now(self):
        return float(self.vector("time")[-1])

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        info = info.contents
        if info.length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if info.real:
            return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        data = ctypes.cast(info.complex, ctypes.POINTER(_Complex))
        values = np.ctypeslib.as_array(data, shape=(info.length,)).copy()
        return values["real"] + 1j * values["imag"] if values.dtype.names else values

    def close(self):
        if self.log:
            self.log.close()
            self.log = None
