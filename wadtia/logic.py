"""Logic command bench: the sequencer's self-checking and reset testbenches in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "rtl/wadtia_seq.sv"

# top module, its sources, and the summary lines that its log must hold
BENCHES = (
    ("wadtia_seq_tb", ("rtl/wadtia_seq_tb.sv", "rtl/wadtia_seq_model.sv", DESIGN), ("checks", "failures")),
    ("wadtia_seq_reset_tb", ("rtl/wadtia_seq_reset_tb.sv", DESIGN), ("strobes", "unknown_outputs")),
)


class LogicError(Exception):
    pass


def summary(text, names):
    """The count printed once under each name as 'name = N', in order of names."""
    values = []
    for name in names:
        found = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(found) != 1:
            raise LogicError(f"the log holds {len(found)} lines '{name} = ...', not one")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise LogicError(f"'{name} = {found[0]}' is not a count")
        values.append(int(found[0]))
    return values


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def run(folder, top, sources, names):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
                              + [str(ROOT / source) for source in sources],
                              cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog on {top} exited with {compiled.returncode}: {compiled.stderr.strip()[:400]}")

    done = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log = folder / f"{top}.log"
    log.write_text(text)
    if done.returncode != 0:
        raise LogicError(f"vvp on {top} exited with {done.returncode}; see {log}")
    figures = dict(zip(names, summary(text, names)))
    if figures.get("failures") == 0 and re.search(r"^FAIL ", text, re.M):
        raise LogicError(f"{top} printed FAIL lines but a count of 0; see {log}")
    return figures


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/logic"))
    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures = {}
        for top, sources, names in BENCHES:
            figures.update(run(folder, top, sources, names))
    except (LogicError, OSError) as error:
        print(f"error: logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
