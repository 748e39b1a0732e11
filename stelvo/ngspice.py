"""What every project-side ngspice run shares: the corners' models, the kit folder, and the run folder's
.spiceinit (the kit's OSDI models, then one thread a run).

Corners carry the names of signoff/stelvo.limits.toml and stelvo_cold.limits.toml:
    tt       mos_tt, hbt_typ, res_typ, 27 C
    ss       mos_ss, hbt_wcs, res_wcs, cap_wcs, 125 C
    ss_cold  mos_ss, hbt_wcs, res_wcs, cap_wcs, -40 C
"""
import dataclasses
import os
import pathlib


@dataclasses.dataclass(frozen=True)
class Corner:
    models: tuple
    temp_c: float


SS_MODELS = ("cornerMOSlv.lib mos_ss", "cornerHBT.lib hbt_wcs", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs")
CORNERS = {
    "tt": Corner(("cornerMOSlv.lib mos_tt", "cornerHBT.lib hbt_typ", "cornerRES.lib res_typ"), 27),
    "ss": Corner(SS_MODELS, 125),
    "ss_cold": Corner(SS_MODELS, -40),
}


class NgspiceSetupError(Exception):
    pass


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceSetupError("PDK_ROOT is not set: the models are under $PDK_ROOT/ihp-sg13g2")
    return pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def model_lines(corner):
    """The .lib lines of a Corner."""
    models = kit_dir() / "models"
    return [f".lib {models / m.split()[0]} {m.split()[1]}" for m in corner.models]


def prepare_folder(folder):
    """Writes the run folder's .spiceinit: ngspice reads it from its working folder."""
    kit_init = kit_dir() / ".spiceinit"
    if not kit_init.is_file():
        raise NgspiceSetupError(f"no {kit_init}")
    (pathlib.Path(folder) / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
