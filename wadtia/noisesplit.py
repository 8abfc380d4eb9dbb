"""Output noise of the noise bench split by block and by device, from ngspice's per-device noise densities."""

import os
import re
import sys
import tempfile

import numpy as np

from wadtia import netlist, post
from wadtia.measure import MeasureError, noise_rms
from wadtia.rawfile import RawFileError, last_plot

# the sum of the blocks may differ from the noise row by this much
TOLERANCE = 0.01

# devices in the table of the largest
LARGEST = 12

BLOCKS = ("core pair", "core mirror", "second stage", "Rf and trim", "core tail, replica and park",
          "VG reference", "bias", "injector", "detector", "bench pins")

# blocks outside the core, by the path of their instance
PATHS = {("xtop", "xvgref"): "VG reference", ("xtop", "xbias"): "bias", ("xtop", "xinject"): "injector",
         ("xdet",): "detector"}

TRIM_NETS = {"t0", "t1", "t2", "t3", "trim[0]", "trim[1]", "trim[2]", "trim[3]"}


class NoiseSplitError(Exception):
    pass


# reading

def read_noise_plot(path):
    """The noise1 plot that the split deck writes, read through the project's raw-file reader.

    ngspice names a device's noise sources with spaces ("nr1_body 1/f noise") and writes PSP's
    flicker source twice, which the reader refuses, so the variable list is renamed first.
    """
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error
    start = blob.find(b"\nVariables:\n")
    ends = [index for index in (blob.find(b"\nBinary:\n", start), blob.find(b"\nValues:\n", start)) if index > 0]
    if start < 0 or not ends:
        raise RawFileError(f"{path}: no variable list followed by data")
    end = min(ends)

    seen = {}
    lines = []
    for line in blob[start + len(b"\nVariables:\n"):end].decode("utf-8", "replace").split("\n"):
        fields = line.split("\t")
        if len(fields) < 4 or fields[0] != "":
            raise RawFileError(f"{path}: garbled variable line {line[:60]!r}")
        name = fields[2].replace(" ", "_")
        seen[name] = seen.get(name, 0) + 1
        fields[2] = name if seen[name] == 1 else f"{name}#{seen[name]}"
        lines.append("\t".join(fields))
    renamed = blob[:start] + b"\nVariables:\n" + "\n".join(lines).encode() + blob[end:]

    with tempfile.TemporaryDirectory() as folder:
        copy = os.path.join(folder, os.path.basename(path))
        with open(copy, "wb") as handle:
            handle.write(renamed)
        plot = last_plot(copy)
    plot.path = path
    return plot


def device_densities(plot):
    """Each device's total output density, keyed by device name, without its separate sources."""
    names = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(names)
    devices = {}
    for name in names:
        cuts = [match.start() for match in re.finditer("_", name)][1:]
        if any(name[:cut] in present for cut in cuts):
            continue
        devices[name[len("onoise_"):]] = np.real(plot[name])
    if not devices:
        raise NoiseSplitError(f"{plot.path}: no device noise in the plot; was the summary count given to .noise?")
    return devices


def core_netlist(path):
    """Instances of wadtia_core in a run's cells.spice, as name: (nodes, model)."""
    try:
        _, instances = netlist.subckt(netlist.read(path), "wadtia_core")
    except netlist.NetlistError as error:
        raise NoiseSplitError(str(error)) from error
    return {name: (nodes, model) for name, nodes, model in instances if name[0] in "xrmc"}


# grouping

def core_block(nodes, model):
    """Block of one instance of the core, by its terminals, since the extracted core's devices are renumbered."""
    nets = set(nodes)
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        drain, gate, source, bulk = nodes
        channel = {drain, source}
        if gate in TRIM_NETS or gate.startswith("xtg") or channel & TRIM_NETS:
            return "Rf and trim"
        if model == "sg13_lv_pmos" and gate == "vgate" and (bulk == "in" or (bulk == "vg" and "cs" in channel)):
            return "core pair"
        if model == "sg13_lv_pmos" and nets == {"in"}:
            return "core pair"
        if model == "sg13_lv_nmos" and gate == "d1":
            return "core mirror"
        if "out" in channel and gate in ("n1", "pbias"):
            return "second stage"
        return "core tail, replica and park"
    if model in ("rppd", "cap_cmim"):
        if nets & {"out", "ncc"}:
            return "second stage"
        return "Rf and trim"
    if model == "wadtia_core_tg":
        return "Rf and trim"
    return "core tail, replica and park"


def block_of(device, core):
    """Block of a device of the noise plot, such as n.xtop.xcore.x3.nsg13_lv_pmos or r.xdet.rqf."""
    path = device.split(".")[1:]
    if not path:
        return "bench pins"
    for prefix, block in PATHS.items():
        if tuple(path[:len(prefix)]) == prefix:
            return block
    if path[:2] == ["xtop", "xcore"] and len(path) >= 3:
        if path[2] not in core:
            raise NoiseSplitError(f"{device}: no instance {path[2]} in the core's netlist")
        return core_block(*core[path[2]])
    raise NoiseSplitError(f"{device}: belongs to no known block")


def split(f, devices, core, band=post.NOISE_BAND):
    """Power of each device over the band, and of each block, in V^2."""
    powers = {device: noise_rms(f, density, *band) ** 2 for device, density in devices.items()}
    blocks = dict.fromkeys(BLOCKS, 0.0)
    for device, power in powers.items():
        blocks[block_of(device, core)] += power
    return powers, blocks


def poly_resistors(powers):
    """Power of the kit's poly resistors, whose model instance inside the kit's subcircuit is nr1.

    The check fails when they are silent, because an OSDI resistor model without noise
    would leave Rf out of the noise row unnoticed.
    """
    resistors = {device: power for device, power in powers.items() if device.endswith(".nr1")}
    if not resistors:
        raise NoiseSplitError("no poly resistor in the noise plot")
    if not sum(resistors.values()) > 0:
        raise NoiseSplitError(f"the {len(resistors)} poly resistors make no noise in .noise")
    return resistors


# report

def describe(device, core):
    path = device.split(".")[1:]
    if path[:2] == ["xtop", "xcore"] and len(path) >= 3 and path[2] in core:
        nodes, model = core[path[2]]
        return f"{model} {' '.join(nodes)}"
    return ""


def table(title, row_mv, powers, blocks, core):
    total = sum(blocks.values())
    lines = [f"# Output noise by block, {title}", "",
             f"Each device's output noise density from .noise, integrated from {post.NOISE_BAND[0]:g} to "
             f"{post.NOISE_BAND[1]:g} Hz. Devices outside the core are grouped by instance path (xtop.xbias, "
             "xtop.xvgref, xtop.xinject, xdet, and the bench's own pin resistors). The extracted core's devices "
             "are renumbered fingers, so they are grouped by their terminals in the run's core netlist: "
             "the pair is every PMOS on vgate with its bulk on in or on vg and cs, the mirror every NMOS on d1, "
             "the second stage the devices from out with gate n1 or pbias and the parts on ncc, and Rf and "
             "trim the other rppd and cap_cmim and every device on a trim net. The rest of the core "
             "(tail, replica, park switches) is one group.", "",
             "| Block | Devices | Noise (mV rms) | Share of power |", "|---|---|---|---|"]
    counts = dict.fromkeys(BLOCKS, 0)
    for device in powers:
        counts[block_of(device, core)] += 1
    for block in sorted(BLOCKS, key=lambda name: -blocks[name]):
        lines.append(f"| {block} | {counts[block]} | {np.sqrt(blocks[block]) * 1e3:.4f} | "
                     f"{blocks[block] / total * 100:.1f} % |")
    lines.append(f"| sum of the blocks | {len(powers)} | {np.sqrt(total) * 1e3:.4f} | 100 % |")
    lines.append(f"| noise row | | {row_mv:.4f} | |")

    resistors = poly_resistors(powers)
    power = sum(resistors.values())
    lines += ["", f"The {len(resistors)} rppd resistors of every block together give {np.sqrt(power) * 1e3:.4f} mV rms "
              f"({power / total * 100:.1f} % of the power)."]

    lines += ["", "## Largest single devices", "", "| Device | Block | Model and terminals | Noise (mV rms) | Share of power |",
              "|---|---|---|---|---|"]
    for device in sorted(powers, key=lambda name: -powers[name])[:LARGEST]:
        lines.append(f"| {device} | {block_of(device, core)} | {describe(device, core)} | "
                     f"{np.sqrt(powers[device]) * 1e3:.4f} | {powers[device] / total * 100:.1f} % |")
    return "\n".join(lines) + "\n"


def run_title(folder):
    try:
        with open(os.path.join(folder, "run.sp")) as handle:
            first = handle.readline().strip()
    except OSError as error:
        raise NoiseSplitError(f"{folder}: no run.sp ({error.strerror})") from error
    return first.lstrip("* ").replace("run at ", "") or "unknown corner"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m wadtia.noisesplit SPLIT_RUN NOISE_RUN TABLE.md", file=sys.stderr)
        return 2
    split_folder, noise_folder, output = argv[1:]
    try:
        plot = read_noise_plot(os.path.join(split_folder, "noise_split.raw"))
        f = np.real(plot["frequency"])
        core = core_netlist(os.path.join(split_folder, "cells.spice"))
        powers, blocks = split(f, device_densities(plot), core)
        row_mv = dict(post.noise(noise_folder))["vn_out_mv"]
        text = table(run_title(split_folder), row_mv, powers, blocks, core)
    except (MeasureError, RawFileError, NoiseSplitError) as error:
        print(f"error: noise split: {error}", file=sys.stderr)
        return 1

    with open(output, "w") as handle:
        handle.write(text)
    total_mv = np.sqrt(sum(blocks.values())) * 1e3
    difference = total_mv / row_mv - 1
    print(f"sum of the blocks {total_mv:.4f} mV, noise row {row_mv:.4f} mV, difference {difference * 100:+.2f} %")
    print(f"table in {output}")
    if abs(difference) > TOLERANCE:
        print(f"error: noise split: the blocks differ from the noise row by more than {TOLERANCE * 100:g} %",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
