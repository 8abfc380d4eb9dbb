"""Self-test command bench: the closed loop's ac response, then test mode with the sequencer in d_cosim."""

import os
import re
import subprocess
import sys
from pathlib import Path

from wadtia import post
from wadtia.measure import MeasureError
from wadtia.rawfile import RawFileError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ("bench/ac.sp", "bench/selftest.sp")
COSIM = "bench/seq_cosim.spice"
DESIGN = "build/rtl/wadtia_seq.vvp"

# the lines in a log that make a run worthless
FAILED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|cannot open|"
                    r"mismatched|can not be reused|no such command", re.I | re.M)


class RunError(Exception):
    pass


def prepare(folder, header, netlist):
    """Run decks in folder: the corner's header and cells first, the co-simulated design linked in."""
    design = ROOT / DESIGN
    if not design.is_file():
        raise RunError(f"{design} is missing; run make first")

    # ngspice lowers the case of the d_cosim path and expands no variable, so the
    # design is linked into the run folder and named there without a folder
    link = folder / design.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(design)
    cosim = (ROOT / COSIM).read_text().replace(f"$ROOT/{DESIGN}", design.name)
    (folder / Path(COSIM).name).write_text(cosim)

    for deck in DECKS:
        title, body = (ROOT / deck).read_text().split("\n", 1)
        body = body.replace(f".include {COSIM}", f".include {Path(COSIM).name}")
        text = f"{title}\n.include {header}\n.include {netlist}\n{body}"
        (folder / Path(deck).name).write_text(text)


def run(folder):
    for deck in DECKS:
        name = Path(deck).name
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
        log = folder / (Path(deck).stem + ".log")
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RunError(f"ngspice on {name} exited with {done.returncode}; see {log}")
        if match := FAILED.search(done.stdout + done.stderr):
            raise RunError(f"ngspice on {name} printed '{match.group(0).strip()}'; see {log}")


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        print(f"error: selftest: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        prepare(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        run(folder)
        for name, value in post.selftest(folder):
            print(f"{name} = {value:.6g}")
    except (RunError, MeasureError, RawFileError) as error:
        print(f"error: selftest: {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
