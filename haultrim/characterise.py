import argparse
import io
import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from haultrim import ROOT, kits, spice
from haultrim.tableformat import QUANTITIES, TableError, check, thermal_voltage

WIDTH = 5.0  # um, every length
STEP = 0.01  # V, upper limit of the VGS step
# Reverse source-bulk bias of the body sweep, as shares of VDD. The first row of id_w_body is VSB = 0.
BODY_SHARES = (0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75)
MAXIMUM_JOBS = 3


def jobs():
    """Parallel ngspice runs, 2 unless HAULTRIM_JOBS asks for more (at most 3)."""
    text = os.environ.get("HAULTRIM_JOBS", "2")
    try:
        count = int(text)
    except ValueError:
        raise TableError(f"HAULTRIM_JOBS={text!r} is not a whole number") from None
    return max(1, min(count, MAXIMUM_JOBS))


def sweep(vdd, step=STEP):
    count = math.ceil(vdd / step - 1e-9)
    return np.linspace(0.0, vdd, count + 1)


# DECK

def probe(kit, device, index):
    """Name of the operating-point vectors of the device on length number index."""
    entry = kits.get(kit)
    return entry.probe.format(instance=f"xm{index}", model=entry.device(device).model)


def body_biases(vdd):
    return [share * vdd for share in BODY_SHARES]


def deck(kit, device, corner, lengths, width=WIDTH, step=STEP):
    entry = kits.get(kit)
    model = entry.device(device).model
    sign = 1 if entry.device(device).polarity == "n" else -1
    vgs = sweep(corner.vdd, step)
    lines = [f"* gm/ID sweep {kit} {device} {corner.name}"]
    lines += entry.models(corner.process)
    lines += [f".temp {corner.temp:g}", "vg g 0 0"]
    saved = []
    for index, length in enumerate(lengths, 1):
        lines.append(f"xm{index} d{index} g 0 0 {model} {entry.size(width, length)}")
        lines.append(f"vd{index} d{index} 0 {sign * corner.vdd / 2:g}")
        saved.append(f"vd{index}#branch")
        saved += [f"{probe(kit, device, index)}[{name}]"
                  for name in ("gm", "gds", "cgg", "cgd", "vth") + entry.overlaps]

    # BODY SWEEP
    # The same devices with the bulk reverse biased from the source, drain current only
    for row, vsb in enumerate(body_biases(corner.vdd)[1:], 1):
        lines.append(f"vb{row} b{row} 0 {-sign * vsb:g}")
        for index, length in enumerate(lengths, 1):
            lines.append(f"xb{row}m{index} e{row}m{index} g 0 b{row} {model} {entry.size(width, length)}")
            lines.append(f"ve{row}m{index} e{row}m{index} 0 {sign * corner.vdd / 2:g}")
            saved.append(f"ve{row}m{index}#branch")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(saved),
        f"dc vg 0 {sign * vgs[-1]:.6g} {sign * (vgs[1] - vgs[0]):.9g}",
        "wrdata sweep.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved


def read_sweep(path, saved):
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"ngspice wrote no sweep: {error}") from None
    rows = text.splitlines()
    if not rows:
        raise TableError(f"{path} is empty")
    header = rows[0].split()
    try:
        data = np.loadtxt(io.StringIO("\n".join(rows[1:])), ndmin=2)
    except ValueError as error:
        raise TableError(f"unparsed sweep from ngspice: {error}") from None
    columns = {name.lower(): index for index, name in enumerate(header)}
    missing = [name for name in saved if name.lower() not in columns]
    if missing or data.shape[1] != len(header):
        raise TableError(f"ngspice sweep lacks {', '.join(missing) or 'columns'}")
    return data[:, 0], {name: data[:, columns[name.lower()]] for name in saved}


# TABLE

def measure(kit, device, corner, lengths=None, width=WIDTH, step=STEP):
    """One ngspice run for every length of a device at a corner; returns the checked table."""
    entry = kits.get(kit)
    lengths = tuple(lengths or entry.lengths)
    text, saved = deck(kit, device, corner, lengths, width, step)
    with tempfile.TemporaryDirectory() as scratch:
        spice.run(kit, text, folder=scratch)
        scale, vectors = read_sweep(Path(scratch) / "sweep.txt", saved)
    vgs = sweep(corner.vdd, step)
    if scale.shape != vgs.shape or np.max(np.abs(np.abs(scale) - vgs)) > 1e-6:
        raise TableError(f"{kit} {device} {corner.name}: ngspice swept {scale.size} points, expected {vgs.size}")

    columns = {name: [] for name in QUANTITIES}
    for index in range(1, len(lengths) + 1):
        prefix = probe(kit, device, index)
        value = lambda name: vectors[f"{prefix}[{name}]"]
        drain = np.abs(vectors[f"vd{index}#branch"])
        gm = np.abs(value("gm"))
        gds = np.abs(value("gds"))

        # The models leave the overlap capacitances out of cgg and cgd.
        cgg = value("cgg") + sum(value(name) for name in entry.overlaps)
        cgd = entry.cgd_sign * value("cgd") + value(entry.overlaps[0])
        with np.errstate(divide="ignore", invalid="ignore"):
            columns["id_w"].append(drain / width)
            columns["gm_id"].append(gm / drain)
            columns["gm_gds"].append(gm / gds)
            columns["cgg_w"].append(cgg / width)
            columns["cgd_w"].append(cgd / width)
            columns["vt"].append(np.abs(value("vth")))
            columns["ft"].append(gm / (2 * math.pi * cgg))

    body = [[np.abs(vectors[f"vd{index}#branch"]) for index in range(1, len(lengths) + 1)]]
    for row in range(1, len(BODY_SHARES)):
        body.append([np.abs(vectors[f"ve{row}m{index}#branch"]) for index in range(1, len(lengths) + 1)])

    table = {name: np.array(rows) for name, rows in columns.items()}
    table.update(
        id_w_body=np.array(body) / width, vsb_body=np.array(body_biases(corner.vdd)),
        kit=np.array(kit), device=np.array(device), polarity=np.array(entry.device(device).polarity),
        corner=np.array(corner.name), process=np.array(corner.process), vdd=np.array(corner.vdd),
        temp=np.array(corner.temp), w=np.array(width), vds=np.array(corner.vdd / 2), vsb=np.array(0.0),
        lengths=np.array(lengths), vgs=vgs,
    )
    check(table)
    return table


def write(table, path):
    """Write a checked table; nothing is left at path if the check or the write fails."""
    check(table)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, suffix=".npz.part")
    try:
        with os.fdopen(handle, "wb") as stream:
            np.savez(stream, **table)
        os.chmod(scratch, 0o644)
        os.replace(scratch, path)
    except BaseException:
        Path(scratch).unlink(missing_ok=True)
        raise
    return path


def build(kit, out):
    """Tables of every device of a kit at every locked corner, under out/KIT."""
    entry = kits.get(kit)
    entry.path()  # before any run starts
    work = [(device, corner) for device in entry.devices for corner in entry.corners()]
    folder = Path(out) / kit

    def one(number, device, corner):
        # Each progress line goes out in one write, so parallel runs do not interleave.
        sys.stderr.write(f"characterise: {kit} {device} {corner.name}: run {number} of {len(work)}\n")
        sys.stderr.flush()
        table = measure(kit, device, corner)
        return write(table, folder / f"{device}_{corner.name}.npz")

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = [pool.submit(one, number, device, corner) for number, (device, corner) in enumerate(work, 1)]
        return [future.result() for future in futures]


# PLOTS

def plots(tables=ROOT / "build" / "tables", out=ROOT / "doc" / "plots", corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    from haultrim.lookup import Table

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for kit in kits.names():
        for device in kits.get(kit).devices:
            path = Path(tables) / kit / f"{device}_{corner}.npz"
            table = Table.load(path)
            shown = [length for length in table.lengths
                     if length in (table.lengths[0], 0.25, 0.5, 1.0, 2.0, table.lengths[-1])]
            figure, axes = pyplot.subplots(1, 3, figsize=(10.5, 3.2), dpi=80)
            for length in shown:
                row = list(table.lengths).index(length)
                peak = int(np.argmax(table.data["gm_id"][row]))
                strong = slice(peak, None)
                axes[0].plot(table.vgs, table.data["gm_id"][row], label=f"L = {length:g} um", linewidth=1)
                axes[1].semilogy(table.data["gm_id"][row][strong], table.data["id_w"][row][strong], linewidth=1)
                axes[2].semilogy(table.data["gm_id"][row][strong], table.data["gm_gds"][row][strong], linewidth=1)
            gate = "VSG" if table.polarity == "p" else "VGS"
            axes[0].set(xlabel=f"{gate} (V)", ylabel="gm/ID (S/A)")
            axes[1].set(xlabel="gm/ID (S/A)", ylabel="|ID|/W (A/um)")
            axes[2].set(xlabel="gm/ID (S/A)", ylabel="gm/gds")
            for axis in axes:
                axis.grid(True, which="major", linewidth=0.3)
                axis.tick_params(labelsize=7)
                axis.xaxis.label.set_size(8)
                axis.yaxis.label.set_size(8)
            axes[0].legend(fontsize=6)
            figure.suptitle(f"{kit} {device} {corner}, VDS = {table.vds:g} V, {table.temp:g} C, W = {table.w:g} um",
                            fontsize=9)
            figure.tight_layout()
            target = out / f"{kit}_{device}_{corner}.png"
            figure.savefig(target, dpi=80)
            pyplot.close(figure)
            written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haultrim.characterise")
    parser.add_argument("--kit", action="append", choices=kits.names(),
                        help="kit to characterise (repeatable); default every kit")
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--plots", action="store_true", help="draw doc/plots from the tt tables under --out")
    arguments = parser.parse_args(argv)
    try:
        if arguments.plots:
            written = plots(arguments.out)
        else:
            written = [path for kit in arguments.kit or kits.names() for path in build(kit, arguments.out)]
    except (kits.KitError, spice.SpiceError, TableError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"characterise: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
