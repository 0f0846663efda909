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


# ngspice is loaded and initialised once per process, with callbacks that
# live as long as the process. A test run crashed in the print callback after
# several sessions had each called ngSpice_Init on the loaded library and
# dropped their callbacks, so later sessions take over the first callbacks.
_LIBRARY = None
_ACTIVE = None


def _forward_print(text, ident, user):
    return _ACTIVE._print(text, ident, user) if _ACTIVE else 0


def _forward_exit(status, unload, quit, ident, user):
    return _ACTIVE._exit(status, unload, quit, ident, user) if _ACTIVE else 0


_CALLBACKS = (_PRINT(_forward_print), _STATUS(lambda *a: 0), _EXIT(_forward_exit),
              _THREAD(lambda *a: 0))


def _library():
    global _LIBRARY
    if _LIBRARY is None:
        name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not name:
            raise SimulationError("libngspice not found")
        library = ctypes.CDLL(name)
        library.ngSpice_Init(_CALLBACKS[0], _CALLBACKS[1], _CALLBACKS[2], None, None,
                             _CALLBACKS[3], None)
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        _LIBRARY = library
    return _LIBRARY


class Session:
    """The process's ngspice, so a mismatch draw holds for every run."""

    def __init__(self, log=None):
        global _ACTIVE
        self.library = _library()
        self.log = log
        self.lines = []
        self.errors = []
        _ACTIVE = self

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
