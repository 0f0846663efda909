# ---------------------------------------------------------------------------
# ngspice.py  shared-library ngspice session
# ---------------------------------------------------------------------------

import ctypes
import ctypes.util
import os


class SimulationError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.c_void_p
_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice in this process, so a mismatch draw holds for every run."""

    def __init__(self, log=None):
        name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not name:
            raise SimulationError("libngspice not found")
        self.library = ctypes.CDLL(name)
        self.log = log
        self.lines = []
        self.errors = []
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *a: 0),
                           _EXIT(self._exit), None, _THREAD(lambda *a: 0))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1],
                                  self._callbacks[2], None, None,
                                  self._callbacks[4], None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered \
                or "simulation(s) aborted" in lowered:
            self.errors.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        before = len(self.errors)
        status = self.library.ngSpice_Command(text.encode())
        if status != 0 or len(self.errors) > before:
            raise SimulationError(f"'{text}' failed: " + "; ".join(self.errors[before:] or ["status"]))

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        return [info.contents.real[i] for i in range(info.contents.length)]

    def value(self, name):
        values = self.vector(name)
        if len(values) != 1:
            raise SimulationError(f"{name} holds {len(values)} values, expected one")
        return values[0]
