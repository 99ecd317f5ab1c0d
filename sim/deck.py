import subprocess
from pathlib import Path

from sim import spice

BENCH = spice.ROOT / "bench"


def run(name, corner, work):
    """Run bench/NAME.sp in work beside the corner's header.spice and return the batch log.

    The deck is run where it lies and not copied, because its cell includes are relative to
    bench/. Its data files land in work."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text(spice.corner_header(corner))
    proc = subprocess.run(["ngspice", "-b", str(BENCH / f"{name}.sp")], cwd=work,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = work / f"{name}.log"
    log.write_text(proc.stdout)
    bad = spice.FATAL.search(proc.stdout)
    if proc.returncode != 0 or bad:
        why = bad.group(0) if bad else f"exit {proc.returncode}"
        raise spice.SpiceError(f"bench/{name}.sp at {corner}: {why}; see {log}")
    return proc.stdout
