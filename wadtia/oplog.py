"""Refuse sign-off runs whose ngspice logs show an operating point that fell back to a transient one."""

import re
import sys
from pathlib import Path

# ngspice prints this once gmin and source stepping have both failed; the "finished" or "failed" note follows
FALLBACK = re.compile(r"Transient op\b")


class OpLogError(Exception):
    pass


def logs(folder):
    """Every log under a spec folder, with the logs of the decks that command benches run beside their command.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise OpLogError(f"{folder} is not a folder")
    found = sorted(folder.rglob("*.log"))
    if not any(path.name in ("run.log", "command.log") for path in found):
        raise OpLogError(f"{folder} holds no run.log or command.log")
    return found


def fell_back(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise OpLogError(f"cannot read {path} ({error.strerror})") from error
    return bool(FALLBACK.search(text))


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m wadtia.oplog SPEC_FOLDER ...", file=sys.stderr)
        return 2
    try:
        paths = [path for folder in argv[1:] for path in logs(folder)]
        fallen = [path for path in paths if fell_back(path)]
    except OpLogError as error:
        print(f"error: oplog: {error}", file=sys.stderr)
        return 1

    for path in fallen:
        print(f"error: {path}: the operating point fell back to a transient one", file=sys.stderr)
    if fallen:
        return 1
    print(f"{len(paths)} logs read, no operating point fell back to a transient one")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
