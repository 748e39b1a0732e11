"""The corners of the locked limits files for the characteriser: stelvo/ngspice.py's, with its errors as
CharError."""
from .. import ngspice
from . import CharError

Corner = ngspice.Corner
LIMITS = ngspice.LIMITS
COLD_LIMITS = ngspice.COLD_LIMITS


def _as_char_error(function, *args):
    try:
        return function(*args)
    except ngspice.NgspiceSetupError as error:
        raise CharError(str(error)) from None


def load(path=LIMITS):
    return _as_char_error(ngspice.load, path)


def load_all(paths=(LIMITS, COLD_LIMITS)):
    return _as_char_error(ngspice.load_all, paths)


def get(name, path=None):
    return _as_char_error(ngspice.get, name, path)


def models_dir():
    return _as_char_error(ngspice.kit_dir)


def model_lines(corner):
    return _as_char_error(ngspice.model_lines, corner)
