"""Self-test command bench: the trim search at 27 C, then the closed loop's ac response and test mode in d_cosim."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wadtia import post
from wadtia.measure import MeasureError
from wadtia.rawfile import RawFileError

ROOT = Path(__file__).resolve().parents[1]
TRIM_DECK = "bench/trim.sp"
DECKS = ("bench/ac.sp", "bench/selftest.sp", "bench/selftest_ramp.sp")
CHANNEL = "bench/channel.inc"
COSIM = "bench/seq_cosim.spice"
DESIGN = "build/rtl/wadtia_seq_cosim.so"

# a tester holds this code instead of searching, for the records of the untrimmed miss
HOLD = "WADTIA_TRIM_HOLD"

# the lines in a log that make a run worthless
FAILED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|cannot open|"
                    r"mismatched|can not be reused|no such command", re.I | re.M)
TEMPERATURE = re.compile(r"analysis at TEMP = (\S+)")


class RunError(Exception):
    pass


def write_deck(folder, deck, header, netlist, lines=()):
    """Write deck into folder behind the corner's header and cells, with lines after the channel's include."""
    title, body = (ROOT / deck).read_text().split("\n", 1)
    body = body.replace(f".include {COSIM}", f".include {Path(COSIM).name}")
    if lines:
        include = f".include {CHANNEL}\n"
        if include not in body:
            raise RunError(f"{deck} does not include {CHANNEL}, so its trim code cannot be set")
        body = body.replace(include, include + "".join(f"{line}\n" for line in lines))
    (folder / Path(deck).name).write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")

    # a deck appends to its raw file, so a stale one would be read as this run's
    (folder / (Path(deck).stem + ".raw")).unlink(missing_ok=True)


def link_design(folder):
    design = ROOT / DESIGN
    if not design.is_file():
        raise RunError(f"{design} is missing; run make first")

    # ngspice lowers the case of the d_cosim path and expands no variable, so the
    # design is linked into the run folder and named there. The ./ keeps the
    # loader from searching its library path instead.
    link = folder / design.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(design)
    text = (ROOT / COSIM).read_text()
    if f"$ROOT/{DESIGN}" not in text:
        raise RunError(f"{COSIM} does not name $ROOT/{DESIGN}")
    (folder / Path(COSIM).name).write_text(text.replace(f"$ROOT/{DESIGN}", f"./{design.name}"))


def run(folder, deck):
    name = Path(deck).name
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log = folder / (Path(deck).stem + ".log")
    log.write_text(text)
    if done.returncode != 0:
        raise RunError(f"ngspice on {name} exited with {done.returncode}; see {log}")
    if match := FAILED.search(text):
        raise RunError(f"ngspice on {name} printed '{match.group(0).strip()}'; see {log}")
    return text


def run_all(folder, decks):
    """Run the decks side by side, one ngspice each, and raise the first failure in deck order."""
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = [pool.submit(run, folder, deck) for deck in decks]
    for future in futures:
        future.result()


def search(folder, header, netlist, held):
    write_deck(folder, TRIM_DECK, header, netlist)
    text = run(folder, TRIM_DECK)

    # the deck's own .temp must have replaced the corner's
    temperatures = {float(value) for value in TEMPERATURE.findall(text)}
    if temperatures != {27.0}:
        raise RunError(f"the trim search ran at {sorted(temperatures)} C, not at 27 C")
    return list(post.trim(folder, held))


def code_lines(code):
    return [".param " + " ".join(f"trim{bit}={code >> bit & 1}" for bit in (3, 2, 1, 0))]


def held_code():
    value = os.environ.get(HOLD)
    if value is None:
        return None
    if not re.fullmatch(r"[01]{4}", value):
        raise RunError(f"{HOLD} is '{value}', not a 4-bit code such as 1000")
    return int(value, 2)


def signoff_paths():
    """Run folder, corner header and cells that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; signoff runs this bench")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def main():
    try:
        folder, header, netlist = signoff_paths()
        figures = search(folder, header, netlist, held_code())
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        code = dict(figures)["trim_code"]

        link_design(folder)
        for deck in DECKS:
            write_deck(folder, deck, header, netlist, code_lines(code))
        run_all(folder, DECKS)
        for name, value in post.selftest(folder):
            print(f"{name} = {value:.6g}")
    except (RunError, MeasureError, RawFileError) as error:
        print(f"error: selftest: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
