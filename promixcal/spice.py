"""One ngspice session in this process, through libngspice."""
import ctypes
import ctypes.util

import numpy as np


class SpiceError(Exception):
    """ngspice refused a command or reported an error."""


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Settings of signoff's own start-up file, which the shared library does not read.
SETTINGS = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]

# stderr lines that are no failure
HARMLESS = ("warning", "note:", "using spice", "doanalyses", "reference value", "no. of data rows")


class Session:
    def __init__(self, library=None):
        path = library or ctypes.util.find_library("ngspice") or "libngspice.so"
        self.lib = ctypes.CDLL(path)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.output = []
        self.errors = []
        self.exited = False
        # keep the callbacks alive for the library's lifetime
        self.callbacks = (PRINT(self._print), STATUS(lambda *args: 0), EXIT(self._exit))
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, None, None)
        for setting in SETTINGS:
            self.command(setting)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line)
        if line.startswith("stderr"):
            message = line[len("stderr"):].strip()
            if message and not message.lower().startswith(HARMLESS):
                self.errors.append(message)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command and fail on any error that ngspice reports."""
        self.errors = []
        failed = self.lib.ngSpice_Command(text.encode())
        if failed or self.errors or self.exited:
            raise SpiceError(f"{text}: {'; '.join(self.errors) or 'failed'}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError(f"no vector {name} in plot {self.lib.ngSpice_CurPlot().decode()}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def value(self, name):
        data = self.vector(name)
        if len(data) != 1 or not np.isfinite(data[0]):
            raise SpiceError(f"{name} is no single finite value")
        return float(data[0])

    def alter(self, **parameters):
        """New parameter values, then a reset that rebuilds the circuit and keeps its draw."""
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:.9g}")
        self.command("reset")
