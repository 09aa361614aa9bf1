"""The corners of the specification and the kit's model sections, for ngspice runs made outside signoff."""

import dataclasses
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "weldsm.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNER_ORDER = ["tt", "slow", "fast"]


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners():
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in table["corner"]:
        found[entry["name"]] = Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                      entry.get("res", "typ"), entry.get("cap", "typ"))
    if set(found) != set(CORNER_ORDER):
        raise RuntimeError(f"{LIMITS} names corners {sorted(found)}, not {CORNER_ORDER}")
    return {name: found[name] for name in CORNER_ORDER}


CORNERS = corners()


def model_lines(corner):
    folder = MODELS / "models"
    return [f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
            f".lib {folder}/cornerRES.lib res_{corner.res}",
            f".lib {folder}/cornerCAP.lib cap_{corner.cap}"]


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
