"""Model library lines of the kit for decks run outside signoff."""

import os
from pathlib import Path

NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# PROCESS AND PASSIVE CORNERS
CORNERS = {
    "tt": dict(process="tt", passive="typ", hbt="typ"),
    "slow": dict(process="ss", passive="wcs", hbt="wcs"),
    "fast": dict(process="ff", passive="bcs", hbt="bcs"),
}


def header(corner, temperature, supply=None, process=None, passive=None, hbt=None):
    """Library, temperature and supply lines of a corner; MOS, passives and HBT may be crossed."""
    settings = CORNERS[corner]
    process = process or settings["process"]
    passive = passive or settings["passive"]
    hbt = hbt or settings["hbt"]
    models = NGSPICE / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{'tt' if process == 'tt' else process}",
        f".temp {temperature}",
        ".option method=gear reltol=1e-4",
    ]
    if supply is not None:
        lines.append(f".param vdd={supply}")
    return "\n".join(lines)


def spiceinit(folder):
    """A .spiceinit for one run folder: one thread and the kit's compiled models."""
    osdi = [f"osdi {path}" for path in sorted((NGSPICE / "osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n" + "\n".join(osdi) + "\n")
