import ctypes
import ctypes.util
import itertools
import os
import re

import numpy as np

from acsent.errors import SimulationError

LIBRARY_DEFAULT = "/usr/local/lib/libngspice.so"

# probes a save command names; ngspice 45 drops the end of a longer command line (of 400 names of 7 to 9 characters
# in one save, the first 113 were kept)
SAVES_A_LINE = 20

# lines ngspice prints that void a run
FAILURE = re.compile(
    r"(^error|\berror:|timestep too small|singular matrix|gmin stepping failed|"
    r"source stepping failed|no convergence|aborted|run simulation\(s\) aborted|"
    r"simulation interrupted|doanalyses|too many iterations|cannot open|could not find)",
    re.I,
)
# an operating point's homotopy steps, each of which ngspice follows with the next until one completes
STEPPING = re.compile(r"(gmin stepping failed|source stepping failed|singular matrix)", re.I)
FALLBACK_DONE = re.compile(r"(gmin stepping completed|source stepping completed|transient op finished successfully)",
                           re.I)
# harmless lines that match the pattern above
BENIGN = re.compile(r"(unrecognized parameter|model issue|no compatibility mode|warning: .*ignored)", re.I)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    chosen = os.environ.get("ACSENT_NGSPICE")
    if chosen:
        if not os.path.exists(chosen):
            raise SimulationError(f"{chosen}: ACSENT_NGSPICE names no file")
        return os.path.realpath(chosen)
    path = LIBRARY_DEFAULT
    if not os.path.exists(path):
        found = ctypes.util.find_library("ngspice")
        if not found:
            raise SimulationError("libngspice not found (set ACSENT_NGSPICE to libngspice.so)")
        return found
    return os.path.realpath(path)


def load_library():
    try:
        return ctypes.CDLL(library_path())
    except OSError as error:
        raise SimulationError(f"libngspice did not load: {error}")


class Session:
    """One libngspice instance. A process holds at most one, as the library keeps global state."""

    _active = None

    def __init__(self):
        if Session._active is not None:
            raise SimulationError("a libngspice session is already open in this process")
        self.library = load_library()
        self.output = []
        self.exited = None
        self._callbacks = (
            PRINT(self._print), STATUS(lambda text, ident, user: 0), EXIT(self._exit),
            DATA(lambda *args: 0), INIT_DATA(lambda *args: 0), RUNNING(lambda *args: 0),
        )
        self.library.ngSpice_Init.argtypes = [PRINT, STATUS, EXIT, DATA, INIT_DATA, RUNNING, ctypes.c_void_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.library.ngSpice_Init(*self._callbacks, None)
        Session._active = self
        self.command("set num_threads=1")
        self.osdi_loaded = set()

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.output.append(line)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text, homotopy=False):
        """Run a command and fail on any failure that ngspice prints. With homotopy, the warnings of an operating
        point's gmin and source stepping are not failures when a later step of ngspice's homotopy completes."""
        start = len(self.output)
        result = self.library.ngSpice_Command(text.encode())
        lines = self.output[start:]
        if self.exited is not None:
            raise SimulationError(f"ngspice exited ({self.exited}) on '{text}'")
        failures = [l for l in lines if FAILURE.search(l) and not BENIGN.search(l)]
        if homotopy and any(FALLBACK_DONE.search(l) for l in lines):
            failures = [l for l in failures if not STEPPING.search(l)]
        if result != 0 or failures:
            raise SimulationError(f"ngspice failed on '{text}': " + " | ".join(failures or lines[-5:]))
        return lines

    def load_osdi(self, path):
        if path in self.osdi_loaded:
            return
        if not os.path.exists(path):
            raise SimulationError(f"{path}: OSDI library not found")
        self.command(f"osdi {path}")
        self.osdi_loaded.add(path)

    def load_circuit(self, text):
        lines = [l for l in text.splitlines() if l.strip()]
        if not lines[-1].strip().lower().startswith(".end"):
            lines.append(".end")
        start = len(self.output)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        result = self.library.ngSpice_Circ(array)
        printed = self.output[start:]
        failures = [l for l in printed if FAILURE.search(l) and not BENIGN.search(l)]
        if result != 0 or failures or any("circuit not parsed" in l.lower() for l in printed):
            raise SimulationError("circuit not loaded: " + " | ".join(failures or printed[-5:]))

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise SimulationError(f"no vector {name} in plot {self.current_plot()}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def transient(self, step, stop, probes, homotopy=False):
        """Run tran saving only the probes, return time and each probe, and destroy every plot. homotopy as for
        command, for the transient's operating point."""
        stop = float(f"{stop:.6e}")
        # ngspice drops what passes the length of one command line, so a long list is saved a part at a time
        for first in range(0, len(probes), SAVES_A_LINE):
            self.command("save " + " ".join(probes[first:first + SAVES_A_LINE]))
        try:
            self.command(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", homotopy)
            waves = {name: self.vector(name) for name in ("time", *probes)}
        finally:
            self.destroy_plots()
        if waves["time"][-1] < stop * (1 - 1e-9):
            raise SimulationError(f"transient stopped at {waves['time'][-1]:.4e} s of {stop:.4e} s")
        return waves

    def operating_point(self, homotopy=False):
        """Every node voltage of a DC operating point of the loaded circuit, by node name. Branch currents and the
        model's internal nodes (names holding '#') are left out."""
        self.command("op", homotopy)
        try:
            voltages = self.plot_voltages(0)
        finally:
            self.destroy_plots()
        if not voltages:
            raise SimulationError("the operating point holds no node voltage")
        return voltages

    def plot_voltages(self, point):
        """Every node voltage of the current plot at one of its points (-1 the last), by node name; branch currents,
        the model's internal nodes (names holding '#') and the time are left out."""
        names = self.library.ngSpice_AllVecs(self.current_plot().encode())
        voltages = {}
        for index in itertools.count():
            if not names[index]:
                break
            name = names[index].decode()
            if "#" not in name and name != "time":
                voltages[name] = float(self.vector(name)[point])
        return voltages

    def current_plot(self):
        return (self.library.ngSpice_CurPlot() or b"").decode()

    def destroy_plots(self):
        self.command("destroy all")

    def remove_circuit(self):
        self.command("remcirc")

    def close(self):
        if Session._active is self:
            Session._active = None
