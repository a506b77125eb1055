import argparse
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from haultrim import ROOT


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Device:
    polarity: str  # n or p
    model: str  # subcircuit of the kit
    current: float  # A per square, moderate-inversion bias of the matching runs
    vgs: float  # V, strong-inversion bias of the matching runs


@dataclass(frozen=True)
class Layout:
    rcfile: str  # Magic startup file, under the PDK folder
    namespace: str  # Tcl namespace of the device generators
    generators: dict  # n, p or c to generator
    options: str  # transistor generator parameters besides w, l and nf
    layers: dict  # GDS layer and datatype


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str  # folder under PDK_ROOT
    devices: dict  # table name to Device
    instance: str  # size parameters of a device line, w and l in um
    probe: str  # operating-point vectors of a device instance
    library: str  # model library under the PDK folder
    section: str
    mismatch_section: str
    mismatch_lines: tuple
    overlaps: tuple  # overlap capacitances missing from cgg and cgd
    cgd_sign: float
    minimum_length: float  # um
    lengths: tuple  # um, gm/ID tables
    ngbehavior: str
    osdi: str | None  # folder of compiled models under the PDK folder
    layout: Layout | None
    capacitor: str  # MIM capacitor subcircuit of the kit
    capacitor_instance: str  # its size parameters, w and l in um

    def path(self):
        """The kit's PDK folder under PDK_ROOT."""
        root = pdk_root()
        folder = root / self.pdk
        if not folder.is_dir():
            raise KitError(f"PDK_ROOT={root} holds no {self.pdk} for kit {self.name} ({folder} does not exist)")
        return folder

    def device(self, name):
        if name not in self.devices:
            raise KitError(f"kit {self.name} has no device {name!r}; it has {', '.join(self.devices)}")
        return self.devices[name]

    def model(self, polarity):
        for device in self.devices.values():
            if device.polarity == polarity:
                return device.model
        raise KitError(f"kit {self.name} has no {polarity}-type device")

    def size(self, w, l, nf=1):
        return self.instance.format(w=w, l=l, nf=nf)

    def capacitor_size(self, w, l):
        return self.capacitor_instance.format(w=w, l=l)

    def models(self, process, mismatch=False):
        """The lines that load the transistor models for a process corner."""
        section = (self.mismatch_section if mismatch else self.section).format(process=process)
        lines = [f".lib {self.path() / self.library} {section}"]
        return lines + list(self.mismatch_lines) * mismatch

    def spiceinit(self):
        lines = [f"set ngbehavior={self.ngbehavior}"]
        if self.osdi:
            compiled = sorted((self.path() / self.osdi).glob("*.osdi"))
            if not compiled:
                raise KitError(f"{self.path() / self.osdi} holds no compiled models (*.osdi) for kit {self.name}")
            lines += [f"osdi '{path}'" for path in compiled]
        return lines

    def corners(self):
        """The corners of the kit's locked specification."""
        path = ROOT / "signoff" / f"trim_{self.name}.limits.toml"
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise KitError(f"{path}: {error}") from None
        try:
            return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                    for entry in table["corner"]]
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: unreadable corner table ({error!r})") from None

    def nominal(self):
        """The tt corner, whose vdd is the nominal supply."""
        for corner in self.corners():
            if corner.name == "tt":
                return corner
        raise KitError(f"the specification of {self.name} has no tt corner")

    def drawn(self):
        if self.layout is None:
            raise KitError(f"no layout generator for kit {self.name!r}; only {', '.join(drawn_names())} can be drawn")
        return self.layout


# KITS
KITS = {
    "sky130": Kit(
        name="sky130",
        pdk="sky130A",
        devices={
            "nfet_01v8": Device("n", "sky130_fd_pr__nfet_01v8", 1.0e-6, 1.2),
            "pfet_01v8": Device("p", "sky130_fd_pr__pfet_01v8", 0.2e-6, 1.6),
        },
        instance="W={w:g} L={l:g} nf={nf}",
        probe="@m.{instance}.m{model}",
        library="libs.tech/combined/sky130.lib.spice",
        section="{process}",
        mismatch_section="{process}_mm",
        mismatch_lines=(".param mc_mm_switch=1",),
        # BSIM4 gives cgd as dQg/dVd, so it comes out negative
        overlaps=("cgdo", "cgso", "cgbo"),
        cgd_sign=-1.0,
        minimum_length=0.15,
        lengths=(0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0),
        ngbehavior="hsa",
        osdi=None,
        layout=Layout(
            rcfile="libs.tech/magic/sky130A.magicrc",
            namespace="sky130",
            generators={"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
                        "c": "sky130_fd_pr__cap_mim_m3_1"},
            # Gate contacts go on top only, and every finger gets one. min_effl stretches the finger pitch of short
            # devices to 0.54 um so that neighbouring poly pads keep their 0.21 um spacing (the generator would
            # otherwise alternate pads top and bottom). min_allc 0 stops that alternation.
            options="guard 0 topc 1 botc 0 doverlap 1 poverlap 0 viasrc 100 viadrn 100 viagate 100 min_effl "
                    "0.25 min_allc 0",
            layers={
                "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
                "met1": (68, 20), "met2": (69, 20), "met2_pin": (69, 16), "met2_label": (69, 5), "via2": (69, 44),
                "met3": (70, 20), "met4": (71, 20), "capm": (89, 44), "nwell": (64, 20),
                "psdm": (94, 20), "nsdm": (93, 44),
            },
        ),
        capacitor="sky130_fd_pr__cap_mim_m3_1",
        capacitor_instance="W={w:g} L={l:g}",
    ),
    "sg13g2": Kit(
        name="sg13g2",
        pdk="ihp-sg13g2",
        devices={
            "sg13_lv_nmos": Device("n", "sg13_lv_nmos", 2.0e-6, 0.9),
            "sg13_lv_pmos": Device("p", "sg13_lv_pmos", 0.5e-6, 1.0),
        },
        instance="w={w:g}u l={l:g}u ng={nf}",
        probe="@n.{instance}.n{model}",
        library="libs.tech/ngspice/models/cornerMOSlv.lib",
        section="mos_{process}",
        mismatch_section="mos_{process}_mismatch",
        mismatch_lines=(),
        # PSP gives cgd as its magnitude
        overlaps=("cgdol", "cgsol"),
        cgd_sign=1.0,
        minimum_length=0.13,
        lengths=(0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0),
        ngbehavior="hs",
        osdi="libs.tech/ngspice/osdi",
        layout=None,
        capacitor="cap_cmim",
        capacitor_instance="w={w:g}u l={l:g}u",
    ),
}


def names():
    return list(KITS)


def drawn_names():
    return [name for name, kit in KITS.items() if kit.layout is not None]


def get(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; haultrim knows {', '.join(KITS)}")
    return KITS[name]


def pdk_root():
    text = os.environ.get("PDK_ROOT")
    if not text:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds "
                       f"{' and '.join(kit.pdk for kit in KITS.values())}")
    return Path(text)


# KIT LISTS FOR THE MAKEFILE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haultrim.kits", description="print the names of the kits")
    parser.add_argument("--drawn", action="store_true", help="only the kits with a layout generator")
    arguments = parser.parse_args(argv)
    print(" ".join(drawn_names() if arguments.drawn else names()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
