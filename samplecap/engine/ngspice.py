import ctypes
import ctypes.util
import os
import re
import threading

import numpy as np

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")


class NgspiceError(RuntimeError):
    pass


class LimitReached(NgspiceError):
    """An analysis passed a count limit. An instance whose analysis could not be stopped keeps
    it running and takes no further command."""


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("vname", ctypes.c_char_p),
        ("vtype", ctypes.c_int),
        ("vflags", ctypes.c_short),
        ("vrealdata", ctypes.POINTER(ctypes.c_double)),
        ("vcompdata", ctypes.c_void_p),
        ("vlength", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)

# ngspice prints these for a run that cannot be trusted. A failed gmin stepping is not among
# them, because ngspice goes on to true gmin and source stepping and reports an error only when
# every method fails (the extracted pad's DC point with PAD at mid-rail needs true gmin stepping).
# A failed source stepping is one only where ngspice's last method, the transient operating
# point, does not follow it with success: PAD at 100 C and 1.40 V on the ss models needs it.
ERROR_PATTERNS = (
    re.compile(r"^\s*(stderr\s+)?error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|parameter)", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"iteration limit reached", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
)

# No ngspice option bounds the number of gmin and source steps of an operating point (dynamic
# gmin stepping can shrink its step to a factor of 1.00005), and nothing breaks one off. The
# steps are counted from the lines that ngspice prints under ngdebug, and each analysis runs in a
# thread of its own, which is left running when the count reaches the limit.
RECOVERABLE = re.compile(r"source stepping failed", re.IGNORECASE)
RECOVERED = re.compile(r"transient op finished successfully", re.IGNORECASE)
TRANSIENT_OP_END = re.compile(r"transient op (finished|failed)|received command", re.IGNORECASE)
STEP_LIMIT = 200                # gmin and source steps in one analysis
STEP_LINE = re.compile(r"Trying gmin =|Supplies reduced to")
METHOD_LINE = re.compile(r"Starting .*stepping|Transient op started")
STOP_LINE = re.compile(r"condition met: stop\s+after\s+(\d+)", re.IGNORECASE)
INTERRUPTED_LINE = re.compile(r"simulation interrupted", re.IGNORECASE)
ANALYSES = ("op", "tran", "ac", "dc")

# A stop on a transient's last time point leaves ngspice's pause request standing, and the next
# analysis of any circuit would stop at its first point. The transient of this circuit takes it.
PAUSE_TAKER = "pause taker\nV1 a 0 1\nR1 a 0 1\n.end"


def check_limit(value, name):
    """A count limit must be a whole number of at least 1."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, got {value!r}")
    return value


def find_library():
    override = os.environ.get("SAMPLECAP_LIBNGSPICE")
    if override:
        return override
    for name in LIBRARY_NAMES:
        for folder in ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu"):
            path = os.path.join(folder, name)
            if os.path.exists(path):
                return path
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise NgspiceError("libngspice not found (set SAMPLECAP_LIBNGSPICE)")
    return found


class Ngspice:
    """One libngspice instance. Load it once per worker process."""

    def __init__(self, library=None, step_limit=STEP_LIMIT):
        self.step_limit = check_limit(step_limit, "step limit")
        path = library or find_library()
        self.lib = ctypes.CDLL(path, mode=ctypes.RTLD_GLOBAL)
        self.output = []
        self.exited = None
        self.busy = None            # the analysis left running at the step limit
        self.steps = 0
        self.woken = threading.Event()
        self.thread = None
        self._send_char = SEND_CHAR(self._on_char)
        self._send_stat = SEND_STAT(self._on_stat)
        self._controlled_exit = CONTROLLED_EXIT(self._on_exit)
        self.lib.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT,
                                          ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
                                          ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_Init(self._send_char, self._send_stat, self._controlled_exit,
                              None, None, None, None)
        self.command("set num_threads=1")
        # an instance before this one in the process may have left ngdebug set, and a circuit
        # loaded under ngdebug writes debug files into the working folder
        self.command("unset ngdebug")
        self.version = self._read_version()

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line)
        if STEP_LINE.search(line):
            self.steps += 1
            if self.steps >= self.step_limit:
                self.woken.set()
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0

    def _read_version(self):
        self.output.clear()
        self.command("version -s")
        for line in self.output:
            match = re.search(r"ngspice-(\d+\S*)", line)
            if match:
                return "ngspice-" + match.group(1)
        raise NgspiceError("could not read the ngspice version: " + " | ".join(self.output))

    def command(self, text):
        if self.busy is not None:
            raise LimitReached(f"ngspice is still running {self.busy!r}, stopped at its limit")
        if self.exited is not None:
            raise NgspiceError(f"ngspice has exited with status {self.exited}")
        status = self.lib.ngSpice_Command(text.encode())
        if status != 0:
            raise NgspiceError(f"ngspice refused command {text!r}")

    def analysis(self, text):
        """Run one analysis and wait until it ends or until ngspice has taken step_limit gmin and
        source steps. Raises LimitReached at the limit."""
        self.command("set ngdebug")
        mark = len(self.output)
        self.steps = 0
        self.woken.clear()
        status = []

        def target():
            status.append(self.lib.ngSpice_Command(text.encode()))
            self.woken.set()

        self.thread = threading.Thread(target=target, daemon=True)
        self.thread.start()
        self.woken.wait()
        reached = self.steps >= self.step_limit
        if reached and not status:
            self.busy = text
        else:
            self.thread.join()
            self.command("unset ngdebug")
        if reached:
            methods = [line.strip() for line in self.output[mark:] if METHOD_LINE.search(line)]
            steps = [line.strip() for line in self.output[mark:] if STEP_LINE.search(line)]
            raise LimitReached(f"{text.split()[0]} reached the limit of {self.step_limit} gmin and "
                               f"source steps ({'; '.join(methods[-1:] + steps[-1:])})")
        if status[0] != 0:
            raise NgspiceError(f"ngspice refused command {text!r}")

    def errors(self, since=0):
        return error_lines(self.output[since:])

    def load(self, deck_text):
        """Load a circuit from deck text. Raises NgspiceError with ngspice's words."""
        if self.busy is not None:
            raise LimitReached(f"ngspice is still running {self.busy!r}, stopped at its limit")
        mark = len(self.output)
        lines = [line.encode() for line in deck_text.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        status = self.lib.ngSpice_Circ(array)
        problems = self.errors(mark)
        if status != 0 or problems or self.exited is not None:
            raise NgspiceError("circuit not loaded: " + "; ".join(problems or self.output[mark:][-5:]))

    def run_commands(self, commands):
        """Run control commands; raise NgspiceError with ngspice's message on any error."""
        mark = len(self.output)
        for text in commands:
            if text.split()[0].lower() in ANALYSES:
                self.analysis(text)
            else:
                self.command(text)
            stops = [line.strip() for line in self.output[mark:] if STOP_LINE.search(line)]
            if stops:
                if not any(INTERRUPTED_LINE.search(line) for line in self.output[mark:]):
                    self.load(PAUSE_TAKER)
                    self.command("tran 1 2")
                count = STOP_LINE.search(stops[0]).group(1)
                raise LimitReached(f"{text.split()[0]} reached the limit of {count} accepted time "
                                   f"points ({stops[0]})")
            problems = self.errors(mark)
            if problems or self.exited is not None:
                raise NgspiceError("; ".join(problems) or f"ngspice exited ({self.exited})")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"no such vector: {name}")
        vector = info.contents
        if not vector.vrealdata:
            raise NgspiceError(f"vector {name} is not real")
        return np.ctypeslib.as_array(vector.vrealdata, shape=(vector.vlength,)).copy()

    def complex_vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"no such vector: {name}")
        vector = info.contents
        if not vector.vcompdata:
            raise NgspiceError(f"vector {name} is not complex")
        pairs = ctypes.cast(vector.vcompdata, ctypes.POINTER(ctypes.c_double))
        return [complex(pairs[2 * k], pairs[2 * k + 1]) for k in range(vector.vlength)]

    def current_plot(self):
        return self.lib.ngSpice_CurPlot().decode()

    def destroy_plots(self):
        self.command("destroy all")


def recovered(lines, number):
    """Whether the transient operating point that ngspice starts after the failure on line number
    ends in success."""
    for line in lines[number + 1:]:
        if TRANSIENT_OP_END.search(line):
            return bool(RECOVERED.search(line))
    return False


def error_lines(lines):
    """The lines of ngspice's output that make a run untrustworthy."""
    found = []
    for number, line in enumerate(lines):
        if not any(pattern.search(line) for pattern in ERROR_PATTERNS):
            continue
        if RECOVERABLE.search(line) and recovered(lines, number):
            continue
        found.append(line.strip())
    return found

