import hashlib
import json
from pathlib import Path

from model.tables import check

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("cells/*.spice", "top/*.spice")


# FIT FILES

def source_hashes(root=ROOT):
    hashes = {}
    for pattern in SOURCES:
        for path in sorted(Path(root).glob(pattern)):
            hashes[str(path.relative_to(root))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def stale(fit, root=ROOT):
    """Source files of a fit whose hash no longer matches, or that are gone or new since."""
    fit = load_fit(fit)
    now = source_hashes(root)
    then = fit["sources"]
    changed = [name for name, digest in then.items() if now.get(name) != digest]
    added = [name for name in now if name not in then] if then else []
    return sorted(changed + added)


def load_fit(fit):
    """A fit from a path or a dict, checked for every table the model reads."""
    if isinstance(fit, dict):
        data = fit
    else:
        path = Path(fit)
        if not path.is_file():
            raise FileNotFoundError(f"no fit file {path}")
        data = json.loads(path.read_text())
    for key in ("generator", "corner", "sources"):
        if key not in data:
            raise ValueError(f"fit has no {key}")
    check(data)
    if data.get("cold"):
        check(data["cold"])
    return data
