import os
import pathlib
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

CORNERS = {
    "tt": {"process": "tt", "vdd": 3.3, "temp": 27, "res": "typ", "cap": "typ"},
    "ss_hot": {"process": "ss", "vdd": 3.0, "temp": 85, "res": "wcs", "cap": "wcs"},
    "ss_cold": {"process": "ss", "vdd": 3.0, "temp": -40, "res": "wcs", "cap": "wcs"},
    "ff_cold": {"process": "ff", "vdd": 3.6, "temp": -40, "res": "bcs", "cap": "bcs"},
}


def header_for(process, temp):
    """Transistor model and temperature lines, which is all a device sweep needs."""
    return "\n".join([f".lib {MODELS}/cornerMOShv.lib mos_{process}", f".temp {temp}"])


def header(corner):
    """Model and temperature lines for one corner."""
    c = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ])


def run(deck_text, folder, name="run"):
    """Write a deck into folder with the kit's OSDI init and run ngspice in batch mode."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [f for f in OSDI if not (KIT / "osdi" / f).exists()]
    if missing:
        raise FileNotFoundError(f"kit OSDI files missing under {KIT / 'osdi'}: {missing}")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {KIT / 'osdi' / f}\n" for f in OSDI))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed in {folder}, see {name}.log")
    return result.stdout
