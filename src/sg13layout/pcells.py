# Bridge to the kit's SG13_dev PCells

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk

SCRIPT = Path(__file__).with_name("klayout_pcells.py")
DEFAULT_KIT = "ihp-sg13g2"


def variant_name(pcell, params):
    """A stable cell name from the PCell and its parameters (w=2u, ng=2 gives nmos_w2u_ng2)."""
    words = [pcell]
    for key in sorted(params):
        value = re.sub(r"[^A-Za-z0-9]", "p", str(params[key]))
        words.append(f"{key}{value}")
    return "_".join(words)


def kit_klayout_path(kit=DEFAULT_KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's PCells cannot be found")
    folder = Path(root) / kit / "libs.tech" / "klayout"
    if not (folder / "python" / "sg13g2_pycell_lib").is_dir():
        raise RuntimeError(f"kit {kit} has no SG13_dev PCell library under {folder}")
    return folder


class PCellLibrary:
    """Device variants requested by the generators, made in one KLayout run."""

    def __init__(self, folder, kit=DEFAULT_KIT, klayout="klayout"):
        self.folder = Path(folder)
        self.kit = kit
        self.klayout = klayout
        self.requests = {}
        self.library = None

    def request(self, pcell, **params):
        params = {key: str(value) for key, value in params.items()}
        name = variant_name(pcell, params)
        self.requests[name] = [pcell, params]
        return name

    def build(self):
        """Make every requested variant that the folder does not hold yet, then read them all."""
        gds = self.folder / "pcells.gds"
        listing = self.folder / "pcells.json"
        made = json.loads(listing.read_text()) if listing.exists() and gds.exists() else {}
        if any(made.get(name) != value for name, value in self.requests.items()):
            self._run({**made, **self.requests}, gds, listing)
        self.library = gdstk.read_gds(str(gds))
        missing = set(self.requests) - {cell.name for cell in self.library.cells}
        if missing:
            raise RuntimeError(f"KLayout did not write the PCell variants {sorted(missing)}")
        return self.library

    def cell(self, name):
        if self.library is None:
            raise RuntimeError("PCellLibrary.build() has not run yet")
        for cell in self.library.cells:
            if cell.name == name:
                return cell
        raise KeyError(f"no PCell variant {name}")

    def _run(self, variants, gds, listing):
        path = kit_klayout_path(self.kit)
        if shutil.which(self.klayout) is None:
            raise RuntimeError(f"{self.klayout} is not on PATH; the kit's PCells need KLayout in batch mode")
        self.folder.mkdir(parents=True, exist_ok=True)
        request = self.folder / "request.json"
        request.write_text(json.dumps(variants, indent=1, sort_keys=True))
        environment = {**os.environ, "KLAYOUT_PATH": str(path), "PYTHONPYCACHEPREFIX": str(self.folder / "pycache")}
        command = [self.klayout, "-zz", "-r", str(SCRIPT), "-rd", f"request={request}", "-rd", f"output={gds}"]
        done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or not gds.exists():
            raise RuntimeError(f"KLayout PCell run failed ({done.returncode}):\n{done.stdout}\n{done.stderr}")
        listing.write_text(json.dumps(variants, indent=1, sort_keys=True))
