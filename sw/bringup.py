import ctypes
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "sw" / "libwanstep_bringup.so"

KEEP = -1
RESULTS = ("locked", "cal_fail", "timeout", "bus_error", "bad_argument")
STATE_NAMES = ("RESET", "SEARCH", "ACQUIRE", "HANDOVER", "TRACK", "FAIL", "6", "7")

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.POINTER(ctypes.c_uint))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint)

Outcome = namedtuple("Outcome", "result status state bank polls")


class _Outcome(ctypes.Structure):
    _fields_ = [("result", ctypes.c_int), ("status", ctypes.c_uint), ("state", ctypes.c_uint),
                ("bank", ctypes.c_uint), ("polls", ctypes.c_uint)]


class BusError(RuntimeError):
    pass


def load(path=None):
    """The bring-up library with its argument types set; FileNotFoundError if it is not built."""
    path = Path(path) if path else LIBRARY
    if not path.is_file():
        raise FileNotFoundError(f"no bring-up library at {path} (make sw)")
    library = ctypes.CDLL(str(path))
    library.wanstep_bringup.argtypes = [READ, WRITE, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_uint,
                                        ctypes.POINTER(_Outcome)]
    library.wanstep_bringup.restype = ctypes.c_int
    library.wanstep_poll_limit.argtypes = []
    library.wanstep_poll_limit.restype = ctypes.c_uint
    library.wanstep_result_name.argtypes = [ctypes.c_int]
    library.wanstep_result_name.restype = ctypes.c_char_p
    return library


def bring_up(read, write, ratio=None, bank=None, polls=None, library=None):
    """Runs the C bring-up over read(address) -> data and write(address, data); returns an Outcome.

    A callback that raises stops the bring-up, and its exception is raised again here as the cause of a
    BusError, as is a readback that does not match. Arguments out of range raise ValueError.
    """
    library = library or load()
    failures = []

    # ctypes would print an exception in a callback and carry on with 0, so the callbacks report it instead.
    def read_callback(context, address, data):
        try:
            value = read(address)
            data[0] = int(value)
            return 0
        except Exception as error:
            failures.append(error)
            return 1

    def write_callback(context, address, data):
        try:
            write(address, data)
            return 0
        except Exception as error:
            failures.append(error)
            return 1

    limit = library.wanstep_poll_limit() if polls is None else polls
    if limit < 0:
        raise ValueError(f"poll limit {limit} is negative")
    found = _Outcome()
    code = library.wanstep_bringup(READ(read_callback), WRITE(write_callback), None,
                                   KEEP if ratio is None else ratio, KEEP if bank is None else bank, limit,
                                   ctypes.byref(found))
    name = library.wanstep_result_name(code).decode()
    if name == "bad_argument":
        raise ValueError(f"bring-up refused ratio {ratio}, bank {bank}, poll limit {limit}")
    if name == "bus_error":
        if failures:
            raise BusError(f"bus access failed: {failures[0]}") from failures[0]
        raise BusError(f"register readback did not match, last STATUS 0x{found.status:02x}")
    if name not in RESULTS:
        raise RuntimeError(f"bring-up returned unknown code {code}")
    return Outcome(name, found.status, found.state, found.bank, found.polls)
