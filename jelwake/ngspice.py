"""Batch ngspice runs for the command benches and the sizing script."""

import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
LIMITS = ROOT / "signoff/jelwake.limits.toml"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
setcs sourcepath = ( $sourcepath {root} )
"""


class SimulationError(RuntimeError):
    pass


def corner(name):
    """The corner of the locked limits file, as a dict."""
    with open(LIMITS, "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise SimulationError(f"unknown corner {name!r}")
    return corners[name]


def header(name):
    """Model and temperature lines for a corner, as signoff writes them."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == name:
        return pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    c = corner(name)
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(c.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(c.get("cap"), "cap_typ")
    lib = MODELS / "models"
    return "\n".join([
        f"* {name}",
        f".lib {lib}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {lib}/cornerRES.lib {res}",
        f".lib {lib}/cornerCAP.lib {cap}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def cells(names, folder=ROOT / "build/xschem"):
    """The leaf cells' netlists written by xschem, in one text."""
    text = []
    for name in names:
        path = pathlib.Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise SimulationError(f"{path} is missing: run make netlists")
        text.append(path.read_text())
    return "\n".join(text)


def run(deck, folder, name="run", timeout=1800):
    """Write deck into folder and run ngspice in batch mode there; returns the log text.

    The .spiceinit puts the project root on the sourcepath, for the decks' relative includes.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=MODELS / "osdi", root=ROOT))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice timed out after {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: ngspice failed: {bad[:3] or done.returncode}")
    return log
