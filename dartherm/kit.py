import os
import shutil
from pathlib import Path

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": -40},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": 125},
}


def model_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise RuntimeError(f"no ngspice models under {path}")
    return path


def header(corner, vdd=None, temp=None, mismatch=False, seed=1):
    setting = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    models = model_dir()
    lines = [
        f".lib {models}/cornerMOSlv.lib {setting['mos']}{suffix}",
        f".lib {models}/cornerRES.lib {setting['res']}{suffix}",
        f".lib {models}/cornerCAP.lib {setting['cap']}{suffix}",
        f".option seed={seed}",
        f".temp {setting['temp'] if temp is None else temp}",
        f".param vdd={setting['vdd'] if vdd is None else vdd}",
        ".param vref=0.1",
        ".options method=gear reltol=1e-4",
    ]
    return "\n".join(lines) + "\n"


def prepare(folder):
    """Put the kit's ngspice start-up file beside a deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = model_dir().parent / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    os.environ["PDK"] = "ihp-sg13g2"
    return folder
