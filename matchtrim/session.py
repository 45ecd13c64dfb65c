"""One ngspice session in this process, through the shared library, so that a trim sees one mismatch draw."""

import ctypes
import os
import re
from pathlib import Path

import numpy as np

FATAL = re.compile(r"^(stderr )?(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|"
                   r"doAnalyses: TRAN|Unable to find definition of model|no such vector|run simulation\(s\) aborted")


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """Commands go in one at a time; every line that ngspice prints is kept and scanned for errors."""

    def __init__(self, log_path=None, library="libngspice.so.0"):
        self.lines = []
        self.log = open(log_path, "a") if log_path else None
        self.exited = False
        self._library = ctypes.CDLL(library)
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        # keep the callbacks referenced, or ctypes frees them under ngspice
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        self._library.ngSpice_Init(*self._callbacks, None, None, None, None)
        self._startup()

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = True
        return status

    def _startup(self):
        # the shared library does not read the start-up file that signoff points at, so its lines are sent here
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if folder and Path(folder, ".spiceinit").exists():
            for line in Path(folder, ".spiceinit").read_text().splitlines():
                if line.strip() and not line.lstrip().startswith("*"):
                    self.command(line.strip())
        else:
            kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
            for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
                self.command(f"osdi '{kit / name}'")
            self.command("set num_threads=1")

    def command(self, text):
        start = len(self.lines)
        failed = self._library.ngSpice_Command(text.encode())
        errors = [line for line in self.lines[start:] if FATAL.search(line)]
        if failed or errors or self.exited:
            raise SimulationError(f"ngspice failed on '{text}': " + "; ".join(errors[:3] or [f"status {failed}"]))
        return self.lines[start:]

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def close(self):
        if self.log:
            self.log.close()
