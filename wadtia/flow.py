"""Flow command bench: the sequencer through OpenROAD, its worst slack at slow and fast and its violations."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
SLACKS = [f"{kind}_slack_{corner}_ns" for corner in CORNERS for kind in ("setup", "hold")]
COUNTS = ["drc_violations", "antenna_violations"]


class FlowError(Exception):
    pass


def report(text):
    """Figures from the lines 'name = value' of flow/report.tcl: each corner's slack and the violations."""
    found = {}
    for name in SLACKS + COUNTS:
        values = re.findall(rf"^{name} = (\S*)\s*$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"the report holds {len(values)} lines '{name} = ...', not one")
        pattern = r"\d+" if name in COUNTS else r"-?\d+(\.\d+)?"
        if not re.fullmatch(pattern, values[0]):
            raise FlowError(f"'{name} = {values[0]}' is not a {'count' if name in COUNTS else 'slack'}")
        found[name] = int(values[0]) if name in COUNTS else float(values[0])

    # an unconstrained design reports a huge slack rather than none
    for name in SLACKS:
        if abs(found[name]) > 1e6:
            raise FlowError(f"{name} is {found[name]:g}, so some paths are not timed")

    yield "setup_slack_ns", min(found[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    yield "hold_slack_ns", min(found[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    yield "violations", sum(found[name] for name in COUNTS)
    for name in SLACKS + COUNTS:
        yield name, found[name]


def main(argv):
    work = Path(argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "build")) / "flow")
    try:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise FlowError(f"{SCRIPT.name} exited with {done.returncode}: {done.stderr.strip()[-600:]}")
        figures = list(report(done.stdout))
    except (FlowError, OSError) as error:
        print(f"error: flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
