# ngspice as a shared library
import ctypes

import numpy as np


class SharedNgspiceError(Exception):
    pass


class _VectorValue(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("real", ctypes.c_double), ("imaginary", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class _VectorValues(ctypes.Structure):
    _fields_ = [("count", ctypes.c_int), ("index", ctypes.c_int),
                ("values", ctypes.POINTER(ctypes.POINTER(_VectorValue)))]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_VectorValues), ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                           ctypes.c_int, ctypes.c_void_p)
_SYNC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                         ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)

ERROR_MARKERS = ("error", "fatal", "timestep too small")


class SharedNgspice:
    """One ngspice in this process, with hooks that the batch program lacks.

    watch is called at every accepted time point with the time and a dict of the watched
    node voltages. step_limit(time) returns the largest next time step or None, and the
    simulator takes the smaller of it and its own choice. external(node, time) gives the
    value of every voltage source written as "dc 0 external".

    With a step hook, ngspice 45 cannot take the last step to the final time of .tran and
    stops with "timestep too small", so a run must end on a stop condition before it.
    """

    def __init__(self, log, watched=(), watch=None, step_limit=None, external=None):
        try:
            self.library = ctypes.CDLL("libngspice.so")
        except OSError as error:
            raise SharedNgspiceError(f"cannot load libngspice.so ({error})") from None
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.library.ngSpice_SetBkpt.restype = ctypes.c_bool

        self.log = open(log, "w")
        self.errors = []
        self.watched = [name.lower() for name in watched]
        self.columns = None
        self.watch = watch
        self.step_limit = step_limit
        self.external = external
        self.failure = None

        # Keep the callbacks referenced for as long as the library may call them
        self.callbacks = [_SEND_CHAR(self._on_text), _SEND_STATUS(self._on_status), _EXIT(self._on_exit),
                          _SEND_DATA(self._on_data), _SEND_INIT(self._on_init), _THREAD(self._on_thread),
                          _SOURCE(self._on_source), _SYNC(self._on_sync)]
        self.library.ngSpice_Init(*self.callbacks[:6], None)
        ident = ctypes.c_int(0)
        self.library.ngSpice_Init_Sync(self.callbacks[6], None, self.callbacks[7], ctypes.byref(ident), None)

    def command(self, text):
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SharedNgspiceError(f"ngspice refused '{text}'")
        self.log.flush()

    def breakpoint(self, time):
        self.library.ngSpice_SetBkpt(time)

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length == 0:
            raise SharedNgspiceError(f"ngspice has no real vector '{name}'")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def check(self):
        """Raise on an error line in the log or an exception in a callback."""
        self.log.flush()
        if self.failure:
            raise SharedNgspiceError(self.failure)
        if self.errors:
            raise SharedNgspiceError(f"ngspice reported '{self.errors[0]}'")

    def close(self):
        self.log.close()

    # Callbacks
    # An exception must never cross into the library, so each one is kept and raised by check().

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[-1].strip()
        if any(body.lower().startswith(marker) for marker in ERROR_MARKERS[:2]) \
                or ERROR_MARKERS[2] in body.lower():
            self.errors.append(body)
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quitting, ident, user):
        if not quitting:
            self.failure = f"ngspice exited with status {status}"
        return 0

    def _on_init(self, info, ident, user):
        self.columns = None
        return 0

    def _on_thread(self, running, ident, user):
        return 0

    def _on_data(self, data, count, ident, user):
        try:
            values = data.contents
            if self.columns is None:
                names = {}
                for index in range(values.count):
                    entry = values.values[index].contents
                    names["time" if entry.is_scale else entry.name.decode().lower()] = index
                missing = [name for name in self.watched if name not in names]
                if missing:
                    raise SharedNgspiceError(f"watched vectors {', '.join(missing)} are not saved")
                self.columns = {name: names[name] for name in ["time"] + self.watched}
            point = {name: values.values[index].contents.real for name, index in self.columns.items()}
            if self.watch:
                self.watch(point["time"], point)
        except Exception as error:  # noqa: BLE001
            self.failure = self.failure or f"watch callback failed: {error!r}"
        return 0

    def _on_source(self, value, time, node, ident, user):
        try:
            value[0] = self.external(node.decode().lower(), time) if self.external else 0.0
        except Exception as error:  # noqa: BLE001
            self.failure = self.failure or f"source callback failed: {error!r}"
            value[0] = 0.0
        return 0

    def _on_sync(self, time, delta, old_delta, redo, ident, location, user):
        if self.step_limit:
            try:
                limit = self.step_limit(time)
            except Exception as error:  # noqa: BLE001
                self.failure = self.failure or f"step limit callback failed: {error!r}"
                limit = None
            if limit is not None and delta[0] > limit:
                delta[0] = limit
        return 0
