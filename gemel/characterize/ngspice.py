import ctypes
import re
from pathlib import Path

import numpy as np

LIBRARY = "libngspice.so.0"
END_STEP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
ERROR = re.compile(r"error|could not find|not found|singular|timestep too small|aborted", re.I)


class SessionError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p),
                ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_session = None


class Session:
    """One ngspice session in this process, driven through libngspice.

    libngspice keeps one circuit per process, so a process holds at most one Session. Every
    command is copied to `replay`, a control script that repeats the session with the ngspice
    program.
    """

    def __init__(self, deck, folder, library=LIBRARY):
        global _session
        if _session is not None:
            raise SessionError("this process already holds an ngspice session")
        self.deck = Path(deck)
        self.folder = Path(folder)
        self.replay = self.folder / "replay.cir"
        self.transcript = self.folder / "session.txt"
        try:
            self._lib = ctypes.CDLL(library)
        except OSError as err:
            raise SessionError(f"cannot load {library}: {err}") from None
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lines = []
        self._errors = []
        self._exited = None
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit),
                           _BACKGROUND(lambda *_: 0))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None,
                               None, self._callbacks[3], None)
        _session = self
        self.replay.write_text(f"* replay of the session on {self.deck.name}\n.control\n")
        self.command("set num_threads=1")
        self.command(f"source {self.deck.resolve()}")

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        self._lines.append(line)
        if line.startswith("stderr") and ERROR.search(line):
            self._errors.append(line[len("stderr "):])
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self._exited = status
        return 0

    def command(self, text):
        with self.replay.open("a") as replay:
            replay.write(text + "\n")
        self._errors.clear()
        status = self._lib.ngSpice_Command(text.encode())
        with self.transcript.open("a") as transcript:
            transcript.write("\n".join(self._lines) + "\n")
        self._lines.clear()
        if self._exited is not None:
            raise SessionError(f"{self.deck}: ngspice stopped (status {self._exited}) at '{text}'")
        if status != 0 or self._errors:
            said = "; ".join(self._errors) or f"status {status}"
            raise SessionError(f"{self.deck}: '{text}' failed: {said}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SessionError(f"{self.deck}: no vector {name}")
        vector = info.contents
        if vector.v_length < 1 or not vector.v_realdata:
            raise SessionError(f"{self.deck}: vector {name} is empty")
        return np.array(np.ctypeslib.as_array(vector.v_realdata, (vector.v_length,)))

    def transient(self, step, stop, vectors):
        """Run one transient and return {name: array} with 'time' among them."""
        try:
            self.command(f"tran {step:.6g} {stop:.6g}")
        except SessionError as err:
            # ngspice 45 can fail with 'Timestep too small' on the last step of a run that has
            # reached its end, when the end is a whole number of steps; such a run is made once
            # more, half a step longer.
            ended = END_STEP.search(str(err))
            if not ended or float(ended[1]) < stop * 0.999:
                raise
            self.command("destroy all")
            stop += step / 2
            self.command(f"tran {step:.6g} {stop:.6g}")
        data = {name: self.vector(name) for name in ("time", *vectors)}
        if abs(data["time"][-1] - stop) > 1e-3 * stop:
            raise SessionError(f"{self.deck}: transient ended at {data['time'][-1]:.4g} s, "
                               f"not at {stop:.4g} s")
        self.command("destroy all")
        return data

    def operating_point(self, vectors):
        self.command("op")
        data = {name: float(self.vector(name)[0]) for name in vectors}
        self.command("destroy all")
        return data

    def alter(self, **params):
        for name, value in params.items():
            self.command(f"alterparam {name} = {value:.9g}")
        self.command("reset")

    def pwl(self, source, points):
        """Give a PWL source these (time, volts) points until the next reset."""
        pairs = " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)
        self.command(f"alter @{source}[pwl] = [ {pairs} ]")

    def alter_device(self, name, value):
        """Give a device this value (a capacitor's farads) until the next reset."""
        self.command(f"alter {name} = {value:.9g}")

    def close(self):
        with self.replay.open("a") as replay:
            replay.write(".endc\n.end\n")
