from pathlib import Path

from haultrim import kits, record

PORTS = {"ht_comparator": ["vdd", "vss", "clk", "inp", "inn", "out"]}

# COMPARATOR TOPOLOGY
# (instance, role, drain, gate, source, bulk); a role of several units gets one instance a unit
COMPARATOR = [
    ("mtp", "tail_pre", "tail", "clk", "vss", "vss"),
    ("minp", "in_p", "fn", "inp", "tail", "vss"),
    ("minn", "in_n", "fp", "inn", "tail", "vss"),
    ("mrp1", "reset_pre", "fn", "clk", "vdd", "vdd"),
    ("mrp2", "reset_pre", "fp", "clk", "vdd", "vdd"),
    ("mtl", "tail_latch", "ltail", "clkb", "vdd", "vdd"),
    ("mlp1", "latch_p", "outn", "outp", "ltail", "vdd"),
    ("mlp2", "latch_p", "outp", "outn", "ltail", "vdd"),
    ("mln1", "latch_n", "outn", "outp", "vss", "vss"),
    ("mln2", "latch_n", "outp", "outn", "vss", "vss"),
    ("mrl1", "reset_latch", "outp", "fn", "vss", "vss"),
    ("mrl2", "reset_latch", "outn", "fp", "vss", "vss"),
    ("mcip", "clk_inv_p", "clkb", "clk", "vdd", "vdd"),
    ("mcin", "clk_inv_n", "clkb", "clk", "vss", "vss"),
    ("msp1a", "sr_p", "sr1", "outn", "vdd", "vdd"),
    ("msp1b", "sr_p", "q", "qb", "sr1", "vdd"),
    ("msn1a", "sr_n", "q", "outn", "vss", "vss"),
    ("msn1b", "sr_n", "q", "qb", "vss", "vss"),
    ("msp2a", "sr_p", "sr2", "outp", "vdd", "vdd"),
    ("msp2b", "sr_p", "qb", "q", "sr2", "vdd"),
    ("msn2a", "sr_n", "qb", "outp", "vss", "vss"),
    ("msn2b", "sr_n", "qb", "q", "vss", "vss"),
    ("mbp", "buf_p", "out", "qb", "vdd", "vdd"),
    ("mbn", "buf_n", "out", "qb", "vss", "vss"),
]

TOPOLOGY = {"ht_comparator": COMPARATOR}


def instances(cell, devices):
    """(name, device, drain, gate, source, bulk) for every transistor of the cell, units written out."""
    rows = []
    for name, role, drain, gate, source, bulk in TOPOLOGY[cell]:
        device = devices[role]
        for unit in range(device.units):
            suffix = f"_{unit}" if device.units > 1 else ""
            rows.append((name + suffix, device, drain, gate, source, bulk))
    return rows


def spice(kit, cell, devices):
    entry = kits.get(kit)
    lines = [f"* {cell} ({kit}), written by haultrim.netlist from sizing/{kit}/{cell}.toml; do not edit",
             f".subckt {cell} {' '.join(PORTS[cell])}"]
    for name, device, drain, gate, source, bulk in instances(cell, devices):
        size = entry.size(device.total_width, device.l, device.nf)
        lines.append(f"x{name} {drain} {gate} {source} {bulk} {entry.model(device.kind)} {size}")
    lines += [".ends", ""]
    return "\n".join(lines)


def write(kit, cell, folder, record_file=None):
    devices = record.load(kit, cell, record_file)
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice(kit, cell, devices))
    return path
