"""The kit's SG13_dev PCells, loaded into plain python3 with pip's klayout.

Each device is drawn by the kit's PCell and kept as its own static cell, so the GDS needs no library.
"""
import os
import pathlib
import shutil
import sys
import tempfile

import klayout.db as db

LIBRARY = "SG13_dev"


class KitError(Exception):
    pass


def kit_python_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the PCells are under $PDK_ROOT/ihp-sg13g2")
    return pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"


def load_library():
    """The SG13_dev library; fails with the path it looked in."""
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library
    kit_python = kit_python_dir()
    for path in (kit_python, kit_python / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise KitError(f"kit PCells not found: missing folder {path}")
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    # The kit's library writes each preprocessed PCell module to one fixed name in the temp folder and deletes
    # it after the import, so two generators starting together (signoff's faults, make -j) delete each other's
    # file. Each import gets a temp folder of its own.
    shared_temp = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="stelvo-pycells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared_temp
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"library {LIBRARY} did not register from {kit_python}")
    return library


def static_device(layout, pcell, params, name):
    """One static cell holding the kit PCell `pcell` drawn with `params`; cached by name."""
    if layout.has_cell(name):
        return layout.cell(name)
    load_library()
    variant = layout.create_cell(pcell, LIBRARY, params)
    if variant is None:
        raise KitError(f"PCell {pcell} not found in {LIBRARY}")
    static_index = layout.convert_cell_to_static(variant.cell_index())
    layout.delete_cell(variant.cell_index())
    static = layout.cell(static_index)
    static.name = name
    return static


def um(value):
    """A size in um as the kit's PCells read it ("3.62u")."""
    return f"{value:g}u"


def npn13g2(layout, nx):
    return static_device(layout, "npn13G2", {"Nx": nx}, f"npn13G2_nx{nx}")


def nmos(layout, w, l, ng):
    params = {"model": "sg13_lv_nmos", "w": um(w), "l": um(l), "ng": ng}
    return static_device(layout, "nmos", params, f"sg13_lv_nmos_w{w:g}_l{l:g}_ng{ng}".replace(".", "p"))


def rppd(layout, w, l):
    return static_device(layout, "rppd", {"w": um(w), "l": um(l)}, f"rppd_w{w:g}_l{l:g}".replace(".", "p"))


def ptap1(layout, w, l):
    return static_device(layout, "ptap1", {"w": um(w), "l": um(l)}, f"ptap1_w{w:g}_l{l:g}".replace(".", "p"))


def pmos(layout, w, l, ng):
    params = {"model": "sg13_lv_pmos", "w": um(w), "l": um(l), "ng": ng}
    return static_device(layout, "pmos", params, f"sg13_lv_pmos_w{w:g}_l{l:g}_ng{ng}".replace(".", "p"))


def ntap1(layout, w, l):
    return static_device(layout, "ntap1", {"w": um(w), "l": um(l)}, f"ntap1_w{w:g}_l{l:g}".replace(".", "p"))
