# Bridge to the kit's SG13_dev PCells

import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk

SCRIPT = Path(__file__).with_name("klayout_pcells.py")
DEFAULT_KIT = "ihp-sg13g2"
PCELL_SOURCES = Path("python") / "sg13g2_pycell_lib"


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
    if not (folder / PCELL_SOURCES).is_dir():
        raise RuntimeError(f"kit {kit} has no SG13_dev PCell library under {folder}")
    return folder


def tree_hash(folder):
    """sha256 over every file under the folder, by relative path, of each path and its content.

    Python's byte-code caches are left out, because a tool that imports the sources may write them at any time.
    """
    digest = hashlib.sha256()
    files = sorted(
        (path.relative_to(folder).as_posix(), path)
        for path in folder.rglob("*")
        if path.is_file() and "__pycache__" not in path.parts and path.suffix != ".pyc"
    )
    for relative, path in files:
        content = path.read_bytes()
        digest.update(f"{relative}\0{len(content)}\0".encode())
        digest.update(content)
    return digest.hexdigest()


def klayout_version(klayout):
    done = subprocess.run([klayout, "-v"], capture_output=True, text=True, timeout=60)
    version = done.stdout.strip()
    if done.returncode != 0 or not version:
        raise RuntimeError(f"{klayout} -v gave no version ({done.returncode}):\n{done.stdout}\n{done.stderr}")
    return version


def valid_variants(variants):
    return isinstance(variants, dict) and all(
        isinstance(name, str)
        and isinstance(value, list)
        and len(value) == 2
        and isinstance(value[0], str)
        and isinstance(value[1], dict)
        and all(isinstance(key, str) and isinstance(item, str) for key, item in value[1].items())
        for name, value in variants.items()
    )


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
        """Make every requested variant the folder does not hold for this kit, KLayout and script; read them all."""
        kit = self._check_tools()
        stamp = self._stamp(kit)
        gds = self.folder / "pcells.gds"
        listing = self.folder / "pcells.json"
        made = self._cached(stamp, gds, listing)
        if any(made.get(name) != value for name, value in self.requests.items()):
            self._run(kit, stamp, {**made, **self.requests}, gds, listing)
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

    def _check_tools(self):
        """Find the kit and KLayout on every build, so that a complete cache cannot hide either."""
        kit = kit_klayout_path(self.kit)
        if shutil.which(self.klayout) is None:
            raise RuntimeError(f"{self.klayout} is not on PATH; the kit's PCells need KLayout in batch mode")
        return kit

    def _stamp(self, kit):
        return {
            "kit": str(kit.resolve()),
            "kit_pcells": tree_hash(kit / "python"),
            "script": hashlib.sha256(SCRIPT.read_bytes()).hexdigest(),
            "klayout": klayout_version(self.klayout),
        }

    def _cached(self, stamp, gds, listing):
        """The variants the folder holds for this stamp, or none if the listing is missing, garbled or stale."""
        if not (listing.exists() and gds.exists()):
            return {}
        try:
            stored = json.loads(listing.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            print(f"pcells: {listing} is unreadable ({error}), making every variant again", flush=True)
            return {}
        if not (isinstance(stored, dict) and set(stored) == {"stamp", "gds", "variants"}):
            print(f"pcells: {listing} has no valid stamp, making every variant again", flush=True)
            return {}
        if stored["stamp"] != stamp:
            print(f"pcells: kit, KLayout or script differ from {listing}, making every variant again", flush=True)
            return {}
        if stored["gds"] != hashlib.sha256(gds.read_bytes()).hexdigest():
            print(f"pcells: {gds} changed since {listing} was written, making every variant again", flush=True)
            return {}
        if not valid_variants(stored["variants"]):
            print(f"pcells: {listing} has garbled variants, making every variant again", flush=True)
            return {}
        return stored["variants"]

    def _run(self, kit, stamp, variants, gds, listing):
        self.folder.mkdir(parents=True, exist_ok=True)

        # Drop the old listing and GDS first, so that a failed run leaves no valid cache behind
        listing.unlink(missing_ok=True)
        gds.unlink(missing_ok=True)
        request = self.folder / "request.json"
        request.write_text(json.dumps(variants, indent=1, sort_keys=True))
        environment = {**os.environ, "KLAYOUT_PATH": str(kit), "PYTHONPYCACHEPREFIX": str(self.folder / "pycache")}
        command = [self.klayout, "-zz", "-r", str(SCRIPT), "-rd", f"request={request}", "-rd", f"output={gds}"]
        done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or not gds.exists():
            raise RuntimeError(f"KLayout PCell run failed ({done.returncode}):\n{done.stdout}\n{done.stderr}")

        # Write the listing with its stamp and the hash of the GDS it describes
        stored = {"stamp": stamp, "gds": hashlib.sha256(gds.read_bytes()).hexdigest(), "variants": variants}
        written = listing.with_suffix(".json.new")
        written.write_text(json.dumps(stored, indent=1, sort_keys=True))
        written.replace(listing)
