"""A shared-library ngspice session that keeps one circuit loaded, and transients that halt between clocks."""

import ctypes
import re
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines that make a result worthless; a failed measure is handled where it is used
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"undefined parameter|unknown subckt", re.I)


class Session:
    """One ngspice instance per process: libngspice keeps global state, so a second session is refused."""

    _open = False

    def __init__(self, log_path, library="libngspice.so.0"):
        if Session._open:
            raise SimulationError("only one ngspice session can run in a process")
        Session._open = True
        self.log = open(log_path, "w")
        self.errors = []
        self.printed = []
        self.loaded = False
        self._lib = ctypes.CDLL(library)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(lambda *_: 0), _EXIT(self._on_exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        # XSPICE devices would otherwise lower trtol to 1 for the whole circuit, below the benches' checked setting
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set xtrtol=7"):
            self.command(line)

    def _on_text(self, text, _id, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ", "", line)
        self.log.write(line + "\n")
        self.printed.append(line)
        if FATAL.search(line):
            self.errors.append(line.strip())
        return 0

    def _on_exit(self, status, _unload, _quit, _id, _user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Run one command and return what it printed."""
        self.errors.clear()
        self.printed = []
        self.log.write(f"> {text}\n")
        self.log.flush()
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0 or self.errors:
            raise SimulationError(f"'{text[:80]}' failed: {'; '.join(self.errors[:2]) or f'status {status}'}")
        return self.printed

    def load(self, deck_path):
        self.command(f"source {Path(deck_path).resolve()}")
        self.loaded = True

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def tran(self, step, stop, start=0.0, max_step=None):
        self.command("destroy all")
        self.command(f"tran {step:g} {stop:g} {start:g}" + (f" {max_step:g}" if max_step else ""))

    def value_at(self, name, time):
        """The vector's value at a time, linearly interpolated on the analysis's own points."""
        return float(np.interp(time, self.vector("time"), self.vector(name)))

    def close(self):
        self.log.close()


class Transient:
    """One transient run, halted at chosen times so that sources can be altered between decisions.

    Each halt is a stop condition on time; the one that fired is deleted before the next is set, because
    ngspice keeps every condition and would halt on an old one at once.
    """

    def __init__(self, session, max_step, stop):
        self.session, self.max_step, self.stop = session, max_step, stop
        self.started = False

    def run_to(self, time):
        if time > self.stop:
            raise SimulationError(f"the transient was set up to {self.stop:g} s, not {time:g} s")
        for line in self.session.command("status"):
            words = line.split()
            if len(words) > 1 and words[0].isdigit() and words[1] == "stop":
                self.session.command(f"delete {words[0]}")
        self.session.command(f"stop when time > {time:.12g}")
        if self.started:
            self.session.command("resume")
        else:
            self.session.command("destroy all")
            self.session.command(f"tran {self.max_step:g} {self.stop:g} 0 {self.max_step:g}")
            self.started = True
        reached = self.session.vector("time")[-1]
        if reached < time:
            raise SimulationError(f"the transient stopped at {reached:g} s before {time:g} s")

    @property
    def now(self):
        return float(self.session.vector("time")[-1])
